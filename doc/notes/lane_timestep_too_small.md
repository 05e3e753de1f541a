# Lane: time step too small at ss

The whole lane at ss, with the FFE legs, the aggressors shaped from the victim's pad edge
and the trained codes, stopped at 10.88 ns with "Timestep too small" on a pull-down gate
node of the clock lane's pre-driver. The same deck ran cleanly when it was stopped at
11.5 ns instead of 89.6 ns. ngspice's largest step defaults to a fiftieth of the run, so
the step history, not the circuit, decided where Newton lost convergence.

Fix: the lane deck bounds the step at 50 ps. The same ss deck then ran to its end, as it
also did with Gear integration in place of the trapezoidal rule (scratch runs outside CI,
schematic). The bound was kept because it leaves the integration method as it was.
