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

* threshold DACs, bank 0 then bank 1
xdl0 lc0[5] lc0[4] lc0[3] lc0[2] lc0[1] lc0[0] en vl0 vdd vss thr_dac_lo
xdm0 mc0[5] mc0[4] mc0[3] mc0[2] mc0[1] mc0[0] en vm0 vdd vss thr_dac_mid
xdh0 hc0[5] hc0[4] hc0[3] hc0[2] hc0[1] hc0[0] en vh0 vdd vss thr_dac_hi
xdl1 lc1[5] lc1[4] lc1[3] lc1[2] lc1[1] lc1[0] en vl1 vdd vss thr_dac_lo
xdm1 mc1[5] mc1[4] mc1[3] mc1[2] mc1[1] mc1[0] en vm1 vdd vss thr_dac_mid
xdh1 hc1[5] hc1[4] hc1[3] hc1[2] hc1[1] hc1[0] en vh1 vdd vss thr_dac_hi

* slicers; each bank's PMOS slicer takes the other clock, so it samples with the bank
xsl0 pad vl0 clkb ql0 qlb0 vdd vss slicer_p
xsm0 pad vm0 clk  qm0 qmb0 vdd vss slicer_n
xsh0 pad vh0 clk  qh0 qhb0 vdd vss slicer_n
xsl1 pad vl1 clk  ql1 qlb1 vdd vss slicer_p
xsm1 pad vm1 clkb qm1 qmb1 vdd vss slicer_n
xsh1 pad vh1 clkb qh1 qhb1 vdd vss slicer_n

* dividers
xdiv clk clkb rst_n clk500 clk250 vdd vss rx_div

* deserialisers
xrl0 ql0 clk  clk500 clk250 lo0[3] lo0[2] lo0[1] lo0[0] vdd vss deser4
xrm0 qm0 clk  clk500 clk250 mid0[3] mid0[2] mid0[1] mid0[0] vdd vss deser4
xrh0 qh0 clk  clk500 clk250 hi0[3] hi0[2] hi0[1] hi0[0] vdd vss deser4
xrl1 ql1 clkb clk500 clk250 lo1[3] lo1[2] lo1[1] lo1[0] vdd vss deser4
xrm1 qm1 clkb clk500 clk250 mid1[3] mid1[2] mid1[1] mid1[0] vdd vss deser4
xrh1 qh1 clkb clk500 clk250 hi1[3] hi1[2] hi1[1] hi1[0] vdd vss deser4
.ends rx_dq
