# Logic: constructs Icarus would not build

The first build of the reduced logic in the logic bench (Icarus 13, -g2012) stopped on
three constructs that Yosys had accepted.

A for loop in an always_ff block that indexed a packed two-dimensional array by the
loop variable was refused as a non-constant select. The two planes are now written out.

Assignments of an enumerated state from a conditional expression needed an explicit
cast. They are if and else statements now.

An unpacked array as a module port ("array slices are not yet supported for continuous
assignment") failed for rx_lane's two FIFO entries. The port is a packed array, and the
top level collects the sixteen DQs' ports in an unpacked array of packed ones.
