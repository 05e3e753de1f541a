* ----------------------------------------------------------------------------
* rx_clk.sp    Forwarded-clock receive path to the slicer clocks
* ----------------------------------------------------------------------------

.subckt rx_clk pad en code[4] code[3] code[2] code[1] code[0] clk clkb vdd vss
xpad   pad vdd vss pad_esd
xterm  pad en vdd vss term
xrx    pad en ckin vdd vss ck_rx
xdly   ckin code[4] code[3] code[2] code[1] code[0] ckdly vdd vss dly_line
xsplit ckdly clk clkb vdd vss ck_split
.ends rx_clk
