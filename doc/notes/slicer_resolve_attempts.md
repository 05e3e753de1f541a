# slicer_n and slicer_p: resolve time at ss

The architecture budgets 400 ps for a 10 mV input to resolve at ss. The slicer bench
measured 526 ps for the mid slicer, 487 ps for the high one and 451 ps for the low one
(nominal run, ss, schematic). A rerun of the same deck with the slicers' internal nodes
written shows where the mid slicer spends its time. Its StrongARM outputs reach the
inverter's trip point 241 ps after the clock crossing, and the latch takes the other 285
ps: 82 ps in the low-trip inverter, 117 ps in the NOR that pulls qb down and 83 ps in
the NOR that lifts q. A 0 passes one NOR less and took 453 ps.

deser4's hold at ff limits every change to the latch. The high slicer's q falls 168 ps
after the clock crossing for a large input at ff, which leaves 56.6 ps of hold against
the architecture's 50 ps. A latch that is faster for every input takes its gain straight
off that margin.

## Attempts

All runs are the slicer bench from a copy of the tree with only the two schematics
changed, nominal, schematic. Resolve is given for a 1 and a 0 (+10 and -10 mV), and hold
is the bench's figure at ff, set each time by the high slicer's falling q.

| Attempt | Change | Mid, 1 and 0 (ps) | High (ps) | Low (ps) | Hold, ff (ps) | Runs |
|---|---|---|---|---|---|---|
| before | | 526, 453 | 486, 407 | 401, 451 | 56.6 | base |
| 1 | slicer_n NMOS cross pair 1 to 2 um, slicer_p PMOS cross pair 2 to 4 um | 519, 447 | 437, 363 | 360, 408 | 51.1 | r1 |
| 2a | slicer_n: only the latch path of a 1 widened, slicer_p NAND latch widened | 391, 539 | 348, 494 | 401, 444 | 91.8 | r2 |
| 2b | slicer_n latch widened on both paths, slicer_p cross pair as in 1 | 440, 383 | 398, 342 | 357, 398 | 39.9 | r2b |
| 3 | LVT input pair, latch tuned path by path, slicer_p regeneration and tail | 379, 390 | 379, 373 | 331, 378 | 52.9 | r3r, fix |

Attempt 1 made the regeneration pairs stronger. The mid slicer hardly moved, because
while both outputs fall together the NMOS cross pair sits as a cascode above the input
pair and gives no positive feedback until the PMOS pair turns on. slicer_p gained about
40 ps.

Attempt 2a widened only the path of a 1 in slicer_n's latch: the set inverter's PMOS
from 0.42 to 1.0 um, qb's pull-down from 0.84 to 2.0 um and q's pull-up stack from 1.68
to 3.36 um. The inverter's trip point rises only from 0.71 to 0.77 V at ss, well under
the 1.04 V that the losing output dips to. A 1 then took 391 ps, but the wider pull-up
stack fights q's 0.84 um pull-down for a 0, which took 539 ps. Attempt 2b widened the
path of a 0 as well and brought hold at ff down to 39.9 ps. Between the two, the reset
inverter's PMOS and q's pull-down trade about 4 ps of resolve at ss for each ps of hold
at ff, which puts hold near 46 ps at a 400 ps resolve. The latch alone is no fix.

Attempt 3 added what changes that trade. An LVT input pair in slicer_n speeds the mid
level at ss more than the high level at ff, since the mid slicer has the least gate
overdrive at ss: alone it took the mid slicer's 0 from 453 to 417 ps and hold from 56.6
to 55.5 ps (run a1). The path of a 1 keeps attempt 2a's sizes, and the reset inverter's
PMOS is the knob for the path of a 0: at 0.6 um the mid and high 0 took 405 and 407 ps
with 57.5 ps of hold, at 0.7 um 383 and 369 ps with 49.2 ps (runs r3f and r3d). An HVT
PMOS there lies on the same line (407.6 ps and 59.4 ps at 1.0 um, run h2). The final
latch has 0.78 um there and 1.5 um in q's pull-down. In slicer_p, LVT devices in the
NMOS regeneration pair start the regeneration in a shallower common-mode rise and gained
20 to 30 ps without moving the aperture (runs r3j and r3k). Its latch has 3 um NAND
devices and 1.68 um inverter NMOS, whose 0.84 V trip point at ss stays above the losing
output's rise. slicer_n's tail went to 2 x 2 um and slicer_p's to 30 um for the
aperture, as the aperture attempts describe.

With the two inverters of different widths, oa and ob carried different gate loads,
which gave the slicers a systematic offset of 2.8 to 4.5 mV (mid) and 6.9 to 12.4 mV
(high). In a mismatch sample run with the timing run (ff, seed 2) the high slicer then
decided its -10 mV input as 1. The reset inverter's NMOS now makes up the difference
(2.22 um against the set side's 2.0 um), and the NMOS slicers' untrimmed offsets are
back at -0.3 to -2.4 mV.

## Result

Attempt 3 meets the row on the run without mismatch, but not with margin, and it was not
landed. The figures below are from the bench on its schematics (runs fix_ss, fix_tt and
fix_ff).

| Corner | Resolve (ps) | Setup (ps) | Hold (ps) | Kickback (mV) | Trimmed offset (mV) | Aperture skew (ps) |
|---|---|---|---|---|---|---|
| tt | 302.8 | 213.3 | 73.9 | 1.24 | 0.57 | 26.4 |
| ss | 390.2 | 144.9 | 107.7 | 1.08 | 1.13 | 28.0 |
| ff | 238.4 | 280.1 | 52.9 | 1.66 | 0.59 | 31.1 |

In three mismatch samples run with the timing run, resolve at ss was 392.8 to 401.6 ps
and hold at ff 48.0 to 55.8 ps, against 52.6 to 59.9 ps of hold over six samples with the
committed slicers. The bench takes both figures from its run without mismatch, so it
would pass a design whose hold at ff falls under the architecture's 50 ps in one sample
of three and whose resolve still misses 400 ps in one. In the rerun with internal nodes
at ss and ff, slicer_n's losing inverter output stays under 14 mV, slicer_p's losing
output rises to 0.66 V against its inverters' 0.84 V trip point, and q makes one clean
transition per decision. The committed slicers stay, and the row stays open at 526 ps.
Its best figure is attempt 3's 390.2 ps nominal and 401.6 ps over mismatch.

In five mismatch samples at tt (search only) the trimmed offset stays under 2.5 mV. The
mid slicer's untrimmed offset spreads wider with the LVT pair, -0.7 to 15.3 mV against
-6.2 to 8.3 mV before with the same seeds, which the trim range covers.

Attempt 3 keeps 21 devices in each cell. slicer_n's tail is 4 um of clock gate against 6 um and
slicer_p's 30 um against 20 um, so each clock spine (two slicer_n and one slicer_p)
carries 10 um more PMOS gate and 4 um less NMOS gate. The slicer bench still stands in
for the other slicers on each spine with the old widths. With 8 and 33 um in a copy of
the bench, resolve at ss was 391.5 ps, setup 142.4 ps and hold at ff 52.2 ps (runs
fixb_ss, fixb_tt and fixb_ff).
