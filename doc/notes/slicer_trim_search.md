# slicer bench: threshold trim search

The first bench searched the DAC code in a clocked run with a new code every nanosecond.
At ss thr_dac's output overshot by about 30 % after a 16-code step and took several
nanoseconds to settle, so the search ended at code 48 for a flip near code 32 (scratch
bench run, ss, nominal, schematic). Each code is now tried in a short run of its own
from the operating point, where the DAC has settled, and the flip level and aperture are
searched afterwards in one clocked run at the flip code.

The flip in the clocked run can differ from the flip at rest by two codes. In one ff
mismatch sample the high slicer flipped 26.2 mV below its threshold when clocked and
about 37 mV below in the first evaluation after rest, and the input search, then two DAC
steps wide, ended at its edge (scratch bench runs, ff, schematic). A slow input ramp
through the flip, one decision a nanosecond, flipped at -25.8 mV going up and -27.1 mV
going down, so this is no hysteresis: the slicer's internal nodes start from other
levels after a rest. The input search now spans 4 steps
below to 5 steps above the target, and the trimmed code is estimated from the clocked
flip and chosen among it and its two neighbours, each settled in an operating point.

A first timing run came from a second circuit with the deser4 added, loaded in the same
ngspice run. Its transistors drew the same mismatch as the search's, but its DAC did
not: the low DAC's output at one code differed by 10 mV (scratch run, ss, mismatch
sample 2), and the 10 mV inputs were decided wrong. The timing run now uses the search's
own circuit, which carries the deser4 in every run without a seed.
