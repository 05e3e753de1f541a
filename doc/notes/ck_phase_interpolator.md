# ck_phase: partial swing at the mixing node

A slow mixing node with a large MIM swung only part of the rail, so any offset from the
squarer's threshold turned into 50 to 150 ps of duty and shift error. Cross-coupling
directly at the squarer outputs latched at ss.

Fix: a nearly full-swing mixing node (5 x 5 um MIM), a squarer of the same geometry as
the legs and a weak cross-coupled aligner one inverter later. The shifts are within
40 ps at tt and ff. At ss sel = 3 is 37 to 54 ps early (scratch phase bench, schematic),
which stays on the pending list.
