# drv_out: narrow poly put the slow corner out of code range

With 0.5 um wide res_generic_po legs, the head resistance and the width spread moved the
pull-down segment at ss beyond code 31.

Fix: the legs were widened to 1 um and the base leg re-centred. The 50 ohm codes are now
16/15 at tt, 26/28 at ss and 8/6 at ff (pull-up/pull-down, scratch DC runs, schematic).

The segment legs were later narrowed to 0.45 um to hold the pad side's poly capacitance
within its budget, and the base legs were re-centred again (see the note on the
driver's poly capacitance).
