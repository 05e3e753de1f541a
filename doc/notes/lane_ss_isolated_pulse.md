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

Fix: the model now takes each FFE code's weight as the tx bench measures it at the pad
at the calibrated codes (0.030, 0.063 and 0.095 at ss), and the trainer keeps an FFE weight
whose score ties the best, since the few-word window hardly widens past a small weight
while a larger one still opens the eye at low error rates. At ss the logic then trains
ck_sel 0, dly 13 and ffe 3, and the lane had 0 errors in 272 bits with a worst eye of
157.8 mV and 0.575 UI (lane bench outside CI on commit e09b5c2, schematic). Judging each
weight on the mid slicer's inner eye was tried as well: it chose ffe 3 with the
aggressors aligned but ffe 1 at the worst pair, and was not kept.
