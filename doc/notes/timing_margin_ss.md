# Timing margin at ss

The model's margin each side of the trained point at ss is 0 UI against 0.120 UI. Three
design changes have been made for this row so far, each recorded with its figure.

| Change | Margin at the logic's point | Model's best code |
|---|---|---|
| Aggressors in the byte's +-50 ps window instead of the whole UI, measured apertures, slot errors and offsets in the model, FFE off | 0.024 / 0.097 UI | 0.056 UI at the worst pair |
| One-tap TX FFE and the pad slope held to 12.5 V/ns, logic's choice w = 1/24 | 0 / 0 UI | 0.059 / 0.078 UI at the worst pair |
| Fine delay search on the inner eye, thresholds 4 codes either side | included in the line above | |

The first line is a bringup run at ss before the FFE was merged, the second the bringup
run at ss on commit 6a52727 (both outside CI, schematic, model estimate). A run on
82ba2a5, where the training at the worst aggressor pair may choose the FFE weight as
well, kept 0 / 0 UI at the aligned point; at the worst pair the logic chose a larger
weight and its point had 0.160 / 0.095 UI against 0.127 UI at the model's best code.

## Cause

Three terms close the eye at 1e-12. Aggressors whose pads switch with the victim's TX
edges take about 0.07 UI each side. The three slicers of a bank sample up to 46 ps apart,
because slicer_n's aperture follows its input level, which takes about 0.04 UI. The
worst pair in the skew window takes a further 0.02 to 0.03 UI. The FFE gives back most of
it, but the logic chooses w = 1/24, where its mid slicers' few-word error-free window is
widest, while the model's best code at ss needs w = 3/24 (0.126 / 0.125 UI at nominal
weight). The tap at the pad is about three quarters of its nominal weight at ss, since
the FFE legs are fixed shares of the nominal segment. The logic's trained point then
misses the eye at 1e-12, whose slow side is narrower than the few-word window.

## Next changes

- FFE legs that follow the impedance code, so the tap holds its nominal weight.
- An FFE choice judged on the inner eye, as the fine search is.
- A per-slicer clock trim set by training, to remove the aperture spread.
