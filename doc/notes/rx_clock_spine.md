# rx: clock spines slow the slicer clocks

The clk and clkb spines from ck_split to the six slicer columns of the receive slice
had no resistance, and their only wire load was 30 fF lumped at ck_split's outputs. With
each spine modelled as 60 um of 0.5 um metal 3 from ck_split and 200 um along the
columns (about 24 ohm and 40 fF more), the 20-80 % clock edge at the slicers grows from
45.6 ps rising and 41.9 ps falling to 63.4 and 58.2 ps at tt, the clock arrives 14 ps
later at the farthest slicer, and the clk to clkb skew there grows from 2.5 ps to
3.5 ps, over ck_split's 3 ps budget (scratch transient of rx_clk and rx_dq with the
clock pad driven through 50 ohm, delay code 27, schematic).

Fix: ck_split's drivers and predrivers were resized for the spine, and the skew at the
farthest taps is within 1.8 ps at tt, ss and ff (see the note on ck_split's spine load).
