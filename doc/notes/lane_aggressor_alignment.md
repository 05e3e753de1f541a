# Lane: aggressors left mid-eye by a transmitter change

The aggressors' sources are launched at a fixed delay after the first word, set so that
their edges meet the victim's at the transmit pads. When the transmitter moved to one
timing reference its latency changed, and the victim's edges moved from 52 ps to 363 ps
modulo one UI at the pad while the aggressors' stayed at 188 ps. Each aggressor's
far-end crosstalk then reached the receiver about 0.35 UI before the victim's edge,
near the sampling point, and the eye at tt fell to 74 mV and 0.30 UI with 5 errors in
272 bits (whole-lane run, tt, schematic). The latency of the compared bits had moved
from 8 to 12 symbols in the same change.

Fix: the aggressors' delay was moved by 175 ps so their edges meet the victim's again
(363 ps against 368 ps in the next run), and the latency was set to 12. With the delay
code moved to centre the eye, the tt lane compares 272 bits with no error and an eye of
105 mV and 0.61 UI. The edge phases of both pads are worth checking again whenever the
transmitter's latency changes.

The same fault came back twice: at ss, whose transmit delay is about 0.8 UI longer than
at tt, and at every corner when therm_enc moved ahead of the final muxes. With the
aggressors' crosstalk at the middle of the ss eye, the model trained a point at which
bank 0's high eye was shut, and the ss lane had 5 errors in 272 bits. The delay is now
set at each corner by the bringup bench: it measures the victim's pad crossings in its
front run and moves the aggressors' delay by less than one UI to meet them (2.22, 2.13
and 2.39 ns at tt, ss and ff in the runs that followed). The model's crosstalk responses
are shifted by the same delay.
