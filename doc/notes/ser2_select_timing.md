# ser2: selects switched by clk250

The first redrawn ser2 switched its 2:1 selects and loaded the upper half of the word
directly on clk250. clk250 follows the p0 edge by ser_div's delay, about 0.64 ns at tt
at ser2's clock buffer and more at ss, and the q0 launch flop samples 1 ns after that
p0 edge. The tt scratch run of the serial path (schematic) gave slots 0 and 4 only 397
and 427 ps of setup, which would fall below 300 ps at ss.

Fix: clk250 is sampled on p270 (half) and half on p90 (whole). Each select and the
upper half's load enable switch on one of these, at least 500 ps from the edges that
sample them for any clk250 delay up to 1.2 ns, and the upper half now loads on the p270
edge half a period before d[0] leaves. The lowest margin at tt rose to 618 ps.
