# Lane: parse time grows with the square of the device count

The kit's continuous models define every device as a subcircuit that carries its own
.model cards with instance-dependent parameters, so ngspice expands each instance into
its own set of model cards. The first whole lane had about 7,300 device instances. It
spent 1,070 s in subcircuit expansion and 300 s in parsing before the first time step,
and used 6.9 GB (scratch run, tt).

Fix: the device count came down. The forwarded-clock lane lost its two ser2 and its LSB
mux4q (their outputs are static there), thr_dac went from about 290 to 135 transistors
and predrv from 472 to 259. Whole lanes now take about 25 minutes at tt with 3.4 GB.
