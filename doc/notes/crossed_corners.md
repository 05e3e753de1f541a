# Crossed corners

The short benches (tx, delay_line, channel, slicer without a mismatch seed, and the
calibration replicas with the driver at the codes they give) were run once outside CI
at four crossings that the specification's supply and temperature ranges allow, on the
schematic netlists of the design as it stood before ck_phase was resized for the phase
wire and before ck_rx took its replica bias and dly_line its new sizes. The crossings were ss at -40 C and 1.71 V with high R and C, ff at 105 C and 1.71 V
with low R and C, ss transistors with low R and C at 105 C and 1.71 V, and ff transistors
with high R and C at -40 C and 1.89 V. The whole lane was not run at any crossing.

Every figure passed at ff hot and low, and at both crossings of passives against
transistors, except the slicer rows that are already open at the locked corners
(aperture skew 22.7 to 31.6 ps, and a 10 mV resolve of 526 ps with ss transistors). The
calibration found codes in range at every crossing, with 49.4 to 50.3 ohm and a trimmed
level ratio of 0.991 or better. The narrowest passes were the delay line's largest step
at ss cold (24.3 ps against 25) and the phase shift error at ff hot and low (32.3 ps
against 40).

Slow and cold is where blocks stop working:

- ck_phase at sel 3 gives no clock. Its mixing node dips to only 0.50 V at that setting,
  and at -40 C the latch answers with a runt that never toggles it. Sel 1 and 2 shifted
  within 9.5 ps. ck_phase has since been resized with a stronger latch and middle stage
  for the phase wire; that sizing has not been run at this crossing.
- The slicers resolve a 10 mV input in 503 to 602 ps, so deser4's setup falls to 81 ps
  against 100 ps, and the low (PMOS) slicer is still regenerating when precharge starts
  500 ps after its clock edge, so a +10 mV input reads as 0.
- The clock receiver's output carries 76 ps of duty-cycle error, and the slicer clocks
  79 ps at code 0 and 119 ps at code 31, against the architecture's 10 ps. ck_rx has since
  taken a replica bias for its trip point; that has not been run at this crossing.
- cal_cmp needs about 4 ns to separate 5 mV with its inputs near 0.70 V, against about 2 ns
  at ss, so the bench's 6 ns decision left an input 0.16 mV from its trip undecided.

These stand as open items in the pending list. The slow-cold crossing is the case to
keep when the slicers, ck_rx and ck_phase are mended.
