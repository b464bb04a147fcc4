Runs outside CI
===============

These runs are too long for CI or are made once at the crossings of the specification's supply
and temperature ranges. Every figure below comes from the schematic netlists of the comparator,
clkbuf and refbuf, with refnet as its extracted layout where the configuration gives it a layout
key, at the commit that carries this file.

Crossings
---------

The crossings are corners of the block configurations, run once with ``--corner``:

============ ============ ====== ===== =============
Name         Transistors  Supply Temp  Passives
============ ============ ====== ===== =============
ss_hot_low   ss           1.08 V 95 C  worst case
ff_hot_low   ff           1.08 V 95 C  best case
ff_cold_high ff           1.32 V 0 C   best case
ss_bcs_cold  ss           1.08 V 0 C   best case
============ ============ ====== ===== =============

The reference buffer's stability, span and start-up at the crossings are in doc/refbuf.rst.
Every buffer row holds at every crossing.

The gate ratio of tap 8 holds at every crossing
(``signoff sim blocks/refnet.toml refnet_ratio --corner ss_hot_low,ff_hot_low,ff_cold_high,ss_bcs_cold``,
extracted refnet):

============= ======= ======= =====
Crossing      R1 ohm  R2 ohm  R2/R1
============= ======= ======= =====
ss_hot_low    139.6   521.0   3.73
ff_hot_low    108.3   319.1   2.95
ff_cold_high  81.9    193.4   2.36
ss_bcs_cold   81.9    548.3   6.70
============= ======= ======= =====

The comparator does not hold at the crossings
(``signoff sim blocks/comparator.toml comparator_decision comparator_clock --corner ...``):

============= ========== ========== ========== ========== ======= ======= ========
Crossing      Trip rise  Trip fall  Decision   Decision   clkc    clkbuf  One
              mV         mV         rise ps    fall ps    lag ps  mW      comp. mW
============= ========== ========== ========== ========== ======= ======= ========
ss_hot_low    fails      fails      fails      fails      169     8.98    0.47
ff_hot_low    18.5       14.5       402        415        110     9.96    0.52
ff_cold_high  -38.8      -38.8      235        378        64      13.80   0.68
ss_bcs_cold   48.2       -69.3      487        480        159     8.66    0.45
============= ========== ========== ========== ========== ======= ======= ========

The trip points are comparator 1's offset from its ideal threshold on the block testbench, and
the decision is for 4 mV of overdrive, measured before the capture moved to the next rising edge
(the 310 ps budget of that time). At ss_hot_low the comparator loses small-overdrive decisions at
the reset: clkd falls before such a decision has parted the latch, the reset pulls it back, and q
keeps the previous sample, so the testbench finds neither trip point nor decision time there. The
quantizer's threshold error at ss_hot_low fails the 0.3 LSB row for the same cause. The
lag of clkc behind clkd ranges from 64 to 169 ps over the crossings, and on the block testbench
at tt a change of 15 ps in that lag moves comparator 1's trip by tens of mV. These misses are listed in signoff/pending under
``comparator_crossings`` and are the comparator's open work.

Input network
-------------

The signal inputs reach each comparator through its two mirror gates in refnet, behind the
50 ohm source and 100 fF of wire of the testbench. An .ac of the whole converter at 484 MHz, with
the clock held low and then held high, gives the bus against the open-circuit source, the
comparators' signal pins against the bus, and the differential admittance at the quantizer's pins
as a parallel R and C (``signoff sim signoff/quantizer.toml input_network --corner tt``, then
ss_cold and ff_hot; extracted refnet):

======== ===== ========== ========== ============== ============== =================
Corner   Clock Bus/source Pins/bus   R diff (kohm)  C diff (fF)    Source for 0.33 V
======== ===== ========== ========== ============== ============== =================
tt       low   0.777      0.977      0.91           2108           0.425 V
tt       high  0.783      0.974      0.94           2039
ss_cold  low   0.790      0.944      0.69           1743           0.422 V
ss_cold  high  0.781      0.937      0.64           1771
ff_hot   low   0.780      0.988      1.18           2224           0.423 V
ff_hot   high  0.806      0.985      1.30           1965
======== ===== ========== ========== ============== ============== =================

