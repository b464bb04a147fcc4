Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read
only the specification and the plan. Each entry below is a case they worked through that broke
the plan, with its severity, the fix that went into the plan and the test or run that now covers
it. R1 to R10 come from the first review. S1 to S3 come from a second reading of the plan and the
specification, made without simulation. R11 to R22, in the second table, come from reading the
first circuit's waveforms and from one reviewer's reading of the rewritten comparator plan.
R23 to R34, in the third table, come from trials on the landed converter, one reviewer's
reading of the plan that they changed, and whole-quantizer runs at a crossing of the
specification's ranges.

The status column gives what the circuit shows at the commit that carries this file: the
schematics of refbuf, comparator and clkbuf, with refnet as its extracted layout. The figures
come from the signoff run named in the README's results table, from the block testbenches in
doc/comparator.rst and doc/refbuf.rst, and from the runs in doc/refnet.rst and doc/runs.rst.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the ladder as its load the buffer's output stage gains only 2 to 3, so a plain first
       stage leaves the ladder span 7 to 18 mV short of 320 mV against a 4.8 mV window.
     - serious
     - Folded-cascode first stage of at least 46 dB, feedback resistors taken at the ladder ends,
       output stage at 1.6 mA a side.
     - stability bench prints the DC loop gain; ref_span at every corner
     - Met. DC loop gain 54.6 dB at tt (stability), ref_span 320.03 to 320.17 mV at the three
       corners (kickback), first stage 49.8 to 53.7 dB (doc/refbuf.rst).
   * - R2
     - Thirty reference inputs take 0.6 to 1.2 pC of channel charge each half period, so without
       compensation the taps step by 120 to 300 mV in common mode and are still 15 to 75 mV off
       at the next edge, moving the outer thresholds by up to 52 mV.
     - serious
     - A clocked dummy of about half the device's gate area on each reference input, whose
       channel forms as the reference device's vanishes. Long input devices.
     - kickback bench prints the reference-minus-input common mode at the edge for each
       comparator; the ramp's threshold error per comparator
     - Partly met. The dummies gave way to compensation on clkc (R11). The common-mode
       difference at the edge is 2.4, 2.7 and 8.4 mV at tt, ss_cold and ff_hot against the
       project row of 4 mV, so ff_hot is open.
   * - R3
     - The residual budget assumed one tap and a 50 mV kick. The outer taps exchange two to three
       times the charge of the inner ones and excite the ladder's antisymmetric mode, leaving
       2.5 to 12 mV at comparator 1.
     - serious
     - The dummies of R2 follow the gate voltage, so they also cancel the level-dependent part.
       The budget is worked with every input firing.
     - kickback_residual for each comparator
     - Partly met. Residual 2.1 mV at tt and 1.5 mV at ff_hot, but 4.6 mV at ss_cold
       (comparator 13), against 4 mV.
   * - R4
     - At ss_cold the gates of the lowest taps have 0.52 V (NMOS) and 0.56 V (PMOS) of gate drive
       against thresholds of 0.55 to 0.60 V, so their on-resistance may reach kilohms and the
       filter may not settle within a period.
     - serious
     - PMOS bulk on its tap. Gate sized from the exact slow root of D(s), under 150 ps at every
       tap and corner. If ss_cold cannot meet that, the NMOS gates move to a regulated rail near
       1.45 V (a gateboost block).
     - make refnet-gate: on-resistance against tap voltage at tt, ss_cold and ff_hot;
       kickback_residual at ss_cold
     - Open. The wider gate (NMOS 10.2 um, PMOS 20.4 um) holds the gate ratio rows of
       signoff/refnet.toml on the extracted layout, but with the redesigned comparator the slow
       root at ss_cold is 157.7 ps at tap 4 with the clock low (doc/refnet.rst). Gateboost is
       not built.
   * - R5
     - The offset budget was worked at comparator 8, where the pairs are balanced. At comparator
       1 the pairs are 280 mV apart and sigma comes to 3.6 to 4.3 mV, so a 30-sample estimate
       passes only by luck.
     - serious
     - Input and reference devices near 12 um2 with L of 0.5 to 1 um, sized at comparator 1; the
       larger C2 carried into the filter.
     - offset bench at comparator 1, comparator 8 printed beside it
     - Open. The devices are 12 um2 at L = 0.5 um, but offset sigma is 8.5 mV at comparator 1
       and 4.4 mV at comparator 8 (30 samples, tt), because the latch and the kick timing add
       to the four devices (R15).
   * - R6
     - The outer thresholds move 0.8 to 1.2 mV per mV of difference between the ladder and input
       common modes, and the ref_cm row allows 10 mV.
     - serious
     - The common-mode loop takes its target from the midpoint of the reference inputs, and the
       ladder common mode is held within 2 mV of the input's.
     - ref_cm at every corner; thresholds 1 and 15 with the input common mode moved 5 mV each
       way (doc/runs.rst)
     - Measured. Thresholds 1 and 15 move 1.10 and 1.13 mV per mV of input common mode at tt
       (doc/runs.rst), so the cm_difference rows are set at 2.9 mV. ref_cm is 698.2 to 700.8 mV
       at the three corners, within 2 mV of 0.70 V.
   * - R7
     - At power-up both ladder ends start at 0 V, where the input pair is nearly off. A
       common-mode loop acting on the tail or the sinks never leaves that state.
     - serious
     - The common-mode loop can take the whole first-stage load current to zero, and a start-up
       aid pulls the first-stage outputs until tap 8 passes 0.4 V.
     - startup bench from a 0 V ladder with 100 ns and 10 us supply ramps, clock held, then 50
       clocked periods
     - Met. Start-up settles in 14 to 26 ns (100 ns ramp) and 854 to 887 ns (10 us ramp) at the
       three corners and the four crossings (doc/refbuf.rst).
   * - R8
     - A start-up run with the clock running costs 25 to 110 minutes a corner, and the ramp with
       fifteen flip-flop loads 15 to 25 minutes.
     - serious
     - The supply ramps with the clock held; the whole-converter outputs drive a kit inverter of
       the register's input capacitance.
     - each whole-converter bench timed once at tt (README)
     - Done. Each whole-converter bench was timed at tt (README, Run times).
   * - R9
     - C2 left out the gate's own capacitance (40 to 55 fF), and the approximate pole formula
       gave 122 ps where the exact root is 79 ps.
     - moderate
     - C1 and C2 include the gate's channel, overlap, junction and well capacitance, and the
       window comes from the exact slow root.
     - make refnet-gate: .ac of one tap with its comparator at taps 1, 4, 8 and 15
     - Met. C1 and C2 come from the .ac of one tap with its comparator at taps 1, 4, 8 and 15,
       including the gate capacitance, on the extracted refnet (doc/refnet.rst).
   * - R10
     - A class-A sink of 1.3 mA keeps only 0.28 to 0.5 mA in hand at the largest ladder current,
       against kick peaks of 0.6 to 1.6 mA.
     - moderate
     - Output stage at 1.6 mA a side, with the kicks cut by the dummies.
     - ref_span and kickback once at ss with best-case passives at 0 C
     - Met for the span. Output sources of 1.7 mA (top) and 1.25 mA (bottom) leave 0.56 mA
       spare at the largest ladder current, and ref_span is 319.74 mV at ss_bcs_cold
       (doc/refbuf.rst). Kickback at ss_bcs_cold was not run.
   * - S1
     - A comparator that decides late still shows a correct thermometer to a bench that reads its
       latch during reset, while the encoder's register, which captures on the falling edge with
       its setup time, would take the old word.
     - serious
     - The ramp and sine benches read each word 190 ps (the kit flip-flop's setup at its slow
       corner) before the falling clock edge. The encoder's flow constrains the thermometer to
       arrive 350 ps after the rising edge.
     - ramp and sine at every corner; logic_slack once the encoder exists
     - Superseded by R24. The benches now read each word where the encoder's word register
       needs it, 302 ps before the next rising edge of clkd.
   * - S2
     - The power row comes from a bench without the encoder, so a converter at 13.5 mW would pass
       while the whole quantizer draws about 14.5 mW.
     - serious
     - sine.power_mw adds the encoder's power to the measured figure: its 1.0 mW budget until the
       routed encoder's own figure at typical replaces it.
     - power row at tt
     - Done. sine.power_mw adds the routed encoder's 4.36 mW at typical, 1 GHz and the sine's
       activity (rtl/encoder_power.txt from make encoder-power) in place of the 1.0 mW budget.
       The power row is unmet (signoff/pending).
   * - S3
     - Fifteen signal-input devices per side kick 300 to 600 fC through 50 ohm at the evaluating
       edge, so the signal inputs dip while the comparators integrate, and a common-mode
       difference of 15 mV moves thresholds 1 and 15 by the whole 0.3 LSB. A residual test at
       the edge alone would not add the signal-input dummies.
     - serious
     - Every input carries its dummy from the start, counted in the clock load and the power.
       The kickback bench prints the common-mode difference averaged over the integration phase
       as well as at the edge.
     - kickback bench, cm_diff_mv and cm_diff_integration_mv for each comparator
     - Done. All four inputs carry compensation, counted in the clock power, and the kickback
       bench prints the common-mode difference over the integration phase (10.7, 5.4 and 22.2
       mV at tt, ss_cold and ff_hot, open against its row).

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms at tt, and a few netlist edits were simulated
outside the project with the kickback and ramp benches. One reviewer then read the rewritten
comparator section of the plan against the specification by hand calculation (R18 to R22).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R11
     - The dummies, with source and drain on the comparator clock, put 150 to 280 mV of clock
       onto all four gates while the comparator integrates, through different networks on the
       reference and signal sides. Thresholds sat at 0.66 to 0.75 of ideal (2.35 LSB at
       comparators 1 and 15).
     - serious
     - Compensation devices of the input device's type and length on each gate, driven from a
       clock branch of their own (clkc).
     - threshold_error at every corner; cm_diff_integration_mv in the kickback bench; net charge
       per edge in the comparator kick bench
     - Partly met. Threshold error 0.65, 0.35 and 0.55 LSB at tt, ss_cold and ff_hot, from 2.15
       to 3.25 LSB. The worst compensated-to-uncompensated charge ratio is 0.12 to 0.18
       (comparator_kick), not a thirtieth.
   * - R12
     - The tail floated through reset and crept from 0 to 0.45 V by subthreshold conduction, so
       the reference devices' channels kept changing until the next edge (residual 19 mV at tt).
     - serious
     - Every internal node is set during reset, the tail high.
     - kickback_residual at every corner, each comparator printed
     - Met. The tail, the drains and the outputs are precharged to vdd while the clock is low.
       Residual 2.1, 4.6 and 1.5 mV at tt, ss_cold and ff_hot.
   * - R13
     - Without the dummies each edge sends 1.5 to 2 pC of net charge into the ladder, which the
       buffer cannot return in half a period (residual 26 mV).
     - serious
     - Charge balance within each edge at every input.
     - comparator kick bench at the levels of comparators 1, 8 and 15 at three corners;
       kickback_residual, ref_cm
     - Partly met. Every input carries compensation, ref_cm stays at 698.2 to 700.8 mV, but the
       balance is 0.12 to 0.18 of the uncompensated charge (R19).
   * - R14
     - The dummies loaded the clock spine, so clkd rose in about 150 ps, and the clock took about
       7.5 mW of the 19.1 mW total.
     - serious
     - Compensation on its own branch, both branches sized for their loads.
     - power at tt; clkd and clkc edge times in the kickback bench
     - Open. clkd rises in 44 ps and falls in 38 ps at tt, clkc in 96 and 68 ps, but the clock
       buffer takes 11.1 mW at tt (comparator_clock) and the total is 28.1 mW (sine, with the
       routed encoder's 4.36 mW).
   * - R15
     - With a stiff tail comparator 1 integrates at about 0.5 V of overdrive with a gain near
       1.3, so the latch offset reaches the input almost whole (sigma 5.2 mV).
     - serious
     - Integration gain of at least 3 or a larger latch.
     - offset_sigma at comparator 1, comparator 8 beside it; integration gain in a comparator
       block bench
     - Open. Offset sigma 8.5 mV at comparator 1. The latch NMOS integration gain, printed by
       comparator_decision, is 0.73 at tt (doc/comparator_attempts.rst).
   * - R16
     - At ss_cold a 1 mV overdrive did not decide within the clock's high phase, and at ff_hot
       the ramp showed 21 non-monotone words and the sine 58.
     - serious
     - Decision valid 310 ps after the rising edge for 4 mV at every corner; the ff_hot fault
       found at its cause.
     - comparator decision bench at three corners; monotone, sine_function, sine_monotone
     - Partly met. Read 302 ps before the next rising edge (R24), the ramp and sine show 16
       codes at every corner, and the ff_hot ramp no non-monotone word. A 4 mV decision parts
       the latch outputs 350, 480 and 309 ps after clkd rises (tt, ss_cold, ff_hot,
       comparator_decision), so at ss_cold late words remain (monotone, sine_monotone).
   * - R17
     - The gate could not hold the 150 ps root at ss_cold (185 to 208 ps) and R2 at five times
       R1 at tt at once.
     - moderate
     - Ratio rules of three times R1 at tt and twice at every corner, in favour of the root.
     - make refnet-gate at three corners; gate_ratio rows of signoff/refnet.toml
     - Open. The ratio rules hold (3.16 at tt and 2.10 at ff_hot on the extracted refnet,
       at least 2.36 at the crossings), but with the redesigned comparator the ss_cold root is
       157.7 ps at tap 4, so both cannot hold and gateboost is the plan's next step.
   * - R18
     - A tail that runs on after the decision pulls the input sources to ground, so each input
       device enters triode and moves 235 fC a cycle in place of 110 fC, which puts the
       comparators and clock near 18 mW.
     - serious
     - The tail stops once the latch has decided, timed from the outputs.
     - power at tt; charge per cycle in the comparator kick bench
     - Partly met. A NOR of the output inverters stops the tail, but only once the inputs are
       in triode. The comparator takes 508 to 517 fC a cycle at tt.
   * - R19
     - Compensation to a tenth of the uncompensated charge leaves about 7 mV of threshold error
       and 10 mV of ladder pumping, and a fixed compensation cannot follow the charge across
       level and corner.
     - serious
     - A thirtieth at comparators 1, 8 and 15 at every corner, by a device of the same type and
       length on the same gate.
     - comparator kick bench at three levels and three corners; threshold_error
     - Open. Balance 0.12 to 0.18 of the uncompensated charge at the three corners.
   * - R20
     - In triode the inputs move different charge at the two edges, which no clocked element can
       balance at both.
     - serious
     - Follows from R18: in saturation both edges move the same charge.
     - comparator kick bench, each edge separately
     - Open, with R18.
   * - R21
     - A series gate in each signal input puts fifteen branches behind the 50 ohm source, for a
       slow root of 200 to 240 ps and a gain of 0.76 to 0.85 near Nyquist, so the sine loses
       codes 0 and 15.
     - serious
     - Nothing in series with the signal inputs.
     - sine_function at every corner; .ac of the input bus at ss_cold
     - Superseded by R23 and R28. The mirror gates now sit in series with the signal inputs,
       and the sine's source is set for full scale on the bus. Without them the bus had a
       single-pole time constant of 116 to 125 ps and a gain of 0.93 at 484 MHz at ss_cold.
   * - R22
     - A current-limited tail takes about 370 ps to decide 4 mV at tt and about 700 ps at ss_cold
       with L = 1 um, past the 310 ps capture budget.
     - serious
     - Integration gain of 3 or a larger latch, whichever keeps the decision time; input L near
       0.5 um.
     - comparator decision bench at three corners, comparator 1's levels
     - Open. The input devices are at L = 0.5 um, and the decision still takes 402 ps for 4 mV
       at tt.

Review of the capture and mirror-gate plan
------------------------------------------

Trials on the landed converter (netlist edits outside the project, read with the project's ramp,
sine and kickback testbenches) moved the plan to a capture on the next rising edge, mirror gates
in the signal inputs and a two-register encoder (R23 to R29). One reviewer then read the
rewritten sections against the specification by hand calculation (R30 to R33). R34 comes from
whole-quantizer runs at ss, 1.08 V, 95 C, outside the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R23
     - The fifteen comparators draw their input devices' channel charge from the two bus nodes,
       and that charge grows with the gate voltage, so the bus dips in proportion to the input
       while they integrate. With compensation the landed design kept a gain error near 7% at
       tt (0.55 LSB).
     - serious
     - Mirror gates: each signal input reaches its comparator through a gate of the reference
       gates' devices, drawn in refnet's gate array beside them.
     - threshold_error with its common shift and gain error, every corner; cm_diff_mv at the
       comparator's pins
     - Met. The mirror gates are drawn in refnet (LVS matched, doc/refnet.rst). On the ramp the
       threshold error is 0.05, 0.25 and 0.15 LSB at tt, ss_cold and ff_hot, with a common shift
       of 1.7, 8.9 and 1.5 mV and a gain error of 0.7, -1.0 and -4.5 mV at comparators 1 and 15.
       The ff_hot gain error is over its 1.0 mV budget, read on 4 mV ramp steps.
   * - R24
     - q was read 190 ps before the falling edge, while late decisions were still resolving (344
       outputs between the rails on the tt sine, 18 on the ff_hot ramp). The NAND SR latch holds
       q until the next decision, so the read came early.
     - serious
     - The encoder's word register takes the thermometer on the next rising edge of clkd, and
       every testbench reads q at that register's setup time before that edge.
     - sine_function, sine_monotone and monotone at every corner; the flow's arrival
       constraints from the decision testbench
     - Done, with a later read than planned. The encoder's word register sits behind input
       buffers and the majority vote, so it needs the thermometer 302 ps before the next rising
       edge at the slow corner (doc/encoder_flow.rst), and every testbench reads q there. The
       sine shows 16 codes at every corner. At ss_cold small-overdrive decisions still settle
       after that instant (monotone and sine_monotone open, doc/failures.rst).
   * - R25
     - The compensation branch takes 6.27 pC a cycle, each comparator 0.57 mW, and the total is
       28.1 mW against 14 mW. The compensation's charge follows the input devices' kick, which
       runs into triode.
     - serious
     - A self-limited integration that stops before triode, then the compensation and its driver
       resized.
     - power at tt; charge per cycle of each branch in comparator_clock
     - Open. The comparator and its compensation are unchanged, and the power row reads
       about 26 mW at tt.
   * - R26
     - The routed encoder has 34 flip-flops and draws 4.36 mW, 69% of it in its registers.
     - serious
     - One register stage for the word on the rising edge, majority and encoding in the next
       period, one register for the code.
     - routed encoder power in the power row; logic_slack at slow and fast
     - Partly met. 19 registers (15 for the voted word, 4 for the code), slack +0.017 ns at
       slow and +0.176 ns at fast, no routing violation, 2.31 mW against 2.0 mW
       (rtl/encoder_power.txt).
   * - R27
     - Offset sigma 8.5 mV at comparator 1. The input drains reach ground before the latch
       regenerates, so the latch NMOS sees an integration gain of 0.73 and its 2 um2 pair adds
       5.3 mV at the input.
     - serious
     - The latch's share at the input brought to about 1.5 mV by a higher integration gain
       (input overdrive during integration) or a larger latch.
     - offset_sigma; latch_nmos_gain and latch_pmos_gain in comparator_decision
     - Open. The latch NMOS integration gain is 0.73, 0.59 and 0.72 at tt, ss_cold and
       ff_hot (comparator_decision); the comparator is unchanged.
   * - R28
     - The mirror gates load the bus, so a 50 ohm source puts only 0.76 of its amplitude on it.
       A 0.33 V source left about 0.25 V at the gates and the tt sine lost codes 0 and 15.
     - serious
     - Full scale is defined at the pins: the sine's source is set for 0.33 V differential peak
       on the bus, the fitted bus and pin amplitudes are printed, and the gates must see at
       least 0.9 of the bus at 484 MHz.
     - sine_function at every corner; input_gate_gain (input_network) at every corner
     - Met. The sine's 50 ohm source is 0.43 V differential peak, which puts a fitted 330,
       332 and 331 mV on the bus and 322, 313 and 326 mV at comparator 1's pins (tt, ss_cold,
       ff_hot). The gates see 0.974, 0.937 and 0.985 of the bus at 484 MHz (input_network), and
       the sine shows 16 codes at every corner.
   * - R29
     - At ff_hot both high-threshold detectors switch on the outputs' common dip, stop the tail
       before the latch has decided and assert both SR inputs, so late decisions read high (9
       non-monotone ramp words, thresholds 14 to 22 mV low).
     - serious
     - A tail stop must not fire on the common dip, and the capture after reset (R24) reads the
       settled state.
     - monotone and threshold_error at ff_hot; comparator_decision at ff_hot
     - Partly met. Read after reset, the ff_hot ramp shows no non-monotone word and its
       thresholds sit within 0.15 LSB. The tail stop still fires on the common dip, and at
       zero overdrive the SR latch still forces q high first (comparator 12 at tt, doc/comparator.rst).
   * - R30
     - The power row did not close on the plan's own charges: about 18.5 mW against 14 mW.
     - serious
     - Power rebuilt part by part from charge per cycle: buffer 2.5 mW, comparators 235 fC,
       clkd 1.5 pC, clkc 1.5 pC, encoder 2.0 mW, 12.5 mW in all.
     - power at tt; charge per cycle printed by each block testbench at tt
     - Open. The power row reads about 26 mW at tt. Of the plan's levers only the encoder's
       has been taken (4.36 to 2.31 mW).
   * - R31
     - The threshold terms add linearly on a run without mismatch, and the plan's sum was 12.5 mV
       against 12 mV. At comparator 1 at ss_cold the terms reach 16.4 mV (0.41 LSB).
     - serious
     - Linear budget of 10.5 mV: span 2.0, common shift 2.5, common-mode difference 1.5,
       residual 1.5, gain error 1.0 and ramp step 2.0 mV. The ramp prints the common shift and
       the gain error, and the cm_difference rows take 1.5 mV of threshold.
     - threshold_error with common_shift_mv and gain_error_mv; cm_difference rows
     - Measured. The ramp prints common_shift_mv and gain_error_mv, and the cm_difference rows
       are set at 1.15 mV from the measured 1.30 mV per mV (doc/runs.rst). The common shift at
       ss_cold (8.9 mV) and the gain error at ff_hot (4.5 mV) exceed their terms while the sum
       stays within the threshold row.
   * - R32
     - At a high integration gain only the two high devices of comparator 1 set its offset, each
       with a weight of 2, which gives 3.6 mV in all with 12 um2 devices.
     - moderate
     - Input and reference devices near 16 um2, the larger C2 paid for by a smaller
       compensation in the filter's slow root.
     - offset_sigma at comparator 1; refnet slow root at ss_cold
     - Open. The input and reference devices are unchanged at 12 um2.
   * - R33
     - Gateboost, if built, would move only the reference gates to its rail, leaving the mirror
       gates with a 200 ps root at ss_cold and four paths that no longer match.
     - moderate
     - The mirror gates take the same rail as the reference gates, and gateboost is sized for
       sixty gates.
     - make refnet-gate on both gate sets; input_network at ss_cold
     - Noted in the plan. Gateboost is not built, and the mirror gates take the reference
       gates' rail (vdd).
   * - R34
     - At ss, 1.08 V, 95 C small-overdrive decisions are lost at the reset, so threshold_error
       fails; there, and with held or slow inputs, the residual exceeds its ss_cold figure.
     - serious
     - Faster decision; shorter slow root.
     - signoff/pending
     - Open.

