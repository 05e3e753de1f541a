# Lane: the comparison passed on an aggressor's data

The two aggressors carried PRBS7 from other seeds, which are shifts of the victim's
sequence (by 104 and 59 symbols), and the comparison searched 33 offsets and both bank
orders. Ideal slicers on the first aggressor's far end gave 288 bits with no error, so a
wiring slip that fed an aggressor to the receiver would have passed.

Fix: the aggressors carry PRBS9 and PRBS11, which no shift of PRBS7 matches, and the
bits are compared at one latency and one bank order from the lane's settings. The
measurement tests feed both aggressor patterns to the comparison at every offset from 0
to 23 and require errors on more than 30 % of the bits.
