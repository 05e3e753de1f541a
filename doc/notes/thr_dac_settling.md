# thr_dac: switches too weak and settling too slow

Transmission gates of 1/2 um are about 5 kohm near 1 V, so the DAC output settled from
idle in more than 55 ns at tt. Widening them to 4/8 um at the taps and 12/24 um at the
groups, with a 1.5 pF decoupling capacitor, brought settling to 40 to 49 ns at tt.

At ss it is still 58 to 76 ns to within 2 mV, against the 40 ns that the wake from idle
needs (scratch transient runs, schematic). The string needs about twice its current, a
smaller capacitor (less kickback margin) or a precharge path in idle. It stays on the
pending list.
