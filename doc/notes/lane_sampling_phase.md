# Lane: first closed lane sampled early

The first lane that ran to the end, with clock phase 2 and delay code 18, compared 288
bits with 23 errors at tt. Every error was an LSB on a level-0 or level-3 symbol that
followed the opposite extreme, and the eye centre lay 0.26 UI after the slicer clock
edges, so the slicers sampled on the rising edge of the eye.

Fix: the delay code moved by 5 steps (about 72 ps at 14.5 ps a step), which puts the
clock edge one aperture delay (about 0.1 UI) ahead of the eye centre.
