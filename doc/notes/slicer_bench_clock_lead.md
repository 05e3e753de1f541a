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

Fix: the clock source leads each search and timing edge by 150 ps and the search
starts at 0.25 ns, so that the first lead stays after time zero. clk now crosses 181 ps
after the nominal edge at ss and 70 ps at ff, and the slicers sample 184 to 230 ps and
58 to 89 ps after it, inside the window of 12 to 268 ps; the 30 mismatch samples at ss
and ff all landed. Resolve, setup, hold and kickback at ss moved by less than 2 ps or
0.1 mV against the earlier drivers (resolve 525.5 against 525.7 ps, hold 125.2 against
123.8 ps).

The apertures depend slightly on where the ramp passes the sampling instant: a lead of
170 ps in place of 150 ps moved the low slicer's aperture at ss from 19.6 to 17.8 ps and
the others by up to 1 ps. Figures below 2 ps apart are not told apart by this bench.
