# Slicer bench: sampling outside the ramp window through ck_split

The slicer bench used to clock its slicers from two inverter chains sized as ck_split's
last stages, fed by complementary sources. Each slicer's aperture was taken from its
own clock pin, so the skew between clk and clkb never reached the figures, and both
banks looked the same.

With ck_split itself between one source and the two spines, clk crosses 327 ps after
the source edge at ss, 265 ps at tt and 220 ps at ff (slicer bench runs, nominal,
schematic). The slicers then sampled after the input ramp had passed its window, and
the aperture search ended at the edge of its bracket at every channel, which the bench
reported as a failure.

Fix: the clock source leads each search and timing edge by 170 ps, about ck_split's
delay at ff less 50 ps, and the search starts at 0.25 ns so that the first lead stays
after time zero. At ss clk now crosses about 157 ps after the nominal edge and the
slicers sample 160 to 210 ps after it, inside the window of 12 to 268 ps. The other
figures moved by less than 2 ps or 0.1 mV at ss against the earlier drivers (resolve
525.5 against 525.7 ps, hold 125.2 against 123.8 ps).
