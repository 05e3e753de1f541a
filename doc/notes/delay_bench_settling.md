# delay_line bench: codes started from the operating point

The first bench ran 32 separate transients, each with 3 ns of settling. That is shorter
than ck_rx's coupling time constant at ss (4.4 ns), so the receiver's bias had not
converged and the duty error read wrong.

Fix: one transient with a 16 ns settle, stepping the code every 4 ns through kit
inverters. Edges are also aligned to the first edge before averaging, because a delay
close to one period had averaged to 666 ps from samples of 998 ps and 1 ps.
