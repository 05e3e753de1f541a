.. ----------------------------------------------------------------------------
.. design_review.rst    Faults found in the plan and their fixes
.. ----------------------------------------------------------------------------

=====================
rospam design review
=====================

1 Method
========

The rospam design review records that the plan was reviewed before design work by
reviewers who had no part in it and were given only the requirements and the plan. They
worked concrete cases through it by reading and calculation (headroom, range, stability
and start-up at the worst corner with real loads, the logic's sequences, the CPU time of
the longest run) and reported only faults they could show with a failing case. Each
fault was checked against the kit's model files or recomputed before the plan was
changed. No limit was eased. A second reading of the plan added cases C1 to C3, which
were worked the same way, without simulation.

2 Findings
==========

The table below lists each fault with its severity, the fix and the test or run that
covers it. The last column says whether that test exists in the project now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - R1
     - Middle levels trimmed to 5/12 and 7/12 of VDD while the termination is
       uncalibrated res_high_po. At ss (Rt 59.5 ohm) the trimmed RLM is 0.885, at ff
       (41.3 ohm) 0.858.
     - Blocks level_mismatch_trimmed at ss and ff
     - Trim targets are the taps of a ladder strung between the replica's own level-0
       and level-3 outputs into a replica res_high_po termination, so they are true
       thirds for any Rt.
     - bringup at every corner; a model case with Rt from 41 to 60 ohm
     - No (calibration not built)
   * - R2
     - The eye budget used two-level peak distortion, h0 minus the cursor sum. PAM4
       closes each eye by three times the sum, so 285 (0.80 - 0.45) = 100 mV, not
       150 mV.
     - Degrades margin, may block eye_height at ss
     - Budget redone with PAM4 peak distortion. The channel bench prints h0, the cursor
       sum and the worst-case eye at each corner. An eye under 80 mV at ss brings the
       TX FFE tap forward.
     - channel bench; lane eye_height at ss
     - Channel bench yes; ss lane no
   * - R3
     - Thresholds searched before timing. With T = 500 ps at ss, code 0 samples on the
       crossing, every threshold code shows errors and the loop times out.
     - Blocks bring-up at some corners
     - Coarse timing first on the mid slicers at nominal code, over TX phase, bank order
       and delay code. Thresholds next. Fine timing with all six slicers last.
     - Logic bench sweeping the model's clock-path delay over one UI in 8 or more steps,
       both bank orders, each corner's parameters
     - No (logic not built)
   * - R4
     - A PMOS-input StrongARM evaluates while its clock is low. Sharing one ck_split
       output per bank made the low slicer sample the other bank's symbol.
     - Blocks prbs_errors as drawn
     - Each bank's slicer_p takes the complementary ck_split output (rx_dq level).
       Aperture skew between slicer_n and slicer_p budgeted at 10 ps.
     - Lane at tt (bits compared with the sent ones); slicer bench prints both
       clock-to-aperture delays
     - Lane yes; slicer bench no
   * - R5
     - The AC-coupled ck_rx (tau 20 ns) passes no edge for 11 to 15 ns after wake while
       rx_div keeps its state, so framing slips by 6 symbols.
     - Blocks the wake requirement in transistors
     - Keeper at VDD / 2 on the clock pad in idle, ck_rx coupling node preset, tau at
       most 5 ns, rx_div held until 8 clean pulses, alignment word and word aligner.
     - Transistor wake bench from the pad at 0, 0.45 and 1.35 V at ss and ff; logic wake
       case with 0 to 7 dropped edges and a runt
     - No (wake bench and logic not built)
   * - R6
     - cal_cmp offset moves both middle levels alike. At 10 mV RLM is 0.952, and a
       2/0.15 um pair has sigma near 16 mV.
     - Degrades margin, fails RLM on mismatch
     - Each calibration comparison runs twice with the comparator's inputs swapped and
       the codes are averaged. Input pair sized for sigma of 3 mV or less.
     - Recorded make target: calibration over the 30-sample fixed-seed mismatch run
     - No (calibration not built)
   * - R7
     - With a half-UI TX phase the delay line needed 370 ps at ff, more than 25 ps steps
       at ss can give (step spreads by 2.0 from ff to ss).
     - Blocks delay coverage at some PVT
     - ck_phase offers 0, 1/4, 1/2 and 3/4 UI, so the line needs 245 ps at ff. Target
       280 ps.
     - delay_line bench at ss and ff; logic bench sweep of R3 over four TX phases
     - delay_line bench yes; logic no
   * - R8
     - On 2 cores the lane, the slicer run, faults that rerun the lane and a large flow
       add up to 55 to 162 minutes against CI's 120.
     - Blocks every row if CI is killed
     - Lane at most 330 symbols with ck_rx preset, slicer sample 6 CPU-s or less, faults
       aimed at short benches, logic under 8,000 cells with one trainer.
     - Time of the whole CI run on 8 cores and of signoff run with -j 2, in the README
     - Yes
   * - R9
     - The timing budget counted only ck_rx's duty error. ck_split and dly_line add to
       it, leaving no slack.
     - Degrades the ss timing margin
     - Duty-cycle error budgeted end to end at 10 ps at the slicer clocks over all codes.
       Aperture skew added.
     - delay_line bench prints duty-cycle error at codes 0, 15 and 31 at every corner
     - Yes
   * - C1
     - deser4 launches on rx_div's 250 MHz clock, but the logic runs on the word clock
       and only ser_div's clock reaches it. rx_div may start on any of four 1 ns
       positions after wake, and trace delay and the delay code move it further, so on
       some wakes the outputs change at the logic's capture edge.
     - Blocks error-free words after some wakes
     - Each DQ is captured on its own rx_div clock and passed to the word clock through
       a small FIFO, re-centred at each wake. The logic bench sweeps the phase between
       the two clocks.
     - Logic bench phase case (16 rx_div phases over one word clock)
     - Yes
   * - C2
     - ck_phase shifts the one forwarded clock that all 16 DQs share, but training takes
       the DQs in turn. A later DQ that picks another TX phase moves an earlier DQ's
       sampling point by 0.25 UI after it was reported trained.
     - Blocks prbs_errors on DQs trained earlier
     - All 16 DQs are scanned at each TX phase, one phase that suits all is chosen and
       locked, and only then are delay codes and thresholds searched. The logic bench
       gives the DQs unequal skews.
     - Logic bench skew case (16 DQs, skews up to 80 ps)
     - Yes
   * - C3
     - The DAC strings are off in idle, so vth drifts to a rail. With kickback
       decoupling sized alone, the settling time constant can reach 22 ns and settling
       to 5 mV about 120 ns, against a 128 ns wake.
     - Blocks the wake requirement in transistors
     - thr_dac gets its own settling limit from idle at ss (40 ns to within 2 mV), and
       the transistor wake bench includes thr_dac, term and the slicers.
     - Transistor wake bench (make wake): 4.2 ns at ss, run outside CI, schematic
     - Yes, outside CI

