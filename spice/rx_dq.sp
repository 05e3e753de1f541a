* ----------------------------------------------------------------------------
* rx_dq.sp    Receive data slice: pad, termination, slicers, deserialisers
* ----------------------------------------------------------------------------

.subckt rx_dq pad clk clkb rst_n en
+ lc0[5] lc0[4] lc0[3] lc0[2] lc0[1] lc0[0]
+ mc0[5] mc0[4] mc0[3] mc0[2] mc0[1] mc0[0]
+ hc0[5] hc0[4] hc0[3] hc0[2] hc0[1] hc0[0]
+ lc1[5] lc1[4] lc1[3] lc1[2] lc1[1] lc1[0]
+ mc1[5] mc1[4] mc1[3] mc1[2] mc1[1] mc1[0]
+ hc1[5] hc1[4] hc1[3] hc1[2] hc1[1] hc1[0]
+ lo0[3] lo0[2] lo0[1] lo0[0] mid0[3] mid0[2] mid0[1] mid0[0] hi0[3] hi0[2] hi0[1] hi0[0]
+ lo1[3] lo1[2] lo1[1] lo1[0] mid1[3] mid1[2] mid1[1] mid1[0] hi1[3] hi1[2] hi1[1] hi1[0]
+ clk250 vdd vss

* pad and termination
xpad   pad vdd vss pad_esd
xterm  pad en vdd vss term

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------

* The six slicer columns stand 40 um apart along the slice, l0 m0 h0 l1 m1 h1,
* with the pad and termination 40 um before the first.  Each 40 um section is a
* kit metal 3 resistor with 0.2 fF/um split between its ends.

* pad run, metal 3, 1 um
rw_in1  pad   in_1  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
rw_in2  in_1  in_2  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
rw_in3  in_2  in_3  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
rw_in4  in_3  in_4  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
rw_in5  in_4  in_5  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
rw_in6  in_5  in_6  sky130_fd_pr__res_generic_m3 W=1 L=40 m=1
cw_in0  pad   vss   4f
cw_in1  in_1  vss   8f
cw_in2  in_2  vss   8f
cw_in3  in_3  vss   8f
cw_in4  in_4  vss   8f
cw_in5  in_5  vss   8f
cw_in6  in_6  vss   4f

* clock spines, metal 3, 0.5 um, from the slice entry at column 1 to column 6.
* Both run the whole length so that clk and clkb carry equal wire.  ck_split's
* own 30 fF on each output stands for the run from ck_split and the stubs.
rw_clk2   clk    clk_2   sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clk3   clk_2  clk_3   sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clk4   clk_3  clk_4   sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clk5   clk_4  clk_5   sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clk6   clk_5  clk_6   sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
cw_clk1   clk    vss     4f
cw_clk2   clk_2  vss     8f
cw_clk3   clk_3  vss     8f
cw_clk4   clk_4  vss     8f
cw_clk5   clk_5  vss     8f
cw_clk6   clk_6  vss     4f
rw_clkb2  clkb   clkb_2  sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clkb3  clkb_2 clkb_3  sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clkb4  clkb_3 clkb_4  sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clkb5  clkb_4 clkb_5  sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
rw_clkb6  clkb_5 clkb_6  sky130_fd_pr__res_generic_m3 W=0.5 L=40 m=1
cw_clkb1  clkb   vss     4f
cw_clkb2  clkb_2 vss     8f
cw_clkb3  clkb_3 vss     8f
cw_clkb4  clkb_4 vss     8f
cw_clkb5  clkb_5 vss     8f
cw_clkb6  clkb_6 vss     4f

* threshold DACs, bank 0 then bank 1
xdl0 lc0[5] lc0[4] lc0[3] lc0[2] lc0[1] lc0[0] en vl0 vdd vss thr_dac_lo
xdm0 mc0[5] mc0[4] mc0[3] mc0[2] mc0[1] mc0[0] en vm0 vdd vss thr_dac_mid
xdh0 hc0[5] hc0[4] hc0[3] hc0[2] hc0[1] hc0[0] en vh0 vdd vss thr_dac_hi
xdl1 lc1[5] lc1[4] lc1[3] lc1[2] lc1[1] lc1[0] en vl1 vdd vss thr_dac_lo
xdm1 mc1[5] mc1[4] mc1[3] mc1[2] mc1[1] mc1[0] en vm1 vdd vss thr_dac_mid
xdh1 hc1[5] hc1[4] hc1[3] hc1[2] hc1[1] hc1[0] en vh1 vdd vss thr_dac_hi

* slicers; each bank's PMOS slicer takes the other clock, so it samples with the bank
xsl0 in_1 vl0 clkb   ql0 qlb0 vdd vss slicer_p
xsm0 in_2 vm0 clk_2  qm0 qmb0 vdd vss slicer_n
xsh0 in_3 vh0 clk_3  qh0 qhb0 vdd vss slicer_n
xsl1 in_4 vl1 clk_4  ql1 qlb1 vdd vss slicer_p
xsm1 in_5 vm1 clkb_5 qm1 qmb1 vdd vss slicer_n
xsh1 in_6 vh1 clkb_6 qh1 qhb1 vdd vss slicer_n

* dividers
xdiv clk clkb rst_n clk500 clk250 vdd vss rx_div

* deserialisers
xrl0 ql0 clk    clk500 clk250 lo0[3] lo0[2] lo0[1] lo0[0] vdd vss deser4
xrm0 qm0 clk_2  clk500 clk250 mid0[3] mid0[2] mid0[1] mid0[0] vdd vss deser4
xrh0 qh0 clk_3  clk500 clk250 hi0[3] hi0[2] hi0[1] hi0[0] vdd vss deser4
xrl1 ql1 clkb_4 clk500 clk250 lo1[3] lo1[2] lo1[1] lo1[0] vdd vss deser4
xrm1 qm1 clkb_5 clk500 clk250 mid1[3] mid1[2] mid1[1] mid1[0] vdd vss deser4
xrh1 qh1 clkb_6 clk500 clk250 hi1[3] hi1[2] hi1[1] hi1[0] vdd vss deser4
.ends rx_dq
