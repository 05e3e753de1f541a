# tx: the p phases' run along the byte needs a stronger ck_phase output

The p phases run along the byte from one ck_phase past sixteen DQs, estimated at 340 fF
and 23 to 124 ohm each. tx_dq.sp and tx_clk.sp model the narrow run as four sections of
kit metal 3 (124 ohm at tt, 203 ohm at ss and 74 ohm at ff in an operating-point check),
with the DQ's serialisers and muxes at the far end. ser_div and its matching gates take
p0 to p270 at the near end, where they leave ck_phase. The tx bench's shift deck hangs
the same run on every phase, with the gates of ser_div at its near end and those of the
serialisers and muxes at its far end.

The run loads ck_phase's first 2 / 4 um output stage more than ten times over. In the tx
bench deck at ss (five final muxes, schematic) the phases at the far end swung only from
0.14 to 1.27 V, the pad lost its edges and the bench stopped on a missing edge. A
scratch ck_phase with an 8 / 16 um output stage met every row of the tx bench, but its
far-end edges at ss were 257 ps rising and 188 ps falling and its worst shift error was
26.5 ps at ff. Larger output stages needed a larger middle stage, which put sel 3 late
until the latch grew with it, as the note on ck_phase's latch load describes.

ck_phase now has a 1.28 / 1.68 um latch, a 1.28 / 2.56 um middle stage, 12 / 24 um
output stages and 2 / 4 um aligners, still 112 kit devices. With the run in both lanes
the tx bench met every row at every corner (scratch runs of the working tree with
SIGNOFF_* set, five final muxes, schematic).

| Corner | Slot error | a, b, c skew | Setup / hold | Clock period error | Shift error | Clock high time |
|--------|------------|--------------|--------------|--------------------|-------------|-----------------|
| tt     | 1.1 ps     | 1.0 ps       | 548 / 691 ps | 0.1 ps             | 18.3 ps     | 475 ps          |
| ss     | 1.2 ps     | 0.9 ps       | 394 / 759 ps | 0.1 ps             | 20.2 ps     | 467 ps          |
| ff     | 1.7 ps     | 1.4 ps       | 642 / 651 ps | 0.7 ps             | 22.0 ps     | 477 ps          |

The far-end edges at ss are now 186 ps rising and 136 ps falling. The forwarded clock is
high for 467 ps of each 1000 ps period at the pad at ss, against 455 ps without the run
and 456 ps with the 8 / 16 um stage. In a scratch run of the tx bench deck at ss with
more nets probed, the clock lane's mux4q output was high for 478 ps and the phases at its
far end for 996 ps of 2000, so about two thirds of the shortfall arises in mux4q and the
rest in predrv and drv_out.

With the run's delay at tt, the edge of a start-up symbol just ahead of the pattern
reached the pad after the first pattern symbol's instant, and the tx bench took it for
that symbol's edge. The bench now takes the pad latency and each segment's gate delay as
the delay after which the edges line up with the most instants of their kind.
