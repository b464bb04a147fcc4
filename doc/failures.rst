Design failures
===============

Each note gives what failed, why, and what was done about it. Notes whose fix is still open say
so, and the row they leave unmet stands in signoff/pending.

Measurements
------------

Kickback residual read in the middle of the edge
   The first kickback measurement read the references where the comparator clock crossed half
   the supply. By then the edge's own coupling through the dummies had already moved the
   reference inputs by more than 100 mV, so the figure mixed the new kick with what was left of
   the old one. The residual is now read where the clock starts to rise (10% of the supply), and
   a test plants a kick that begins at 30% of the edge and must read as zero.

Threshold search at the end of its range
   The first run of the common-mode threshold bench, with the first comparator, returned
   -264.1 mV for comparator 1, exactly the end of its 16 mV search range, so the figure said
   nothing. The search now covers 32 mV either side in 0.125 mV steps and prints saturated = 1
   when the result lies at the end of the range.

Complex .ac vectors written under one name
   ngspice's wrdata writes a complex vector as two columns under the same name, and the first
   reader kept only the imaginary part. The reader now refuses repeated names, and the benches
   write real and imaginary parts as separate vectors.

Reference buffer
----------------

Common-mode error of a diode-loaded CMFB
   The first common-mode loop left the ladder 3 mV off, because the load current it had to
   supply came from mirrors at different drain voltages. The loop now drives half-scale copies of
   a first-stage half, so the balance holds by device ratio, within 2 mV at every corner without
   mismatch.

Common-mode phase margin of 12 degrees
   The CMFB output node had a pole near 55 MHz. The half-scale copy, a 1.1 kohm degeneration
   between the CMFB pair's tails and 2 pF Miller capacitors brought the margin to 55 to 61
   degrees.

Start-up detector held at its own threshold
   A 0.5 um wide detector on tap 8 was weakened by narrow-width effects, and the buffer settled
   with the ladder common mode at 0.40 to 0.51 V, where the aid lets go. A 2 um / 4 um detector
   with a 4 um / 4 um pull-up fixed it. A copy drawn at 1/8 scale in place of 1/4 gave the same
   symptom, fixed by the ratio.

Slow common-mode trim loop
   A slow loop that trimmed the common mode started at the supply and slewed, leaving the ladder
   15 mV high for about 7 us after power-up. Speeding it up cost common-mode phase margin (47 to
   49 degrees), so it was dropped.

Cascodes and sinks at longer L
   2 um cascodes pushed into triode at ff_hot and cut the first stage to 44.4 dB, and 2 um sinks
   at the same W/L carried 65 uA in place of 40 uA, because the longer device has the lower
   threshold. Both went back to 1 um.

Output current over budget
   Uncascoded mirrors gave 1.94 and 2.16 mA output sources and 5.4 mW at tt. A cascoded bias
   reference and master bring the sources to 1.645 mA at tt and the buffer with the ladder to
   4.76 mW.

Start-up miss with best-case passives at 0 C
   With ss transistors, best-case passives at 0 C, the first comparator edges pulled the
   period-averaged span 3.7 to 4.7 mV down from a static value already 1.1 mV low, and the
   start-up bench settled in 2012 ns (100 ns ramp) and 3002 ns (10 us ramp). A 3 pF capacitor
   across the ladder ends and input resistors 93 ohm shorter than the feedback resistors, which
   cover the 50 ohm reference source and the loop-gain error, brought it to 868 ns.

Start-up bench too slow
   ngspice's reset clears the save list, and a 10 ps print step capped the time step, so the
   first start-up run grew to 1.3 GB in 18 minutes. The bench now saves after each reset and
   takes a 1 ns maximum step while the clock is held.

Output stage cut to 1.3 mA a side
   Setting both output sources to 1.3 mA through their master alone gave 3.90 mW at tt, but the
   first stage fell to 46.1 dB, because the drivers' gate voltage dropped with their current and
   starved the cascodes. Narrower drivers (128 um) restored 48.2 dB but cost pm_cm, which fell to
   53.1 degrees. Both runs were hand runs at ff transistors, best-case passives and 95 C with the
   supply left at 1.2 V by mistake, so they are indications only.

Equal 1.4 mA sources
   With 136 um drivers the first stage gave only 46.5 dB at ff_hot_low (ff, 1.08 V, 95 C).

