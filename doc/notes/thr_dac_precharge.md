# thr_dac: idle precharge landed low

The slimmer DACs precharge vth by charge sharing when en rises. The first capacitor
ratios ignored the tap tree's internal nodes, which also sit at the idle rail and take
part in the sharing (0.6 to 1.2 pF). The shared level came out at 0.22 VDD for the low
DAC instead of 0.33 VDD.

Fix: the reserve capacitor was sized against the measured parasitic. At 7 ns after en
rises vth is within 10 to 90 mV of its window centre (scratch transient runs, tt and ss,
schematic).
