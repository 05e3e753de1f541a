# Logic: flat synthesis shared decodes across blocks

The bench counts cells after flattening, and two signals that fan out to many blocks
grew the count there. The checker's select over the sixteen DQs' words took the
trainer's DQ index, which also decodes into the code registers' write enables. Yosys
shared that decode and mapped the select as an AND-OR of it, about 250 cells more than
a tree of two-way selects. The lanes' mode came straight from the sequencer's state
decode, and the sixteen lanes' framing logic merged with it.

Fix: the select tree takes its own copy of the index, a word clock later, and the
sequencer drives the lane mode from a flop. The count fell from 8401 to 8128 and from
8064 to 7974 (Yosys on the tt library, as the logic bench counts).
