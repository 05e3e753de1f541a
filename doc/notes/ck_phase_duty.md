# ck_phase: duty error of an inverter mixing node

A mixing node driven by inverter legs is pulled up by PMOS and down by NMOS. The
strength ratio of the two moved by about 1.9 between ss (105 C) and ff (-40 C), so on a
node that swings in 300 to 500 ps the rising and falling crossings moved apart. The
scratch phase bench (schematic) measured duty errors of -209 to -258 ps at ss and +7 to
+43 ps at ff for legs of 0.42 / 2.2 um at L = 0.5 um, and no sizing held both corners.

Fix: each output rises on its own mixing node's falling edge and falls on the falling
edge of the opposite phase's node, through a NAND set-reset latch of the two, so both
edges come from the same NMOS-and-resistor discharge. The latch's second edge lags its
first by one pull-down, which left +45 ps at ss and +27 ps at ff. Cross-coupled
inverters between opposite phases, as strong as the stage that drives them (1 / 2 um
against 0.64 / 1.28 um), pull the crossings together: the duty error is now 0.6 ps at
ss, 2.6 ps at tt and 6.1 ps at ff, and every edge is within 3.1 ps of its slot.

A mixer without input buffers first kicked its node 0.2 V beyond the rails through the
legs' gate-drain capacitance. Each leg's resistor now sits on the mixing node, with the
switches behind it.
