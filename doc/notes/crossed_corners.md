# Crossed corners

The specification's supply and temperature ranges allow four crossings of process with
the other end of supply and temperature. These are ss transistors at -40 C and 1.71 V
with high R and C (ss cold), ff at 105 C and 1.71 V with low R and C (ff hot), ss
transistors with low R and C at 105 C and 1.71 V, and ff transistors with high R and C
at -40 C and 1.89 V. benches/crossed.toml holds them as corners beside the leaf cells
and the short benches, outside signoff/, and `make crossed` runs tx, delay_line,
channel, slicer (no mismatch sample) and the calibration replicas with cal_cmp's offset
search and the driver at the codes found, at each crossing, then the wake bench at ss
cold. Each bench's output goes to build/runs/. The target fails when a bench fails to
run; it judges no limit, so the figures are judged below.

## Runs on the mended design

`make crossed` was run on commit 4384a3e (schematic netlists, nominal devices), after
slicer_p, ck_phase, cal_cmp and deser4 were mended for ss cold (see the notes on
slicer_p's headroom, ck_phase at sel 3, cal_cmp's decision and deser4's word enable).
Every figure is judged against its row's limit, including rows that sign-off holds at
one corner only.

| Figure | ss cold | ff hot | ss, low R and C | ff, high R and C | Limit |
|---|---|---|---|---|---|
| TX slot error (ps) | 2.00 | 1.32 | 1.10 | 1.65 | at most 5 |
| Forwarded clock period error (ps) | 0.59 | 0.23 | 0.49 | 0.31 | at most 10 |
| a, b, c skew (ps) | 3.37 | 0.65 | 1.12 | 1.44 | at most 10 |
| ser2 setup / hold (ps) | 400 / 773 | 582 / 670 | 399 / 757 | 638 / 653 | at least 300 |
| ck_phase shift error (ps) | 24.9 | 26.7 | 25.0 | 19.2 | at most 40 |
| Delay line smallest / largest step (ps) | 22.4 / 24.7 | 10.9 / 12.1 | 13.5 / 15.1 | 12.8 / 14.9 | above 0 / at most 25 |
| Delay line range (ps) | 745 | 362 | 447 | 450 | at least 240 |
| Duty-cycle error at the slicer clocks (ps) | 6.74 | 6.25 | 2.34 | 9.92 | at most 10 |
| Channel loss / crosstalk at 1 GHz (dB) | 3.22 / -29.9 | 3.22 / -29.9 | 3.22 / -29.9 | 3.22 / -29.9 | at least 3.0 / -30 |
| Pad capacitance (fF) | 256.6 | 214.2 | 246.4 | 224.6 | at least 200 |
| Slicer offset after trim, nominal (mV) | 2.18 | 1.87 | 1.54 | 2.41 | at most 10 |
| Slicer kickback (mV) | 0.80 | 1.82 | 1.65 | 1.35 | at most 2 |
| deser4 setup / hold (ps) | 192 / 129 | 287 / 66.4 | 224 / 118 | 312 / 51.5 | at least 100 / 50 |
| Slicer resolve, worst of three (ps) | 602.5 (mid) | 353.5 | 525.7 | 284.3 | at most 400, open |
| Low slicer resolve (ps) | 482.3 | 303.9 | 405.5 | 238.3 | |
| Slicer aperture skew (ps) | 92.2 | 38.5 | 40.1 | 31.4 | at most 10, open |
| Driver pull-up / pull-down at the codes (ohm) | 49.95 / 50.27 | 49.85 / 49.40 | 49.63 / 49.35 | 50.11 / 50.00 | 45 to 55 |
| Level mismatch ratio, trimmed (untrimmed) | 0.9998 (0.983) | 0.991 (0.983) | 0.996 (0.982) | 0.991 (0.989) | at least 0.96 |

Every slicer now decides its +10 and -10 mV inputs right at every crossing, and cal_cmp
decides every step of its offset search within the 6 ns sample. The wake bench at ss
cold started rx_div in phase after 9 pulses at every pad level (9, 8 and 8 of them
clean at 0, 0.45 and 1.35 V), the threshold DACs were within 2 mV in 1.25 ns, and the
first good word came 14.1, 14.1 and 15.1 ns after the wake, every word after it right.

What misses at the crossings are the two slicer rows that are open at the locked
corners, each with three recorded attempts (the notes on slicer resolve and aperture
attempts). The mid slicer's 602.5 ps at ss cold is the ss figure's 525.7 ps grown with
the cold thresholds; deser4 takes the decision in the next half-cycle, so its setup
there is 192 ps. The low slicer's aperture moves later at ss cold, to 97 ps after its
clock, so the skew there is 92.2 ps. The duty-cycle error with high R and C at -40 C
and 1.89 V, 9.92 ps, and deser4's hold there, 51.5 ps, are the closest to their limits.
No run was made at the crossings with mismatch. The whole lane was run at ss cold
only, on the schematic outside CI (the runs' commit was not recorded), with the codes
that bringup trains there, aggressors aligned with the victim and 10 fF on each deser4
output. It had 0 errors in 272 bits with rx_dq's clk250 port unloaded or carrying 10 or
20 fF. With 30 fF on clk250 it fails, with 9 errors in 272 bits, because bank 0's words
take the next shift's bits. The port's load delays deser4's word enable and uses up the
margin of the word-enable mend. The fix is the integration rule in the README's block
description: one clock buffer beside the slice is the port's only load.

The same figures from the locked corners' benches on this design, outside CI (nominal
runs, schematic), are below for the benches whose cells changed.

| Figure | tt | ss | ff |
|---|---|---|---|
| ck_phase shift error (ps) | 18.6 | 19.1 | 28.9 |
| TX slot error, clock period error (ps) | 0.82, 0.10 | 0.82, 0.17 | 1.66, 0.52 |
| ser2 setup / hold (ps) | 547 / 691 | 394 / 759 | 643 / 655 |
| deser4 setup / hold (ps) | 273 / 80.7 | 224 / 118 | 312 / 51.6 |
| Slicer kickback (mV) | 1.41 | 1.33 | 1.67 |
| Slicer resolve (ps) | 387.8 | 525.7 | 285.0 |
| Slicer aperture skew (ps) | 28.1 | 33.9 | 31.3 |

The wake bench at ss and ff (longer.toml, schematic) on the mended deser4 found the
first good word 14.1 ns (ss) and 13.3 ns (ff) after the wake at every pad level, rx_div
in phase. The calibration mismatch run at ss on the mended cal_cmp is in the note on its
decision.

## Earlier rounds

The short benches (tx, delay_line, channel, slicer without a mismatch seed, and the
calibration replicas with the driver at the codes they give) were run once outside CI on
the schematic netlists of the committed design at 622da84. They ran at four crossings
that the specification's supply and temperature ranges allow. These are ss at -40 C and
1.71 V with high R and C (ss cold), ff at 105 C and 1.71 V with low R and C (ff hot and
low), ss transistors with low R and C at 105 C and 1.71 V, and ff transistors with high R
and C at -40 C and 1.89 V. Every figure was judged against its limit, including the rows
that sign-off holds at one corner only. The whole lane was not run at any crossing.

Where passives and transistors cross, every figure passed except the slicer rows that
are already open at the locked corners. The calibration found codes in range at every
crossing, with 49.4 to 50.3 ohm and a trimmed level ratio of 0.991 or better.

| Crossing | Row | Figure | Limit |
|---|---|---|---|
| ss cold | phase_shift_error | no clock at sel 3 (11.2 ps at sel 1 and 2) | 40 ps |
| ss cold | delay_monotonic, delay_step | -16.7 and 60.6 ps from code 30 to 31 | above 0, 25 ps |
| ss cold | clock_duty_error | 98 ps at code 0, 255 ps at code 31 | 10 ps |
| ss cold | deser4_setup | 81 ps, and the low slicer reads +10 mV as 0 | 100 ps |
| ss cold | slicer_resolve | 602 ps (mid), low unresolved | 400 ps |
| ss transistors, low R and C | slicer_resolve | 526 ps (mid), as at ss | 400 ps |
| ff hot and low | clock_duty_error | 16.3 ps | 10 ps |
| all four | slicer_aperture_skew | 22.7 to 80.0 ps | 10 ps |

### Causes

ck_phase at sel 3 dips its mixing node only to 0.51 V, and at -40 C the latch answers
with runts of 0.55 to 0.85 V that never toggle it. The latch and stages sized for the
phase wire did not change this. A wider or LVT mixing-input PMOS in the latch lets sel 3
toggle but compresses the steps. The worst shift error was 32.1 ps with a 6.72 um device,
which still missed the first cycle at sel 3, and 40.4 ps with an LVT 1.68 / 0.35 um
device (shift deck of the tx bench, scratch copies, ss cold only).

ck_rx's feedback pass gate rectifies at ss cold. Both of its devices are near threshold
at the 0.78 V replica bias, so the coupling node settles 80 mV above the bias and the
receiver's output carries 98 ps of duty-cycle error. The delay line then narrows the
short half-cycle further at high codes, which breaks its monotonicity at code 31. With the
pass gate removed and the 8.2 kohm resistor taken straight to the replica bias, the duty
error was 13.9 ps at code 0 and 22.1 ps at worst, with steps of 21.8 to 24.7 ps. An 8 or
16 um NMOS in the gate, against 4 um, made the error larger (delay_line bench, scratch
copies, ss cold only).

At ff hot and low the coupling node sits on the replica bias (0.925 against 0.924 V), but
the receiver trips above the replica and its output carries -11.1 ps. ck_split's clkb path
adds 6.6 ps. A 19 um replica PMOS, against the 17 um chosen at the locked corners, gave
-5.0 ps at the receiver and 11.6 ps at the worst tap (delay_line bench, scratch copy, ff
hot and low only).

slicer_p is too slow at ss cold. Its tail stays at 1.70 V, so the input pair carries
little current, and the cross-coupled NMOS have little overdrive while the outputs rise
through 0.6 to 0.9 V. The rising output reaches 1.1 V only as precharge starts, and q
rises as a 0.9 V glitch and returns. LVT cross-coupled NMOS of the same 2.5 um made the
+10 mV evaluation resolve, in 590 ps, though qb then stalled at 0.95 V for 300 ps in the
next evaluation. Wider NMOS, an LVT input pair or lower-trip output inverters did not
(slicer bench, scratch copies, ss cold only).

deser4's setup at ss cold is set by its own clock inverters, not by the slicers' resolve
time. clkn rises 256 ps and clkp falls 352 ps after clk falls, against 207 and 300 ps at
ss, and the high slicer, which has resolved before clk falls, also gets only 81 ps. A
1.68 um PMOS in place of the clkn inverter's 0.6 um gave 280 ps (slicer bench, scratch
copy, ss cold only).

