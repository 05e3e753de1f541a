# slicer_n and slicer_p: aperture trim

The trim below is a recorded design attempt and is not in the slice. It was built on
the schematic and run on the slicer bench (commits 49ff006 to 3421dd2, kept on the
branch slicertrim). It was not landed, because the logic cannot set the trims yet and
at code 0 the trimmed slicers are worse than the present ones: the spread at code 0 is
58.1 ps at ss against 45.8 ps, and the resolve time 34 ps longer. The figures are those
of that branch.

## Design

Each slicer carries a 3-bit trim, trim[2:0], that moves its sampling instant later, so
that training can bring the three slicers of a bank together. The logic does not train
the trims yet. rx_dq takes one trim bus for each of its six slicers (tl0, tm0, th0, tl1,
tm1, th1), and the lane, wake and bringup decks drive them from the codes' trims entry,
all at 0 today. A deck whose codes carry no trims fails.

| Cell | Trim | Parts added |
|---|---|---|
| slicer_n | delays the tail device's gate | 1 kohm poly (R1) from clk to the tail's gate, three NMOS capacitors of 1, 2 and 4 units (1 x 1 um) on that gate, two inverters a bit |
| slicer_p | narrows the tail | the 20 um tail split into 5.5 um fixed and segments of 2, 4.5 and 8 um, each behind a PMOS switch of twice its width |

In slicer_n a capacitor's gate sits at vdd when its bit is set, so its channel forms
while the tail's gate is below vdd - Vt, which is where the tail turns on. With the bit
clear its gate is at 0 and only its overlaps and junctions load the node. The second
inverter of each bit is sized with its capacitor, because the clock edge pulls the
channel's charge through the capacitor's gate. The precharge devices stay on clk.

In slicer_p a set bit opens its switch and takes its segment out of the tail, which
slows the integration onto oa and ob. The clocked width is 20 um at every code and the
switches' gates are static, so slicer_p adds no clock load. slicer_n adds R1's poly on
the spine side (2.3 fF, about 1.5 um of gate, counted in the slicer bench's stand-in
loads), and at codes above 0 the spine sees the set capacitors through R1.

## Figures

Slicer bench runs at each corner, nominal, schematic. The bench measures every
slicer's aperture at each code 0 to 7, picks for each bank the codes that bring the
three apertures closest together from that table, and runs the searches again at the
picked codes for the spread.

| Figure | ss | tt | ff |
|---|---|---|---|
| Range, code 0 to 7, low / mid / high (smaller bank) | 46.3 / 45.4 / 40.4 ps | 36.2 / 43.7 / 39.6 ps | 22.6 / 35.3 / 37.2 ps |
| Largest step | 16.2 ps | 11.0 ps | 7.2 ps |
| Smallest step | -1.8 ps | 0.4 ps | 0.4 ps |
| Picked codes, bank 0 / bank 1 (low, mid, high) | 7, 0, 7 / 7, 0, 6 | 5, 0, 6 / 5, 0, 6 | 2, 0, 5 / 4, 1, 6 |
| Spread from the table | 12.8 ps | 4.5 ps | 1.4 ps |
| Spread at the picked codes | 12.9 ps | 5.5 ps | 2.1 ps |
| Spread at code 0 | 58.1 ps | 37.9 ps | 27.4 ps |

The steps at ss and tt are uneven. The high slicer's aperture at ss moves 10.6, 0.1,
10.2, 1.4, 16.2, 5.4 and 0.7 ps from code to code in bank 0 and stops near 64 to 66 ps
from code 6 on, and slicer_p's last step, down to 5.5 um of tail, is 16.1 ps. The mid
slicer's steps are 4.9 to 9.1 ps at ss.

At code 0 the slicers are no longer those of before. R1 and the capacitors' junctions
delay slicer_n's tail by 27.6 ps at ss (its gate crossing vdd / 2 after clk), and the
series switches weaken slicer_p's tail a little.

