# drv_out: FFE weight follows the fixed legs' spread

## Cause

The FFE legs were fixed at 1/24 and 2/24 of the nominal segment conductance and split
from the base leg, so the output impedance did not depend on w. The calibration codes
bring the whole segment back to 150 ohm, but the fixed legs kept their own spread. At ss
(zpu 27) the legs were about 0.78 of nominal and the tap at the pad was 0.030, 0.063 and
0.095 for ffe 1 to 3, and at ff (zpu 6) about 1.3 times nominal with 0.053, 0.107 and
0.161 (tx bench, schematic), 0.037 over 1/48 at ffe 3.

## Fix

The tap has to be a fixed share of the calibrated segment, so its conductance must rise
with the impedance code as the code legs' does. Each FFE leg is now a data switch with a
pad-side poly piece and two trim pieces in series, and static switches short the trim
pieces when code bit 4 or 3 is set (zpu for the pull-up legs, zpd for the pull-down ones,
predrv inverting zpu[4:3] for the PMOS switches). The bit 3 piece is half the bit 4 piece
and the 2/24 legs are the 1/24 legs at half resistance. zq_rep and lvl_rep copy the new
legs with the code under search, so the calibration stays exact.

Two bits leave a sawtooth across each group of eight codes. On a DC scan of predrv and
drv_out at tt (pad held at vdd / 2) the ffe 3 weight runs from 0.119 at zpu 15 to 0.147
at zpu 24, and from 0.113 to 0.140 on the pull-down side, over codes 3 to 28. The tap
step at the pad reads 5 to 6 % below the DC weight, since the FFE gates are slow.

A first try put the trim pieces between the data switch and the pad. A leg that turned
off then charged the static switches' channels and junctions from the pad through its
pad piece, which left a slow tail on every step: ffe 0 read -0.030 at ss. The trim pieces
now sit between the rail and the data switch, where their nodes stay near the rail while
the leg is off, and ffe 0 reads -0.001 to -0.003. The data switch loses some gate drive
to the pieces' drop, which the replicas copy, and the pieces were shortened so that the
tap centres on ffe / 24 at the calibrated codes. A run of that topology before the
shortening read 0.109 at ffe 3 at tt.

## Attempts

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

Attempt 2 is the design. drv_out has 48 more kit devices (four per FFE leg) and predrv
four, and both transmit lanes carry them, so the lane deck grows from 3,534 to 3,638 kit
devices. zq_rep has 24 more and lvl_rep 48, which only the bringup runs carry. The FFE
pad pieces are shorter than the old legs' poly, so the estimate of poly on the pad falls
from 137.2 to 128.2 fF.

On attempt 2 the other tx rows stay met: slot error 1.83 ps at ss and 1.73 ps at ff,
a, b, c skew 1.63 ps at ss, ser2 setup 365 ps at ss and 613 ps at ff, and the pad's
steepest rise and fall 7.85 and 10.46 V/ns at ss. The lane has not been run on it.

## Limits

The weight at a code that starts a group of eight (8, 16, 24) is the highest of its
group, and a corner between the three signed off could calibrate there. From the tt scan
and the 5 % step loss, such a code would read up to about 0.139 at ffe 3, within the
row's 1/48 but with less margin than the three corners show. A third trim bit (code bit 2) on
the 2/24 legs brought a model fit's worst error from 0.011 to 0.008, for 28 more kit
devices in the lane; it is not built.
