# predrv: gate capacitance taken twice too high

The pre-driver was first sized for 1.9 and 1.7 fF/um of gate capacitance. The switched
charge measured on the legs is 0.95 fF/um (PMOS) and 1.23 fF/um (NMOS), so the drivers
of the large legs were oversized and the small legs lagged. A single 2/4 um input
inverter driving a whole segment's gate stages also gave 76 ps edges at tt.

Fix: sizing uses the measured values and two buffer inverters follow the input
inverter. The slowest gate edge is 53.5 ps at ss against 60 ps. The leg-to-leg delay
spread is still 26 ps at tt and 36 ps at ss (scratch transient runs, schematic).
