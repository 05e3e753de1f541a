# Lane: the print step capped the time step

With `tran 2p` ngspice limited its time step to the 2 ps print step, so a receive slice
alone took 1,032 time points for 2 ns (26 s/ns of analysis). With `tran 20p` the step is
set by the truncation error alone and the same run took 132 time points (4.7 s/ns).
KLU took another third off the analysis time. The lane uses both.
