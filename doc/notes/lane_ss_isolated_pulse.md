# Lane at ss: an isolated level-2 symbol read as level 1

The whole lane at ss with the one-tap FFE, the pad slope held to 12.5 V/ns, the
aggressors shaped from the victim's pad edge and the inner-eye fine search had 2 errors
in 272 bits, where the lanes before these changes had none. The logic trained ck_sel 0,
dly 16 and w = 1/24. Both wrong bits are the MSB of the same PRBS7 symbol, one period
apart: a level-2 symbol between two zeros on each side (0, 0, 2, 0, 0), which the mid
slicer read below its threshold. The deserialisers captured what the slicers decided
(capture_errors 0), and the worst eye about the sampling instants was 120.9 mV and
0.54 UI (clean-clone .ci/run on c9d4209, schematic).

Cause: the model puts the logic's trained point outside the eye at 1e-12 at ss (0 UI
each side, 0.087 UI at the model's best code), and the isolated pulse is the pattern that
closes the eye first. The logic chose w = 1/24 from the mid slicers' few-word window,
while its second training at the worst aggressor pair chose a larger weight whose point
kept 0.160 / 0.095 UI.

Fix: not made yet. The FFE choice and the fine search must be judged on the inner eye,
and the lane must be rerun at ss, tt and ff before these changes are merged.
