Comparator and clock buffer
===========================

Each of the fifteen comparators is a four-input StrongARM with NMOS inputs. Side A carries
``vinp`` and ``vrefn`` on drain ``da``, side B carries ``vrefp`` and ``vinn`` on drain ``db``, so
side A wins when ``vinp - vinn`` exceeds ``vrefp - vrefn``. The two cross-coupled latch pairs sit
on ``da`` and ``db`` and their outputs ``outa`` and ``outb`` feed a NAND SR latch through two
inverters each, which holds ``q`` through the reset phase.

Operation
---------

While ``clk`` is low every internal node is held by a PMOS to ``vdd``: the tail, both input
drains and both outputs. The input devices then have source and drain at ``vdd`` and carry no
channel, so no node floats through the reset phase and each edge starts from the same state.

On the rising edge ``MTAIL`` pulls the tail down through ``MSTOP``. The input devices integrate
onto ``da`` and ``db`` until the latch NMOS turn on and the outputs regenerate. The first inverter
on each output (``ia``, ``ib``) has a strong PMOS, so it switches while the falling output is
still near 0.7 V. A NOR of ``ia`` and ``ib`` (``run``) then turns ``MSTOP`` off and the tail stops.
The tail is stopped from the outputs, not from a fixed pulse, so a late decision keeps its
current until it completes.

``q`` drives the encoder's therm pin, whose input buffer and wire take up to 6.1 fF, and must be
at a rail 302 ps before the next rising edge of ``clkd``, where the word register needs it at the
slow corner. The NAND that drives ``q`` is therefore 2 um wide, twice the rest of the latch. With
1 um devices the 4 mV decision settled as fast (comparator_decision), but the tt ramp showed one
word with ``q`` of comparator 12 still at 21% of the supply at that instant, after a decision at
zero overdrive that settled 665 ps after the edge. With 2 um the tt ramp shows none.

Each of the four input nodes carries a compensation device of the input device's type and length
(``MCINP``, ``MCREFN``, ``MCREFP``, ``MCINN``) with source and drain on ``clkc``. When ``clkc``
rises its channel empties into the gate node while the input device's channel forms, and the
reverse happens at reset. Because the compensation sits on the same gate node, its charge follows
the input level, the threshold voltage and the corner.

The clock buffer drives two branches from the clock pin. The four-stage chain drives ``clkd``,
the spine of the fifteen tails and the capture clock. The compensation clock ``clkc`` is taken
from a replica of the comparator tail: ``MRN`` and ``MRS1`` discharge node ``rt`` from the clock
pin like ``MTAIL`` and ``MSTOP`` discharge the tail, a high-threshold detector (``MCP1``,
``MCN1``) sees ``rt`` fall, and two inverters drive the sixty compensation devices. The detector's
weak NMOS delays the reset edge of ``clkc`` until the tails have been released. Both edges
therefore move with the tail's speed over the corners instead of following a fixed delay.

Ports
-----

========== ========= ===========================================================
Port       Direction Function
========== ========= ===========================================================
vdd, vss   supply    1.2 V supply
clk        in        Evaluates while high (``clkd`` from the clock buffer)
clkc       in        Compensation clock from the clock buffer
vinp, vinn in        Signal inputs, direct from the input bus
vrefp      in        Reference from tap k through its gate
vrefn      in        Reference from tap 16 - k through its gate
q          out       High when ``vinp - vinn`` exceeds ``vrefp - vrefn``, held through reset
========== ========= ===========================================================

The clock buffer has the ports ``vdd``, ``vss``, ``clk`` (clock pin), ``clkd`` (tail spine and
capture clock) and ``clkc`` (compensation spine).

Devices
-------

============================ ========================== =====================================
Device                       Size                       Reason
============================ ========================== =====================================
MINP, MREFN, MREFP, MINN     NMOS 24/0.5 um, 4 fingers  12 um2, 1.1 mV sigma each at
                                                        3.9 mV um. One instance each, so each
                                                        draws its own mismatch.
MTAIL, MSTOP                 NMOS 16/0.13 um            Tail and its stop, in series
MPRT                         PMOS 6/0.13 um             Sets the tail to ``vdd`` in reset
MRDA, MRDB, MRA, MRB         PMOS 4, 4, 3, 3/0.13 um    Reset of drains and outputs
MNA, MNB                     NMOS 8/0.25 um             Latch, 2 um2
MPA, MPB                     PMOS 4/0.25 um             Latch
MCINP, MCREFN, MCREFP, MCINN NMOS 19/0.5 um, 2 fingers  Compensation, width from the
                                                        comparator kick testbench
MBPA1, MBPB1 with MBNA1,     PMOS 4 um, NMOS 0.5 um     High threshold, so the tail stops
MBNB1                                                   early
MNOP1, MNOP2, MNON1, MNON2   PMOS 6 um, NMOS 3 um       NOR that drives ``MSTOP``
============================ ========================== =====================================

