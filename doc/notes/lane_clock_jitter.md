# Lane: bank 0 samples early, and the slicer clock's low time wanders

With the clock phase at 2 the lane at tt has 4 bit errors in 288 at its best delay
code, 27 (codes 25, 26, 29 and 31 gave 6, 5, 8 and 24). All four are in bank 0's low and
high slicers, on symbols that follow the opposite extreme level. Bank 1 has none. In the code-27 run the slicer clock's high time is
502.9 ps with 12.4 ps rms spread, but its low time is 497.8 ps with 35.6 ps rms spread,
measured edge to edge on v(clk) over the settled part of the run (whole-lane scratch run,
tt, schematic). Neither the delay_line bench, whose input is a clean 1 GHz source, nor
the channel bench shows such a spread, so it enters through the forwarded clock's
transmit lane or the received clock pad in the whole lane.

Not fixed yet. The next step is to probe the clock at the transmit pad, the receive pad
and ck_rx's output in the same run, to find which stage adds the spread.