| Figure at code 0, ss | Before | Now |
|---|---|---|
| Apertures, bank 0 (low, mid, high) | 13.7, 48.8, 3.0 ps | 16.9, 75.0, 20.0 ps |
| Apertures, bank 1 | 14.1, 49.1, 3.2 ps | 20.5, 78.3, 23.4 ps |
| Resolve (mid) | 525.5 ps | 559.8 ps |
| deser4 setup / hold | 223.8 / 119.2 ps | 216.5 / 144.8 ps |
| Kickback | 1.31 mV | 1.32 mV |
| Offset before trim, mid | 0.44 mV | 0.12 mV |

At ff the resolve time went from 285.3 to 301.9 ps and deser4's hold from 52.9 to
67.0 ps.

## Waveforms

In the last aperture cycle of codes 0 and 7 at ss (bank 0), slicer_n's delayed tail gate
crosses vdd / 2 27.6 and 77.4 ps after clk. The high slicer's xa falls through 0.4 V
70.7 and 131.7 ps after clk and the mid slicer's 112.5 and 171.6 ps, so the whole
integration moves by about 60 ps, and oa and ob fall and split correspondingly later.
In slicer_p at code 7 the tail rises more slowly and settles 0.1 V lower, and oa and ob
pass 0.4 V 62 to 70 ps later than at code 0. The spine's clk edge flattens slightly
above 1.3 V at code 7, where it charges the set capacitors through R1.

## Structures tried first

Scratch bench runs at ss, nominal, with the added parts written into a copy of the cell
netlists. Each shift is against the same bench without the part, or, where the row says
so, with the resistor alone.

| Added part, on both sides where there are two | Mid | High | Low |
|---|---|---|---|
| 5 fF on slicer_n's xa and xb, on slicer_p's xa and xb | +10.8 ps | +5.1 ps | 0.0 ps |
| 10 fF on slicer_n's xa and xb, on slicer_p's oa and ob | +12.0 ps | +5.1 ps | +9.8 ps |
| 5 fF on the oa and ob of both | +10.9 ps | +5.1 ps | +4.9 ps |
| 10 fF on slicer_n's oa and ob | +22.8 ps | -15.6 ps, decision unfinished at the read | |
| slicer_n's tail from 6 to 2 um | +41 ps | +21 to +24 ps | |
| 60 fF on slicer_n's tail gate, behind 1 kohm in both cases | +52 to +61 ps | +53 to +62 ps | |
| 41 fF switched onto slicer_p's tail gate, behind 1 kohm in both cases | | | +10 to +12 ps |

The high slicer samples while its tail turns on, so capacitance on its integrating
nodes moves it by about 5 ps however large. xa and xb start each evaluation near 0.85 V,
where M4 already conducts, and a larger capacitor only starts them lower. Larger
capacitors on oa and ob leave the regeneration unfinished before precharge: with 20 fF
on slicer_p's oa and ob its resolve time rose to 579 ps, and with 30 fF it decided a
10 mV input wrong. Delaying the tail's gate moves the mid and high slicers alike, about
1 ps per fF at 1 kohm, so slicer_n got that trim. slicer_p's 20 um tail gate needs far
more capacitance for the same delay, so slicer_p got the narrower tail instead.

A unit of 1.25 um in slicer_n and a fixed part of 5 um in slicer_p gave 13.8 ps at ss
(scratch run), since the mid slicer's code 0 moved later by as much as the others'
reach grew.

## Open

The row's 10 ps is met at tt and ff but not at ss, where the spread at the picked codes
is 12.9 ps. The high slicer's aperture at ss stops near 65 ps, while the mid slicer at
code 0 sits 26 ps later than before. A trim with less delay at code 0, or one whose
reach does not stop, is the next step. The steps exceed 10 ps at ss and tt, and
slicer_p's range at ff is 22.6 ps. No mismatch sample runs the sweep, so the spread
over mismatch at the nominal run's codes is not measured.
