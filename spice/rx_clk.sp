* ----------------------------------------------------------------------------
* rx_clk.sp    Forwarded-clock receive path to the slicer clocks
* ----------------------------------------------------------------------------

.subckt rx_clk pad en code[4] code[3] code[2] code[1] code[0] clk clkb vdd vss
xpad   pad vdd vss pad_esd
xterm  pad en vdd vss term
xrx    pad en ckin vdd vss ck_rx
xdly   ckin code[4] code[3] code[2] code[1] code[0] ckdly vdd vss dly_line
xsplit ckdly ckclk ckclkb vdd vss ck_split

* Wire estimates: 60 um of metal 3, 0.5 um wide, from ck_split to the data
* slice's spines.  Its capacitance is in ck_split's own 30 fF on each output.
rw_clk   ckclk  clk   sky130_fd_pr__res_generic_m3 W=0.5 L=60 m=1
rw_clkb  ckclkb clkb  sky130_fd_pr__res_generic_m3 W=0.5 L=60 m=1
.ends rx_clk
