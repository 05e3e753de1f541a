# deser4: capture edge

The first check sampled deser4's outputs on the falling edge of clk250 and saw errors in
bank 1. The outputs change near that edge (1.61 to 2.17 ns after clk250 rises at tt),
so the words are captured on the rising edge of clk250.
