# Lane: timestep too small in the pad diodes

The first whole lane stopped at 3.2 ns with "timestep too small" in the transmit pad's
NMOS-side ESD diode. The plain kit diode models, with the area in um2, have a series
resistance near zero, so a diode that clamps an edge overshoot switches too sharply for
the time step control.

Fix: pad_esd uses the kit's ESD diode models (diode_pw2nd_05v5_esd and
diode_pd2nw_05v5_esd), which carry 1.1 ohm of series resistance and scale the area by
1.54 inside. The drawn area of 80 um2 is given as 52. The pad capacitance is unchanged
(235.5 fF at tt, 205.4 fF at ff, channel bench).
