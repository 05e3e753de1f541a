# rx_div: reset fought the slave latch

The rebuilt divider first gated its NMOS reset devices with rst_n, so during reset they
fought the slave latch and the divider never started.

Fix: holding a node low or cutting a pull-up needs the active-high reset, so every flop
takes both polarities (rst and rst_n, hold and hold_n). The divider starts on the 9th
rising edge of clk after rst_n rises at tt, ss and ff (scratch start-up runs, schematic).
