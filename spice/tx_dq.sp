* ----------------------------------------------------------------------------
* tx_dq.sp    Transmit slice: serialisers, encoder, muxes and driver
* ----------------------------------------------------------------------------

* Data slices hold sel at zero, so their path delay matches the clock lane's. The
* slice's p0 and p180 also clock the shared ser_div, whose clk250 comes back to ser2,
* so the serialisers, the muxes and the RTL words all follow one set of phases.
.subckt tx_dq
+ dm[7] dm[6] dm[5] dm[4] dm[3] dm[2] dm[1] dm[0]
+ dl[7] dl[6] dl[5] dl[4] dl[3] dl[2] dl[1] dl[0]
+ clk250 ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p180 en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ trim1[3] trim1[2] trim1[1] trim1[0] trim2[3] trim2[2] trim2[1] trim2[0] ffe[1] ffe[0]
+ pad vdd vss

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* The data lanes' p phases run along the byte from one ck_phase past sixteen DQs,
* about 1.7 mm of metal 3 each, 340 fF with 23 to 124 ohm as the run's width allows.
* This slice takes its phases at the far end of the narrow run, 124 ohm at tt in
* four sections, and ser_div takes p0 and p180 where they leave ck_phase.
rw_p0_1    p0       p0_1     sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p0_2    p0_1     p0_2     sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p0_3    p0_2     p0_3     sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p0_4    p0_3     p0_end   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
cw_p0_0    p0       vss      42.5f
cw_p0_1    p0_1     vss      85f
cw_p0_2    p0_2     vss      85f
cw_p0_3    p0_3     vss      85f
cw_p0_4    p0_end   vss      42.5f

rw_p90_1   p90      p90_1    sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p90_2   p90_1    p90_2    sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p90_3   p90_2    p90_3    sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p90_4   p90_3    p90_end  sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
cw_p90_0   p90      vss      42.5f
cw_p90_1   p90_1    vss      85f
cw_p90_2   p90_2    vss      85f
cw_p90_3   p90_3    vss      85f
cw_p90_4   p90_end  vss      42.5f

rw_p180_1  p180     p180_1   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p180_2  p180_1   p180_2   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p180_3  p180_2   p180_3   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p180_4  p180_3   p180_end sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
cw_p180_0  p180     vss      42.5f
cw_p180_1  p180_1   vss      85f
cw_p180_2  p180_2   vss      85f
cw_p180_3  p180_3   vss      85f
cw_p180_4  p180_end vss      42.5f

rw_p270_1  p270     p270_1   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p270_2  p270_1   p270_2   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p270_3  p270_2   p270_3   sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
rw_p270_4  p270_3   p270_end sky130_fd_pr__res_generic_m3 W=0.65 L=425 m=1
cw_p270_0  p270     vss      42.5f
cw_p270_1  p270_1   vss      85f
cw_p270_2  p270_2   vss      85f
cw_p270_3  p270_3   vss      85f
cw_p270_4  p270_end vss      42.5f

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

* phases and serialisers
xphase ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p90 p180 p270 vdd vss ck_phase
xserm dm[7] dm[6] dm[5] dm[4] dm[3] dm[2] dm[1] dm[0] clk250 p0_end p90_end p180_end p270_end qm[3] qm[2] qm[1] qm[0] vdd vss ser2
xserl dl[7] dl[6] dl[5] dl[4] dl[3] dl[2] dl[1] dl[0] clk250 p0_end p90_end p180_end p270_end ql[3] ql[2] ql[1] ql[0] vdd vss ser2

* ser_div's clock inputs, one inverter on p0 and two on p180, make p180 late by about
* 4 ps at ss, so matching gates hang on p0, p90 and p270 beside them at the near end of
* the run to keep the four slots even.
xbal0p   sink0   p0   vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbal0n   sink0   p0   vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xbal90p  sink90  p90  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbal90n  sink90  p90  vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0
xbal270p sink270 p270 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0
xbal270n sink270 p270 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0

