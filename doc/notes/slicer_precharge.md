# slicer_n, slicer_p: weak output precharge and latch race

With 0.6 um output precharge devices the StrongARM outputs were not restored within
500 ps, so the slicer remembered old decisions. At high input common mode both outputs
also dipped past the next inverter's trip point together and the SR latch raced.
Precharging the intermediate nodes to VDD left the NMOS slicer unfinished within 400 ps
at 0.75 V common mode.

Fix: output precharge widened to 2 um (n) and 1.5 um (p), low-trip inverters before the
SR latch with a 2.5 um PMOS cross pair, and the intermediate-node precharge removed.
Resolve time for 10 mV at ss is still 415 to 581 ps against 400 ps (scratch resolve run,
schematic), which stays on the pending list.

The slicer bench now measures 451 ps (low), 526 ps (mid) and 487 ps (high) at ss, from
each slicer's clock crossing to q crossing mid-supply for 10 mV either side of its flip
level (nominal run, schematic). deser4 now takes the decision in the next half-cycle.
