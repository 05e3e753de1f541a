* ----------------------------------------------------------------------------
* tx_clk.sp    Forwarded-clock transmit lane
* ----------------------------------------------------------------------------

* The clock lane sends 1010 with LSB held at 0. Its serialiser words never change,
* so ser2's outputs are static and the mux4q inputs are tied to the same levels;
* every clock edge is still timed by ck_phase and mux4q as in a data lane.
.subckt tx_clk ck0 ck90 ck180 ck270 sel[1] sel[0] en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ pad vdd vss

* phases and muxes; q[0] and q[2] carry the ones
xphase ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p90 p180 p270 vdd vss ck_phase
xmuxa vss vdd vss vdd p0 p90 p180 p270 a vdd vss mux4q
xmuxb vss vdd vss vdd p0 p90 p180 p270 b vdd vss mux4q
xmuxc vss vdd vss vdd p0 p90 p180 p270 c vdd vss mux4q

* driver, two-level, with its trims off and the level flags held low
xpre a b c vss vss en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ vss vss vss vss vss vss vss vss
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
.ends tx_clk
