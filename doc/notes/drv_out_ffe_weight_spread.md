# drv_out: FFE weight follows the fixed legs' spread

The FFE legs are fixed at 1/24 and 2/24 of the nominal segment conductance and split
from the base leg, so the output impedance does not depend on w and the replicas
calibrate the driver exactly. The calibration codes, though, bring the whole segment
back to 150 ohm, while the FFE legs keep their own spread. At ss the fixed legs are
about 0.78 of nominal (zpu 27 against 14 to 15 at tt), so the tap at the pad is
0.031, 0.064 and 0.096 for ffe 1 to 3 (tx bench, schematic), and ffe 3 misses its
nominal 0.125 by 0.029 against 1/48. At tt the weights are within 0.002.

Not fixed. Weights that track the calibration need FFE legs made of calibrated parts
(a copy of each code leg at 1/24 scale) or a code-dependent trim of the FFE legs, both
more devices than the lane's budget leaves. Training picks w by the eye, so the lane
runs at the weight that works best whatever its figure.