Unequal drivers and the first clock edge
   Drivers of 96 and 176 um kept the gain at 48.2 dB but failed start-up at ss_bcs_cold (2011 ns
   and 3001 ns). The first comparator edge lifts the top end by 70 mV and the bottom by 45 mV, so
   the span averaged over the first period reached 325.7 mV. A 3.75 pF capacitor across the
   ladder ends (325.2 mV) and equal 136 um drivers (324.7 mV) did not cure it. Sources split by
   their loads did: the top source carries the ladder current and gets 1.7 mA, the bottom one
   1.25 mA, which gives 323.3 mV and 864 ns, with 0.56 mA of the top source left over at the
   largest ladder current.

Start-up times not rising
   At ff_wcs_hot the start-up measurement stopped with "time is not rising", because wrdata's
   seven digits gave two samples near 12 us the same time stamp. The bench now writes twelve
   digits.

Reference network
-----------------

Latches balanced at the operating point
   The clock-high .ac of one tap with its comparator started from an operating point in which
   the comparator latches sat balanced (comparator 8 at ss_cold, comparator 15 at ff_hot).
   Nodesets were dropped once gmin stepping began. The clock-high case is now a transient with
   one clock edge followed by a small current tone on each gate, with the phasors taken over
   6 to 46 ns.

Tap capacitance seen through the ladder
   The first estimate of C1 came out at 1.4 to 2 pF, because the other taps' capacitors appear
   through the ladder segments. C1 is now the tap's own capacitance, found by removing the two
   segment currents and the other gate's current from the tap current.

Slow root over 150 ps at ss_cold
   The reference device and its dummy grew to 12 um2 and 9 um2, which raised C2 with the clock
   low from 149 fF to 181 fF. With the gate sized so that R2 stays at least five times R1 at
   tt and three times R1 at ff_hot, the slow root at ss_cold is 185 to 208 ps on taps 1 to 8.
   A gate 1.7 times wider meets 150 ps at ss_cold but leaves R2/R1 at 3.2 at tt and 2.1 at
   ff_hot. That wider gate (NMOS 10.2 um, PMOS 20.4 um) was taken once the ratio rules were
   set at three times R1 at tt and twice at every corner, so gateboost is not needed.

Slow root over 150 ps again with the redesigned comparator (open)
   The redesigned comparator holds 209 to 229 fF on each reference pin with the clock low
   (compensation devices of 19/0.5 um, on while clkc is low), against about 187 fF before. On
   the extracted refnet the slow root at ss_cold rose to 157.7 ps at tap 4 (make refnet-gate),
   and the gate cannot widen because R2/R1 is already 2.10 at ff_hot. A smaller compensation, or
   the gateboost rail, is the way out. One reviewer worked the gateboost plan through and found
   five serious faults (doc/design_review.rst, Gateboost), so it was not built. Open.

Reference network layout
------------------------

Finger width of the MOS generator
   The kit's MOS generator in Magic takes w per finger, not in total, so the first gates would
   have been drawn at four times their width. The script divides the total width by the finger
   count.

Unnamed cell written with the layout
   ``writeall`` also tried to save Magic's start-up cell and stopped with an error. The script
   deletes that cell before writing.

Contacts on a narrow substrate tie
   A 0.6 um tie inside the 0.8 um vss rail gave 756 Cnt.c and Cnt.g2 violations, because Magic
   places contact cuts on a fixed grid and left too little enclosure. A 0.6 um n-well tie failed
   the same way. Both ties are now 0.8 um wide, and their contacts stop 0.15 um short of each end
   of the strip, where the same rules failed at the 7.6 um pitch.

Metal1 beside a wide rail
   The vss rail sat 0.20 um from the NMOS outer source column, against 0.22 um for wide lines
   that run alongside each other for more than 1 um (M1.e). It moved to 0.25 um.

Metal5 sliver at the via-stack hole
   Narrowing the cell left 0.09 um of Metal5 between a via-stack hole and the edge of the vss
   sheet (M5.a). The stack's reach was shortened.

Fault patch against an older script
   After the layout was compacted the missing-via patch no longer applied, and the faults check
   reported an error instead of a catch. The patch is now made against the current script.

Comparator and clock buffer
---------------------------

The measured attempts on the redesigned comparator and its clock, with the causes found for its
power, decision time and offset, are in doc/comparator_attempts.rst.

Latch load set by the SR latch state
   The NAND SR latch loaded the two StrongARM outputs unequally, depending on the word it held,
   which gave comparator 8 an offset of -20 mV. Two inverters per side now buffer the outputs,
   and the offset from this cause is 0.02 mV.

Self-kick through the tap filter
   With the reference inputs behind about 500 ohm and the signal inputs behind 50 ohm, the
   reference gates swung 100 to 300 mV while the comparator integrated, and comparator 1's
   threshold moved by -54 mV at tt and +120 mV at ss_cold. A 500 ohm rppd in series with each
   signal input gives both pairs the same source impedance, which brought comparator 1 to about
   +5 mV on the comparator bench.

