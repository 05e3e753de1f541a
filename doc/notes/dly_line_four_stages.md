# dly_line: four heavily loaded stages collapse at ss

A first line of four stages carried all of its switched load on few nodes. At ss, code
31, the loaded edges could not finish within half a 1 GHz period, so the output pulse
collapsed (a 70 ps step and 324 ps of duty error).

Fix: six lighter stages with stronger inverters (6/21 um), each carrying binary-weighted
MIM loads. The worst step at ss is now 23.8 ps against the 25 ps limit (delay_line
bench, ss, schematic).
