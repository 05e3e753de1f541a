# thr_dac: net-name clash in the tap mux

The group decoder outputs and the mux group lines were both named group<k> in the
generated schematic, which shorted the mux. The string drew 6.9 mA and the levels were
wrong.

Fix: the mux lines were renamed line<k>. The string now draws 179 uA at tt and steps
by 5.005 mV (scratch DC run, tt, schematic).
