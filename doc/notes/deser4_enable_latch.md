# deser4: enable latch too slow at ss

In the first cells, bank 0's deser4 sampled clk500 close to its edge at ss, because the
divider's output delay (about 0.5 ns) put that edge near the bank clock's falling edge.
The receive slice alone lost 68 of 240 bits at ss. The rebuilt deser4 first stalled its
enable pull-up at 0.79 V at ss, so bank 0 loaded two words in 4 ns.

Fix: 2 um pull-ups, a lighter enable load and a narrow PMOS in the clock-pin inverter,
so the enable latch closes later. The receive slice with six slicers, six deser4 and
rx_div compares 240 bits with no error at tt, ss and ff (scratch runs, schematic), with
70 devices a deser4 and 87 in rx_div.
