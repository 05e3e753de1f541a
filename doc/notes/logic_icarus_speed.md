# Logic: receive-side formulations that slowed Icarus

The chunk select in rx_lane was first a function called from continuous assignments,
then the same AND-OR written out. Both synthesise to the fewest cells, but Icarus spends
far longer on them than on a part-select. On a 300-word run of the logic with sixteen
receive clocks and training under way (instructions counted by valgrind), the committed
logic took 1.52 G instructions, the function 3.23 G and the written-out AND-OR 2.28 G.

Fix: the select is a case on the one-hot delay inside the receive clock's always_ff
block, with the interleave and window as continuous assignments. It synthesises to the
same AND-OR (rx_lane alone 321 cells either way) and takes 1.71 G instructions.
