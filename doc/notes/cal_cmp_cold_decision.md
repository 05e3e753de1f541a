# cal_cmp: slow decision at ss and -40 C

At ss, -40 C and 1.71 V cal_cmp took 3.7 to 4.1 ns to decide 5 mV and up to 6.7 ns for
0.16 mV at cal_sel 2, whose inputs sit at 0.70 V. The offset search reads cal_out 6 ns
after the clock, and it stopped with cal_sel 2 still open 0.17 mV from its trip. At that
common mode the standard input pair is barely above threshold, and the 0.5 um
cross-coupled pair then regenerates slowly.

Fix: the input pair is LVT with the same 8 x 0.5 um, two a side, and the cross-coupled
pair is 0.25 um long. The table gives the time from the clock to oa and ob lying half
the supply apart at cal_sel 2, both swaps, for inputs 50 uV, 0.16 mV, 1 mV and 5 mV from
the trip (scratch copies of the bench's comparator deck, schematic).

| Design | ss, -40 C (ns) | ss (ns) |
|---|---|---|
| before | 5.7 to 6.0, 5.4 to 6.7, 4.6 to 5.1, 3.7 to 4.1 | 2.9, 2.7, 2.2, 1.8 to 1.9 |
| LVT pair only | 4.3 to 5.5, 3.1 to 3.4, 1.8, 1.2 | |
| LVT pair and 0.25 um latch | 1.9 to 2.0, 1.5, 1.1, 0.9 | 1.2, 1.1, 1.0, 0.8 |

The shorter latch adds its own mismatch, which the swap cancels. In the calibration
mismatch runs at ss and ff (20 fixed-seed samples each, schematic) the comparator's
offset sigma rose from 2.1 mV to 3.3 to 4.0 mV. With the swapped comparisons averaged,
as the calibration runs them, the driver stayed within 0.66 ohm (pull-up) and 1.54 ohm
(pull-down) of its nominal codes' impedance at ss and 0.25 ohm at ff, and the trimmed
level ratio at 0.987 (ss) and 0.986 (ff) or more, against 0.65 ohm, 0.65 ohm and 0.984
at ss before. The part that the swap does not cancel is 0.13 mV at most. Without the
swap the trimmed ratio falls to 0.952 at ss and 0.946 at ff, below the 0.96 held, against
0.971 and 0.963 before, so the swap is now needed for that row as well as for the
comparator's offset.
