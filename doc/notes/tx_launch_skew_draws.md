# skew: the launch skew's margin lies inside the mismatch draws

The launch skew row takes the worst of 8 fixed-seed mismatch samples of two neighbouring
data slices. ngspice draws each kit device's mismatch in the order the deck expands, so
a block added ahead of others in tx_dq.sp hands the later devices other draws. The
post-tap hold latches added 112 devices to each slice ahead of the driver. On commit
2ef36a1 the skew bench at ss gave 23.9 to 54.3 ps over the samples, with sample 1 at
54.3 ps against the 50 ps limit, where commit 4ff024f without the latches gave 23.7 to
49.2 ps (skew bench, ss, schematic).

Scratch decks of the same 8 samples with the latches moved after every other device of
the deck, so that the other devices keep their earlier draws, gave 23.3 to 49.3 ps,
each sample within 1.0 ps of its value without the latches. The latches themselves
therefore move the skew little, and the miss comes from another set of draws on a row
whose worst sample was already 0.8 ps inside its limit.

In the worst samples with and without the latches the worst edge is the same kind, a
rise from level 1 to level 2 in slot 3. Both pads rise in two steps, the code legs first
and the delayed base legs about 125 ps later, and the neighbour's pad makes both steps
about 50 ps after the victim's. No fix is built. Reordering the deck to recover the
earlier draws would only choose a sample, so the row is pending.
