# thr_dac: lean DAC with a matched capacitor divider

The string DACs (a 64-tap res_generic_po string, a switch tree and a charge-shared idle
precharge, 202 to 204 kit devices each) failed both limits of the architecture's thr_dac
row. Settling from idle took more than 80 ns at ss for mid codes 47 to 63 and high code 0,
and kickback from the real slicers was 2.1 to 3 mV into about 3 pF (earlier scratch
transient runs, schematic). A passive string of about 10 kohm behind 3 pF cannot meet
both, and a capacitor held through idle loses charge to the string on wake and leaks.

Fix: each DAC is now a binary-weighted resistor DAC of identical units. One unit is a
res_xhigh_po strip of 0.35 x 149 um (1.10 Mohm). Bit k drives 2^k units from a driver
inverter of 2^k unit transistors, an upper leg of B units goes to vdd and a lower leg to
vss, 360 units in all, so vth = vdd (B + code) / 360 with B = 88, 148 and 208. Every leg
also carries a MIM capacitor of the same number of 3 um units (3.5 um for the low DAC),
which makes a capacitive divider with the resistive one's ratios, less the poly ends, wire
and slicer gate on vth. A footer on en cuts the lower leg and the bit drivers' NMOS. In
idle every node rests at vdd with no current, so the state at wake does not depend on the
idle time, and at wake the capacitive divider puts vth on its value within the switching
edge. The cell has 41 kit devices (25 MOS, 8 resistors, 8 capacitors, all folded with m).

A 16 um footer left kickback at 2.2 mV peak to peak on the low DAC at tt, since most of
the decoupling returns to vss through it. At 64 um it is 1.2 mV.

Figures from the scratch DC, kickback and wake runs on the generated schematics, with
slicer_p (low) or slicer_n (mid, high) clocked at 1 GHz as the load, pad input at 0.6 V,
1.2 V or toggling between them. Kickback is the largest peak to peak on vth over codes 0,
32 and 63. Settling is from the DC idle point with en low, en rising through poly in
100 ps, until vth stays within 2 mV of its DC value, clock ripple included.

| Corner | Step (mV) | Window, lo / mid / hi (V) | Kickback (mV) | Settling, worst code | Current (uA) |
|---|---|---|---|---|---|
| tt | 4.96 to 4.98 | 0.442-0.755 / 0.742-1.055 / 1.042-1.355 | 1.40 | 0.8 ns | 109 to 147 |
| ss | 4.70 to 4.73 | 0.420-0.717 / 0.705-1.002 / 0.991-1.287 | 1.22 | 8.0 ns, high code 0 | 90 to 122 |
| ff | 5.21 to 5.23 | 0.464-0.793 / 0.779-1.108 / 1.094-1.423 | 1.76 | 1.0 ns, high code 0 | 135 to 182 |

All 64 codes are monotonic at each corner. Settling was run clocked for codes 0, 15, 31,
32 and 63 at each corner, and without the clock for all 64 codes at ss, where every code
was within 2 mV by 1 ns after en and the largest remaining error was 1.4 mV (high code 0).
The price is area: about 3,300 um2 of xhigh poly and 3,200 um2 of MIM for mid and high,
4,300 um2 of MIM for low.