In the clock buffer the replica tail (``MRN`` 4 um, ``MRS1`` 16 um, two 24/0.5 um loads for the
input sources) is precharged by ``MRP`` from the clock pin, and ``clkc`` is driven by a
240/240 um inverter. The ``clkd`` chain tapers from 6/3 um to 240/120 um. Both spines carry an
estimated 80 fF of wire.

Testbenches
-----------

The comparator testbenches are run with
``signoff sim blocks/comparator.toml BENCH --corner CORNER``.

=================== ============================================================================
Testbench           What it prints
=================== ============================================================================
comparator_kick     Net charge per edge at each pin, compensated and with ``clkc`` held at
                    ``vdd``, their ratio (``balance_*``, the worst as ``balance_worst``), and
                    the comparator's supply charge per cycle, at the levels of comparators 1, 8
                    and 15
comparator_clock    10 to 90% times of ``clkd`` and ``clkc``, the delay of each ``clkc`` edge
                    after ``clkd``, and the power of the clock buffer and of one comparator,
                    with all fifteen comparators on the spines. The buffer's charge per cycle
                    is split into the charge delivered to each spine's load and the rest
                    (drivers, replica and the wire inside the buffer)
comparator_decision Trip points at comparator 1's levels from either side, with ``q`` read
                    302 ps before the next rising ``clkd``, where the encoder's word register
                    needs it. For 4 mV past each trip point, the times at which the latch
                    outputs part and ``q`` settles, after the rising ``clkd`` and against the
                    reset edge, and ``q``'s transition. The fastest ``q`` for a 0.61 V step.
                    The integration gain seen by each latch pair (``latch_nmos_gain``,
                    ``latch_pmos_gain``) is a 10 mV threshold shift on ``MNA`` or ``MPA`` over
                    the trip point's move
comparator_cin      Input capacitance of each pin with the clock high and low, comparator 1's
                    levels
offset              Input offset at comparators 1 and 8 by successive approximation (run with
                    ``--samples 30`` on ``signoff/quantizer.toml``)
=================== ============================================================================

The reference pins of the block testbenches see a tap (rsil and 148.6 fF of cap_cmim) behind a
500 ohm rppd that stands in for refnet's gate. The signal pins see 50 ohm and 100 fF. The other
comparators load ``clkd`` as a kit capacitor and ``clkc`` with their compensation devices.

Results
-------

All figures are from the schematic. The block testbenches were run at tt, ss_cold and ff_hot, the
whole-converter testbenches at tt.

================================================ ========= ========= ========= ==============
Figure (testbench)                               tt        ss_cold   ff_hot    Target
================================================ ========= ========= ========= ==============
Worst compensated/held charge ratio (kick)       0.123     0.137     0.175     1/30 (0.033)
Comparator supply charge per cycle, fC (kick)    508-517   387-438   578-621
Comparator power, mW (clock, all fifteen)        0.57      0.45      0.72      0.3 at tt
Clock buffer power, mW (clock)                   11.1      8.7       14.3      2.5 at tt
Clock buffer charge per cycle, fC (clock)        9267      8069      10802
Charge into clkc load, fC (clock)                4378      3324      4948
Charge into clkd load, fC (clock)                1166      1001      1318
Latch NMOS integration gain (decision)           0.72      0.59      0.72
Latch PMOS integration gain (decision)           9.6       34        5.5
clkd rise/fall 10-90%, ps (clock)                45/38     58/53     37/33     near 30
clkc rise/fall 10-90%, ps (clock)                99/65     146/89    78/57
clkc rising edge after clkd, ps (clock)          98        158       71        about 100 at tt
clkc falling edge after clkd, ps (clock)         61        95        47        about 40 at tt
Trip error at comparator 1, mV (decision)        -1.0      -3.0      -20.1
Hysteresis, mV (decision)                        0.4       68.1      0.1
Outputs parted, 4 mV, ps (decision)              351       482       309       by 450
q settled, 4 mV, ps (decision)                   457       678       494
Offset sigma, comparator 1, mV (offset, 30)      8.52                          4 (3.2 design)
Offset sigma, comparator 8, mV (offset, 30)      4.36
Input capacitance per pin, fF (cin)              139-151
================================================ ========= ========= ========= ==============

The decision figures are the later of the two directions, and come from
``signoff sim blocks/comparator.toml comparator_decision`` with ``q`` loaded as the encoder of
doc/encoder_flow.rst loads it. At ss_cold the falling trip point sits 68 mV below the rising one.
A falling ``q`` there settled 163 ps after the reset edge for 4 mV past that trip point, so only a
decision well past the threshold is read in time. The outputs part 32 ps later than the 450 ps of
the decision budget there. The other figures of the bench are in doc/encoder_flow.rst.

