# ser2: hold after the post-tap window

With the FFE, each segment word of slot k is read by the main mux in window k and by
the post-tap mux in window k + 1, so ser2's outputs and the segment words must hold
until 300 ps after window k + 1 closes. ser2 launches q[k] on the phase two slots after
its window, so its outputs change 700 to 790 ps after window k closes at tt and the
thermometer words up to 990 ps after, against the 800 to 1200 ps that the two windows
and both margins leave. The tx bench gives 261 ps of hold and 365 ps of setup at ss,
and 152 ps of hold and 613 ps of setup at ff.

The smallest hold comes from ser2's own outputs, which the bench counts against the
post-tap window because the segment words follow them through two gates. On the tx
bench at d2ec7da, ql holds 152 ps at ff and 261 ps at ss, and qc holds 235 ps at ff.
The smallest setup is qc's, 365 ps at ss, since the encoder adds up to 260 ps there.

## Launch phase

No launch phase fits every corner. Measured from the post-tap window's close, which is
the launch phase's edge, the words change 152 to 387 ps later at ff and 261 to 635 ps
later at ss. The 1 ns between the post-tap window's close and the next main window's
opening, less both margins, leaves 300 to 700 ps. The fast corner needs 148 ps more
delay, while the slow corner takes only 65 ps more. A launch edge half a slot later,
interpolated from two phases, would leave about 115 ps of setup at ss before the mixer's
own delay, so the path from phase to word would have to become about 200 ps faster at
ss. That is most of the encoder's delay, and this route was not tried.

## Design attempts

Each attempt keeps ser2 as it is and gives the post-tap muxes a held copy of the segment
words, taken at the end of the slot's own main window. The words then hold only past
their own window, and the post-tap muxes read the copies ha, hb and hc.

| Attempt | Held copy | Cell | Added kit devices |
|---|---|---|---|
| 1 | Static latch, pass-gate input and clocked keeper, open while the phase before the slot's own is high, its own two-inverter clock | tap_latch, one slot of three bits | 112 |
| 2 | One pass gate per word on the same phase and its opposite, the copy held on the post-tap mux's input gate | tap_pass, one slot of three bits | 24 |
| 3 | As attempt 2, with a sense inverter and a weak keeper (0.42 / 0.5 um) on the copy | tap_keep, one slot of three bits | 72 |

The tx bench took the held copies as new probes. It reads each copy against the next
slot's window and ser2's outputs and the thermometer words against their own window
only, since the latches close on the edge that ends that window. The synthetic lane of
the bench's tests carries the copies, and one test places a copy 250 ps after the next
window and a thermometer word 600 ps after its own, and the bench reports 250 ps and
600 ps.

Every figure below comes from the tx bench (`signoff sim`, one corner a run) on the
schematic netlists with estimated parasitics, at the commit named. The device counts
are kit device instances in the expanded tx_dq subcircuit, counted on the netlists.

| Attempt | Commit | Corner | ser2 setup | ser2 hold | Slot error | Pad slope rise / fall | tx_dq devices |
|---|---|---|---|---|---|---|---|
| None | d2ec7da | ss | 365.4 ps | 261.3 ps | 1.02 ps | 8.23 / 10.89 V/ns | 1500 |
| None | d2ec7da | ff | 612.6 ps | 152.2 ps | 1.16 ps | 15.31 / 19.21 V/ns | 1500 |
| 1 | 8dd28b6 | ss | 389.7 ps | 761.5 ps | 2.76 ps | 8.28 / 10.98 V/ns | 1612 |
| 1 | 8dd28b6 | ff | 640.0 ps | 653.3 ps | 0.86 ps | 15.36 / 19.22 V/ns | 1612 |
| 2 | ac1cef4 | ss | 380.7 ps | 635.1 ps | 4.05 ps | 8.29 / 10.99 V/ns | 1524 |
| 2 | ac1cef4 | ff | 640.1 ps | 567.0 ps | 1.13 ps | 15.37 / 19.26 V/ns | 1524 |
| 3 | 924c7f4 | ss | failed | failed | failed | failed | 1572 |
| 3 | 924c7f4 | ff | failed | failed | failed | failed | 1572 |

The limits are 300 ps of setup and hold at ss and ff, 5 ps of slot error and
12.5 V/ns of pad slope. The ff pad slopes miss before and after every attempt. The FFE
tap weights and the output impedances came out as before at both corners.

