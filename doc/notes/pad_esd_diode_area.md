# pad_esd: kit diode area units

The kit's diode models give the right junction capacitance only with the area in um2,
and then the series resistance comes out near 1e-11 ohm. That gave microamps of
numerical noise in DC runs and a "timestep too small" stop in some idle transients of the
termination keeper.

Driven transients ran cleanly at all three corners, so the true sizes were kept (area
80, perimeter 84). The keeper's idle current and voltage were measured with a 240 fF
capacitor in place of pad_esd, and the idle bench must watch for this.