The whole converter before the mirror gates and before the capture moved to the next rising
edge, from ``signoff run signoff/quantizer.toml`` on 2026-12-21 on the circuits of commit
8ba5096, with refnet as its extracted layout and 20 fF of route on each reference pin. The rows
of the present circuit are in doc/datasheet.md.

=============================== ======= ======= ======= ===============
Figure                          tt      ss_cold ff_hot  Limit
=============================== ======= ======= ======= ===============
ramp.codes                      16      16      16      at least 16
ramp.bubbles                    0       0       9       0
ramp.threshold_error_lsb        0.65    0.35    0.55    0.3
sine.codes                      12      14      16      at least 16
sine.bubbles                    54      0       6       0
kickback.residual_mv            2.11    4.65    1.46    4
kickback.cm_diff_mv             2.36    2.66    8.40    2.9
kickback.cm_diff_integration_mv 10.7    5.45    22.2    2.9
kickback.ref_span_mv            320.2   320.1   320.0   315.2 to 324.8
kickback.ref_cm_mv              699.6   700.8   698.2   690 to 710
sine.power_mw                   24.8                    14
=============================== ======= ======= ======= ===============

At tt the ramp's thresholds sit from -14 mV (comparator 1) to +26 mV (comparator 15) off their
ideal values, with comparator 8 at +6 mV, so most of the error is a gain near 1.03 and a common
shift. At ss_cold the thresholds sit from +14 mV (comparator 1) to -2 mV (comparator 15) off, and at
ff_hot every one sits 14 to 22 mV low, which points at the slow falling decisions found there by
the decision testbench. The sine at tt shows only 12 of the 16 codes, because decisions that come
after the capture instant are read as the previous sample.

Open points
-----------

- For 4 mV the outputs part 351 ps after ``clkd`` rises at tt and 482 ps at ss_cold, against
  450 ps, and a falling ``q`` settles at 457 and 678 ps. The outputs fall together to
  about 0.5 V before they separate, where both latch pairs are weak, and the input devices are in
  triode by then.
- The tail stops only after the outputs have separated, so the input devices still end the
  evaluation in triode. The compensation then tracks the input charge to within 2 to 18% over the
  levels and corners, not a thirtieth.
- The power is far over its budget. Each comparator takes about 510 fC a cycle at tt. Of the
  clock buffer's 9.27 pC a cycle, the sixty compensation devices take 4.26 pC and the ``clkc``
  drivers another 1.9 pC, so the compensation alone is twice the 2.5 mW budget. The budget can
  only be met once the input devices' kick, and with it the compensation width, shrinks.
- The outputs dip together to about 0.55 V, which switches both high-threshold detectors. The
  tail then stops before the latch has decided, and both SR inputs are asserted, so a falling
  ``q`` waits for the losing output to recover. This is why the falling decision is the slow one
  at every corner.
- The offset sigma (8.5 mV at comparator 1, 4.4 mV at comparator 8) is twice its row. The
  input devices account for about 2.8 mV at comparator 1, since the devices at 0.84 V reach the
  input with a weight of 1.75. The latch NMOS see an integration gain of only 0.6 to 0.73, so
  their 3.9 mV pair sigma reaches the input as about 5.3 mV, against 1 mV. The input drains fall
  to ground before the outputs separate, and the latch then decides on its own currents. The
  rest comes from the kick, whose timing the mismatch also moves.
- The attempts made on these points, with their figures, are in ``doc/comparator_attempts.rst``.
- On that run the sine lost codes at tt and ss_cold through the slow decisions above, and the
  power row read 24.8 mW against 14 mW.

Trip row and planted fault
--------------------------

The trip bench (benches/trip.sp, in signoff/quantizer.toml) runs one comparator at comparator 1's
levels with its tap and input sources and searches its rising trip point alone, in about 50 s.
The project row comparator_trip_tt holds it within the specification's 0.3 LSB (12 mV) at tt,
where it reads -3.2 mV. It guards the comparator's own share of threshold_error, a row that
fails at ss, 1.08 V, 95 C (doc/runs.rst gives the cause).

The planted fault tests/faults/input_minimum_length.patch draws ``MINN`` at 0.13 um in place of
0.5 um. At comparator 1 ``MINN`` sits at 0.84 V and carries most of side B's current, so its
shorter channel moves the trip to +48.7 mV at tt (hand run of the patched copy with
``signoff sim signoff/quantizer.toml trip``), and comparator_trip_tt fails. The same length on
``MINP``, at 0.56 V there, moved the trip by only 7 mV. The plan named offset_sigma for this
fault, but that row is unmet at 8.52 mV, so it has no passing figure to fail.
