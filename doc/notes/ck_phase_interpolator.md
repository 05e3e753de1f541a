# ck_phase: slow mixing node and three timing references

The first ck_phase mixed each pair of phases through eight weak inverter legs into a 5 x
5 um MIM. Its mixing node rose in 636 ps and reached only 1.59 V at ss, so any offset of
the squarer's threshold became 50 to 150 ps of duty and shift error, and sel = 3 was 37
to 54 ps early at ss. Its 200 devices were then copied into ser2 as a replica to time
ser2's outputs, so the transmitter ran on three references: ser_div on the bench phase
ck0, ser2 on the replica, and mux4q on the p phases about 1 ns later.

Fix: ck_phase was redrawn with a mixing node that is reset high while its own phase is
low and then discharged through resistor legs (res_xhigh_po, 5 um), so only the falling
edge is interpolated. A set-reset latch of opposite phases makes each output, and its p
phases now clock ser_div, ser2 and mux4q alike. The cell has 112 kit devices. On the
scratch phase bench (four copies at sel = 0 to 3, each phase loaded by two mux4q and
four flop clocks, schematic) the shifts are within 17 ps of nominal at ss, 14 ps at tt
and 26 ps at ff, the outputs' 20-80 % edges are 68 ps at ss, and every edge is within
3.1 ps of its slot. The insertion delay is 0.59 ns at ff and 1.01 ns at ss, which is
only latency now.
