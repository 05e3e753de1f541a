# ck_split: skew over corners with the spine load

ck_split's last stages were sized for 44 fF of gate and 30 fF of wire. With each spine
modelled as 60 um of metal 3 from ck_split and five 40 um sections along the slicer
columns, every output carries about 40 fF more, and the 20-80 % clock edge at the farthest
slicer grew to 63.4 ps rising and 58.2 ps falling at tt. The clk to clkb skew there was
3.4 ps at tt, 5.9 ps at ss and 3.3 ps at ff, over the architecture's 3 ps budget at every
corner. The spine's own resistance adds little: the skew at ck_split's outputs was within
0.3 ps of the skew at the far taps.

The skew comes from the drivers' rise against fall. clk rises through a PMOS when clkb
falls through an NMOS, so any difference between the two pull strengths shows as skew of
one sign on the rising clk and of the other on the falling clk. The PMOS to NMOS strength
ratio moves between ss (105 C) and ff (-40 C), and the slower output edge made that
difference larger. At ff the output stage's PMOS edge lagged its NMOS edge by about 8 ps.
Cross-coupled inverters at the outputs or no cross-coupling at the predrivers made it
worse (up to 10.8 ps at ss and 9.5 ps at ff). The predriver cross-coupling offsets the
output stage's mismatch with one of its own, in the opposite direction, and a stronger
pair follows the corners more closely.

Fix: the spine drivers grew from 18 / 6 um to 27 / 9.5 um and the predrivers from
7.5 / 2.5 um to 9.5 / 3.2 um (fanout about 3). The predriver cross-coupling grew from
6 / 2 um to 11.5 / 3.8 um, 1.2 times the predriver. The NMOS width of the drivers sets
the balance at tt, at about 3.5 ps of skew per um. The device count stays at 22
transistors and two wire estimates. The 30 fF estimates now stand for the run to the
spine and the slicer stubs.

At the farthest slicer taps, delay code 27, the skew of rising clk against falling clkb
and of the reverse is now 1.60 and -1.13 ps at tt, 0.99 and -0.24 ps at ss, and -1.50
and 1.75 ps at ff. The 20-80 % edges are 47.5 / 41.9 ps at tt, 56.3 / 53.4 ps at ss and
40.2 / 31.6 ps at ff. The duty-cycle errors of clk and clkb are 6.7 and -3.2 ps at tt,
6.8 and -8.0 ps at ss, and 1.0 and -4.5 ps at ff, including the 4.8 ps that reaches
ck_split's input at tt. ck_split draws 1.12 mA at tt, against 0.84 mA before.

These figures come from a scratch transient of rx_clk and rx_dq with their real loads,
the clock pad driven from a 1 GHz source with 60 ps edges through 50 ohm of poly,
schematic netlists, 14 ns with the first 6 ns dropped. The figures before the fix at ss
and ff, and those at code 0 (tt, ss) and code 31 (ss, ff), come from a reduced copy of
rx_dq with the threshold DACs replaced by a poly divider and each deser4 replaced by its
clock inverter. At tt, code 27, that copy gave the same figures as the whole slice to
within 0.05 ps. At codes 0 and 31 the skew stays within 1.8 ps, and the largest
duty-cycle error is -8.6 ps on clkb at ss, code 31.
