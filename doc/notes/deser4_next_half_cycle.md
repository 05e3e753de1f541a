# deser4: capture in the half-cycle after the slicer resolves

The first deser4 took the slicer's decision through a pass gate that closed as clk fell,
at the end of the slicer's own half-cycle, while a 10 mV input resolves in up to 526 ps
at ss (slicer bench, nominal run, ss, schematic).

Fix: the first stage s0 is now a clocked inverter that is open while clk is low, so the
decision is taken as clk rises, and s1, a clocked inverter open while clk is high, hands
it to the shift chain. The odd taps still hold true bits, so d stays on the slicer's q.
The slicer bench measures setup from s0 settling to the clk crossing and hold from the
crossing of the clock that shuts s0's path to q leaving its rail for the next decision.

| Corner | Setup, 10 mV input (ps) | Hold (ps) |
|---|---|---|
| tt | 216 | 88 |
| ss | 144 | 131 |
| ff | 283 | 57 |

Over six fixed-seed mismatch samples setup is 130 to 146 ps at ss and hold 52.6 to
59.9 ps at ff. deser4 has 76 kit devices against 70, so the receive slice has 36 more.

Each word now carries decisions one bank clock older, so the receiver's latency is 1 ns,
two symbols, longer. In a scratch run of rx_dq and rx_div with PRBS7 on the pad (tt,
schematic) the words matched the sent symbols with no error in 160 bits at a latency two
symbols longer than with the old deser4. At tt, ss and ff every word held its own
slicers' decisions.
