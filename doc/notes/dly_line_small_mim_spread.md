# dly_line: small MIM units spread more than the plan assumed

The plan took the delay step's spread from ff to ss as about 2.0, with 1.26 from the MIM
capacitors. The MIM model adds a fixed edge term to each side, so 1.5 um units spread
1.56 from ff to ss and the step spread reaches about 2.5. That squeezes the range at ff
against the step limit at ss.

The line meets both limits (23.8 ps worst step at ss, 268 ps range at ff against 240 ps,
delay_line bench, schematic), but misses the 280 ps design target at ff. Larger units
with stronger stages would recover it at some power and were not tried.
