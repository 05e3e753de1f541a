# Lane: aggressors with the bench's edges instead of the transmitter's

The aggressors in the lane and in bringup's crosstalk runs were 60 ps ramps behind
50 ohm. At ss their pad's steepest slope was 12.5 V/ns against 21.9 V/ns on the victim's
transmit pad, and the rising edges reached only about 6 V/ns. Far-end crosstalk follows
the aggressor's slope, so the lane and the model saw less crosstalk than the byte's own
DQs make.

Fix: bringup measures the victim pad's full-swing rising and falling edges in its front
run and gives each aggressor source that edge, still behind the 50 ohm kit poly resistor.
Fed the pad's own shape, the aggressor's pad came out slower (its pad and line filter the
source, and the pad shape already carries the line's slow settling), with 20-80 % times
1.8 times the victim's and peak slopes at 0.6 to 0.7 of it at ss. Short runs of the
aggressor alone on the package now correct the source against the two pads' mean edges,
taking the pad as linear from source to pad. Matching the mean edges left the rising
edges' peak slopes 15 % short, since a mean edge is smoother than the edges it averages,
so the later runs aim at a victim edge squeezed in time. The run closest to the victim's
figures and mean edge is kept, and its pad lag sets the aggressors' delay. At ss
(bringup, schematic) the aggressor's pad gives 53.0 and 50.9 ps and 14.9 and 19.3 V/ns
(rising, falling) against the victim's 58.6 and 52.5 ps and 15.5 and 20.4 V/ns.