Dummy size
   Dummies of half the device's gate area left -14 and -28 fC at the reference inputs. Dummies
   of three quarters of the area leave +2 to +3 fC at tt, and +6 to +13 fC at ss_cold.

Latch threshold sum at ss_cold
   With L = 0.13 um the latch's NMOS and PMOS thresholds add to 1.07 V at ss and 0 C, so the
   outputs stalled near mid-rail at 1.08 V. L = 0.5 um lowers the sum to about 0.78 V, but the
   latch still regenerates with a time constant near 160 ps there. The redesigned comparator
   (latch L = 0.25 um) makes no falling 4 mV decision within 2 ns at ss_cold on its block
   testbench. Hand runs of further sizings, the fastest with a 32 um tail and a 48 um stop
   device, still took 477 and 490 ps at ss_cold for 4 mV, and 400 ps or more for 100 mV,
   because the tail starts late, the input pair switches ``da`` and ``db`` to ground within
   60 ps, the latch slews from a common level near 0.5 V and the detectors switch only below
   0.58 V (doc/comparator_attempts.rst, Large-signal speed of the StrongARM). Open.

Weak output reset at ss_cold
   2 um reset devices left an output 26 mV low at the next edge at ss_cold, so decisions
   repeated the previous one. The reset devices are now 6 um on the outputs and 8 um on the
   input-pair drains.

Latch offset
   The first sizing gave 12.2 mV of offset sigma at comparator 1, because the integration gain
   is near one and a latch NMOS's offset reaches the input almost unscaled. A latch NMOS of
   4 um2 brought sigma to 5.2 mV. The redesigned comparator, with a 2 um2 latch NMOS, gives
   8.5 mV. Open.

First comparator too slow for the capture instant
   With the first comparator sizing, the sine bench read 28 non-monotone words and 11 codes at
   tt. The comparators had not decided by the capture instant, 190 ps before the falling clock
   edge, so the words held the previous sample, which near Nyquist has the other sign. The ramp
   still passed, because a late decision there only repeats a word. Wider reset devices and
   output buffers brought the sine to 16 codes and no bubble at tt, but the comparator bench
   still takes 479 ps for a 1 mV overdrive at tt, and ss_cold makes no decision in the clock's
   high phase. The redesigned comparator takes 402 ps for 4 mV at tt, and the sine at tt has
   12 codes and 54 non-monotone words for the same reason. Open.

Tail stopped by two stacked output devices
   Two NMOS in series with the tail, gated by the two outputs, held the tail near 0.33 V and
   halved the kick to 16 to 35 fC a pin, but they loaded the outputs unequally and moved
   comparator 1's threshold by more than 4 mV. Crossing the stack for symmetry still left
   +16 mV, and a 4 mV decision took about 400 ps, because the stop throttled the current during
   regeneration. The stop is now a NOR of the output inverters driving one series device.

Tail stop from ordinary inverters
   With inverters of ordinary threshold the stop came about 150 ps after the outputs split, the
   tail fell to 0.07 V and the kick reached 33 to 74 fC a pin. The first inverters now have a
   strong PMOS, so they switch while the falling output is still near 0.7 V.

Compensation of the input's own width
   24 um compensation overcompensated by 20% on 0.56 V pins and 5% on 0.84 V pins, because the
   stopped tail leaves the input devices' source and drain near 0.07 V, not 0 V. Driven from the
   clock buffer it also cost 12 to 13 mW, and clkc arrived 214 ps after clkd.

Compensation clock from a replica on clkd
   A replica driven from clkd through three stages put clkc 175 to 313 ps behind clkd, after
   the decision, and comparator 1's trip moved by +104 to +145 mV. The replica now takes the
   clock pin.

Compensation clock reset edge too early
   Forming clkc's reset edge as a NAND of the replica and the clkd chain made it fall 27 ps
   before clkd. A weak NMOS in the replica's detector now delays it until the tails are
   released.

Compensation of 14 um with clkc 38 ps behind clkd
   The ramp at tt gave 1.05 LSB with the thresholds spread about 15% wide, the kickback residual
   was 6.9 mV with 29.5 mV of common-mode difference over the integration phase, the offset sigma
   12.6 mV at comparator 1, and the worst compensated-to-uncompensated charge ratio 0.36.

Compensation clock with a raised low level
   A clkc low level of 0.2 to 0.3 V, to mirror the tail's final level, brought the worst charge
   ratio to 0.18 with an ideal source. It was not pursued, because it needs a low rail that
   would drift or a large decoupling capacitor.

