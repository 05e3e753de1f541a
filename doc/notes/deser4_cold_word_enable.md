# deser4: word enable late at ss and -40 C

At ss, -40 C and 1.71 V the wake bench found no framing for its last words. The slicers
all decided right and bank 1's words were right, but bank 0's words carried wrong bits.
Its word enable is a dynamic node, en_b, pulled up while clk is high once clk500 or
clk250 falls. At -40 C the pull-up through the 1.5 um clocked PMOS reached only 1.15 V
before clkn shut it, and en, behind a 0.42 / 0.84 um inverter, fell only 30 ps before
the word latches opened again in the next slot, so they took bits of the next shift
(16 ns scratch copy of the wake deck with deser4's internal nodes written, schematic).
At ss the margin was 89 ps.

Fix: the clocked pull-up PMOS is 3.0 um and the enable inverter's NMOS 0.84 um, which
puts its trip point lower. en now falls 133 ps before the next opening at ss and -40 C
and 137 ps at ss. In the wake bench at ss and -40 C every pad level now frames, with
the first good word 14.1, 14.1 and 15.1 ns after the wake at 0, 0.45 and 1.35 V.

The wider clocked PMOS adds 1.5 um of gate on clkn, which slows clkn a little. In the
slicer bench deser4's setup at ss went from 240.6 to 224.3 ps (100 ps held), and its
hold at ff, set by the high slicer, from 55.2 to 51.6 ps (50 ps held); at ss, -40 C
setup is 192.4 ps. Leaving that PMOS at 1.5 um and widening the two 2 um pull-ups on
clk500 and clk250 to 4 um instead gave 107 ps between en falling and the next opening
at ss, -40 C (the same scratch deck), without loading clkn. It loads rx_div's outputs
with 24 um more gate across the six deser4 and was not run in the wake bench, so it was
not taken.