* thermometer words and final muxes
* The level flags take muxes of their own, so the trim legs switch with the segments.
xenc qm[3] qm[2] qm[1] qm[0] ql[3] ql[2] ql[1] ql[0]
+ qa[3] qa[2] qa[1] qa[0] qb[3] qb[2] qb[1] qb[0] qc[3] qc[2] qc[1] qc[0]
+ qmid1[3] qmid1[2] qmid1[1] qmid1[0] qmid2[3] qmid2[2] qmid2[1] qmid2[0] vdd vss therm_enc
xmuxa qa[3] qa[2] qa[1] qa[0] p0_end p90_end p180_end p270_end a vdd vss mux4q
xmuxb qb[3] qb[2] qb[1] qb[0] p0_end p90_end p180_end p270_end b vdd vss mux4q
xmuxc qc[3] qc[2] qc[1] qc[0] p0_end p90_end p180_end p270_end c vdd vss mux4q
xmux1 qmid1[3] qmid1[2] qmid1[1] qmid1[0] p0_end p90_end p180_end p270_end mid1 vdd vss mux4q
xmux2 qmid2[3] qmid2[2] qmid2[1] qmid2[0] p0_end p90_end p180_end p270_end mid2 vdd vss mux4q

* post-tap muxes
* Each takes the segment words rotated by one slot, so in window k it shows the word of
* slot k - 1, the previous symbol, on the same phases as the main muxes.
xmuxpa qa[2] qa[1] qa[0] qa[3] p0_end p90_end p180_end p270_end prev[0] vdd vss mux4q
xmuxpb qb[2] qb[1] qb[0] qb[3] p0_end p90_end p180_end p270_end prev[1] vdd vss mux4q
xmuxpc qc[2] qc[1] qc[0] qc[3] p0_end p90_end p180_end p270_end prev[2] vdd vss mux4q

* driver
xpre a b c mid1 mid2 en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ trim1[3] trim1[2] trim1[1] trim1[0] trim2[3] trim2[2] trim2[1] trim2[0]
+ prev[2] prev[1] prev[0] ffe[1] ffe[0]
+ pg[23] pg[22] pg[21] pg[20] pg[19] pg[18] pg[17] pg[16] pg[15] pg[14] pg[13] pg[12]
+ pg[11] pg[10] pg[9] pg[8] pg[7] pg[6] pg[5] pg[4] pg[3] pg[2] pg[1] pg[0]
+ ng[23] ng[22] ng[21] ng[20] ng[19] ng[18] ng[17] ng[16] ng[15] ng[14] ng[13] ng[12]
+ ng[11] ng[10] ng[9] ng[8] ng[7] ng[6] ng[5] ng[4] ng[3] ng[2] ng[1] ng[0]
+ pgf1[2] pgf1[1] pgf1[0] pgf2[2] pgf2[1] pgf2[0] ngf1[2] ngf1[1] ngf1[0] ngf2[2] ngf2[1] ngf2[0]
+ vdd vss predrv
xdrv
+ pg[23] pg[22] pg[21] pg[20] pg[19] pg[18] pg[17] pg[16] pg[15] pg[14] pg[13] pg[12]
+ pg[11] pg[10] pg[9] pg[8] pg[7] pg[6] pg[5] pg[4] pg[3] pg[2] pg[1] pg[0]
+ ng[23] ng[22] ng[21] ng[20] ng[19] ng[18] ng[17] ng[16] ng[15] ng[14] ng[13] ng[12]
+ ng[11] ng[10] ng[9] ng[8] ng[7] ng[6] ng[5] ng[4] ng[3] ng[2] ng[1] ng[0]
+ pgf1[2] pgf1[1] pgf1[0] pgf2[2] pgf2[1] pgf2[0] ngf1[2] ngf1[1] ngf1[0] ngf2[2] ngf2[1] ngf2[0]
+ pad vdd vss drv_out
xpad pad vdd vss pad_esd
.ends tx_dq
