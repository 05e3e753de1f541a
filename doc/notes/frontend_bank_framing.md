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

The model's own instants (rospam/model.py, instant) now follow the same rule: the bank's
clock edge is reduced modulo 2 UI and the aperture added after it, so an instant may lie
a few picoseconds outside 0 to 2 UI. Training the logic again on the tt, ss and ff sets of
the lane bench on e09b5c2 (`python3 -m rospam.bringup plots`, model estimate) gave the
same margins, losses and trained codes as before the change, since no slicer sat across
the reduction at those codes. A unit test places an edge 10 ps before 2 UI with a 30 ps
aperture and checks that the slicer stays in its bank's sample.
