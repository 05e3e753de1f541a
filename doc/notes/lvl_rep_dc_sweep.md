# lvl_rep: DC sweeps too slow at ff

The replica tables first came from DC sweeps of the replica nodes, one sweep for every
code and trim. With ngbehavior hsa, which the runs use, each DC point took 23 Newton
iterations at tt and 260 at ff, even when it started from the point before (3.5 and 26
with ngbehavior spe), and lvl_rep's sweeps took 86 CPU seconds at ff (scratch runs, tt
and ff, schematic), too long for a run that bringup makes at every corner.

Fix: two changes. The legs on one node are independent while the node voltage is held,
so sweeps at code 0 and at each single bit give every code by addition; this matched the
32 separate sweeps within 1e-10 A at tt. And each sweep is now a transient ramp over the
span and back, 2 us each way, whose two halves are averaged so that the node's charging
current cancels; the composed node voltages matched the DC sweeps within 4 uV at tt and
ff. tables() now takes 14 to 25 CPU seconds a corner.
