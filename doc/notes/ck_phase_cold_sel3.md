# ck_phase: no clock at sel 3 at ss and -40 C

At sel 3 the mixing node discharges through one unit for 500 ps and through all four
for the next 500 ps before its reset begins. At ss, -40 C and 1.71 V it dipped only to
0.51 V (0.58 V at ss). The latch's PMOS on the mixing node, slowest at -40 C, lifted
the latch output for so short a time that it gave runts of 0.55 to 0.85 V and never
set. The tx bench's shift deck found no edge at sel 3.

Shorter leg resistors dip the node deeper, but they speed the discharge at every
corner, and at ff, 105 C and 1.71 V with low R and C the node then reaches the latch's
threshold before the late phase has had its share at sel 1. Resistors of 4 um fixed
ss, -40 C but put sel 1 41.7 ps early at ff, 105 C, against 40 ps. The discharge was
therefore left alone and the latch made to answer a shallower dip.

Fix: the latch's PMOS on the mixing node is LVT, 1.2 / 0.35 um, against a standard
1.68 / 0.15 um. The table gives the shift errors at sel 1, 2 and 3 on the rising edge
(the falling edge within 2 ps unless given) and the lowest point of the node at sel 3
at ss, -40 C, from scratch copies of the tx bench's shift deck (schematic).

| Change | ss, -40 C (ps) | ff, 105 C, 1.71 V (ps) | ss (ps) | ff (ps) | Node at sel 3 |
|---|---|---|---|---|---|
| none | no edge at sel 3 | -28.1, -11.2, -10.2 | -10.0, -20.1, -9.5 | -21.9, -3.2, -6.3 | 0.51 V |
| MIM 3.5 um against 4 um | -7.7, -16.9, +25.5 | | | | 0.41 V |
| resistors 4.5 um | -12.3, -20.1, +61.1 (+92.5 falling) | | -11.3, -21.1, -26.5 | -29.8, -8.3, -7.1 | 0.45 V |
| resistors 4 um | -13.8, -26.9, -15.0 | -41.6, -27.1, -13.5 | -14.1, -22.3, -33.4 | -37.7, -17.2, -8.5 | 0.40 V |
| late legs' resistors 4 um | -25.1, -52.1, -38.7 | -27.0, -14.9, -29.8 | | | 0.43 V |
| LVT PMOS 0.84 / 0.35 um | -14.5, -16.3, +30.3 (+50.7 falling) | -22.8, -7.5, -9.6 | | | 0.51 V |
| LVT PMOS 1.1 / 0.35 um | -14.7, -23.9, -13.4 | | | | 0.51 V |
| LVT PMOS 1.2 / 0.35 um (chosen) | -14.8, -24.9, -22.6 | -26.6, -11.2, -11.6 | -11.4, -19.1, -3.4 (+10.3 falling) | -28.9, -7.6, -7.5 | 0.52 V |
| LVT PMOS 1.3 / 0.35 um | -15.1, -25.4, -28.8 | | | | 0.52 V |
| LVT PMOS 1.68 / 0.35 um | -16.6, -27.4, -40.4 | -31.2, -16.6, -15.4 | | | 0.53 V |
| LVT PMOS 1.68 / 0.35 um, resistors 4.5 um | -22.4, -31.6, -48.4 | -37.5, -24.5, -17.7 | | | 0.47 V |

A narrower LVT device still stalls near the threshold at sel 3 and comes out late; a
wider one sets earlier on the slow first part of the sel 3 discharge and comes out
early. At 1.2 um sel 3 is 22.6 ps early at ss, -40 C, away from the stall at 0.84 um.
At ss the sel 3 rising and falling edges differ by 14 ps, where the node's 0.585 V
leaves the latch's NMOS partly on. The tx bench figures on this design are in the
crossed-corner note.
