# predrv: pad edges too steep at ss

The data pad's steepest edge was 19.2 V/ns rising and 20.9 V/ns falling at ss in the tx
bench (schematic, calibrated codes), against 12.5 V/ns, and each fall began with a bump
of about 50 mV. The legs are mostly poly (88 % of a pull-down leg, 74 % of a pull-up
leg), so a leg reaches most of its conductance while its switch is barely on, and the
pad moves during a small part of the gate edge. The bump is the rising gates' charge,
through the switches' gate-drain overlap, ahead of the switches turning on.

Slowing the stages that turn a switch on was not enough within the 60 ps edge budget.
In a scratch ss run of predrv, drv_out and pad_esd into 50 ohm, scaling them to 0.45 of
their width gave 12.9 and 16.3 V/ns with 84 to 98 ps gate edges, and slowing the base
legs alone to 0.4 gave 12.5 and 13.8 V/ns with 98 to 113 ps edges. Delaying the base
legs by two inverters of 0.42 / 1 and 2 / 5 um split each pad edge into two steps
150 ps apart, with a plateau half way.

Fix: the base legs take their data through two inverters (1.5 / 3.75 and 4.5 / 11 um)
and switch about 50 ps after the code and FFE legs, and the stages that turn a switch on
are 0.75 of their fanout sizing. The same scratch run gave 8.7 V/ns rising and
10.7 V/ns falling, base gate edges of 44 to 59 ps, a 29 mV bump and a small shoulder on
each edge. The pad delay grew by about 60 ps, which the clock lane shares.
