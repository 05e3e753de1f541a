* ----------------------------------------------------------------------------
* tx_clk.sp    Forwarded-clock transmit lane
* ----------------------------------------------------------------------------

* The clock lane sends 1010 with LSB held at 0. Its serialiser words never change,
* so ser2's outputs are static and the mux4q inputs are tied to the same levels;
* every clock edge is still timed by ck_phase and mux4q as in a data lane.
.subckt tx_clk ck0 ck90 ck180 ck270 sel[1] sel[0] en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ pad vdd vss

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* The clock lane's phases run as far as the data lanes' do, so that its path
* delay follows theirs over PVT.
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

* phases and muxes; q[0] and q[2] carry the ones
xphase ck0 ck90 ck180 ck270 sel[1] sel[0] p0 p90 p180 p270 vdd vss ck_phase
xmuxa vss vdd vss vdd p0_end p90_end p180_end p270_end a vdd vss mux4q
xmuxb vss vdd vss vdd p0_end p90_end p180_end p270_end b vdd vss mux4q
xmuxc vss vdd vss vdd p0_end p90_end p180_end p270_end c vdd vss mux4q

* driver, two-level, with its trims off, the level flags held low and no FFE tap
xpre a b c vss vss en
+ zpu[4] zpu[3] zpu[2] zpu[1] zpu[0] zpd[4] zpd[3] zpd[2] zpd[1] zpd[0]
+ vss vss vss vss vss vss vss vss
+ vss vss vss vss vss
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
.ends tx_clk