Words one sample late at ss_cold (open)
   In the CI run on 0b0d785 every comparator decision in the sine at ss_cold came 380 to 750 ps
   after its evaluating edge, after the 310 ps capture instant, so each word read was the
   previous sample's. The sine's 14 codes and its lack of non-monotone words there do not show
   that the comparators decide in time. The cause is the late decision (Latch threshold sum at
   ss_cold). Open.

Both detectors on the common dip (open)
   A comparator whose integrated input is near zero lets both outputs sag to about 0.45 of the
   supply, and both high-threshold detectors switch. The NAND SR latch then forces ``q`` high,
   which puts every threshold 14 to 22 mV low at ff_hot. Faster output stages tried in its place
   either left ``q`` between the rails at the capture instant (a direct driver, 18 non-monotone
   ramp words at tt) or forced the other state (a NOR latch, thresholds 30 to 42 mV high at
   ff_hot), so none was kept (doc/comparator_attempts.rst, Output stage and the common dip).
   Open until the latch no longer dips both outputs below the detectors' threshold.

Whole converter
---------------

Thresholds pulled towards mid-scale
   At tt the ramp's thresholds lie at about 0.73 of their ideal values (comparator 1 at
   -194 mV, comparator 15 at +198 mV), which is 2.15 LSB of threshold error. The kickback bench
   shows why. At the rising edge the dummies couple the clock onto every reference and input
   node, by +130 to +280 mV, and the input devices then pull them 40 to 90 mV low while the
   comparators integrate. The references and the inputs do not move alike. The reference pair
   sits 26 mV off the input pair's common mode over the integration phase, and the differential
   reference at comparator 1 is still 23 mV short at the next edge. The cure has to cut the
   clock's direct coupling through the dummies and match the kick on the two pairs. The
   comparator now has compensation of the input's type and length on every input, driven by
   clkc, and the ramp's threshold error is 0.65, 0.35 and 0.55 LSB at tt, ss_cold and ff_hot.

Late decisions at the word register's instant (open)
   With the capture on the next rising edge the benches read q where the encoder's word
   register needs it, 302 ps before that edge at the slow corner. A small-overdrive decision at
   ss_cold settles after that instant: the ramp shows one non-monotone word and the sine several
   (signoff/pending), with q still between 20% and 80% of the supply. The comparator parts its
   latch outputs for 4 mV 480 ps after clkd rises at ss_cold, against 450 ps in the decision
   budget, and q follows 142 to 227 ps later (comparator_decision). Three changes were measured:

   - The first encoder with the vote ahead of the word register (lead 302 ps): ramp at ss_cold
     1 word with q at 2.9 fF, 3 words with the encoder pin's 6.1 fF; sine at ss_cold 6 and 11.
   - The word register at the pins with the vote behind it, which leads the edge by only 83 to
     127 ps, missed setup at slow by 0.024 to 0.31 ns in every flow run (doc/encoder_flow.rst).
   - A set NAND of 2 um in the SR latch (kept) cleared a late word at tt at zero overdrive, and
     left 1 ramp word at ss_cold.

   The remedy is the faster decision at ss_cold that the comparator's integration redesign must
   bring (parted by 450 ps at every corner).

Kickback residual and threshold at ss, 1.08 V, 95 C (open)
   The pending list and the datasheet gave the kickback residual's miss by its figure at
   ss_cold, and the datasheet called the ramp's threshold error met at every corner. Both rested
   on the three corners of signoff/quantizer.toml alone. The kickback bench drives one input,
   toggling between -300 and +300 mV every clock, and runs only at tt, ss_cold and ff_hot.
   Whole-quantizer runs outside the project's benches, at ss, 1.08 V, 95 C with worst-case
   passives and at ss_cold with an input held at full scale or changing slowly, leave a larger
   residual than ss_cold with the toggling input: the comparator's reset kick has not yet
   decayed through the gate's slow root when the next evaluation starts. At ss, 1.08 V, 95 C
   the comparator also loses small-overdrive decisions at the reset (clkd falls before the
   latch parts, the reset pulls it back and q keeps the previous sample), and the quantizer's
   threshold error fails the 0.3 LSB row. No circuit was changed: kickback_residual and
   comparator_crossings in signoff/pending name both cases, and they close only with a faster
   decision and a shorter slow root (refnet_slow_root).

