# Model: the margin row read at an aggressor phase training never saw

The model put both aggressors at one common phase anywhere in the UI, chose the phase
that left the smallest best opening, and read the logic's trained point there. The logic
had trained with the aggressors at another phase, so its point sat outside the eye at
1e-12, and the timing margin row read 0 each side at tt, ss and ff, also where the
model's own best point at ss had 0.10 UI. The byte's DQs are launched by the same p
phases, so a neighbour's phase is fixed by the byte's skew and never roams the whole UI.

Fix: each aggressor's phase is swept on its own over the byte's skew window, +-50 ps
about the phase at which both switch with the victim at the TX pads, in 5 ps steps. At
each pair the model trains to its own best code, and the pair that leaves the smallest
margin there is the worst. bringup trains the logic once with the aggressors aligned and
again at that pair; the front end launches each aggressor at its own phase. Each side of
the row is the smaller of the two runs' margins, each read at that run's own trained
point and phase. The common phase anywhere in the UI is still searched, by margin at the
model's best code, and printed beside the row as a stress figure with no limit.
