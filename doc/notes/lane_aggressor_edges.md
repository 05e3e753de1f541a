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
1.8 times the victim's and peak slopes at 0.6 to 0.7 of it at ss. A short run of the
aggressor alone on the package now corrects the source against the two pads' mean edges,
taking the pad as linear from source to pad, for at most three runs. The pad lag of the
kept source is measured in the same run, and the aggressors' delay puts their pad
crossings on the victim's.
