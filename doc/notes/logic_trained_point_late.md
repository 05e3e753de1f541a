# Logic: trained point late of the model's eye at 1e-12

The trainer's fine search scans the delay codes twice with all six slicers checked, first
with every threshold 4 codes above its centre and then 4 codes below, each scan over the
coarse window and 4 codes beyond it. The trained code is the middle of both scans'
longest error-free runs taken together. Where that window has two middle codes, the
point takes the later one only if the first edges of the two runs lie further apart than
their last edges. Through both scans the DQs of the other parity, the probed DQ's
neighbours, send levels 3 and 0 in turn instead of their PRBS7.

The training_loss row holds the logic's point within 0.02 UI of the model's best code in
the smaller margin, at tt, ss and ff with the aggressors aligned and at the worst pair of
the +-50 ps window, and on the lopsided eye (tests/cases/lopsided_tt.json). Before these
changes the point landed one or two codes late: 0.062 UI at tt, 0.046 at ss, 0.098 at ff
and 0.031 on the lopsided case.

## Cause

At tt and ff the few-word error-free window runs 2 to 6 codes past the model's eye on its
late side and about as far as the eye on its early side (the windows of the runs below:
codes 9 to 26 at tt against an eye open from 10 to 22, and 0 to 26 at ff against an eye
that shuts at code 20). Three effects put it there.

The model's eye is the span where the levels stay apart at some threshold, while each
fine scan holds its thresholds fixed. The overlap of the two scans' windows kept only the
codes where the eye was open 4 codes either side of the trained centre, which cut the
early edge more than the late one. Their union follows the model's definition more
closely.

The model closes the eye with the worst sequence of both aggressors at every cursor.
During training each neighbour sends PRBS7 at a fixed offset from the probed DQ, so the
probes see only a few of the aggressors' patterns. In a probe-level emulation of the fine
scans on the model's front end (Python, outside the benches, tt set, DQ 2, aggressors
aligned, no noise, ck_sel 2), the model's worst crosstalk shut its eye's last two codes
(open from 8 to 26 with the neighbours quiet, 8 to 24 with them), while the training
PRBS left the PRBS7 eye open from 7 to 27 either way. With the neighbours quiet both
eyes are centred on code 17. Full swings on the neighbours every symbol bring part of
that closure into the probes.

On the lopsided case, which mirrors the tt responses in time, the same crosstalk closes
the early side, and the window sits about one code early of the model's eye.

## Design attempts

Each figure is a `python3 -m rospam.bringup plots --set FILE` run (Icarus on the model's
front end, seed 1, model estimate) on the tt, ss and ff sets that the lane bench wrote on
commit e09b5c2 (schematic), and the logic bench's lopsided_loss_ui and cells. The sets
trained on are the ones measured against; no set is held out, and the tie rule of the
third attempt was chosen after looking at these runs.

| Attempt | Commit | tt, aligned / worst (UI) | ss, aligned / worst (UI) | ff, aligned / worst (UI) | Lopsided (UI) | Cells |
|---|---|---|---|---|---|---|
| Before (overlap of both windows, later middle) | 4ff024f | 0.062 / 0.047 | 0.001 / 0.046 | 0 / 0.098 | 0.031 | 7,757 |
| 1: union of both windows, tie toward their mean middle | 1cacdac | 0.062 / 0.047 | 0.001 / 0.046 | 0.010 / 0.098 | 0.031 | 7,879 |
| 2: as 1, neighbours swing fully through the fine scans | 247c223 | 0.031 / 0.016 | 0.001 / 0.046 | 0.010 / 0.098 | 0.031 | 7,966 |
| 3: as 2, an even tie goes to the earlier code | 1c7167c | 0.031 / 0.016 | 0.001 / 0 | 0.010 / 0.098 | 0.031 | 7,919 |

The branch is left on the third attempt. Its trained points are ck_sel 2, dly 17 at tt
(model's best dly 16), ck_sel 0, dly 13 and ck_sel 3, dly 18 at ss (the model's best
code at the worst pair), and ck_sel 1, dly 13 at ff's worst pair (model's best ck_sel 0,
dly 18). The training_loss row is 0.031 UI at tt, 0.001 at ss and 0.098 at ff, and the
lopsided row 0.031 UI. At ss the worst-pair point now has 0.121 / 0.117 UI, the model's
own best, against 0.166 / 0.071 before. Every other logic row is met: 0 failures in 8
cases, wake in 13 word clocks with no code change, the reference time-out flagged, no
unknown output after reset. The skews case trains sixteen DQs in 55,355 word clocks
against 52,348 before, since the second fine scan now covers the whole fine range; the
bench allows 60,000.

The same trainings with seeds 2 and 3 (the logic bench's train() through bringup's two
runs, outside the benches) gave these larger losses of the two runs at each corner.

| Trainer | tt, seeds 1 / 2 / 3 (UI) | ss (UI) | ff (UI) |
|---|---|---|---|
| Before | 0.062 / 0.054 / 0.078 | 0.046 / 0.021 / 0.021 | 0.098 / 0.098 / 0.098 |
| Attempt 3 | 0.031 / 0.023 / 0.031 | 0.001 / 0.021 / 0.022 | 0.098 / 0.098 / 0.079 |

At ss with seeds 2 and 3 the worst-pair training chose ffe 2 and ck_sel 3, where every
code lies at least 0.021 UI under the model's best code, which is at ck_sel 2.

## What is left

At tt the window still runs 3 codes past the model's late edge (codes 9 to 26), and the
point lands one code late, which costs 0.031 UI. The toggling neighbours show only part of
the worst crosstalk that the model assumes.

At ff's worst pair two things outside the fine search set the loss. The error-free
window is wider than the delay line can hold with both edges in sight at any ck_sel, so
the window at ck_sel 1 is cut at code 0 and its middle lies 5 codes after the model's
best code there. And bringup trains DQ 0, an edge DQ with one aggressor, while the row's
model eye is an inner DQ's with two. The two eyes' best codes differ by two codes at
ck_sel 0 (dly 20 against 18). Trained as DQ 2, with both aggressors, attempt 3 gave 0.031
/ 0.016 UI at tt, 0.016 / 0.012 at ss and 0.017 / 0.020 at ff (seed 1, outside the
benches), against 0.062 / 0.047, 0.016 / 0.012 and 0 / 0.039 before.

The lopsided case in the logic bench trains after the other cases, and its windows ran
from code 12 to 22 and 12 to 21, an even window whose middle is dly 17 against the
model's 18. Trained alone from reset with seeds 1 to 3, both the old and the new trainer
landed on dly 18.

## Not built

Edges extrapolated from two threshold insets, as a bathtub is extrapolated, were tried
in the probe-level emulation only. On these sets a larger inset moved the window's middle
later at tt and ss, and earlier on the lopsided case, each time away from the model's
centre: the emulated losses were 0.071 / 0.048 UI at tt, 0.026 / 0.040 at ss and 0.059
on the lopsided case (insets 2 and 6, extrapolated to 10). The noise that an inset
measures is a small part of the difference, and the crosstalk is not.
