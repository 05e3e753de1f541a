# therm_enc: two-input gates speed up when both inputs move

A two-input gate is faster when both inputs switch together (00 to 11) than when one
does, which gave 55 ps of skew between a and b. Shared always-on head and foot devices
cut it to about 28 ps at tt, 51 ps at ss and 21 ps at ff (scratch serial-path runs,
schematic). In the tx bench the skew at the driver gates was 35.0 ps at tt, 58.6 ps at
ss and 23.3 ps at ff, worst on 0 to 3. MSB and LSB left two different muxes, and every
encoder gate that took both saw them at slightly different moments.

Fix: the encoding moved ahead of the final muxes. therm_enc now turns each of ser2's
four slot pairs into thermometer words while ser2 holds them, and identical mux4q send
a, b and c to the pre-driver, so no full-rate gate combines two bits. The b word passes
through the encoder like the others, so every word settles two gates after ser2's
launch.

A first version with three muxes derived mid1 and mid2 from a, b and c behind them. In a
tx bench deck with the level flags and trim gates probed (ss, schematic), the trim2 leg
then switched 246 to 288 ps after the segment legs, against -59 to +75 ps with the old
encoder, so at the sampling instant the trim still belonged to the previous symbol. The
level flags now get words and muxes of their own, and the trim leg switches within -13
to +38 ps of the segment legs. The first sizing of the words left 368 ps of ser2 setup
at ss. Stronger complements and a buffered b word, which leave two gates on each ser2
output, raised it to 438 ps.

The tx bench (scratch runs of the working tree, schematic, no wire on the p phases) gave
the figures below, before and after.

| Corner | a, b, c skew     | Slot error     | Setup, words included | Hold           | Clock period error |
|--------|------------------|----------------|-----------------------|----------------|--------------------|
| tt     | 35.0 to 0.9 ps   | 4.1 to 4.4 ps  | 750 to 580 ps         | 679 to 677 ps  | 0.4 to 0.4 ps      |
| ss     | 58.6 to 0.8 ps   | 4.7 to 5.2 ps  | 678 to 438 ps         | 736 to 733 ps  | 0.2 to 0.9 ps      |
| ff     | 23.3 to 1.1 ps   | 4.3 to 4.2 ps  | 798 to 662 ps         | 634 to 634 ps  | 0.6 to 0.5 ps      |

therm_enc has 88 kit devices instead of 59. The data lane has five mux4q instead of two
and the clock lane three instead of one with no encoder, so the lane grows by 200
devices. The slot error at ss is over its 5 ps budget. Its cause lies in the loads on
the p phases, described in the note on their run along the byte.
