# ck_rx: feedback switch rectified at ss and -40 C

At ss, -40 C and 1.71 V the feedback pass gate (4 / 12 um, between the coupling node x
and Rf) rectified. Both of its halves are near threshold at the 0.78 V replica bias, and
x swings from 0.50 to 1.07 V across the gate, so its resistance differed between the two
half-cycles. x settled 80 mV above the bias, and the duty-cycle error at the slicer
clocks was 98 ps at code 0 and 255 ps at code 31, where the delay line narrowed the
short half-cycle until its last step went backwards (delay_line bench at that crossing,
schematic).

Taking Rf straight to the bias with no switch ended the rectification but opened a DC
path in idle. M9 holds y high, the receiver PMOS conducts backwards into the header
node, and the replica then drives its bias through Rf and the preset switch into the
pad. In the idle operating point of the wake bench at ss, x sat 0.16 V above a pad held
at 0.45 V and about 20 uA flowed into the pad (scratch copy of the wake deck,
schematic).

Fix: the switch sits between Rf and the replica's bias, where it carries Rf's current
but sees only the 50 to 90 mV ripple on the bias. It is a single NMOS, LVT and 32 um
wide, so it is well on at 0.78 V. Against no switch at all it moves the duty error at
code 0 by 1 ps or less at every corner. In the same place a standard 4 / 12 um pair left
84 ps at ss and -40 C, a 4 um LVT NMOS 13 ps there and 15 ps at ss, and a 16 um LVT NMOS
1 to 2 ps more than no switch (code 0 decks cut from the delay_line bench, tt, ss, ff
and the two crossings, schematic). The PMOS half is gone, so ck_rx has 20 devices
against 21. The switch still opens in idle, so x rests on the pad as before. In the wake
bench at ss, rx_div saw 9, 9 and 7 clean pulses before it started, in phase, and the
first good word came 14.1 ns after the wake at each pad level, as with the committed
design. The coupling node's offset after the wake decayed with a time constant of 4.3 to
5.1 ns against 5.4 ns before, the gate's resistance no longer adding to Rf (scratch copy
of the wake deck with x and the bias written out).