cal_cmp decides an input 0.16 to 5 mV from its trip 3.7 to 5.4 ns after the clock at ss
cold, against about 2.5 ns at ss. The offset search samples at 6 ns, so it stopped with
an input 0.16 mV from the trip still undecided. The codes above come from the replica
sweeps with the offset search left out, since the calibration search takes no offset.

### Against the earlier round

None of the earlier misses at ss cold is gone. The resized ck_phase still gives no clock
at sel 3, and with ck_rx's replica bias and the new dly_line the duty-cycle error at the
slicer clocks grew from 79 and 119 ps to 98 and 255 ps at codes 0 and 31. The line's
largest step at ss cold, 24.3 ps before, now fails with the monotonicity row. At ff hot
and low the duty-cycle error grew from 10.2 to 16.3 ps. The slicer, deser4, channel and
calibration figures repeat those of the earlier round, since those cells are unchanged.
The earlier reading that deser4's setup at ss cold followed from the slicers' resolve
time does not hold.

These stand as open items in the pending list. None of the mends above was run at tt,
ss or ff.

### Mends after this round

Two of the misses were mended in ck_rx and deser4 (see the notes on ck_rx's feedback
switch, its first stage's trip point and deser4's setup at ss and -40 C). The delay_line
and slicer benches were run again on the mended design with the benches' clock loads
updated to deser4's new pin inverter (outside CI, nominal, schematic).

| Corner | Duty-cycle error, worst (ps) | Steps (ps) | Range (ps) | deser4 setup / hold (ps) |
|---|---|---|---|---|
| tt | 2.86 | 14.1 to 15.5 | 472 | 287 / 85.4 |
| ss | 3.91 | 20.0 to 23.7 | 690 | 241 / 124 |
| ff | 9.07 | 8.8 to 9.5 | 288 | 324 / 55.2 |
| ss cold | 6.74 | 22.4 to 24.7 | 745 | 211 / 134, mid and high channels, with the bench's earlier clock load |
| ff hot and low | 6.1, with the bench's earlier clock load | 10.9 to 12.1 | 362 | |

The duty-cycle rows now pass at both crossings, and ff, the locked fast corner, is the
tightest at 9.07 ps against 10 ps. deser4's setup at ss cold is 211 ps. What still fails
at ss cold is ck_phase at sel 3, the low slicer's decision on a 10 mV input, which
stops the slicer bench there, the slicers' resolve time, the wake bench, which finds no
framing for its last words with either ck_rx (cause not traced), and cal_cmp's slow decision. The
aperture skew misses at every crossing, as at the locked corners.


The ss cold misses listed here were mended in the runs above.
