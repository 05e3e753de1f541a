# Logic: trained point early of the model's eye

The trainer's last step chooses each DQ's delay code with all six slicers. It ran one
scan of the delay codes with every threshold at its trained centre, one word a probe,
and took the middle of the longest error-free run. The point it chose lay 1 to 3 codes
before the model's best code: with aligned aggressors and no FFE, an inner DQ (DQ 2)
lost up to 0.094 UI of the smaller margin against the code that the model's own search
picks.

## Cause

An error-free window counted over a few words is wider than the model's 1e-12 eye, and
wider on the side where the eye opens or shuts slowly. In the noise-free PRBS7 eye of
the typical set (the model's waveform, low eye, even symbols), the first error-free
phase is 0.34 UI before the model's eye centre and the last 0.25 UI after it, against
0.19 UI either side for the 1e-12 eye. The eye opens slowly and shuts steeply, so the
window's middle sits early, and more so where six slicers' windows overlap. Two smaller
faults added to it. Thresholds searched
with one word a probe came out up to four codes from those found with sixteen words,
which moves the window's slow side. The fine scan ended one code after the coarse
window, which the mid slicers had found at their nominal thresholds; at ss every fine
scan stopped at code 27 while the trained slicers still passed there.

The uneven delay steps were not the cause. The ss set's delay tables have steps of 19.9
to 23.8 ps, the tt set's 14.0 to 15.5 ps and the ff set's 8.8 to 9.5 ps. Over the windows
the logic found (10 to 26 codes) the middle in codes lies within 0.1 of a code of the
middle in time on both clock edges.

## Fix

The threshold and fine scans check 16 words a probe, and any probe stops at its first
error (in a threshold scan, once both banks have one). The fine search now runs two
scans of all six slicers, first with every threshold 4 codes above its centre and then
4 codes below, and reaches 4 codes beyond each end of the coarse window. The trained
code is the middle of the overlap of both scans' windows, the later of two middle
codes. On the slow side of an eye the error-free edge moves in with the threshold
offset, while on the steep side it hardly moves, so the overlap's edges stand about as
far outside the 1e-12 eye on both sides.

## Results

Each figure comes from `python3 benches/logic.py --loss --params SET`, which trains DQ 2
in Icarus on the model's front end (seed 1) and reads both points' margins from the
model with aligned aggressors and w = 0. The ss and ff sets were written by the
bringup bench (schematic) and are not committed; the lopsided set is
tests/cases/lopsided_tt.json, the typical set's responses reversed in time.

| Set | Before: point, margins (UI) | After: point, margins (UI) | Model's best | Loss before | Loss after |
|---|---|---|---|---|---|
| tt | 2 / 20, 0.085 / 0.252 | 2 / 23, 0.177 / 0.159 | 0 / 6, 0.170 / 0.165 | 0.080 | 0.006 |
| ss | 3 / 21, 0.047 / 0.241 | 3 / 23, 0.137 / 0.151 | 3 / 1, 0.141 / 0.144 | 0.094 | 0.004 |
| ff | 1 / 15, 0.183 / 0.205 | 1 / 16, 0.201 / 0.187 | 2 / 0, 0.190 / 0.194 | 0.008 | 0.003 |
| lopsided | 0 / 18, 0.235 / 0.102 | 0 / 16, 0.173 / 0.163 | 3 / 25, 0.164 / 0.172 | 0.063 | 0.001 |

Points are ck_sel / dly. The loss is not met on every DQ. Over eight runs a set (DQs 2,
3, 5, 6, 9 and 14, seeds 1 to 8) the largest losses were 0.020 UI at tt, 0.009 UI at ss,
0.022 UI at ff (two runs) and 0.032 UI on the lopsided set (four runs), each one code
from the best. The overlap's edges are whole codes, so its middle can be half a code
from the middle in time before it is rounded, and where each edge falls moves with the
DQ's patterns and noise. The trained code lands within one code of the model's best,
and one code costs 0.02 to 0.05 UI.
The logic bench's lopsided case lands one code off as well (0.022 UI, ck_sel 0, dly 15);
with the previous trainer the same case lost 0.052 UI (ck_sel 1, dly 10).

The logic grew from 7,547 to 7,790 cells (Yosys on the tt library, as the logic bench
counts), and training sixteen DQs in the skews case took 45,491 word clocks against
22,366 before; the four-DQ bring-up case took 11,678 against 5,946.

The fine scans were changed afterwards for eyes split where the slicers cross the
word boundary, as described in "Logic: fine window split where the slicers cross the
word boundary".