Power over the limit (open)
   The sine bench draws 18.1 mW at tt, 19.1 mW with the encoder's budget, against 14 mW. The
   clock buffer with the tails and dummies takes about 7.5 mW, because every dummy's channel
   charge (312 fC a comparator each cycle) is paid by the clock. Each comparator takes about
   0.4 mW. With the redesigned comparator the total is 24.8 mW at tt: the compensation clock
   switches sixty 19/0.5 um channels, which puts the clock buffer at 11.1 mW, and each
   comparator takes 0.57 mW. With the routed encoder's 4.36 mW in place of its 1.0 mW budget the
   row reads 28.1 mW. Open.

Encoder
-------

Count of ones within one period
   The first encoder counted the ones of the corrected word between two registers. At the kit's
   slow corner that path took 3.1 ns against the 1.0 ns period (slack -2.32 ns). Code bits
   formed from the word's edge terms still left it 0.39 ns short, so the majority vote now has a
   register of its own (slack +0.001 ns, doc/encoder_flow.rst).

Code outputs timed to the rising edge
   With the code taken on the next rising edge, half a period after launch and behind 0.40 ns of
   clock tree, the outputs missed by 0.46 ns at slow. The receive slice takes the code on the
   falling edge, like the encoder's own registers, and the constraint now says so.

Encoder power (open)
   The routed encoder drew 4.36 mW at typical with the sine's activity, 3.00 mW of it in its 34
   registers, against the 1.0 mW planned. Folding the majority vote into the code register left
   19 registers and 3.07 mW (make encoder-power on a branch, logic bench 0 failures with one
   stage of latency), but the path from the capture register through the vote and the edge terms
   missed by 0.347 ns at slow, so it was not kept. The encoder now takes the voted word on the
   rising edge in 15 registers and the code one period later in 4, and draws 2.31 mW against the
   2.0 mW of the power budget (doc/encoder_flow.rst). Its registers take 1.53 mW of it and its
   input buffers 0.26 mW. A latch for the word, and words of 8 bits with part of the encoding
   ahead of their register, missed setup at slow. It is part of the unmet power row.

Word register at the pins
   Taking the thermometer straight into the word register, with the vote moved behind it, gave
   a latest arrival of 0.87 to 0.92 ns at slow (a lead of 83 to 127 ps on the next edge, against
   302 ps), with the two registers skewed by buffers of the netlist. No run closed at slow: with
   one balanced tree the path through the vote and the encoding missed by 0.31 ns, and with the
   skew the code register's clock could not be both late enough for that path and early enough
   for the code outputs (best -0.024 ns). They drew 2.41 to 2.73 mW, more than the first cut,
   so the first cut is kept (doc/encoder_flow.rst). Open.

CI time
-------

CPU time over its budget (open)
   .ci/run on a clean clone took 313 CPU-minutes with the stock ngspice, against 120. The
   decks had been tuned with the faster ngspice build that the design machine runs outside CI,
   which is two to five times as fast on one deck alone (the tt ramp over 32 CPU-minutes with
   the stock build, 6.5 with the faster one), so the first estimate (about 75 CPU-minutes) did
   not hold in CI.
   Three changes were measured:

   - Step limits and tolerances for the start-up, kickback, stability and model decks (kept,
     doc/runs.rst): about 18% less on those decks, figures unchanged within microvolts.
   - A 20 ps step limit, a ten times looser truncation error and method trap on the ramp: each
     moved at least one threshold by a ramp step, so none was kept.
   - signoff on four cores instead of eight: stopped after 28 minutes, with the three ramps at
     27 CPU-minutes each and still running, no better than with eight.

   The ramp, start-up and sine decks need a shorter simulated record or a cheaper circuit
   (fewer compensation edges once the comparator's kick shrinks) to reach the budget.

Model and planted faults
------------------------

C1 read at 3 GHz
   The model first took C1 from the pin runs at 3 GHz. It read 520 to 920 fF, because at that
   frequency the neighbouring taps are within one 25 ohm segment, and with the gate PMOS held off
   by the planted fault it read negative at tap 14, which stopped the model. C1 now comes from
   the refnet netlist (176 to 178 fF), and the agreement moved from 9.6 to 10.9 %.

Taps unnamed on an unmatched layout
   Under the planted gate fault LVS no longer matches refnet, so its extracted nets lost their
   schematic names and the model could not probe the taps. The layout script now labels every
   tap.

Minimum-length device on the wrong input
   Drawn on ``MINP``, which sits at 0.56 V at comparator 1, the minimum length moved the trip by
   only 7 mV. On ``MINN``, at 0.84 V there, it moves it by 52 mV, so the planted fault uses
   ``MINN``. offset_sigma, the row the plan named for it, is unmet, so the fault is held by the
   trip bench's row at tt.
