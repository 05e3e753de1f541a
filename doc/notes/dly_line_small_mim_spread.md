# dly_line: small MIM units spread more than the plan assumed

The plan took the delay step's spread from ff to ss as about 2.0, with 1.26 from the MIM
capacitors. The MIM model adds a fixed edge term to each side, so 1.5 um units spread
1.56 from ff to ss and the step spread reaches about 2.5. That squeezes the range at ff
against the step limit at ss.

The line met both limits (23.8 ps worst step at ss, 268 ps range at ff against 240 ps,
delay_line bench, schematic), but missed the 280 ps design target at ff.

Fix: 1.83 um units, whose MIM spread is 1.52, with stronger stages (8.45 / 26.65 um),
a 2.6 / 9.1 um input buffer and 1.05 um switches. Flattening the carries (see the note
on the carry steps) gained as much again. The stronger stages first put the line's own
duty error at code 31 at ss to +6.5 ps, with a gain of 1.47 on the duty error coming in,
because the loaded edges there take most of a half period and the stages' P to N of 3.5
favours one of them (scratch run of dly_line and ck_split alone with 1.81 um units,
driven by a clean 1 GHz clock). A P to N of 3.15 brings that offset to +0.3 ps with a
gain of 1.39, and the offset stays within 1.8 ps at codes 0 and 31 at every corner.

The worst step, over both edges and all codes, is now 23.7 ps at ss and the range at ff
289 ps, with 14.0 to 15.5 ps steps at tt and 8.8 to 9.9 ps at ff. The line draws about
1 mW more (delay_line bench, tt, ss and ff, schematic).
