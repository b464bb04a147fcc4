Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and read
only the specification and the plan. Each entry below is a case they worked through that broke
the plan, with its severity, the fix that went into the plan and the test or run that now covers
it. R1 to R10 come from the first review. S1 to S3 come from a second reading of the plan and the
specification, made without simulation, and were each checked against the circuit with the
shortest run that could show them.

The status column gives what the schematic shows now. The figures behind it are in the README's
results table and in doc/refnet.rst, each with the run that made it.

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
     - STATUS_R1
   * - R2
     - Thirty reference inputs take 0.6 to 1.2 pC of channel charge each half period, so without
       compensation the taps step by 120 to 300 mV in common mode and are still 15 to 75 mV off
       at the next edge, moving the outer thresholds by up to 52 mV.
     - serious
     - A clocked dummy of about half the device's gate area on each reference input, whose
       channel forms as the reference device's vanishes. Long input devices.
     - kickback bench prints the reference-minus-input common mode at the edge for each
       comparator; the ramp's threshold error per comparator
     - STATUS_R2
   * - R3
     - The residual budget assumed one tap and a 50 mV kick. The outer taps exchange two to three
       times the charge of the inner ones and excite the ladder's antisymmetric mode, leaving
       2.5 to 12 mV at comparator 1.
     - serious
     - The dummies of R2 follow the gate voltage, so they also cancel the level-dependent part.
       The budget is worked with every input firing.
     - kickback_residual for each comparator
     - STATUS_R3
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
     - STATUS_R4
   * - R5
     - The offset budget was worked at comparator 8, where the pairs are balanced. At comparator
       1 the pairs are 280 mV apart and sigma comes to 3.6 to 4.3 mV, so a 30-sample estimate
       passes only by luck.
     - serious
     - Input and reference devices near 12 um2 with L of 0.5 to 1 um, sized at comparator 1; the
       larger C2 carried into the filter.
     - offset bench at comparator 1, comparator 8 printed beside it
     - STATUS_R5
   * - R6
     - The outer thresholds move 0.8 to 1.2 mV per mV of difference between the ladder and input
       common modes, and the ref_cm row allows 10 mV.
     - serious
     - The common-mode loop takes its target from the midpoint of the reference inputs, and the
       ladder common mode is held within 2 mV of the input's.
     - ref_cm at every corner; thresholds 1 and 15 with the input common mode moved 5 mV each
       way (not run yet)
     - STATUS_R6
   * - R7
     - At power-up both ladder ends start at 0 V, where the input pair is nearly off. A
       common-mode loop acting on the tail or the sinks never leaves that state.
     - serious
     - The common-mode loop can take the whole first-stage load current to zero, and a start-up
       aid pulls the first-stage outputs until tap 8 passes 0.4 V.
     - startup bench from a 0 V ladder with 100 ns and 10 us supply ramps, clock held, then 50
       clocked periods
     - STATUS_R7
   * - R8
     - A start-up run with the clock running costs 25 to 110 minutes a corner, and the ramp with
       fifteen flip-flop loads 15 to 25 minutes.
     - serious
     - The supply ramps with the clock held; the whole-converter outputs drive a kit inverter of
       the register's input capacitance.
     - each whole-converter bench timed once at tt (README)
     - STATUS_R8
   * - R9
     - C2 left out the gate's own capacitance (40 to 55 fF), and the approximate pole formula
       gave 122 ps where the exact root is 79 ps.
     - moderate
     - C1 and C2 include the gate's channel, overlap, junction and well capacitance, and the
       window comes from the exact slow root.
     - make refnet-gate: .ac of one tap with its comparator at taps 1, 4, 8 and 15
     - STATUS_R9
   * - R10
     - A class-A sink of 1.3 mA keeps only 0.28 to 0.5 mA in hand at the largest ladder current,
       against kick peaks of 0.6 to 1.6 mA.
     - moderate
     - Output stage at 1.6 mA a side, with the kicks cut by the dummies.
     - ref_span and kickback once at ss with best-case passives at 0 C
     - STATUS_R10
   * - S1
     - A comparator that decides late still shows a correct thermometer to a bench that reads its
       latch during reset, while the encoder's register, which captures on the falling edge with
       its setup time, would take the old word.
     - serious
     - The ramp and sine benches read each word 190 ps (the kit flip-flop's setup at its slow
       corner) before the falling clock edge. The encoder's flow constrains the thermometer to
       arrive 350 ps after the rising edge.
     - ramp and sine at every corner; logic_slack once the encoder exists
     - STATUS_S1
   * - S2
     - The power row comes from a bench without the encoder, so a converter at 13.5 mW would pass
       while the whole quantizer draws about 14.5 mW.
     - serious
     - sine.power_mw adds the encoder's power to the measured figure: its 1.0 mW budget until the
       routed encoder's own figure at typical replaces it.
     - power row at tt
     - STATUS_S2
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
     - STATUS_S3
