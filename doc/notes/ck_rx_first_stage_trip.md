# ck_rx: the first stage after the receiver set the duty error against temperature

With the feedback switch out of the way, the receiver's own duty error still spread over
15 ps between ss (+7.7 ps at 105 C) and ss at -40 C (-7.6 ps), with a 21 um replica
PMOS. tt, ff and ff at 105 C and 1.71 V lay between (-1.0, +0.5 and +0.1 ps). A wider or
narrower replica, or a different P to N in the later stages, moved the five corners by
similar amounts and left the spread (code 0 decks cut from the delay_line bench,
schematic).

The spread comes from y2, the 3.5 / 1 um inverter after the receiver. The level at which
y's own duty error is zero stays between 0.91 and 0.97 V at every corner, while y2's
static trip point is 0.90 V at ss and 0.80 V at ss and -40 C, where the standard PMOS is
weakest. y's edges are also slowest there (80 to 94 ps from 20 to 80 %), so the 0.12 V
turns into about 15 ps.

Fix: y2's PMOS is LVT, 3.5 / 0.35 um, with a 1.1 um NMOS. Its trip point is 0.93 V at ss
and -40 C and 0.96 to 1.01 V elsewhere, so its distance from y's balance level now
varies by 0.06 V over the corners, against 0.10 V before. The replica PMOS is 23 um
against 17 um, which moves the coupling node up to where the whole chain's rise and fall
balance. The figures below are the worst over the six slicer taps (delay_line bench,
schematic, the crossings with the kit headers of the crossed-corner runs).

| Corner | Duty error, worst (ps) | Code 0 | Code 15 | Code 31 | Steps (ps) | Range (ps) |
|---|---|---|---|---|---|---|
| tt | 2.8 | 1.2 | 2.5 | 2.6 | 14.1 to 15.5 | 472 |
| ss | 4.1 | 1.8 | 3.2 | 3.7 | 20.0 to 23.7 | 690 |
| ff | 9.0 | 6.7 | 8.6 | 8.6 | 8.8 to 9.5 | 288 |
| ss, -40 C | 6.8 | 4.8 | 6.1 | 3.4 | 22.4 to 24.7 | 745 |
| ff, 105 C, 1.71 V | 6.1 | 6.1 | 4.6 | 3.9 | 10.9 to 12.1 | 362 |

ff is the tightest corner. There ck_rx's output carries +6.9 ps and ck_split's clkb path
adds about 2 ps. At ff, 105 C and 1.71 V ck_rx is within 1 ps and most of the 6.1 ps
come from ck_split's clkb path. ck_rx draws 0.72, 0.62 and 1.05 mW at tt, ss and ff,
against 0.68, 0.59 and 1.00 mW before.
