# Lane: operating point at ff and the DACs' start

With the clock lane at ck_sel 1 at ff, ngspice found no operating point for the whole
lane: gmin stepping, true gmin stepping and source stepping all failed, and the
transient stopped at its first point. The dividers and latches give the slice several
operating points, and none of the three methods reached one. An rshunt of 1e12 ohm or a
gmin of 1e-10 did not help.

The lane now powers up from zero: its supplies ramp in 100 ps and the transient starts
with uic. That left the threshold DACs to charge their capacitor dividers through the
resistor strings from 0 V, with a time constant near 20 ns, so they were still 9 mV low
at the end of bringup's 37 ns front run. Bringup had fitted the DAC lines from those
outputs, 15 mV below the settled ones, and training at tt put the high thresholds three
codes too high. The lane then had 2 errors in 272 bits, both level-3 symbols after three
level-0 symbols, read by bank 0's high slicer with 29 mV over its threshold on a rising
input (whole-lane run, tt, schematic).

Fix, in part: the receive slice is held in idle until 2 ns and then woken, and bringup
takes the DAC lines from the last 10 ns of its front run, so the model's thresholds are
those the slicers see late in the run. The DACs still fall about 30 mV below their
settled value at the wake and recover with a time constant near 20 ns in the lane (tt,
schematic), far slower than the transistor wake bench's 0.9 ns from its idle operating
point, so the lane's thresholds drift by up to about 15 mV over its compared words. The
cause of the difference between the two benches is not found yet.
