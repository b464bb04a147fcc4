Runs outside CI
===============

These runs are too long for CI or are made once at the crossings of the specification's supply
and temperature ranges. Every figure below comes from the schematic netlists of the comparator,
clkbuf and refbuf, with refnet as its extracted layout where the configuration gives it a layout
key, at the commit that carries this file.

Crossings
---------

The crossings are corners of the block configurations, run once with ``--corner``:

========== ============ ====== ===== =============
Name       Transistors  Supply Temp  Passives
========== ============ ====== ===== =============
ss_hot_low ss           1.08 V 95 C  worst case
ff_hot_low ff           1.08 V 95 C  best case
ff_cold_high ff         1.32 V 0 C   best case
ss_bcs_cold ss          1.08 V 0 C   best case
========== ============ ====== ===== =============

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
ss_hot_low    no result  no result  no result  no result  169     8.98    0.47
ff_hot_low    18.5       14.5       402        415        110     9.96    0.52
ff_cold_high  -38.8      -38.8      235        378        64      13.80   0.68
ss_bcs_cold   48.2       -69.3      487        480        159     8.66    0.45
============= ========== ========== ========== ========== ======= ======= ========

The trip points are comparator 1's offset from its ideal threshold on the block testbench, and
the decision is for 4 mV of overdrive against the 310 ps capture budget. At ss_hot_low the
falling decision did not come within the testbench's 2 ns window, so it printed no figure. The
lag of clkc behind clkd ranges from 64 to 169 ps over the crossings, and on the block testbench
at tt a change of 15 ps in that lag moves comparator 1's trip by tens of mV. These misses are listed in signoff/pending under
``comparator_crossings`` and are the comparator's open work.

Input bus
---------

The signal inputs carry the fifteen comparators with nothing in series, behind the 50 ohm
source and 100 fF of wire. An .ac of the bus at ss_cold with the whole converter, the clock held
low and then held high
(``signoff sim blocks/converter.toml input_bus --corner ss_cold``):

============ ================= =========== ===================
Clock        Gain at 484 MHz   -3 dB       Single-pole tau
============ ================= =========== ===================
held low     0.943             1373 MHz    116 ps
held high    0.934             1278 MHz    125 ps
============ ================= =========== ===================

Both time constants are under the 150 ps budget for the bus.

Thresholds against the input common mode
----------------------------------------

The outer thresholds were found by successive approximation on the whole converter, with a
static input held for eight clock periods at each step and the word read at the capture
instant, and the input common mode moved 5 mV each way from 0.70 V
(``signoff sim blocks/converter.toml threshold_cm --corner tt --at target=-0.28,0.28 --at shift=-0.005,0,0.005``).

============ ================= ==================
Common mode  Comparator 1 mV   Comparator 15 mV
============ ================= ==================
0.695 V      -304.4            305.1
0.700 V      -298.9            299.4
0.705 V      -293.4            293.9
============ ================= ==================

Both thresholds move toward mid-scale as the input common mode rises, by 1.10 mV per mV at
comparator 1 and 1.13 mV per mV at comparator 15. With 3.2 mV of the threshold budget given to
the common-mode difference between the pairs, that difference may be 3.2 / 1.1 = 2.9 mV, which
is the limit of the project's cm_difference rows. With a static input both outer thresholds sit
about 19 mV outside their ideal values, which the ramp reads as -14 mV and +26 mV at tt.
