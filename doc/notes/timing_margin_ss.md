# Timing margin at ss

The model's margin each side of the trained point at ss is 0.121 UI on the left and
0.117 UI on the right against 0.120 UI. The left side is met; the right side is not.
Eight design changes have been made for this row, each recorded with its figure; the last two were taken out again.

| Change | Margin at the logic's point | Model's best code |
|---|---|---|
| Aggressors in the byte's +-50 ps window instead of the whole UI, measured apertures, slot errors and offsets in the model, FFE off | 0.024 / 0.097 UI | 0.056 UI at the worst pair |
| One-tap TX FFE and the pad slope held to 12.5 V/ns, logic's choice w = 1/24 | 0 / 0 UI | 0.059 / 0.078 UI at the worst pair |
| Fine delay search on the inner eye, thresholds 4 codes either side | included in the line above | |
| FFE weights measured at the pad in the model, tied FFE scores kept at the larger weight (logic chooses ffe 3, 0.095 at ss) | 0.146 / 0.135 UI aligned, 0 / 0 UI at the worst pair (ffe 2 chosen there) | 0.117 UI at the worst pair |
| Front end with one framing for a bank's slicers (front end framing note) | 0.148 / 0.071 UI | 0.117 UI at the worst pair, 0.138 UI aligned |
| Fine search on both windows joined, neighbours toggling through it (trained point note) | 0.121 / 0.117 UI | 0.117 UI at the worst pair |
| FFE legs that follow the impedance code, with the post-tap hold latches (FFE weight note; taken out) | 0.097 / 0.063 UI, the logic chose ffe 1 | 0.132 / 0.134 UI at ffe 3, worst pair |
| 3-bit aperture trim in both slicer types (slicer aperture trim note; slicer bench only, taken out) | not run, the logic sets no trim | |

The first line is a bringup run at ss before the FFE was merged, the second the bringup
run at ss on commit 6a52727. The fourth line trained the logic on the ss set of a
bringup run on commit 82ba2a5 with the tx bench's weights at ss added, and the last two on
the ss set that the lane bench wrote on commit e09b5c2, trained again with
`python3 -m rospam.bringup plots` (outside CI, schematic, model estimate). The row is the smaller margin of two trainings at the logic's own points:
with the aggressors aligned the logic trains ck_sel 0, dly 13 (0.148 / 0.137 UI), and at
the worst pair of the window (both aggressors 50 ps early) ck_sel 3, dly 18 (0.121 /
0.117 UI), the model's best code there. Before the last change it trained dly 19 there
(0.166 / 0.071 UI).

Two changes were tried and not kept. Judging each FFE weight on the mid slicer's inner
eye chose ffe 1 at the worst pair (0 / 0 UI). Threshold insets of 6, 8 and 10 codes in
the fine search moved the worst-pair point to the model's best code at an inset of 8
(0.121 / 0.117 UI) but left the tt point where it was, and the earlier of two middle
codes lost the aligned point's left side (0.102 UI).

## Cause

The model's best code at the worst pair has 0.117 UI, below the limit before any
training loss. The six slicers' instants spread over about 0.12 UI at the trained code
(doc/plots/bathtub_ss.png), because the three slicers of a bank sample up to 46 ps apart
and the two banks' clock edges differ. The FFE's largest code is 0.095 at ss, not its
nominal 0.125, since its legs are fixed shares of the nominal segment. Until commit
1c7167c the logic's point at the worst pair was also one code late; it now lands on the
model's best code (ss set of e09b5c2 trained again with `python3 -m rospam.bringup plots`).

## Next changes

- A per-slicer clock trim set by training, to remove the aperture spread.
- FFE legs that follow the impedance code, so the tap holds its nominal weight.
