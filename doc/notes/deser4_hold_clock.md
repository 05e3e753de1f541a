# deser4: hold with the slow local clock

With s0 on the original local clock (0.42 um NMOS in the clk pin inverter, 1.68 um PMOS
driving clkp), clkp crossed mid-supply 127 ps after clk at ff, and the high slicer's q
fell for the next decision 134 ps after clk. That left 8 ps of hold, and 34 ps at ss
(slicer bench, nominal runs, schematic).

Fix: the pin inverter's NMOS is 1.0 um and the clkp inverter 1.68 / 3.4 um, which brings
clkp to 80 ps after clk at ff. The pin inverter's PMOS stays at 0.6 um, so clkn still
rises slowly and the enable latch still closes late at clk falling. s0 is 0.6 / 1.68 um,
so it settles soon after it opens at ss, where the slicer resolves just after clk falls.
Hold is now 57 ps at ff and setup 144 ps at ss. The wider clock alone, with s0 and the
clkp NMOS left as they were, gave 59 ps of hold but 99 ps of setup at ss: the larger clkp
inverter slows clkn's rise, and s0 opened later and settled slower.
