# Lane: bank 0 samples early, and the slicer clock's low time wanders

With the clock phase at 2 the lane at tt had 4 bit errors in 288 at its best delay
code, 27 (codes 25, 26, 29 and 31 gave 6, 5, 8 and 24). All four were in bank 0's low and
high slicers, on symbols that follow the opposite extreme level. Bank 1 had none. In the
code-27 run the slicer clock's high time was 502.9 ps with 12.4 ps rms spread, but its
low time was 497.8 ps with 35.6 ps rms spread, measured edge to edge on v(clk) over the
settled part of the run (whole-lane scratch run, tt, schematic).

Cause: the spread was not jitter. mux4q's NAND4 merge gave each slot its own delay, so
the forwarded clock's periods alternated 1048 and 952 ps (the same run, taken as even
and odd cycles) and bank 0's sampling instants moved against the data by about 24 ps
each way. The outer thresholds also sat at their DACs' window centres, 55 to 70 mV
outside the middle of the sampled outer eyes.

Fix: mux4q's merge is symmetric in its four slots (see the note on mux4q), and the
lane's thresholds are set to the middle of each eye at the sampling instants of a tt run.
The clock's periods are now 1000.0 and 999.9 ps and the lane at tt compares 272 bits with
no error (whole-lane run, tt, schematic, with the estimated parasitics).
