# predrv: slow FFE leg gates

The FFE leg gates are driven through pass gates, from the base leg gate (present
symbol) or from the last inverter of the previous-symbol chain. In a scratch ss run of
predrv, drv_out and pad_esd into 50 ohm (ffe 1), the previous-symbol FFE gates had
20-80 % edges of 150 to 227 ps, against the 60 ps budget of the pre-driver, while the
base and code leg gates stayed at 26 to 59 ps.

Pass gates of 2.5 / 5 um and a 3 / 7.6 um last inverter brought them to 106 to 153 ps,
but loaded the base gates through the present-symbol pass gates, whose pull-down gate
then rose in 72 ps at ffe 0. That change was not kept, so every figure of the tx bench
and the lane stands on the 1 / 2 um pass gates.

Not fixed. The FFE legs carry at most 1/8 of a segment, so their slow gates round the
tap's step and the tap weights are still within 0.002 at tt, but a buffer per FFE gate
(12 more transistors a lane) or a driver that selects at its input would meet the budget.
