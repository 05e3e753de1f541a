# chan_pkg: far-end crosstalk above the specification

The coupling solved together with the skin-loss fit left each aggressor's far-end
crosstalk at -28.5 dB at 1 GHz, 1.5 dB more than the specification's channel. The
channel bench at tt showed it on both aggressors alike.

Fix: km and cm were scaled together by 0.848, and cg_outer and cg_inner were raised so
that each line's ground and coupling capacitance still add up to 172.17 fF, the clock
trace's value. A scratch ac sweep of the scale between 50 ohm ports chose it. The
channel bench now gives -29.9 dB from each aggressor and 3.22 dB loss at tt, ss and ff.
The victim's phase at 1 GHz stays within 0.25 degrees of the clock trace's, so
chan_clk was left as it was.
