* ----------------------------------------------------------------------------
* tx_dq.sp    Transmit slice: serialisers, encoder and driver
* ----------------------------------------------------------------------------

* Data slices hold sel at zero, so their path delay matches the clock lane's. The
* slice's p0 and p180 also clock the shared ser_div, whose clk250 comes back to ser2,
* so the serialisers, the muxes and the RTL words all follow one set of phases.
.subckt tx_dq
+ dm[7] dm[6] dm[5] dm[4] dm[3] dm[2] dm[1] dm[0]
+ dl[7] dl[6] dl[5] dl[4] dl[3] dl[2] dl[1] dl[0]
+ clk250 ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p180 en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ trim1[3] trim1[2] trim1[1] trim1[0] trim2[3] trim2[2] trim2[1] trim2[0]
+ pad vdd vss

* phases and serialisers
xphase ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p90 p180 p270 vdd vss ck_phase
xserm dm[7] dm[6] dm[5] dm[4] dm[3] dm[2] dm[1] dm[0] clk250 p0 p90 p180 p270 qm[3] qm[2] qm[1] qm[0] vdd vss ser2
xserl dl[7] dl[6] dl[5] dl[4] dl[3] dl[2] dl[1] dl[0] clk250 p0 p90 p180 p270 ql[3] ql[2] ql[1] ql[0] vdd vss ser2
xmuxm qm[3] qm[2] qm[1] qm[0] p0 p90 p180 p270 msb vdd vss mux4q
xmuxl ql[3] ql[2] ql[1] ql[0] p0 p90 p180 p270 lsb vdd vss mux4q

* encoder and driver
xenc msb lsb a b c mid1 mid2 vdd vss therm_enc
xpre a b c mid1 mid2 en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ trim1[3] trim1[2] trim1[1] trim1[0] trim2[3] trim2[2] trim2[1] trim2[0]
+ pg[23] pg[22] pg[21] pg[20] pg[19] pg[18] pg[17] pg[16] pg[15] pg[14] pg[13] pg[12]
+ pg[11] pg[10] pg[9] pg[8] pg[7] pg[6] pg[5] pg[4] pg[3] pg[2] pg[1] pg[0]
+ ng[23] ng[22] ng[21] ng[20] ng[19] ng[18] ng[17] ng[16] ng[15] ng[14] ng[13] ng[12]
+ ng[11] ng[10] ng[9] ng[8] ng[7] ng[6] ng[5] ng[4] ng[3] ng[2] ng[1] ng[0]
+ vdd vss predrv
xdrv
+ pg[23] pg[22] pg[21] pg[20] pg[19] pg[18] pg[17] pg[16] pg[15] pg[14] pg[13] pg[12]
+ pg[11] pg[10] pg[9] pg[8] pg[7] pg[6] pg[5] pg[4] pg[3] pg[2] pg[1] pg[0]
+ ng[23] ng[22] ng[21] ng[20] ng[19] ng[18] ng[17] ng[16] ng[15] ng[14] ng[13] ng[12]
+ ng[11] ng[10] ng[9] ng[8] ng[7] ng[6] ng[5] ng[4] ng[3] ng[2] ng[1] ng[0]
+ pad vdd vss drv_out
xpad pad vdd vss pad_esd
.ends tx_dq
