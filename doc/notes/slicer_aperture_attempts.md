# slicer_n and slicer_p: aperture skew attempts

The architecture budgets 10 ps of aperture skew between slicer_n and slicer_p. The
slicer bench gives each slicer's sampling instant after its own clock crossing, and the
skew is the larger of the mid and high slicers' distance from the low one.

| Corner | Low, mid, high aperture before (ps) | Gap, mid to high (ps) | Low against the middle of the NMOS pair (ps) | Skew (ps) |
|---|---|---|---|---|
| tt | 22.2, 31.5, -4.7 | 36 | +9 | 26.9 |
| ss | 17.8, 49.1, 1.3 | 48 | -7 | 31.3 |
| ff | 22.0, 14.9, -7.2 | 22 | +18 | 29.2 |

Two things keep the skew over budget. The NMOS gap needs to be under 20 ps at every
corner for one low slicer to sit within 10 ps of both. And slicer_p moves by 25 ps
against the NMOS pair from ss to ff, so even with no gap a fixed slicer_p would miss at
one corner. The attempts below each aimed at one of the two. All are slicer bench runs
from a copy of the tree with only the two schematics changed, nominal, schematic.

## Attempt 1: LVT input pair in slicer_n

The gap follows the input pair's gate overdrive at the two levels, which differs most at
ss where the threshold is highest. An LVT pair (nfet_01v8_lvt, same 8 um) lowers the
threshold, so the ratio of the two overdrives drops.

| Corner | Low, mid, high (ps) | Gap (ps) | Skew (ps) | Run |
|---|---|---|---|---|
| ss | 17.8, 27.2, -9.2 | 36 | 27.0 | a1 |
| ff | 22.0, 2.8, -18.2 | 21 | 40.2 | a1 |

The gap at ss fell from 48 to 36 ps but stayed at 21 ps at ff, and both NMOS apertures
moved earlier, which pushed the skew at ff to 40.2 ps. The LVT pair is what brings the
resolve time near its budget in the third resolve attempt.

## Attempt 2: clocked common-mode discharge in slicer_n

If a current that does not depend on the input level pulls both sides down, regeneration
should start at a fixed time after the clock whatever the level. Two NMOS devices from
xa and xb to vss, gated by clk, were added to slicer_n of run r3i, which has the LVT
pair (runs a4a and a4b, ss).

| Discharge devices | Low, mid, high (ps) | Gap (ps) | Skew (ps) | Run |
|---|---|---|---|---|
| none | 23.9, 27.2, -8.2 | 35 | 32.0 | r3i |
| 2 x 0.5 um | 23.9, 11.8, -29.7 | 41 | 53.5 | a4a |
| 2 x 1.0 um | 23.9, 2.3, -31.6 | 34 | 55.5 | a4b |

Both NMOS apertures moved 15 to 25 ps earlier and the gap stayed where it was. The
sampling window follows the input pair's own transconductance as the tail falls, not
only the common-mode fall of the outputs. The devices were not kept: they add two
devices and 1 to 2 um of clock gate per slicer_n. A sweep of the input level through the
ramp in place of the bench's bisection (scratch deck, ss, r3i) put the mid and high
instants 41 ps apart, so the gap is no artefact of the search.

## Attempt 3: placing slicer_p, and a narrower slicer_n tail

slicer_p's instant was moved by its clock path and its regeneration pair.

| Change | Effect on the low aperture | Runs |
|---|---|---|
| tail 20 to 30 um | 4.7 ps earlier at ss (28.6 to 23.9 ps), 10 um more PMOS gate per spine | r3g, a2 |
| PMOS cross pair 2 to 4 um, 20 um tail | 11 ps later at ss (17.8 to 28.6 ps) | base, r1 |
| PMOS cross pair 2, 3 and 4 um, with the 30 um tail and LVT NMOS pair | 13.2, 19.9 and 23.9 ps at ss | r3k, r3m, r3j |
| LVT NMOS cross pair | none (23.87 against 23.88 ps) | r3i, r3j |

With the LVT pair a narrower slicer_n tail, 2 x 2 um against 2 x 3 um, moved the high
aperture at ff 17 ps later (-17.2 to -0.4 ps) and closed the gap there from 22 to 9 ps.
At ss it moved the mid aperture 8 ps later and left the high one, so the gap there grew
from 35 to 43 ps (runs r3m and r3n). Unlike the standard pair, whose gap at tt stayed at
35 to 37 ps for tails of 3 to 6 um, the LVT pair's gap at ff depends on the tail.

The resulting design, that of the third resolve attempt, gives the figures below (runs
fix_ss, fix_tt and fix_ff).

| Corner | Low, mid, high (ps) | Gap (ps) | Low against the middle of the NMOS pair (ps) | Skew (ps) |
|---|---|---|---|---|
| tt | 22.5, 21.4, -3.9 | 25 | +14 | 26.4 |
| ss | 19.9, 35.0, -8.1 | 43 | +6 | 28.0 |
| ff | 21.7, 8.6, -9.5 | 18 | +22 | 31.1 |

While the latch's two inverters loaded oa and ob unequally, the high slicer carried a
systematic offset and its measured aperture was 10 ps later at ss and 11 ps later at ff,
which gave 17.6, 27.4 and 20.1 ps of skew at ss, tt and ff (run r3o). That design was
not kept because of the offset.

## Result

The row is not met, and the committed slicers stay. The best figure in a design that
meets the other rows on its nominal run is 31.1 ps at
ff, 28.0 ps at ss and 26.4 ps at tt, against 31.3, 26.9 and 29.2 ps before. In five
mismatch samples at tt (search only) it lies between 25.9 and 32.3 ps, against 22.3 to
28.4 ps before with the same seeds. With the bench's stand-in clock loads updated to the
new tail widths the nominal skew is 31.4, 28.9 and 29.0 ps at ss, tt and ff (runs fixb),
so the change against the old design is within what the clock load alone moves. Sizing
moves the gap at one corner at the cost of another, and slicer_p drifts by 16 ps against
the NMOS pair from ss to ff in this design. Meeting 10 ps needs a sampling instant set
by something other than the input pair's current, such as a sampling switch ahead of
each slicer, which is beyond the two cells as drawn.
