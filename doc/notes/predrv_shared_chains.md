# predrv: one gate chain per leg

The first pre-driver gave every leg its own chain of input inverter, buffers, gate and
final inverter, 472 transistors in all. With the kit's continuous models every device
instance is expanded into its own model cards, so the cell made the whole lane slow to
parse, and the per-leg chains still spread the leg delays by 26 ps at tt and 36 ps at ss.

Fix: each data input drives one chain of an inverter, two buffers and an enable gate,
which drives every leg gate of its segment. Code legs take three transistors each and
share their static series device across the three segments. The cell has 259
transistors, the leg spread is 7.4 ps at tt and 12.2 ps at ss, and the slowest gate edge
is 48.5 ps at ss (scratch transient runs, schematic). Three stages alone were too few
for a path effort near 120, and pass gates on the lowering trims gave 75 to 100 ps edges,
so two buffers and NAND2 trim gates were used instead.
