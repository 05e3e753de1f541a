# Front end: one framing for the slicers of a bank

With the typical set remade from the lane run on commit e09b5c2, the logic bench's
skews case stopped with cause 6: DQ 1's low-slicer threshold scan found no error-free
code in bank 0. The ss set failed the same way on DQ 9. Both sets trained DQ 0 alone
without a fault, and the set made before the FFE passed the case.

## Cause

The model's front end took each slicer's sampling instant, aperture included, modulo
2 UI. Where the reduction fell between the apertures of one bank's slicers (low 24 ps,
mid 31 ps and high -3 ps after the edge at tt), the slicers' decisions landed in
different samples of the word, so a slicer was compared against the symbol two places
away at every threshold. The deserialisers capture a bank's three slicers on one clock
edge, so the slice never does this. The remade set's clock edge sits 87 ps later than the
old set's, which moved the reduction inside the skewed DQs' eyes.

## Fix

The front end reduces the clock edge and adds each slicer's aperture after it, so the
slicers of a bank share one framing and the aperture only moves their instants on the
waveform. The logic bench then passed every case on the new typical set (Icarus, 8
cases, 0 failures), and its skews and bring-up cases passed on the ss set as well.
The trainer's span over failing codes, which this artefact had called for, was removed.

The model itself (rospam/model.py, instant) still reduces each slicer's instant with its
aperture included. Its margins and the lane's latency tracing read those instants; the
lanes at the trained codes of tt, ss and ff had no slicer of a bank on the other side of
the reduction from the rest, but whether the model's margins are unchanged where one
is has not been checked, and the model was not changed.
