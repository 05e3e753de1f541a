# rospam

rospam is a PAM4 data slice in SKY130 for a chiplet memory interface. One single-ended
DQ carries 2 GBd (4 Gb/s) from a processor chiplet to a memory chiplet across a 25 mm
organic package trace, with a half-rate (1 GHz) forwarded clock. The transmitter is a
thermometer-coded DAC driver of three source-series-terminated segments with
impedance codes and level trims. The receiver slices the three eyes with six StrongARM
comparators on two half-rate banks, each with its own threshold DAC, and deserialises
to 250 MHz. The whole slice is simulated in ngspice at transistor level, from the
serialiser inputs to the deserialiser outputs.

## 1 Block diagram

```
 RTL 250 MHz                                                                   RTL 250 MHz
 MSB[7:0] -[ser2]-[mux4q]-+                                          +-[slicer_p] x2-[deser4]- lo
 LSB[7:0] -[ser2]-[mux4q]-+-[therm_enc]-[predrv]-[drv_out]-[pad_esd]~~ chan_pkg ~~[pad_esd]-+-[slicer_n] x2-[deser4]- mid
            ^ p0..p270 [ck_phase, sel = 0] -> [ser_div]             [term]--+ +-[slicer_n] x2-[deser4]- hi
              ^ ck0..ck270                                          [thr_dac] x6 -> slicer references
 clock lane: [ck_phase]-[mux4q, 1010]-[therm_enc, lsb = 0]-[predrv]-[drv_out]-[pad_esd]
            ~~ chan_clk ~~[pad_esd]-[term]-[ck_rx]-[dly_line]-[ck_split]- clk, clkb to both banks
                                                                    [rx_div]- 500 / 250 MHz to deser4
```

The transmitter has one timing reference. The p phases of the data lane's ck_phase
clock ser_div, ser2 and mux4q alike, and ser_div's 250 MHz clock is the one the RTL
launches its words on. mux4q merges its four slots through identical pass-gate pairs, so
no slot waits on a longer stack and the forwarded clock's periods are even.

Leaf cells are xschem schematics in cells/ (large regular ones are written by the
generators in cells/gen/), netlisted into build/cells/. The levels above them
(spice/tx_dq.sp, spice/tx_clk.sp, spice/rx_dq.sp, spice/rx_clk.sp) and the package
traces (spice/chan_pkg.sp, spice/chan_clk.sp) are hand-written SPICE. Until a block is
drawn, its schematic carries estimated parasitics: the driver's poly legs their
capacitance to substrate, and the nets between cells their wire load. The lane bench
(rospam/lane.py) builds the top deck with the RTL words, the four 500 MHz phases and the
two aggressor drivers as bench sources, each behind a kit poly resistor with real edges,
and compares the deserialised bits with the sent ones.

## 2 Results

The figures below come from the schematic netlists with estimated parasitics; no layout
is extracted yet and the Python model is not built. The lane figures come from the lane
bench (`make lane`, one run a corner) with the codes in config/lane_defaults.toml, which
were all chosen at tt. The tx, channel and delay-line figures come from those benches.
These are the runs that CI repeats.

The lane sends Gray-coded PRBS7 on the victim and PRBS9 and PRBS11 on the two
aggressors, whose edges are aligned with the victim's at the transmit pads at tt. The bits
are compared at one latency and one bank order, and the eye is measured about the slicer
clock edges that sampled the compared symbols.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bits compared | 272 | 256 | 272 | at least 254 | lane bench, schematic |
| Bit errors | 0 | 132, open | 109, open | 0 | lane bench, schematic |
| Worst eye at the slicer inputs, height | 105 mV | shut (-592 mV), open | | at least 60 mV at ss | lane bench, schematic |
| Worst eye at the slicer inputs, width | 0.61 UI | 0 UI, open | | at least 0.40 UI at ss | lane bench, schematic |
| Data path energy with termination | 9.40 pJ/bit | | | at most 24 pJ/bit at tt | lane bench, schematic |
| Forwarded-clock path power | 42.4 mW | | | reported | lane bench, schematic |
| Kit device instances in the lane deck | 2,862 | 2,862 | 2,862 | | lane bench |
| ngspice transient analysis time | 14.4 min | 13.1 min | 17.6 min | | lane bench, last clean-clone CI run |
| TX slot error at the pad, worst | 4.08 ps | 4.65 ps | 4.31 ps | at most 5 ps | tx bench, schematic |
| Forwarded clock period error at the pad | 0.38 ps | 0.19 ps | 0.64 ps | at most 10 ps | tx bench, schematic |
| a, b, c skew at the driver gates | 35.0 ps | 58.6 ps, open | 23.3 ps | at most 10 ps at ss | tx bench, schematic |
| ser2 setup / hold to its mux window | 750 / 679 ps | 678 / 736 ps | 798 / 634 ps | at least 300 ps at ss and ff | tx bench, schematic |
| ck_phase shift error, worst of sel 1 to 3 | 14.1 ps | 17.2 ps | 26.5 ps | at most 40 ps at ss and ff | tx bench, schematic |
| Victim insertion loss at 1 GHz | 3.25 dB | | | at least 3.0 dB | channel bench, package model |
| Far-end crosstalk at 1 GHz, weaker aggressor | -28.5 dB | | | at least -30 dB | channel bench, package model |
| Pad capacitance at 0.9 V | 235.5 fF | 265.6 fF | 205.4 fF | at least 200 fF | channel bench, schematic |
| PAM4 worst-case eye from the pulse | 124 mV | 133 mV | 113 mV | 80 mV brings the FFE tap forward | channel bench, schematic |
| Delay line largest step | | 23.8 ps | | at most 25 ps at ss | delay_line bench, schematic |
| Delay line range | | | 267.8 ps | at least 240 ps at ff | delay_line bench, schematic |

At ss and ff the lane still runs with the typical corner's delay code, thresholds and
latency, and it has bit errors there. At ss the received data is one symbol later than at
tt, so the eye aligned by the typical latency measures shut, and even at the corner's own
latency 24 of 256 bits are wrong with the typical codes. At ff the best latency still
leaves 69 errors in 272 bits. Calibration and training by the logic on the model will
find each corner's codes, and until then these rows stand in signoff/pending. The bits
compared are met at every corner.

The received eye at tt (doc/plots/eye_tt.png) was drawn by the lane bench's --plot
option from a tt run of the same netlists and codes, whose figures equal those in the
table (schematic). The channel's loss and pulse response
(doc/plots/channel_loss.png) come from the channel bench's --plot option at tt.

## 3 Use

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem and the `signoff`
command, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. While rows of the specification stand in signoff/pending, the run ends
SIGNOFF OPEN.

Run the lane at the typical corner and print its figures (netlists every cell first):

    make lane

Run the unit tests and `signoff run` on every configuration in signoff/. This is the
command that CI runs, through .ci/run, after installing requirements.txt and the
tcmalloc library that the benches preload for ngspice:

    make check

`make channel` and `make delay_line` run those benches alone, and `CORNER=ss make lane`
runs the lane at another corner.

A whole CI run (.ci/run on a clean clone, 8 cores, every bench at every corner in
parallel) took 19.9 and 21.2 minutes in two runs, 66 CPU-minutes in the first, most of it
in the three whole-lane runs.
`signoff run` with -j 2 on a clean clone took 32.9 minutes on the same machine.

## 4 Open items

Every row, cell and fault of the specification that is not met or not built yet is
listed with its reason in signoff/pending, which CI prints. The design review and the
changes made since are in doc/design_review.rst, and each design failure met so far has
a short note in doc/notes/.
