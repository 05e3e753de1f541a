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