Gateboost
---------

The slow root of the gate filter misses 150 ps at ss_cold (157.7 ps on tap 4) while R2/R1 at
ff_hot leaves no room for a wider gate, so the plan's fallback, a regulated 1.45 V rail for the
gate NMOS from a charge pump (gateboost), was written out as a plan change. It was given to one
reviewer who had no part in it and read only the specification, the plan and the change. The
reviewer worked the cases with small ngspice decks of a 5/0.5 um gate pair, an assumed C1 of
200 fF and C2 of 220 fF, and a cross-coupled hv doubler with 0.5 pF flying capacitors, a 2 pF
reservoir and a 1 Mohm rhigh divider. No layout, whole converter or comparator was simulated in
the review.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 29 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Status
   * - G1
     - Regulated at its floor, the rail peaks after one pump transfer at 1.663 V at ff 1.32 V
       with best-case capacitors, over the kit's 1.65 V gate limit (1.617 V at tt).
     - serious
     - A transfer step near 40 mV (flying capacitor near 0.1 pF, or a reservoir ten times
       larger); the peak checked against 1.65 V at ff 1.32 V.
     - Not built.
   * - G2
     - No diode clamp from the rail to vdd can carry the free-running pump at 1.32 V within
       0.33 V and pass well under the 1.5 uA load at 1.08 V with 0.37 to 0.49 V across it.
     - serious
     - No clamp. A second, independent comparison stops the pump, and the small step bounds one
       stray transfer.
     - Not built.
   * - G3
     - The divider node is about 233 kohm. A StrongARM input device on it pulls it from 0.859 V to
       0.438 V at the edge, and it recovers with a time constant near 37 ns, so the regulation
       reads an error of tens of millivolts.
     - serious
     - A continuous-time preamplifier or source follower ahead of the clocked comparator, or a
       continuous-time comparator with hysteresis.
     - Not built.
   * - G4
     - With the gate on a fixed 1.45 V, R2 rises by 17 to 41% from 0 C to 95 C at the ss corner,
       against 32% for R1, so a gate with a 150 ps root at ss_cold has 177 to 211 ps at ss
       1.08 V 95 C. At ff 1.32 V 0 C R2/R1 on tap 1 falls 7% below its ff_hot value.
     - serious
     - Size the root at ss 1.08 V 95 C and the ratio at ff 1.32 V 0 C, and add both crossings to
       make refnet-gate.
     - Not built. For the present gate (rail on vdd) only tap 8's R2/R1 is recorded at the
       crossings (doc/runs.rst); its slow root there was not run.
   * - G5
     - R2 falls by 20 to 36% between the rail's floor and its peak, so a gate sized at the floor
       for the root at tap 8 has R2/R1 of 2.67 at the tt peak, under the rule of 3.
     - serious
     - Ripple near 40 mV, the root checked at the floor and the ratios at the peak.
     - Not built.
   * - G6
     - With a 16 um output pair the rail is still 52 to 54 mV short 500 ps after a pump edge, and a
       0.24 V step moves about 230 fC of common-mode charge through thirty gates.
     - moderate
     - Transfer finished within 200 ps. The kickback bench run with a pump event just before a
       measured edge.
     - Not built.
   * - G7
     - Pulse skipping fires once every 170 to 290 periods, so a 200-period bench sees zero or one
       pump event depending on where it starts, and the rail's mean sits 60 to 110 mV above
       1.45 V.
     - moderate
     - The smaller step raises the event rate. Each bench started once at the rail's floor and
       once at its peak.
     - Not built.
   * - G8
     - The NMOS-diode precharge leaves the rail at 0.58 V at ss 1.08 V 0 C, so the low-tap gates
       barely conduct until the clock runs, which is the state of the start-up ramp and of the
       held-clock kickback reference.
     - minor
     - Precharge to vdd through an hv PMOS with its well on the rail, switched off once the pump
       runs.
     - Not built.

The reviewer found the power within the row (about 12.8 mW planned with a 0.3 mW regulation
comparator), the hv pump devices within their rating (flying nodes peak at 2.40 V), and the
comparison of the divided rail with the buffered ladder top sound over the corners and at
start-up. With five serious faults against it, gateboost was not built. Most of C2 with the clock
low is the compensation devices, whose channels are on while clkc is low, so a smaller
compensation (the double-tail trial in doc/comparator_attempts.rst balanced the held charge with
7.6 um against 19 um) lowers the slow root without a new rail. refnet_slow_root stays pending
until one of the two is done.