The pins/bus figure is the worst of comparators 1, 8 and 15, which agree within 0.001. It is
the project's input_gate_gain row (at least 0.9). The last column is the open-circuit peak that
a 50 ohm driver per side needs for a 0.33 V differential peak on the bus, the worse of the two
clock levels. The n-wells of the thirty mirror PMOS sit on the bus and are not extracted (about
10 fF each, 150 fF per bus node), so the bus/source figure is somewhat optimistic.

Thresholds against the input common mode
----------------------------------------

The outer thresholds were found by successive approximation on the whole converter with the
mirror gates, with a static input held for eight clock periods at each step and the eighth
decision read 60 ps before the ninth rising edge of clkd, and the input common mode moved 5 mV
each way from 0.70 V
(``signoff sim blocks/converter.toml threshold_cm --corner tt --at target=-0.28,0.28 --at shift=-0.005,0.005``).

============ ================= ==================
Common mode  Comparator 1 mV   Comparator 15 mV
============ ================= ==================
0.695 V      -287.6            288.1
0.705 V      -274.6            275.4
============ ================= ==================

Both thresholds move toward mid-scale as the input common mode rises, by 1.30 mV per mV at
comparator 1 and 1.28 mV per mV at comparator 15. The threshold budget gives the common-mode
difference between the pairs 1.5 mV, so that difference may be 1.5 / 1.30 = 1.15 mV, which is
the limit of the project's cm_difference rows. Interpolated to 0.70 V, the static thresholds sit
1.1 mV (comparator 1) and 1.7 mV (comparator 15) outside their ideal values. Without the mirror
gates the same testbench found them about 19 mV outside, at 1.10 and 1.13 mV per mV.

Simulation step limits
----------------------

The clocked testbenches take about 250 accepted points a nanosecond (ramp at tt). The 5 ps step
limit binds for about half of each clock period, and the truncation error holds the step under
5 ps for about 300 ps after each rising and each falling edge of the clock, not only at the
edges of clkc. With the clock held and a 100 ps limit the same circuit takes about 28 points a
nanosecond. These runs were made by hand on copies of the decks at tt.

The ramp, sine, offset and trip decks keep their settings, because their words move with the
numerics:

- On a 36 ns ramp from +200 mV, the deck's settings keep the references of comparators 3 and 13
  to 15 within 40 uV of a run limited to 1 ps. A 20 ps limit moved them by up to 0.17 mV and
  flipped comparator 15 at 304 mV.
- On the whole tt ramp a ten times looser truncation error (trtol=70) moved four thresholds by
  one 4 mV step, and method trap, with a fifth fewer iterations, moved threshold 11 by one step.
- Comparator 1's nominal offset is 2.72 mV with a 1 ps or 0.5 ps limit, 2.59 mV with the deck's
  2 ps and 2.34 mV with 5 ps.

The other decks are set for what they read:

- startup reads 1 ns averages against windows of several mV, so it runs with trtol=70 and keeps
  its 1 ns limit, which the averages need. Its figures did not move at tt and ff_hot, and the
  short ramp's moved from 25.2 to 25.0 ns at ss_cold.
- kickback limits its held run to 50 ps, and every operating point starts with source stepping
  (gminsteps=0), where gmin stepping failed at tt and ss_cold. No comparator's residual or
  common-mode figure moved by more than 15 uV at the three corners.
- stability starts its operating points with source stepping, with its figures unchanged.
- model limits its kick-current run to 2 ps (1 ps before) and its converter's held run to 50 ps.
  At tt the agreement moved from 10.94% to 10.82% and the residual by 0.7 uV.
