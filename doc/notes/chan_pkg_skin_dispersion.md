# chan_pkg: skin-loss fit made the line dispersive

A first fit of R proportional to the square root of frequency with series R-L branches
brought an internal inductance as large as the external one, so Z0 and far-end
crosstalk rose with frequency.

Fix: the external inductance was held at 250 pH/mm and the capacitance, the skin
coefficient and the coupling were solved at 1 GHz. The line now has 3.25 dB loss and
-28.5 dB FEXT at 1 GHz (channel bench, tt), at the cost of a 226 ps delay.
