# Logic: fine window split where the slicers cross the word boundary

The trainer's fine search scans the delay codes twice with all six slicers checked,
first with every threshold 4 codes above its centre and then 4 codes below, and trains
the DQ to the middle of the overlap of both scans' windows. At each code it tries one
bank order and, where that fails, the other.

## Failure

With the typical set remade from bring-up, which gives each slicer its own aperture
(the three slicers of a bank sample up to 34 ps apart), the logic bench's skews case
failed: DQ 5 ended with an empty fine window and the trainer stopped with cause 6
after 19,102 word clocks. Its scans, traced in Icarus, found these error-free codes at
ck_sel 2.

| Scan | Bank order 1 | No order passes | Bank order 0 | Longest run kept |
|---|---|---|---|---|
| thresholds 4 codes above | 18 to 22 | 23, 24 | 25 to 31 | 25 to 31 |
| thresholds 4 codes below | 16 to 22 | 23, 24 | 25 to 31 | 16 to 22 (first of two equal runs) |

The two runs kept do not overlap, so the window was empty.

## Cause

A slicer's decision moves to the next sample of its bank where its sampling instant
crosses the word boundary, and the bank order that frames the words changes there.
The model's front end reduces every slicer's own instant, aperture included, so the
three slicers of bank 0 cross it at codes 23, 24 and 25 at ck_sel 2 whatever the DQ's
skew. At codes 23 and 24 the bank's slicers disagree on the framing and no bank order
passes, so one eye reads as two runs. Each scan kept its own longest run, and the two
scans kept different halves. With a single aperture per bank the slicers crossed
together and no code failed there, which is why the old set passed.

The same split cut most DQs' windows at code 22. The trained point then sat early in
the eye. DQ 2 alone trained to ck_sel 2, dly 18, and lost 0.103 UI of the smaller
margin against the model's best code (ck_sel 3, dly 14).

## Fix

The second fine scan now covers only the first scan's window, so both keep the same
run. A fine run is also held over up to three failing codes. If the next passing code
passes in the other bank order, the run goes on and counts them. If it passes in the
same order, a new run begins, since that gap is a closure of the eye.

The middle of such a window can fall on a code where no order passes. The settled probe
then steps one code later, up to the window's end, and trains to the first code that
passes.

The trained point can so land next to the word boundary, one or two codes from codes
where the slicers disagree, rather than at the middle of the eye in time. The model's
front end frames each word the same way on every word clock, so those codes stay
error-free in this bench. A gap of four or more failing codes still ends a run.

## Results

Each figure comes from the logic bench in Icarus on the model's front end with
tests/cases/corner_tt.json. Nothing was run at ss or ff, since their parameter sets from
bring-up are not committed.

| Figure | Before | After |
|---|---|---|
| failures (skews failed) | 1 | 0 |
| lopsided_loss_ui (ck_sel 0, dly 15, best dly 14) | 0.0257 | 0.0257 |
| wake_word_clocks | 13 | 13 |
| timeout_flagged | 1 | 1 |
| reset_unknown_outputs | 0 | 0 |
| cells | 7,790 | 7,832 |
| skews case, word clocks to trained | not trained | 38,950 |
| bring-up case, word clocks to trained | 11,553 | 10,585 |
| DQ 2 alone, seed 1, loss against the model's best (UI) | 0.103 | 0.010 |

Over eight runs of `training_loss` after the fix (DQs 2, 3, 5, 6, 9 and 14, seeds 1 and
2) the trained point was ck_sel 2, dly 21 or 22, and the loss 0.010 to 0.017 UI.

The lopsided case is still one code late. Its window runs from code 9 to 21 at both
insets, while the model's eye at 1e-12 spans codes 10 to 18. The shallow right side's
error-free edge does not move in at an inset of 4 codes.

An inset of 6 codes was tried on the same bench and set. It trained the lopsided case
to the model's best code (loss 0) and the six DQs above to dly 21 or 22 (loss 0.010 to
0.017 UI), with every other case passing in 7,815 cells. It was not kept, because a
larger inset narrows every fine window and it has not been run on the ss and ff sets,
where an empty window ends training with cause 6.

## Later finding

The split came from the model's front end, not from the slice. The deserialisers of a
bank capture their slicers on one clock edge, so the three slicers' decisions always share
a sample, and an aperture only moves where on the waveform each slicer looks. The front
end now reduces the clock edge modulo 2 UI and adds each aperture after, and the bank's
slicers change framing together. With that, the span over failing codes trained the
same codes as a plain longest run on the tt, ss and ff sets of the lane runs on commit
077248e, and was removed (front end framing note).
