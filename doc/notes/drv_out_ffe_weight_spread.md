# drv_out: FFE weight follows the fixed legs' spread

The FFE legs are fixed at 1/24 and 2/24 of the nominal segment conductance and split
from the base leg, so the output impedance does not depend on w and the replicas
calibrate the driver exactly. The calibration codes, though, bring the whole segment
back to 150 ohm, while the FFE legs keep their own spread. At ss the fixed legs are
about 0.78 of nominal (zpu 27 against 14 to 15 at tt), so the tap at the pad is
0.030, 0.063 and 0.095 for ffe 1 to 3 (tx bench, schematic), and ffe 3 misses its
nominal 0.125 by 0.030 against 1/48. At ff (zpu 6) the legs are about 1.3 times
nominal and the weights are 0.053, 0.107 and 0.161, 0.037 over at ffe 3. At tt the
weights are within 0.002, and the output resistance stays within 50.2 to 52.7 ohm at
every weight and corner, as the split intends.

Not fixed. Weights that track the calibration need FFE legs made of calibrated parts
(a copy of each code leg at 1/24 scale) or a code-dependent trim of the FFE legs, both
more devices than the lane's budget leaves. Training picks w by the eye, so the lane
runs at the weight that works best whatever its figure.

## Attempts with legs that follow the code

Weights are ffe 1, 2 and 3 on the tx bench (transistor schematic, outside CI), zout its
smallest and largest output resistance. RLM is the trimmed level mismatch of the replica
driver deck at the codes the tx bench found, run outside the bringup bench. The base rows
are the tx bench on 4ff024f, with RLM from the bringup bench of the CI run on 51f1bdf.

| Attempt | Commit | Corner | Codes zpu, zpd | Weights | ffe 0 | Worst error | zout min / max | RLM | Added kit devices |
|---|---|---|---|---|---|---|---|---|---|
| Base, fixed legs | 4ff024f | ss | 27, 28 | 0.030, 0.063, 0.095 | -0.002 | 0.030 | 50.18 / 51.30 ohm | 0.996 | |
| Base, fixed legs | 4ff024f | ff | 6, 3 | 0.053, 0.107, 0.161 | 0.000 | 0.037 | 51.03 / 52.73 ohm | 0.988 | |
| 1, trims at the pad side | 1fe8481 | ss | 26, 27 | 0.019, 0.068, 0.113 | -0.030 | 0.030 | 49.53 / 51.15 ohm | 0.996 | 104 in the lane, 72 in the replicas |
| 1, trims at the pad side | 1fe8481 | ff | 7, 4 | 0.041, 0.085, 0.127 | -0.002 | 0.004 | 51.18 / 52.98 ohm | 0.987 | 104 in the lane, 72 in the replicas |
| 2, trims at the rail side | f668d80 | tt | 16, 15 | 0.038, 0.078, 0.119 | -0.001 | 0.009 | 49.33 / 51.71 ohm | 0.993 | 104 in the lane, 72 in the replicas |
| 2, trims at the rail side | f668d80 | ss | 26, 26 | 0.042, 0.089, 0.135 | -0.003 | 0.012 | 49.77 / 51.09 ohm | 0.996 | 104 in the lane, 72 in the replicas |
| 2, trims at the rail side | f668d80 | ff | 8, 5 | 0.042, 0.086, 0.129 | 0.000 | 0.008 | 49.64 / 53.49 ohm | 0.990 | 104 in the lane, 72 in the replicas |

Attempt 2 met the row at all three corners on the tx bench. drv_out has 48 more kit devices (four per FFE leg) and predrv
four, and both transmit lanes carry them, so the lane deck grows from 3,534 to 3,638 kit
devices. zq_rep has 24 more and lvl_rep 48, which only the bringup runs carry. The FFE
pad pieces are shorter than the old legs' poly, so the estimate of poly on the pad falls
from 137.2 to 128.2 fF.

On attempt 2 the other tx rows stay met: slot error 1.83 ps at ss and 1.73 ps at ff,
a, b, c skew 1.63 ps at ss, ser2 setup 365 ps at ss and 613 ps at ff, and the pad's
steepest rise and fall 7.85 and 10.46 V/ns at ss.

Attempt 2 was merged and then taken out again. On the lane bench (outside CI, merged
with the post-tap hold latches, commit e46e151) the lanes at ss and ff had 0 errors in
272 bits, but the tt lane stopped in bringup: cal_cmp's offset search found the pull-up
comparison (cal_sel 0) tripping at the edge of its +-20 mV window at both swaps, so the
replica's zq node sat more than 20 mV from half at the calibrated codes. The cause was
not traced. A likely one is the step that the trim pieces add to the segment's
conductance where the code crosses a group of eight, next to the codes 15 and 16 that
tt calibrates to. At ss the logic then trained ffe 1 with the aligned aggressors, where
its coarse window at ffe 2 and 3 started at delay code 0 and counted half, and the
model's margin at that point fell to 0.097 / 0.063 UI. Legs that follow the code stay
the fix to aim at, with a step that keeps the replica's comparisons inside the window.


