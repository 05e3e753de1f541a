# Lane: eye aligned by its height, not by the latency

The first lane bench placed the sent symbols against the sampling instants at whichever
of 33 shifts gave the tallest eye, over a window one UI either side of each instant, and
reported the longest open span in that window. On the first tt run it chose an eye cut by
the window's edge (134 mV, 0.17 UI) apart from the latency that the bit comparison had
found, and taking the best of many misaligned eyes can overstate the height.

Fix: the symbol that each slicer clock edge sampled now follows from the latency of the
bit comparison and from the deserialiser's own pipeline. The pipeline offset is traced on
the receiver's data alone (each slicer's latched decision against the deserialiser's
word bits), never on the sent pattern, and the bench prints the decisions that the
deserialiser captured differently as capture_errors. The eye is the open span that holds
the sampling instant itself, so an eye away from its instant measures as shut. The
measurement tests hold a synthetic eye of 0.92 UI and one shifted 0.6 UI off its
instants, which must measure as shut.
