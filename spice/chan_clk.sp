* ----------------------------------------------------------------------------
* chan_clk.sp    Matched 25 mm clock trace, uncoupled
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* One millimetre, victim values without neighbours
* ----------------------------------------------------------------------------

* The ground capacitance is the victim's ground and coupling capacitance together,
* so the delay and Z0 match the victim's with quiet aggressors.

.subckt chan_clk_mm in_c out_c gnd
.param rdc      = 0.24
.param rs0      = 0.98105
.param rs1      = 0.34552
.param rs2      = 4.4554
.param rs3      = 1.276
.param ls0      = 780.7p
.param ls1      = 47.016p
.param ls2      = 103.67p
.param ls3      = 5.0771p
.param lext     = 250p
.param cg       = 172.17f
.param rd0      = 6.483e+05
.param rd1      = 67321
.param rd2      = 6353
.param rd3      = 448.55
.param cd0      = 8.1832f
.param cd1      = 7.1598f
.param cd2      = 6.8933f
.param cd3      = 8.8704f

rdc_c    in_c     s0_c     {rdc}
rs0_c    s0_c     s1_c     {rs0}
ls0_c    s0_c     s1_c     {ls0}
rs1_c    s1_c     s2_c     {rs1}
ls1_c    s1_c     s2_c     {ls1}
rs2_c    s2_c     s3_c     {rs2}
ls2_c    s2_c     s3_c     {ls2}
rs3_c    s3_c     s4_c     {rs3}
ls3_c    s3_c     s4_c     {ls3}
l_c      s4_c     out_c    {lext}
cg_c     out_c    gnd      {cg}
rd0_c    out_c    d0_c     {rd0}
cd0_c    d0_c     gnd      {cd0}
rd1_c    out_c    d1_c     {rd1}
cd1_c    d1_c     gnd      {cd1}
rd2_c    out_c    d2_c     {rd2}
cd2_c    d2_c     gnd      {cd2}
rd3_c    out_c    d3_c     {rd3}
cd3_c    d3_c     gnd      {cd3}
.ends chan_clk_mm

* ----------------------------------------------------------------------------
* 25 mm trace
* ----------------------------------------------------------------------------

.subckt chan_clk tx rx gnd
x1   tx   c_1  gnd chan_clk_mm
x2   c_1  c_2  gnd chan_clk_mm
x3   c_2  c_3  gnd chan_clk_mm
x4   c_3  c_4  gnd chan_clk_mm
x5   c_4  c_5  gnd chan_clk_mm
x6   c_5  c_6  gnd chan_clk_mm
x7   c_6  c_7  gnd chan_clk_mm
x8   c_7  c_8  gnd chan_clk_mm
x9   c_8  c_9  gnd chan_clk_mm
x10  c_9  c_10 gnd chan_clk_mm
x11  c_10 c_11 gnd chan_clk_mm
x12  c_11 c_12 gnd chan_clk_mm
x13  c_12 c_13 gnd chan_clk_mm
x14  c_13 c_14 gnd chan_clk_mm
x15  c_14 c_15 gnd chan_clk_mm
x16  c_15 c_16 gnd chan_clk_mm
x17  c_16 c_17 gnd chan_clk_mm
x18  c_17 c_18 gnd chan_clk_mm
x19  c_18 c_19 gnd chan_clk_mm
x20  c_19 c_20 gnd chan_clk_mm
x21  c_20 c_21 gnd chan_clk_mm
x22  c_21 c_22 gnd chan_clk_mm
x23  c_22 c_23 gnd chan_clk_mm
x24  c_23 c_24 gnd chan_clk_mm
x25  c_24 rx   gnd chan_clk_mm
.ends chan_clk