In attempt 1 the smallest hold is ql's against its own window, 761 ps at ss and 653 ps
at ff, and the copies hold 686 ps after the post-tap window at ff. In attempt 2 the
copies set the hold, 635 ps at ss and 567 ps at ff, since the pass gates turn on at the
bare phase edge. The copies of attempt 2 stayed at their rails, at most 15 mV beyond
them, for the whole nanosecond that their gates are off, at both corners.

The slot error at ss rose from 1.0 ps to 2.8 ps in attempt 1 and to 4.0 ps in attempt 2.
In attempt 2 the worst is one class of edge, 0 to 3 in slot 1, 4 ps from its mean. The
cause was not traced.

Attempt 3 failed at both corners with "no data change lies between two windows". The
copies never reached half the supply, peaking at 0.72 V at ss and 0.69 V at ff, and
pulled qa[0] down to about 1.5 V at ss while the gate was on. The keeper is too strong
for a minimum pass gate behind the word's own gate. A keeper of 1 to 2 um length, or the
clocked keeper of attempt 1, would cure it, and neither was run.

## Waveforms

At ff on attempt 1, the window of slot 1 at 15.436 ns closes at 15.931 ns, and the
post-tap window that reads the copy runs from 15.936 to 16.431 ns. qm[1] changes at
16.665 ns, qa[1], qb[1] and qc[1] at 16.779 to 16.795 ns, which is 849 to 864 ps after
their window and 641 to 656 ps before the next window of slot 1 at 17.436 ns. The copies
ha[1], hb[1] and hc[1] change at 17.140 to 17.142 ns, 710 ps after the post-tap window and
795 ps before its next opening at 17.936 ns. The other three slots show the same order
with their words 50 to 70 ps earlier. Slot 1 is launched on p270, whose local clock in
ser2 carries six flops. Their copies change 690 to 712 ps after the post-tap window.

## Outcome

Attempts 1 and 2 meet 300 ps of setup and hold at both corners. Attempt 1 has the
larger margins and a static copy, and adds 112 kit devices, which by count would take
the lane deck's 3,534 to 3,646. Attempt 2 adds 24 but holds the copies dynamically and
leaves 1 ps of slot-error margin at ss. Neither is in the design. Landing one needs the
bench change above with its tests, the ser2_hold row's description and the shift
bench's far phase load brought up to date, and a lane run. Until then the FFE runs with
the smaller hold.

## Lane on attempt 1

The whole lane ran on commit 8dd28b6 at tt, ss and ff (`signoff sim -j 1
signoff/rospam.toml lane`, outside CI, schematic, tx bench and its tests as in that
commit). It had 0 errors in 256, 272 and 272 bits, with worst eyes of 181.9 mV and 0.640
UI at tt, 157.3 mV and 0.580 UI at ss and 122.7 mV and 0.685 UI at ff, against 181.8 mV /
0.640 UI, 157.7 mV / 0.575 UI and 123.3 mV / 0.685 UI without the latches (CI run on
51f1bdf). The deck held 3,646 kit devices and its transient took 1,303, 1,280 and 1,414 s
with three lanes sharing the machine. The trained codes were the same as without the
latches. Landing it still needs the items above and a CI run.

## Attempt 1 merged and taken out again

Attempt 1 was brought back with its tx bench change and tests (commit 2ef36a1, merged as
9e9bd8e) and taken out by c8b40f5. On the tx bench it gave the figures of the table
above at ss and ff, and the lane bench (outside CI, with the fine search of the trained
point note) had 0 errors in 256, 272 and 272 bits at tt, ss and ff, 157.3 mV and 0.580 UI
at ss, with 3,646 kit devices.

Two rows met before missed on it. The skew bench at ss gave 23.9 to 54.3 ps over its 8
mismatch samples, against 49.2 ps without the latches: ngspice draws each device's
mismatch in deck order, and the latches' 112 devices ahead of the driver hand the later
devices other draws. Scratch decks with the latches placed after every other device,
so that the earlier draws stand, gave 23.3 to 49.3 ps, so the latches themselves move
the skew by about 1 ps on a row that had 0.8 ps to spare. And bringup's training at the
worst aggressor pair at ss chose ffe 2 instead of 3, since its few-word window at ck_sel
3 came out two coarse steps wider at ffe 2. The model's best code at that weight has
only 0.089 UI, and timing_margin_left fell from 0.121 to 0.113 UI (bringup on the lane's
cells, outside CI). The trainer's choice of FFE weight by the few-word window, not the
latches, is what moved, but the row is met only without them, so the latches wait for an
FFE choice that follows the eye at low error rates.
