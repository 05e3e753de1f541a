# ck_phase: a heavier middle stage stalls the latch at sel 3

The p phases' run along the byte loads each ck_phase output with about 340 fF behind
124 ohm at tt and 203 ohm at ss, which the 2 / 4 um output stage could not drive. A
larger output stage behind the 0.64 / 1.28 um middle stage drives it, but its own input
edge then slows down, to 249 ps rising and 320 ps falling at ss for an 8 / 16 um stage.
Growing the middle stage as well put sel 3 late. In the tx bench's shift deck (four
copies at sel 0 to 3, the run and the lane's gates on every phase, scratch runs at ss,
schematic) sel 3 was 82 ps late with a 1.28 / 2.56 um middle stage and an 8 / 16 um
output stage, and 116 ps late with 1.5 / 3 um and 16 / 32 um.

At sel 3 the mixing node discharges through all four units for only 500 ps before its
reset begins, and at ss it dips to 0.56 V, a little below the latch's threshold. The
NAND's n device on the mixing node stays partly on and fights its p device, so the
latch output stops near 1.2 V until the opposite latch falls and opens the stack. A
heavier middle stage on both latch outputs slows that opposite latch, and the wait grows.
A 1 / 1.3 um latch behind a 2 / 4 um middle stage still left sel 3 88 ps late.

Fix: the latch is sized with the middle stage it drives. The first design had a middle
stage of 1.3 times the latch's gate width, and 1.28 / 1.68 um against 1.28 / 2.56 um keeps
that ratio. The aligners follow the middle stage at 2 / 4 um. The output stage is 12 / 24
um, a taper of about 9 from the middle stage. The shift deck gave the figures below for
the chains tried (scratch runs at ss and ff, schematic). Edges and high times are those of p0 at the far end of the run at ss.

| Latch, middle, output stage     | Shift error ss, ff | 20-80 % rise, fall | High time of 2000 ps |
|---------------------------------|--------------------|--------------------|----------------------|
| 0.64/0.84, 0.64/1.28, 8/16 um   | 16.7, 26.5 ps      | 257, 188 ps        | 977 ps               |
| 0.64/0.84, 0.64/1.28, 12/24 um  | 15.1, 26.7 ps      | 204, 159 ps        | 989 ps               |
| 0.64/0.84, 1.28/2.56, 8/16 um   | 82.4 ps at ss      | 254, 179 ps        | 987 ps               |
| 1.28/1.68, 1.28/2.56, 12/24 um  | 20.4, 21.9 ps      | 186, 136 ps        | 995 ps               |
| 1.28/1.68, 1.28/2.56, 16/32 um  | 19.9, 22.0 ps      | 158, 121 ps        | 1003 ps              |
| 1.92/2.52, 2/4, 20/40 um        | 23.7, 18.2 ps      | 135, 103 ps        | 1006 ps              |

The chosen chain has the lowest worst shift error of those tried and keeps the phases'
high time within 6 ps of half the period at tt, ss and ff. ck_phase keeps its 112 kit
devices. Its edges miss the 80 ps budget. At ss the outputs rise in 177 ps and fall in
123 ps where they leave ck_phase, and the first restoring stages at the far end give 70
/ 65 ps in ser2 and 126 / 113 ps in mux4q, whose second inverter gives 46 / 39 ps
(scratch run of the tx bench deck at ss, schematic). The larger chains in the table
shorten the edges, but none reached 80 ps at the far end.
