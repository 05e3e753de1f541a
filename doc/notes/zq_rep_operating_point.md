# zq_rep: calibrated at vdd / 2, the lane's codes at the levels

The replica calibration holds vdd / 2 across the pull-up, as the architecture asks with
its 150 ohm reference, and finds zpu 15, zpd 14 at tt. The lane's codes 14 and 13 were
chosen nearest 50 ohm at the level 3 and level 0 operating points into 50 ohm, where the
legs see about vdd / 4 and are about 1 ohm stiffer. Both are right for their definition:
at vdd / 2 code 15 gives 49.7 ohm and 14 gives 50.9 ohm, while at level 3 code 14 gives
50.0 ohm and 15 gives 48.9 ohm (driver DC runs, predrv and drv_out, tt, schematic). At
ss the two definitions give 27 and 26, at ff 6 and 5 for the pull-up.

The pull-down is calibrated against the calibrated pull-up, so at tt it lands on 14
(49.4 ohm, 0.3 ohm from the pull-up) rather than on 13 (50.5 ohm, nearer 50 ohm). A
calibration at the level points would need a 450 ohm reference with a 3/4 vdd divider.
This is left to the architecture; both choices sit well inside 45 to 55 ohm.
