# deser4: capture stages that raced the shift chain

A bare pass gate open while clk is low, in front of s1, drove s0 as soon as clk fell,
with the decision already waiting on d, while s1 still conducted through the late clkp
and the slowly rising clkn. Its PMOS was on the clk pin for hold. In the slicer bench's
timing run at ss (schematic) s1 settled at 0.9 V instead of the bit it held.

A TSPC flop on the clk pin in place of s0 and s1 had 117 ps of hold at ff, but its output
dips as clk rises and changes before s2 and the word latch of q[3] close on clkn and clkp.
The scratch run of rx_dq and rx_div at tt (schematic) had 17 errors in 160 bits.

Fix: s0 and s1 are clocked inverters on clkn and clkp like the shift stages, so each
hand-over races no more than theirs do.
