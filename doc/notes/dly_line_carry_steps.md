# dly_line: the carries into the upper bits made the largest steps

Each code bit switches binary-weighted copies of one MIM unit, yet the steps at the
carries into bit 4 and bit 3 stood out. At ss the step from code 15 to 16 was 23.8 ps
against about 22.1 ps either side, and the step from 7 to 8 was 22.6 ps against
21.9 ps. At ff the step from 15 to 16 was 9.2 ps against 8.7 ps. These carries set the
line's worst step at every corner (delay_line bench, tt, ss and ff, schematic).

The excess grows with the bit's place, by about 0.24 % of a bit's capacitance per bit
index. Part of it follows the code sweep. A switched-off bottom plate floats, and its
level depends on where in the clock cycle its switch opened. With the same line swept
from code 31 down to 0, the step from 15 to 16 at ss came out 0.8 to 1 ps smaller than
in the bench's upward sweep (scratch copy of the bench deck with the code order
reversed).

Fix: the units of bits 2 and 3 are 5 nm smaller on each side, and those of bit 4 are
5 nm and 10 nm smaller, for 0.5 % and 0.7 % less capacitance. That puts the carries
between the upward and the downward sweep. The step from 15 to 16 at ss is now 23.3 ps
on the rising edge and 23.7 ps on the falling edge in the bench's sweep, against 22.7
to 23.0 ps beside it, and 22.3 and 22.9 ps in the downward sweep. Taking 5 nm off both
sides of the bit-4 unit moves that step by about 2 ps at ss, so a drawn unit has to hold
its capacitance to that grid.
