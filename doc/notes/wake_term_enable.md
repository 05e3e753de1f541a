# Wake: the clock termination switches on late

The wake bench at ss with the clock trace at 0 V at the moment of wake counted 9 clock
pulses before rx_div started, of which only 6 were clean, against the 8 that the
architecture asks for. The bench counts a pulse as clean when it comes within 10 % of
each rail and its high time and the low time before it are within 30 % of 500 ps. The
first three pulses at the slicer clocks were 348, 675 and 492 ps high, the third after a
low of 338 ps, against 500 ps. Each swung rail to rail, so rx_div counted them. Its
start, its phase, the framing and the first good word were the same as with the trace at
0.45 V or 1.35 V (wake bench, ss, schematic).

The cause is term's enable chain. Its en_b inverter pulls the gate of the 600 um PMOS
switch down through a 2 um NMOS, and its en_n inverter drives the 160 um NMOS switch
through a 2 um PMOS. At ss en_b crosses mid-rail 1.05 ns after the wake, and en_n
reaches 0.62 V only after 2 ns. Until then the clock arrives at a pad that is
unterminated or terminated to one rail only, and the trace charged to 0 V rings up to
1.6 V. ck_rx's coupling node follows the pad, so the first pulses' duty cycle is off by
up to 35 %. With the trace at 0.45 V or 1.35 V the ringing is smaller and all 9 pulses
were clean at ss. With the trace at 1.35 V the first pulse was 657 ps high at tt and 665
ps at ff, and 8 were clean.

Fix: wider enable inverters in term, 8 / 8 um for en_b and 8 / 4 um for en_n (PMOS /
NMOS), with no device added. In a scratch wake run at ss with the trace at 0 V and those
widths in a copy of the netlist, en_b crossed mid-rail 0.46 ns after the wake and all 9
pulses before rx_div's start were clean. The wake bench on the changed term at ss then
counted 9 clean pulses at every pad level, with the same start (10.10 ns), framing and
first good word (14.10 ns) as before.
