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
            ^ p0..p270 [ck_phase, sel = 0]                          [term]--+ +-[slicer_n] x2-[deser4]- hi
 [ser_div] <- ck0..ck270                                           [thr_dac] x6 -> slicer references
 clock lane: [ck_phase]-[mux4q, 1010]-[therm_enc, lsb = 0]-[predrv]-[drv_out]-[pad_esd]
            ~~ chan_clk ~~[pad_esd]-[term]-[ck_rx]-[dly_line]-[ck_split]- clk, clkb to both banks
                                                                    [rx_div]- 500 / 250 MHz to deser4
```

Leaf cells are xschem schematics in cells/ (large regular ones are written by the
generators in cells/gen/), netlisted into build/cells/. The levels above them
(spice/tx_dq.sp, spice/tx_clk.sp, spice/rx_dq.sp, spice/rx_clk.sp) and the package
traces (spice/chan_pkg.sp, spice/chan_clk.sp) are hand-written SPICE. The lane bench
(rospam/lane.py) builds the top deck with the RTL words, the four 500 MHz phases and the
two aggressor drivers as bench sources, each behind a kit poly resistor with real edges,
and compares the deserialised bits with the sent ones.

## 2 Results

The figures below come from the schematic netlists (no layout is extracted yet). The
lane figures are from the lane bench at tt (`make lane`), with the codes in
config/lane_defaults.toml. The channel and delay-line figures are from those benches at
each corner. They are the runs that CI repeats.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 bits compared, tt | 288 | at least 254 | lane bench, tt, schematic |
| Bit errors, tt | 4 (open) | 0 | lane bench, tt, schematic |
| Worst eye height at the slicer inputs, tt | 134 mV | at least 60 mV at ss | lane bench, tt, schematic |
| Worst eye width at the slicer inputs, tt | 0.17 UI (open) | at least 0.40 UI at ss | lane bench, tt, schematic |
| Data path energy with termination, tt | 9.8 pJ/bit | at most 24 pJ/bit | lane bench, tt, schematic |
| Forwarded-clock path power, tt | 42.2 mW | reported | lane bench, tt, schematic |
| Victim insertion loss at 1 GHz | 3.25 dB | at least 3.0 dB | channel bench, tt |
| Far-end crosstalk at 1 GHz, weaker aggressor | -28.5 dB | at least -30 dB | channel bench, tt |
| Pad capacitance at 0.9 V, tt / ss / ff | 235.5 / 265.6 / 205.4 fF | at least 200 fF | channel bench, schematic |
| PAM4 worst-case eye from the pulse, tt / ss / ff | 124 / 133 / 113 mV | 80 mV triggers the FFE tap | channel bench, schematic |
| Delay line largest step, ss | 23.8 ps | at most 25 ps | delay_line bench, schematic |
| Delay line range, ff | 268 ps | at least 240 ps | delay_line bench, schematic |
| Clock duty error end to end, codes 0 / 15 / 31, ss | 7.8 / 7.3 / 7.6 ps | 10 ps budget | delay_line bench, schematic |

The four bit errors at tt are all in bank 0's low and high slicers, on symbols that follow
the opposite extreme level, and the slicer clock's low time wanders by 36 ps rms in the
whole lane, so no delay code clears both banks yet (doc/notes/lane_clock_jitter.md). At ss
the serial path drops LSB symbols, so the lane there has 23 errors and its eye does not
follow the sent symbols. This row stays open in
signoff/pending with the other rows that are not met or not built yet, among them
calibration, training, the model, the logic and the drawn driver.

The received eye at tt (doc/plots/eye_tt.png) was drawn by the lane bench's --plot option
from the same tt run, on the schematic. The channel's loss and pulse response
(doc/plots/channel_loss.png) come from the channel bench's --plot option at tt.

## 3 Use

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem and the `signoff`
command, which is the project's sign-off. Only a run whose last line is SIGNOFF PASS is
signed off. While rows of the specification stand in signoff/pending, the run ends
SIGNOFF OPEN.

Run the lane at the typical corner and print its figures (netlists every cell first):

    make lane

Run the unit tests and `signoff run` on every configuration in signoff/. This is the
command that CI runs, through .ci/run, after installing requirements.txt:

    make check

`make channel` and `make delay_line` run those benches alone, and `CORNER=ss make lane`
runs the lane at another corner.

A whole CI run (.ci/run on a clean clone, 8 cores, all benches at every corner in
parallel) took 35 minutes, most of it in the three whole-lane runs of 25 to
33 minutes each. `signoff run` with -j 2 has not been timed yet. From the same runs it
needs about 90 CPU-minutes, so the estimate on 2 cores is about 65 minutes.

## 4 Open items

Every row, cell and fault of the specification that is not met or not built yet is
listed with its reason in signoff/pending, which CI prints. The design review and the
changes made since are in doc/design_review.rst, and each design failure met so far has
a short note in doc/notes/.
