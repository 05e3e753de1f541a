# cal_cmp: slow decision at the level 1 common mode at ss

With a 4 x 1 um input pair the comparator took more than 4 ns to decide 0.1 mV at 0.70 V
common mode (level 1 at ss). Until it decides, the hold latch still shows its previous
state, so a bench that read cal_out 4 ns after clk took the old decision for the new one
(scratch waveform run, ss, cal_sel 2, schematic).

Fix: the input pair is now 8 x 0.5 um, two in parallel a side, the same gate area and
the same 1.7 mV Vth sigma with four times the current. It decides 0.1 mV in 3.6 ns at ss
and 2.7 ns at tt for cal_sel 2. The offset bench reads cal_out 6 ns after clk and fails
when a decision is still open more than 50 uV from the trip point.
