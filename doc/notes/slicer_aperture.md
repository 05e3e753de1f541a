# slicer_n and slicer_p: aperture skew

The NMOS slicer's sampling instant moves by 36 ps at tt between 0.9 V and 1.2 V input
common mode, 48 ps at ss and 22 ps at ff. The slicer bench measures the instant with an
input ramp of 0.4 mV/ps through the flip level, so it is the centroid of the slicer's
sampling window, taken from each slicer's own clock crossing. One slicer_p cannot sit
within 10 ps of both NMOS slicers, so the 10 ps budget is missed. Internal clock buffers
that were meant to balance the apertures cost about 105 ps and were removed earlier.

A narrower slicer_n tail moves both NMOS apertures later by the same amount and leaves
the gap as it was: 35, 37 and 36 ps at tt for tails of 6, 4 and 3 um (scratch bench runs,
tt, schematic). The gap follows the input pair's current, which the input common mode
sets whatever the tail.

slicer_p's tail grew from 10 to 20 um, which moves the low slicer's aperture about 12 ps
earlier and puts it between the NMOS slicers. It adds 10 um of PMOS gate on each clock
spine. The skew below is the larger of mid and high against low, from the slicer bench's
nominal runs (schematic), with the same bench for both tails.

| Corner | Low, mid, high aperture (ps) | Skew, 10 um tail (ps) | Skew, 20 um tail (ps) |
|---|---|---|---|
| tt | 22.2, 31.5, -4.7 | 38.6 | 26.9 |
| ss | 17.8, 49.1, 1.3 | 27.5 | 31.3 |
| ff | 22.0, 14.9, -7.2 | 39.5 | 29.2 |

Over 30 fixed-seed mismatch samples the skew is 21.7 to 29.6 ps at tt, 27.6 to 38.6 ps
at ss and 6.7 to 41.2 ps at ff, where the high slicer's aperture spreads by 37 ps. It
stays on the pending list.

## Spread within a bank

The row now takes the three slicers of one bank together, each at its own threshold
level, and each aperture after the bank's own clk edge: clk rising for bank 0 and clk
falling for bank 1, the edges the model adds the apertures to. The bench clocks its
slicers through ck_split, so slicer_p's aperture holds the skew of the other ck_split
output. The largest gap, mid against high on the same spine, sets the spread.

| Corner | Bank 0: low, mid, high (ps) | Bank 1: low, mid, high (ps) | Spread, worst bank (ps) | Run |
|---|---|---|---|---|
| ss | 19.6, 48.8, 2.9 | 18.9, 49.1, 3.2 | 45.8 | slicer bench, nominal, schematic |
| tt | 23.1, 31.5, -2.6 | 23.0, 31.4, -2.8 | 34.2 | bringup's search decks, nominal, schematic |
| ff | 18.7, 14.4, -11.6 | 22.0, 17.7, -7.3 | 30.3 | slicer bench, nominal, schematic |

Over 30 fixed-seed mismatch samples the spread is 39.7 to 53.6 ps at ss and 22.1 to
53.2 ps at ff, where the high slicer's aperture in bank 0 ranges from -32.6 to -4.6 ps.
