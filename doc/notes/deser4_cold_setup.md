# deser4: setup at ss and -40 C

At ss, -40 C and 1.71 V deser4's setup was 81 ps against the 100 ps held at ss. It is
set by deser4's own clock, not by the slicers. The pin inverter's 0.6 um PMOS raised
clkn 256 ps after clk fell and clkp fell 352 ps after it, against 207 and 300 ps at ss,
so s0 opened late in the half-cycle. The high slicer, which resolves before clk falls,
also had only 81 ps (slicer bench at that crossing, schematic).

Fix: the pin inverter's PMOS is 1.0 um. Setup and hold, from the slicer bench's nominal
run (schematic), are below. At ss and -40 C the low slicer misreads its +10 mV input, so
only the middle and high channels have figures there.

| Corner | Setup, before (ps) | Setup, now (ps) | Hold, before (ps) | Hold, now (ps) |
|---|---|---|---|---|
| tt | 216 | 287 | 88.3 | 85.4 |
| ss | 144 | 241 | 131 | 124 |
| ff | 283 | 324 | 56.6 | 55.2 |
| ss, -40 C (mid, hi) | 81, 81 | 211, 211 | 289, 144 | 279, 134 |

A 1.68 um PMOS gave 299 ps of setup at ss and 280 ps at ss and -40 C, but only 53.5 ps
of hold at ff. Kickback and the trimmed offset did not change. The wake bench at ss,
which runs bank 0's enable latch on rx_div's clocks, found the first good word 14.1 ns
after the wake at every pad level and every word after it right, as with the 0.6 um
PMOS.
