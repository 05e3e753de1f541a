# ck_split: complement path passed rising edges slowly

The complement path of ck_split uses an always-on pass gate to match an inverter's
delay. With equal NMOS and PMOS widths it passed rising edges slowly and put 25 ps of
duty error on clkb.

Fix: the PMOS was made about 3.3 times the NMOS, the pass gate was sized against the
first inverter, and cross-coupled inverters were added at the two inner node pairs. The
clk to clkb skew is now 1.0 ps at tt and 2.96 ps at ff (delay_line bench, schematic).

These figures predate the clock spines; the cell was resized for them later (see the
note on ck_split's spine load).