3 Changes after the review
==========================

The first transistor lane showed that the kit's continuous device models expand every
device instance into its own model cards, so parse time and memory grow faster than the
device count. Two changes followed. Each was checked by reading the timing of the
affected path, not by a separate review.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Case checked
     - Covered by
   * - The forwarded-clock lane drops its two ser2 and its LSB mux4q. The mux4q inputs
       are tied to 1010 and therm_enc's lsb to vss.
     - The clock lane's words never change, so ser2's outputs are static and its delay
       never reaches a clock edge. Every edge is timed by ck_phase and mux4q, exactly as
       in a data lane, so the matched delay of the plan is kept.
     - Lane at tt (clock to data alignment at the slicers)
   * - thr_dac's tap mux is rebuilt with fewer devices.
     - Same string, window, step and power. Kickback and settling from idle are
       measured again on the new cells.
     - Lane at tt; thr_dac scratch runs

4 Review of the first transistor lane
=====================================

The first lane, with every data-path block as first-cut transistors at tt on the
schematic, was read as netlists and as waveforms in a separate review. Its tt run was
repeated, single cells were simulated alone at tt, and the benches,
measurements and sign-off files were read. A further reading of the fixes added R20 to
R23. No limit was eased. The table below lists each fault, its fix and the test or run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - R10
     - mux4q's NAND4 merge delayed each slot by its place in the stack (rising edges
       67 ps peak to peak at tt), so the forwarded clock's period alternated 1048 and
       952 ps.
     - Blocks eye width and timing margin
     - A merge symmetric in its four slots: an inverter and two pass gates a slot onto
       one node.
     - tx bench at every corner (slot error and clock periods at the pads); lane at tt
     - Yes
   * - R11
     - therm_enc's a, b, c skew is 27 ps at tt and 51 ps at ss against 10 ps.
     - Blocks eye width at ss
     - The Gray-to-thermometer encode moved ahead of five identical final muxes (a, b, c
       and the two level flags), with matching gates that even out ser_div's load on the
       phases.
     - tx bench (abc_skew 0.89 ps at ss, CI run, schematic)
     - Yes
   * - R12
     - The TX had three timing references, and ser2 had about 200 ps of setup at ss, so
       the ss lane lost an LSB symbol.
     - Blocks the lane at ss
     - The p phases of a lean ck_phase clock ser_div, ser2 and mux4q; ser2 loads its
       word in parts.
     - tx bench (ser2 setup and hold at ss and ff); lane at ss
     - Yes
   * - R13
     - The lane bench chose the eye's alignment by its height over 33 shifts, and on the
       tt run it reported an eye cut by the edge of its window.
     - Hides the real eye; can pass a closed one
     - Each deserialised decision is traced to the slicer clock edge that sampled it on
       the receiver's own data, and the symbol of that edge is the one whose eye centre
       the model places nearest it. The eye is the open span that holds those edges.
     - Measurement tests (0.92 UI synthetic eye, an eye 0.6 UI off its instants, the
       model's alignment in both bank orders and with a centre half a UI off); lane at
       every corner
     - Yes
   * - R14
     - The aggressors' PRBS7 were shifts of the victim's and the comparison searched 33
       offsets and both bank orders, so an aggressor's far end passed.
     - A wiring slip would pass sign-off
     - Aggressors carry PRBS9 and PRBS11. The bits are compared at one latency and one
       bank order, which the model's timing at the trained codes gives and which are
       never searched on the received bits. The TX and channel delay moves the data by
       about a symbol between corners, so that latency is 12 symbols at tt and ss and
       11 at ff in the lane runs made so far.
     - Measurement tests that feed both aggressor patterns at 24 offsets; lane tests of
       the alignment
     - Yes
   * - R15
     - The lane took 28 CPU-minutes at tt with about 4,700 kit device instances.
     - CI past its aim
     - About 3,000 instances (thr_dac 204 to 41, mux4q 52 to 46, ser2 and ck_phase
       leaner), tcmalloc and set skywaterpdk for the bench's ngspice runs.
     - Lane bench prints its device count and analysis time
     - Yes
   * - R16
     - res_generic_po carries no capacitance, so the driver's 3.4 mm of poly loaded the
       pad with nothing; nets between cells had no wire load.
     - The schematic lane is optimistic
     - Poly legs 0.45 um wide with their estimated capacitance at both ends (124 fF on
       the pad side); wire loads on a, b, c, the received pad run, the clock spines and
       the p phases' run along a byte, which ck_phase's larger output stage drives.
     - Lane and tx bench on the schematic
     - Yes
   * - R17
     - thr_dac settled from idle in over 80 ns at ss for some codes, and kickback was 2.1
       to 3 mV.
     - Blocks the wake row
     - A binary resistor DAC with a matched capacitor divider and no held charge.
     - Slicer bench (kickback at most 1.49 mV, CI run, schematic); transistor wake bench
       (4.2 ns at ss, run outside CI, schematic)
     - Yes
   * - R18
     - The delay_line bench drove ck_rx from a clean source, measured rising edges only
       and loaded each output lightly.
     - The clock path's timing is unchecked
     - The bench drives the pad through chan_clk from a 60 ps source behind 50 ohm, with
       the lane's spines and clock gates, and measures both edges and the duty-cycle
       error at all six slicer taps at every code. ck_rx biases its coupling node from a
       replica of its own inverter, which brought the duty-cycle error to 5 ps or less.
     - delay_line bench at every corner; the transmit clock lane itself is in the tx
       bench, not in this one
     - Yes, from the channel on
   * - R19
     - A 10 mV input resolves in 415 to 581 ps at ss and deser4 captured at the end of
       the same half-cycle.
     - Blocks the lane at ss
     - deser4 captures in the half-cycle after the slicer resolves.
     - Slicer bench (deser4 setup 241 ps at ss, hold 55.2 ps at ff, CI run, schematic);
       lane at ss (capture_errors)
     - Yes; the 400 ps resolve budget itself is pending at 526 ps
   * - R20
     - An 80 ns lane leaves 220 bits after a start-up of about 19 ns.
     - Blocks prbs_bits
     - About 90 ns: 20 words, 17 compared, and the bench prints its start-up.
     - Lane bench at every corner
     - Yes
   * - R21
     - The timing budget had no crosstalk line, which takes 0.06 UI.
     - Blocks the timing margin at ss
     - Crosstalk budgeted; the one-tap TX FFE is built before the driver is drawn.
     - Model margin at ss (bringup bench)
     - Yes; pending, the model's eye at 1e-12 is shut at the aggressors' worst phase
       without the FFE tap
   * - R22
     - Equal-weight interpolation of two phases 500 ps apart needs a node slower than
       the 250 ps insertion budget allowed.
     - Fails the tx bench or delay coverage at ff
     - No insertion limit with one timing reference; 40 ps shift error at ss and ff.
     - tx bench (shift error at ss and ff)
     - Yes
   * - R23
     - A decoupling capacitor held in idle loses charge to the string on wake and leaks.
     - Blocks the 40 ns settling from idle
     - No capacitor is held in idle: every node rests at vdd and the capacitor divider
       matches the resistor one.
     - Transistor wake bench (make wake)
     - Yes, outside CI

5 Review of the trained lane
============================

The trained lane, with the codes that the logic found on the model at tt, ss and ff, was
read as netlists and as waveforms, and bringup's parameter sets were run through the model
term by term. Its faults all sit in the timing margin at ss and at the crossed corners. A
further reading of the fixes added R29 to R33, and a lane run at ss, -40 C, 1.71 V
added R34. No limit was eased. The table below lists
each fault, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 20 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Test exists
   * - R24
     - bringup gave the model an aperture of 0 for every slicer, a slot error of 0 for
       every TX slot and an offset of 0 for every slicer, while the slicer bench
       measured 17.8, 49.1 and 1.3 ps of aperture at ss.
     - Hides margin loss
     - bringup measures each slicer's aperture at its own threshold level and its offset
       in both banks through the slicer bench's decks, and each TX slot's error at the
       pad through the tx bench's lane deck. The model refuses a set without one of
       them.
     - Model tests (30 ps of aperture on one slicer costs about 0.06 UI, a set without a
       bank's aperture fails); bringup prints every term at every corner
     - Yes
   * - R25
     - The aggressors were 60 ps bench ramps, 12.5 V/ns at their pads against 21.9 V/ns
       on the victim's falling edges at ss.
     - The model and the lane see less crosstalk than the byte makes
     - Each aggressor's source is shaped from the victim's own pad edge in bringup's
       front run, in the lane and in the crosstalk runs; the lane and bringup print both
       pads' 20-80 % times and peak slopes.
     - Edge measurement tests; bringup and lane at every corner
     - Yes
   * - R26
     - The model put both aggressors at their worst phase anywhere in the UI, chosen by
       opening, and read the logic's trained point there, so every margin read 0.
     - The margin row reads 0 where the eye is open
     - Each aggressor's phase is swept on its own over the byte's +-50 ps skew window,
       and the worst pair is found by margin. The whole-UI worst is printed as a stress
       figure with no limit.
     - Model tests (training's point and margin agree at a fixed phase, the worst found
       in either order of two phases); bringup at every corner
     - Yes
   * - R27
     - The logic's trained point was early by 0.03 to 0.06 UI at every corner, because
       a few-word error-free window runs past the eye at 1e-12 on its slow side.
     - Costs margin
     - The fine search runs on the inner eye, with every threshold moved 4 codes above
       and then below its centre, and takes the middle of both windows joined. Through
       the fine scans the probed DQ's neighbours send levels 3 and 0 in turn in place of
       PRBS7, so the scans see the byte's largest crosstalk; every other step of
       training sends PRBS7 on every DQ. The model's front end frames a bank's three
       slicers on one clock edge, as the deserialisers do, so no framing split cuts the
       window.
     - bringup's training_loss row; the logic bench's lopsided-eye case
     - Yes; both rows pending
   * - R28
     - At ss, -40 C, 1.71 V ck_phase gave no clock at sel 3, slicer_p read +10 mV as 0,
       cal_cmp left an input undecided and the wake bench lost its framing.
     - Blocks the slice inside the specified range
     - LVT latch input in ck_phase, LVT regeneration pairs in slicer_p, an LVT input
       pair in cal_cmp and a faster word-enable shut-off in deser4.
     - make crossed (short benches at the four crossings, wake bench at ss cold)
     - Yes, outside CI
   * - R29
     - The ss budget was read at the model's best code, while the trained point may sit
       one delay step (up to 0.05 UI) away.
     - Blocks timing_margin at ss
     - Training may lose at most 0.02 UI against the model's best code; the TX pad's
       slope is held to 12.5 V/ns at ss and the apertures' spread to 10 ps.
     - bringup's training_loss row; tx bench's pad slope rows; slicer bench's aperture
       spread row
     - Yes; the spread is pending
   * - R30
     - The largest aperture gap, 48 ps, lies between the mid and high slicer_n of one
       bank, while the row judged slicer_n against slicer_p.
     - Degrades margin by about 0.04 UI
     - The row is the spread across a bank's three slicers at their own threshold
       levels, at ss and ff; the slicer bench clocks both banks through ck_split.
     - Slicer bench at every corner
     - Yes; pending
   * - R31
     - The margin row could take a trained point that the logic never reaches.
     - Hides a training bias
     - The logic's trainer runs again at the model's worst phase pair, and the smaller
       of its margins there and at zero skew is the row.
     - bringup at every corner; a test with a stand-in trainer one code late
     - Yes
   * - R32
     - The +-50 ps skew window was assumed, not measured.
     - Hides a margin loss
     - A row for the neighbour's launch skew over a fixed-seed mismatch run at ss and
       ff, plus the package's length mismatch.
     - Skew bench: two neighbouring data slices on one byte's p phases, 8 fixed-seed
       samples at ss and ff (49.2 ps at ss, outside CI); its phase run carries one
       slice's gates only, which signoff/pending lists
     - Yes
   * - R33
     - With the FFE each ser2 output is read by the main mux and by the post-tap mux in
       the next slot, so the hold counted after one window is no longer the hold.
     - Fails ser2's hold at ff with the FFE
     - The tx bench counts setup before the first window and hold after the second.
     - tx bench at ss and ff
     - Yes; ser2_hold is pending at 261 ps at ss and 152 ps at ff
   * - R34
     - 30 fF on rx_dq's clk250 delays deser4's word enable, and the lane at ss, -40 C,
       1.71 V had 9 errors in 272 bits.
     - Fails a crossed corner
     - One clock buffer beside the slice is the port's only load, as the datasheet's
       block description requires.
     - Lane run outside CI
     - No
