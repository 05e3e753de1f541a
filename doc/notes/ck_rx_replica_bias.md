# ck_rx: the trip point set the duty cycle once the pad edges came through the trace

With the delay_line bench driving the pad through chan_clk from a rail-to-rail 60 ps
source behind 50 ohm of poly, and the slicer columns' clock gates on the spines, the
duty-cycle error at the slicer clocks was 7.9 ps at tt, 9.6 ps at ss and 13.3 ps at ff
against the 10 ps budget. ck_rx alone gave +5.8, -7.2 and +10.6 ps, over its own 5 ps.
The bench's earlier 100 ps trapezoid straight into the pad had shown -6.1 and +6.7 ps
(delay_line bench, tt, ss and ff, schematic).

The self-biased receiver holds the coupling node at the mean of its own output, which
is VDD / 2, but an inverter's static trip point stays near 0.90 V at every corner while
VDD / 2 runs from 0.855 V at ss to 0.945 V at ff. With the trace's slower edges at the
pad, 40 mV of offset on the coupling node moves each crossing by about 10 ps, and the
feedback takes back only about half of it.

A diode-connected replica of the receiver on the same header and footer now sets the
coupling node through the 8.2 kohm resistor instead. At the first receiver size (9.5 /
2 um) the replica put ff at +0.9 ps but left ss at +11.4 ps, because the receiver's
output at ss rose and fell over about 100 ps and the next inverter's trip point turned
that into duty error. The receiver is therefore four times larger (38 / 8 um, header
and footer 76 / 16 um), which keeps its output edges short at ss. The replica's P to N
of 4.25 (17 / 4 um) against the receiver's 4.75 was the best of 15, 17 and 19 um. The
replica adds two devices and ck_rx draws 0.6 mW at ss and 1.0 mW at ff, against 0.3
and 0.4 mW before.

ck_rx's own duty error is now -2.0, +0.4 and +2.8 ps at tt, ss and ff, and the worst
over the six slicer taps and all 32 codes is 3.8, 2.5 and 5.0 ps. With the earlier
trapezoid source the worst is 4.6, 2.0 and 3.1 ps. In a scratch run that enables ck_rx
5 ns into a running clock, the first high time at the slicer clock was 374 ps at ss and
469 ps at ff, against 355 and 458 ps before the change, and every later one was within
30 ps of 500 ps (delay_line bench and scratch copies of its deck, schematic).

At the crossed corners the replica PMOS became 23 um, and the feedback switch and the
stage after the receiver changed with it (see the notes "ck_rx: feedback switch
rectified at ss and -40 C" and "ck_rx: the first stage after the receiver set the duty
error against temperature").
