# rx_div: ripple counter started after three pulses

The wake counter's stages all toggled on their predecessor's rising edge, so the first
pulse set every bit and the divider started after 3 pulses instead of 8.

Fix: each stage is clocked from the inverted previous output. The dividers now start on
the 10th rising edge of clk after rst_n rises, at tt, ss and ff. The divider's output
delay is about 0.5 ns at ss, so bank 0's deser4 samples clk500 close to its edge there,
which stays on the pending list.
