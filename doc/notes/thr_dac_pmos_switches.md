# thr_dac: PMOS switches near mid-supply

pfet_01v8 switches measure 45 kohm um at 0.855 V at ss and 61 kohm um at 0.9 V at tt,
so a single-type PMOS tree is slow in the mid and high windows. The mid DAC moved its
NMOS to PMOS split to code 48 and uses LVT NMOS below it, with one transmission gate at
the top of the tree.

Settling from idle at ss is still over 80 ns for mid codes 47 to 63 and high code 0
(scratch transient runs, schematic), and kickback from the real slicer_n cells is 2.1 to
3 mV into about 3 pF. Both stay on the pending list.
