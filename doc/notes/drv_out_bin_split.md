# drv_out: devices in the 5 to 7 um width bin

At ff and -40 C the kit's nfet model in the 5 to 7 um width bin aborts its parameter
check and the pfet in that bin runs weak. The weight-1 to weight-2 leg ratio came out
at 0.64 instead of 0.5.

Fix: every driver device in that width range is split into two parallel halves, which
puts each half in a well-behaved bin.
