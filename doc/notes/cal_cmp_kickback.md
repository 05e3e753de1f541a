# cal_cmp: kickback and the hold latch biased the decision

The first cal_cmp had its StrongARM inputs straight behind the selector and swap pass
gates and a NAND hold latch on oa and ob. With both inputs fed from ideal sources it
flipped at 9.7 mV instead of zero (scratch search run, tt, cal_sel 0, schematic). The
hold latch started from its midpoint and, while oa and ob were still deciding, pulled on
them through its own gates as it settled. The same run showed the input pair kicking both
inputs down by about 0.25 V when clk rose. Behind the pass gates a side fed from 75 ohm
recovers from that within the decision and a side fed from 40 kohm does not, an error
that moves with the signal when the inputs are swapped, so the swap would not cancel it.

Fix: a 1 pF MIM capacitor on each latch input holds both sides alike through the
decision and cuts the kick to 20 to 40 mV, and two inverters keep the hold latch (now NOR)
off oa and ob. With the inputs fed through the replicas' own resistances the trip point
is within 0.05 mV of zero at cal_sel 0, 1 and 3 and within 0.2 mV at cal_sel 2, where one
input comes through a 53 kohm tap and the other from 25 ohm (tables and mismatch runs,
tt, ss and ff, schematic). The capacitors need about 1 us of settling before each
decision behind the 40 kohm divider.
