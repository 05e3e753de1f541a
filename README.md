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
 RTL 250 MHz                                                                            RTL 250 MHz
 MSB[7:0] -[ser2]-+                                                           +-[slicer_p] x2-[deser4]- lo
 LSB[7:0] -[ser2]-+-[therm_enc]-[mux4q] x5-[predrv]-[drv_out]-[pad_esd]~~ chan_pkg ~~[pad_esd]-+-[slicer_n] x2-[deser4]- mid
            ^ p0..p270 [ck_phase, sel = 0] -> [ser_div]                      [term]--+ +-[slicer_n] x2-[deser4]- hi
              ^ ck0..ck270                                                   [thr_dac] x6 -> slicer references
 clock lane: [ck_phase]-[mux4q x3, 1010]-[predrv]-[drv_out]-[pad_esd]
            ~~ chan_clk ~~[pad_esd]-[term]-[ck_rx]-[dly_line]-[ck_split]- clk, clkb to both banks
                                                                             [rx_div]- 500 / 250 MHz to deser4
```

The transmitter has one timing reference. The p phases of the data lane's ck_phase
clock ser_div, ser2 and mux4q alike, and ser_div's 250 MHz clock is the one the RTL
launches its words on. therm_enc turns each slot's Gray pair into segment and level-flag
words at the quarter rate, and five identical mux4q serialise them, so the three segments
switch together. mux4q merges its four slots through identical pass-gate pairs, so no slot
waits on a longer stack and the forwarded clock's periods are even.

The driver has a one-tap FFE. Each segment's fixed leg is split into a base leg and FFE
legs of 1/24 and 2/24 of the nominal segment conductance, and ffe[1:0] selects which FFE
legs follow the previous symbol, inverted, instead of the present one. The output
impedance therefore does not depend on the weight w, nominally ffe / 24. Calibration
rescales the rest of each segment but not the FFE legs, so the weight follows the corner:
the tx bench measures 0.030, 0.063 and 0.095 for ffe 1 to 3 at ss, and the model takes
the weights that bringup measures at each corner. The previous symbol comes
from three more mux4q fed the segment words rotated by one slot, on the same p phases.
The pre-driver delays the base legs behind the code legs, which holds the pad's peak
slope to about 11 V/ns at ss, so the byte's neighbours see less crosstalk. The logic's
training chooses w, keeping the larger of two weights whose error-free windows tie, and
`ROSPAM_FFE_MAX=0` in the environment holds it at 0 for a lane
run without the tap.

The receive slice (spice/rx_dq.sp) delivers each bank's low, mid and high decisions as
4-bit words, with rx_div's 250 MHz clock on its clk250 port. That port is rx_div's own
clk250 net, which also times the word enable of all six deser4, so a load on the port
moves the moment the words change. The logic must take clk250 through one clock buffer
placed beside the slice and load the port with nothing else. The lane bench runs with
the port unloaded. The load at which the lane fails at ss, 1.71 V, -40 C is given in
doc/notes/crossed_corners.md.

Leaf cells are xschem schematics in cells/ (a few large regular ones are still written by
the generators in cells/gen/), netlisted into build/cells/. The levels above them
(spice/tx_dq.sp, spice/tx_clk.sp, spice/rx_dq.sp, spice/rx_clk.sp) and the package
traces (spice/chan_pkg.sp, spice/chan_clk.sp) are hand-written SPICE. Until a block is
drawn, its schematic carries estimated parasitics: the driver's poly legs their
capacitance to substrate, and the nets between cells their wire load. The lane deck
(rospam/lane.py) holds the RTL words, the four 500 MHz phases and the two aggressor
drivers as bench sources, each behind a kit poly resistor with the victim transmitter's
own pad edge at the corner, and the bench compares the deserialised bits with the sent
ones.

## 2 Calibration and training

The logic (rtl/, SystemVerilog for 16 DQs) calibrates and trains the slice on the Python
model (rospam/model.py), and the whole transistor lane then runs at the codes it found.
The bringup bench (rospam/bringup.py) does this at each corner. It runs the calibration
replicas zq_rep and lvl_rep at DC on transistors, simulates the transmit lanes, the
channel and the receiver's front at one clock setting, the delay line at every code,
ck_phase at every setting and the crosstalk of each aggressor, and fits from these the
corner's parameter set: the victim's pulse response, the level steps, the crosstalk
responses, the slicer clock's phase, the delay and phase tables and the threshold DACs.
The logic then runs its whole bring-up in Icarus around the model's front end
(rospam/frontend.py), from calibration to trained thresholds, and the driver is measured
on transistors at the codes that it found. The lane bench repeats all of this and goes on
to the whole transistor lane.

The impedance codes are set against a 150 ohm reference resistor, one segment's target,
fitted between the zq pin (zq_rep's zq node) and vss. A 50 ohm resistor, the driver's own
target, puts the reference out of the codes' range, and calibration ends in a flagged
time-out. The logic calibrates only at bring-up, and idle and wake keep every code. The
codes meet the impedance and level-mismatch rows at the temperature and supply at which
calibration ran. Codes held from one end of -40 to 105 C to the other fail both rows. At
ff, codes found at -40 C gave 55.4 and 61.3 ohm at 105 C, and codes found at 105 C gave
45.2 and 41.0 ohm and a level ratio of 0.932 at -40 C. The pull-down held from 105 to
-40 C at ss gave 42.6 ohm, and from -40 to 105 C at tt 59.2 ohm (calibration replicas and
driver on the schematic, outside CI, commit not recorded). The host must therefore run
calibration again, by writing the CONTROL register's start bit (bit 0), after the die
temperature moves.

The lane compares its bits at one latency and one bank order, which come from the
model's timing at the trained codes: each deserialised decision is traced to the slicer
clock edge that sampled it, and the symbol of that edge is the one whose eye centre the
model places nearest it. Nothing is searched on the received bits. The aggressors are
bench sources that carry PRBS9 and PRBS11, delayed at each corner so that their edges
meet the victim's at the transmit pads. bringup shapes their edges from the victim's
transmit pad in its front run and corrects the source in short runs of one aggressor on
the package until its pad edge matches, and the lane bench prints both pads' 20-80 %
times and peak slopes.

## 3 Results

The table gives the figures of the benches that CI runs, each at its own corner, and
names the run and the view. No layout is extracted yet, so every transistor figure comes
from the schematic netlists with estimated parasitics. The bringup and lane figures come
from the lane bench (`python3 -m rospam.bringup lane`) in the clean-clone CI run of
commit f8ca25f at each corner.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bits compared | 256 | 272 | 272 | at least 254 | lane bench, schematic |
| Bit errors | 0 | 0 | 0 | 0 | lane bench, schematic |
| Worst eye at the receive pad, height | 180.0 mV | 157.7 mV | 122.8 mV | at least 60 mV at ss | lane bench, schematic |
| Worst eye at the receive pad, width open at any threshold | 0.640 UI | 0.575 UI | 0.690 UI | at least 0.40 UI at ss | lane bench, schematic |
| Model eye on the lane's pattern, height | 159.1 mV | 158.1 mV | 113.1 mV |  | lane bench, model |
| Model eye on the lane's pattern, width | 0.695 UI | 0.635 UI | 0.735 UI |  | lane bench, model |
| Model against transistors, height | 11.6 % | 0.2 % | 7.9 % | at most 20 % | lane bench, model and schematic |
| Model against transistors, width | 8.6 % | 10.4 % | 6.5 % | at most 20 % | lane bench, model and schematic |
| Data path energy with termination | 11.00 pJ/bit | 9.40 pJ/bit | 12.80 pJ/bit | at most 24 pJ/bit at tt | lane bench, schematic |
| Forwarded-clock path power | 48.8 mW | 43.5 mW | 54.4 mW | reported | lane bench, schematic |
| Compared latency, first bank | 12 | 6 | 11 |  | lane bench, model timing |
| Kit device instances in the lane deck | 3534 | 3534 | 3534 |  | lane bench |
| ngspice transient analysis, lane | 1277 s | 1298 s | 1393 s |  | lane bench, CI run on 8 cores |
| ngspice transient analysis, bringup's runs | 468 s | 458 s | 547 s |  | lane bench, CI run on 8 cores |
| Driver pull-up impedance at the calibrated codes | 49.73 ohm | 49.78 ohm | 50.24 ohm | 45 to 55 ohm | bringup bench, schematic, CI run |
| Driver pull-down impedance at the calibrated codes | 49.38 ohm | 49.79 ohm | 50.70 ohm | 45 to 55 ohm | bringup bench, schematic, CI run |
| Level mismatch ratio, trimmed (untrimmed) | 0.992 (0.984) | 0.996 (0.988) | 0.988 (0.988) | at least 0.96 | bringup bench, schematic, CI run |
| Timing margin left / right of the trained point at 1e-12 | 0.206 / 0.159 UI | 0.121 / 0.117 UI | 0.246 / 0.124 UI | at least 0.12 UI at ss | bringup bench, model estimate, CI run |
| Training loss against the model's best code | 0.031 UI | 0.001 UI | 0.098 UI | at most 0.02 UI, open | bringup bench, model estimate, CI run |
| Calibrated zpu, zpd, trim1, trim2 | 15, 14, +1, +0 | 27, 28, +1, +0 | 6, 3, +0, +0 | | logic on the model |
| Trained ck_sel, dly, bank_swap, ffe | 2, 17, 1, 3 | 0, 13, 0, 3 | 0, 18, 0, 3 | | logic on the model |

The block benches' figures below are the worst over tt, ss and ff (30 fixed-seed
mismatch samples a corner for the slicer offset, 8 at ss and ff for the launch skew) from
the same clean-clone CI run, all on the schematic.

| Figure | Worst | At | Limit | Run |
|---|---|---|---|---|
| TX slot error at the pad | 1.16 ps | ff | at most 5 ps | tx bench |
| Forwarded clock period error at the pad | 0.55 ps | ff | at most 10 ps | tx bench |
| a, b, c skew at the driver gates | 1.63 ps | ss | at most 10 ps | tx bench |
| ser2 setup / hold, counted before the main window and after the post-tap window | 365 / 152 ps | ss / ff | at least 300 ps, hold open | tx bench |
| ck_phase shift error, sel 1 to 3 | 28.9 ps | ff | at most 40 ps | tx bench |
| FFE tap weight against ffe / 24 | 0.037 | ff | at most 0.021, open | tx bench |
| Output resistance at every FFE weight | 49.8 to 52.7 ohm | tt, ff | 45 to 55 ohm | tx bench |
| TX pad's steepest rise / fall | 8.23 / 10.89 V/ns | ss | at most 12.5 V/ns at ss | tx bench |
| Neighbour's launch skew at the pads, with 0.2 mm of package length mismatch | 49.2 ps | ss, sample 2 | at most 50 ps | skew bench |
| Delay line largest step / range | 23.7 ps at ss / 288 ps at ff | | at most 25 / at least 240 ps | delay_line bench |
| Duty-cycle error at the slicer clocks | 9.07 ps | ff | at most 10 ps | delay_line bench |
| Slicer offset after trim | 2.67 mV | ff, sample 18 | at most 10 mV | slicer bench |
| Slicer offset before trim, sigma | 8.71 mV | tt | reported | slicer bench |
| deser4 setup / hold with a 10 mV input | 224 / 52.9 ps | ss / ff | at least 100 / 50 ps | slicer bench |
| Slicer kickback onto thr_dac | 1.67 mV | ff | at most 2 mV | slicer bench |
| Slicer aperture spread within a bank | 45.8 ps | ss | at most 10 ps, open | slicer bench |
| Slicer resolve, 10 mV | 526 ps | ss | at most 400 ps, open | slicer bench |
| Victim loss / weaker crosstalk at 1 GHz | 3.22 dB / -29.9 dB | | at least 3.0 dB / -30 dB | channel bench, package model |
| Pad capacitance | 205.4 fF | ff | at least 200 fF | channel bench |
| Logic bench failures over 8 cases; wake to error-free words | 0; 13 word clocks | | 0; at most 16 | logic bench, Icarus |
| Logic cells (Yosys, sky130hd) | 7,919 | | at most 8,000 | logic bench |
| Lopsided-eye training loss | 0.031 UI | | at most 0.02 UI, open | logic bench, Icarus on the model |

The lane bench takes each eye at the receive pad about the clock edges that sampled the
compared symbols. Its width is the span of phase over which the eye is open at any
threshold, and that threshold may move from phase to phase. A slicer has one fixed
threshold, so the span it sees is narrower. The model's eye on the lane's pattern is
taken with the same measure, and the agreement rows compare the two on it.

The specification holds the PRBS and the ss eye rows on the extracted driver. Until the
driver's output stage is drawn, CI judges them on the schematic driver with its
estimated poly and wire capacitance.

The model's margin rows are estimates at 1e-12 with 2 ps rms jitter on clock and data and
1.5 mV rms slicer noise, at the FFE weight that the logic chose. The aggressors are DQs
of the same byte, so each one's phase to the victim is swept on its own over the byte's
skew window of +-50 ps, and the pair that leaves the smallest margin at the model's own
best code is the worst. The logic trains once with the aggressors aligned and once at
that pair, and each side of the row is the smaller of the two runs' margins at the
logic's own trained points. training_loss is the smaller margin at the model's best code
less that at the logic's point. bringup also prints a stress figure, the margin at the
model's best code with both aggressors at one common phase anywhere in the UI, which a
byte whose DQs share one launch never sees and which holds no limit. A lane run of about
270 bits shows no low error rate; it shows that those bits were right.

The margin at ss is built up term by term in the table below. Each line adds one term to
the line above and gives the margin each side at the model's own best code. The
parameter set is the one that the lane bench wrote at ss on commit 309ce83 outside CI
(schematic, model estimate). Its FFE weights are those the tx bench's tap deck measured at
the calibrated codes: 0.030, 0.063 and 0.095 for ffe 1 to 3.

| Term added | Left / right margin at ss |
|---|---|
| Victim alone: ISI, level steps, duty-cycle error, jitter and noise, no aperture, slot error or offset, FFE off | 0.145 / 0.164 UI |
| Two aggressors switching with the victim, their pads' edges those of the victim's TX | 0.083 / 0.072 UI |
| The six slicers' apertures as measured (2.3 to 49.3 ps after their clock edge, 46 ps spread in a bank) | 0.032 / 0.037 UI |
| TX slot errors and slicer offsets as measured | 0.032 / 0.036 UI |
| Aggressors at the worst pair in the +-50 ps window (both 50 ps early) | 0.019 / 0.009 UI |
| FFE at ffe 1, 2 and 3, each at its own worst pair | 0.063 / 0.046, 0.093 / 0.098 and 0.121 / 0.117 UI |
| The logic's point, trained with the aggressors aligned (ck_sel 0, dly 13, ffe 3), aligned | 0.148 / 0.137 UI |
| The logic's point, trained at the worst pair (ck_sel 3, dly 18, ffe 3), at that pair | 0.121 / 0.117 UI |
| Limit | 0.120 UI |

The row is the smaller of the two trainings' margins each side, 0.121 / 0.117 UI, so its
left side is met and its right side is not. The logic chose ffe 3 in both trainings. At
the worst pair even the model's best code has only 0.121 / 0.117 UI, since the six
trained instants spread over about 0.12 UI (doc/plots/bathtub_ss.png, drawn at that pair
with the worst-pair training's instants) and the largest tap is 0.095 where 0.125 was
planned. The worst-pair training lands on the model's best code (the last two lines are
trained again on commit 1c7167c). The stress figure,
both aggressors at one common phase anywhere in the UI, is 0.071 UI at 320 ps.

The same sets at the other corners, trained again with `python3 -m rospam.bringup plots`,
give these margins at the logic's points (model estimate, schematic sets).

| Corner | Trained ck_sel, dly, ffe | Margin, left / right | Model's best code, worst pair | Training loss | FFE weights, ffe 1 to 3 |
|---|---|---|---|---|---|
| tt | 2, 17, 3 | 0.206 / 0.159 UI | 0.175 UI | 0.031 UI | 0.041, 0.083, 0.124 |
| ss | 0, 13, 3 | 0.121 / 0.117 UI | 0.117 UI | 0.001 UI | 0.030, 0.063, 0.095 |
| ff | 0, 18, 3 | 0.246 / 0.124 UI | 0.221 UI | 0.098 UI | 0.053, 0.107, 0.161 |

The FFE's effect on the transistor lane at ss (lane bench outside CI, schematic): at the
trained ffe 3 the lane had 0 errors in 272 bits and a worst eye of 157.7 mV and 0.575 UI
(commit 309ce83). With the FFE held off (`ROSPAM_FFE_MAX=0`, commit e09b5c2, whose lane
differs only in the aggressors' weight, which is 0 there) it trained dly 16 and had 2
errors in 272 bits and a worst eye of 100.3 mV and 0.475 UI, because the base legs'
delayed switching that holds the pad slope to 12.5 V/ns also widens each edge.

In the lane each aggressor's source steps between the levels of a driver with the
trained FFE weight, with the edge shape of the victim's pad measured with the FFE off.
The victim's own pad edges with the FFE on are steeper: at ss its steepest rise and fall
are 8.0 and 10.7 V/ns against 6.6 and 8.6 V/ns at aggressor 1's pad, and at tt 12.2 and
16.0 against 8.8 and 13.2 V/ns, which signoff/pending lists.

The received eyes at tt (doc/plots/eye_tt.png) and ss (doc/plots/eye_ss.png) were drawn
by the lane's plot function in the lane runs of commit 309ce83 outside CI. The
worst-case contours at ss and the training trace at ss (doc/plots/training_ss.png) were
drawn by `python3 -m rospam.bringup plots --set` from the ss set above: the trace shows
the logic's codes for DQ 0 while it calibrates on the replica tables and trains on the
model, scanning the delay line at each TX phase and FFE weight, then the thresholds,
then the fine delay with the thresholds moved 4 codes above and below their centres.
The channel's loss and pulse response (doc/plots/channel_loss.png) come from the channel
bench's --plot option at tt.

### 3.1 Runs outside CI

The transistor wake bench (`make wake`) wakes the receive slice from idle with the clock
pad held at 0, 0.45 and 1.35 V. Its first runs were made on the schematic before deser4,
ck_rx and dly_line were last changed. The threshold DACs were back within 2 mV in 0.9,
4.2 and 1.1 ns at tt, ss and ff (budget 40 ns), rx_div counted 9 pulses before it
started, in the right phase, and deser4's first full word after the wake was right (13.6,
14.1 and 13.3 ns). At tt and ff with the pad at 1.35 V the first pulse was long, leaving 8
clean pulses, the number rx_div waits for. At ss with the pad at 0 V only 6 were clean
until term's enable inverters were widened; the ss run after that change saw 9. A run at
ss on the present design, with ck_rx and deser4 as mended for the crossed corners, found
rx_div started in phase after 9 pulses at each pad level and the first good word 14.1 ns
after the wake at every level. At 1.35 V the bench counted only 7 of those pulses clean,
one fewer than rx_div waits for, as it did on the design before the mend. tt and ff were
not repeated on the present design.

The calibration mismatch run (`make calibration_mismatch`, 20 fixed-seed samples of
cal_cmp's mismatch at each corner) gave an offset of 2.1 mV sigma and 4.8 mV worst. With
the swapped comparisons averaged the driver stayed within 0.9 ohm (pull-up) and 1.7 ohm
(pull-down) of its nominal codes' impedance and the trimmed level ratio at 0.984 or more;
without the swap the ratio fell to 0.963 at ff. The replicas' own mismatch was not in
that run. On cal_cmp as mended for ss, -40 C (LVT input pair, 0.25 um latch) the same run
at ss and ff gave 3.3 to 4.0 mV sigma, the driver within 1.54 ohm and the trimmed ratio
at 0.986 or more with the swap, and 0.946 without it
(doc/notes/cal_cmp_cold_decision.md).

`make crossed` runs the short benches (tx, delay_line, channel, slicer without a
mismatch sample, the calibration replicas with the driver at their codes) at the four
crossed corners of benches/crossed.toml and the wake bench at ss, -40 C and 1.71 V
(doc/notes/crossed_corners.md). On the schematic at commit 4384a3e, after slicer_p,
ck_phase, cal_cmp and deser4 were mended for ss, -40 C, every figure at the crossings
meets its limit except the slicer resolve and aperture rows, which are open at the
locked corners too (602.5 ps and 92.2 ps at ss, -40 C). There every slicer decides
+-10 mV right, the ck_phase shifts are within 24.9 ps, the duty-cycle error is 6.7 ps,
cal_cmp decides every search step within its sample, and the wake bench frames every
pad level with the first good word 14.1 to 15.1 ns after the wake.

Three design changes were built on the schematic and taken out again, each recorded
with its runs in doc/notes/. The post-tap hold latches met ser2_hold (761 / 653 ps at
ss / ff, tx bench) and the lane had 0 errors on them at tt, ss and ff, but the launch
skew's mismatch draws moved to 54.3 ps at ss and bringup's training at the worst pair
at ss chose ffe 2, which left 0.113 UI of left margin (ser2 post-tap hold note). FFE legs
that follow the impedance code's top two bits met the tap weight row at every corner on
the tx bench (worst 0.012 against 1/48), but on the lane bench the tt bring-up stopped
in cal_cmp's offset search and at ss the logic trained ffe 1 (FFE weight note). A 3-bit
aperture trim in both slicer types brought a bank's spread to 12.9 ps at ss and 2.1 ps at
ff at the slicer bench's own trim codes, but its code 0 widened the spread to 58.1 ps at
ss, and the logic does not set the trims yet (slicer aperture trim note).

### 3.2 Planted faults

Sign-off plants three deliberate test bugs, each a patch in tests/faults/ applied to a
copy of the project, and expects a row to fail on it. A padding capacitor in pad_esd
sized at tt must fail the channel bench's pad capacitance at ff. An input pair in
slicer_n drawn with the LVT device must fail the model's left timing margin at ss. The
pair moves the mid and high slicers' apertures 16 to 23 ps earlier, and with the logic
trained around them the left margin is 0.067 UI against 0.12 (the fault check of the CI
run on f8ca25f, schematic, against 0.121 UI without the slip). A calibration loop that reads
cal_cmp the same way with its inputs swapped must fail the logic bench's bring-up on a
time-out.

## 4 Use

The project needs the SKY130 kit under PDK_ROOT, ngspice, xschem, Icarus Verilog, Yosys
and the `signoff` command, which is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. While rows of the specification stand in signoff/pending, the
run ends SIGNOFF OPEN. The Python packages, cocotb among them, are pinned in
requirements.txt.

Run the lane at the typical corner, with its calibration and training, and print its
figures (netlists every cell first):

    make lane

Run the unit tests and `signoff run` on every configuration in signoff/. This is the
command that CI runs, through .ci/run, after installing requirements.txt and the
tcmalloc library that the benches preload for ngspice:

    make check

`make bringup`, `make tx`, `make slicer`, `make channel` and `make delay_line` run those
benches alone, `make logic` runs the logic bench, and `CORNER=ss make lane` runs the lane
at another corner. `make wake` and `make calibration_mismatch` run the longer benches
outside CI at every corner and `make crossed` the short benches at the crossed corners;
both leave their output in build/runs/.

A whole CI run (.ci/run on a clean clone of commit f8ca25f, 8 cores, with two other
single-threaded ngspice runs on the machine for about its first 20 minutes) took 44.1
minutes: 36.7 minutes for the specification rows, most of it in the three lane runs, each
of which repeats its corner's bring-up before the whole lane, and 6.8 minutes for the
three planted faults, within the 45 minutes planned. The clean-clone run of commit
88bd95c, whose design is the same, took 59.0 minutes, with lane transients of 1,855,
1,887 and 2,009 s at tt, ss and ff. The cause of the difference was not traced. The run
of commit 51f1bdf took 51.4 minutes, because at ff the bring-up searched the replicas
with cal_cmp's offset left out, landed one trim code from the logic's calibration and
characterised the corner twice. `signoff run` with -j 2 on a clean clone of an earlier
commit, before the FFE, the skew bench and the slicer_n fault, took 73.8 minutes
(SIGNOFF OPEN) while six other single-threaded jobs shared the machine; it was not
repeated.

## 5 Open items

Every row, cell and fault of the specification that is not met or not built yet is
listed with its reason in signoff/pending, which CI prints. The design review and the
changes made since are in doc/design_review.rst, and each design failure met so far has
a short note in doc/notes/.
