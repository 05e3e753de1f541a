# slicer_n and slicer_p: aperture skew

The NMOS slicer's sampling instant moves by about 35 ps between 0.9 V and 1.2 V input
common mode, while the PMOS slicer at 0.6 V samples 12 ps after the mid slicer (scratch
aperture run, tt, schematic). One slicer_p cannot sit within 10 ps of both NMOS slicers,
so the 10 ps budget is missed (47 ps against the high slicer). Internal clock buffers
that were meant to balance the apertures cost about 105 ps and were removed. It stays
on the pending list.
