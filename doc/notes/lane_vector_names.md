# Lane: bracketed net names in the control section

A 26-minute lane run ended with "bad v() syntax in term v(lo0[0])". ngspice's front end
reads brackets in a vector name as an index, so the deserialiser outputs, named as bus
bits at the top level, could not be saved or written.

Fix: the top-level copies of the deserialiser outputs are named lo0_0 and so on. Bus
names stay inside the cells and levels, where only the netlist parser sees them.
