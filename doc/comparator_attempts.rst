Comparator and clock buffer attempts
====================================

Each entry below is one measured change to the comparator or the clock buffer, with the figures
before and after, the testbench and corner they come from, and the cause we found. Unless an
entry says otherwise the change was reverted, and ``cells/comparator.sch`` is the first cut
described in ``doc/comparator.rst``. All figures are from the schematic.

Testbench figures come from ``signoff sim blocks/comparator.toml BENCH --corner CORNER``. Hand
runs are copies of a testbench deck run directly in ngspice with extra nodes saved. They are
marked as such, and where they need a trip point they use the one found by the testbench for the
first cut (-3.2 mV at tt, -24.1 mV at ff_hot), so their decision times are approximate.

Clock buffer charge per cycle
-----------------------------

We split the clock buffer's supply into one source per stage in a hand run of comparator_clock
at tt, and metered the current from each output stage into its spine. The buffer takes 9.27 pC
a cycle (11.1 mW).

=============================================== ============ ==============================
Part                                            fC per cycle Note
=============================================== ============ ==============================
Compensation devices on ``clkc`` (sixty)        4260         71 fC each
``clkc`` wire (80 fF)                           96
``clkc`` output stage, self-load and crowbar    545          240/240 um
``clkc`` detector and predriver                 1371         ``MCP1``/``MCN1`` 307, ``MGP1``/``MGN1`` 1064
Replica tail                                    204
``clkd`` load (fifteen tails, register, wire)   1261         about 73 fC a comparator
``clkd`` output stage, self-load and crowbar    356          240/120 um
``clkd`` first three stages                     1173         85, 272 and 816
Total                                           9266
=============================================== ============ ==============================

The compensation branch takes 6.27 pC (68%), and the compensation devices alone take 4.26 pC,
which is 5.1 mW at 1.2 V and 1 GHz. This is twice the 2.5 mW budget for the clock, the tails and
the compensation together, before any driver is paid for. Crowbar current is small, and the output
stages' self-load accounts for most of their own share. The budget can therefore only be reached
by shrinking the charge that each compensation device must move, which is set by the input
devices' kick. That kick falls only when the tail stops before the input devices enter triode
and when the input overdrive drops.

comparator_clock now prints the buffer's charge per cycle, the charge delivered into each spine
and the remainder (drivers, wire, replica):

=================== ======= ======= ==============
Figure, fC          tt      ss_cold ff_hot
=================== ======= ======= ==============
clkbuf_charge_fc    9267    8069    10802
clkd_load_fc        1166    1001    1318
clkc_load_fc        4378    3324    4948
driver_fc           3723    3745    4536
=================== ======= ======= ==============

The metered spine loads exclude the 80 fF of wire inside the buffer, which is counted with the
drivers.

Shorter clkd taper
   The last three stages of the ``clkd`` chain were halved (12/6, 40/20 and 120/60 um). At tt
   the buffer fell from 11.12 to 10.22 mW, but ``clkd`` slowed from 45/38 ps to 73/58 ps and
   the ``clkc`` edges moved from 98/61 ps to 105/73 ps after ``clkd``. The chain's overhead is
   about 1.5 pC against a 1.26 pC load, so a gentler taper cannot recover more than about
   1 mW, and it costs the edges. Reverted.

Decision time
-------------

Hand runs of comparator_decision at comparator 1's levels show the sequence for a falling
decision at tt (times after ``clkd`` crosses half the supply):

- The tail falls within 40 ps, and ``da`` and ``db`` fall from the supply to about 0.5 V in the
  next 50 ps and to 0.1 V by 160 ps. The integration phase is over before the outputs have moved.
- Both outputs then fall together to about 0.55 V, where the latch NMOS have their sources at
  ground and a gate drive near their threshold. The outputs separate from about 15 mV at 160 ps
  to 0.6 V at 330 ps, with a time constant near 55 ps.
- The SR latch adds about 75 ps, so ``q`` falls at about 410 ps.

At ff_hot the outputs dip to 0.55 to 0.6 V together. Both high-threshold detectors (``ia``,
``ib``) switch on the dip, so ``run`` stops the tail before the latch has decided, and both SR
inputs are asserted at once, which holds ``q`` high. ``q`` can only fall once the losing output
has climbed back above the detector's threshold, through the 4 um latch PMOS alone, 120 ps after
the winning output has reached 0.2 V. This explains why the falling decision is the slow one at
every corner (250 ps rising against 441 ps falling at ff_hot).

Stronger latch PMOS
   ``MPA``/``MPB`` from 4 to 12 um (L 0.25 um). comparator_decision gave 448 ps at tt (402
   before), 375 ps at ff_hot (441 before) and still no falling decision at ss_cold. The losing
   output recovers faster, which helps ff_hot, but the larger gate load slows the split at tt.

Latch at L = 0.5 um
   ``MNA``/``MNB`` 16/0.5 um and ``MPA``/``MPB`` 16/0.5 um. 479 ps at tt with 68.6 mV of
   hysteresis, and no falling decision at ss_cold. The lower threshold sum does not make up for
   the gate load, and the outputs are no longer fully reset between decisions.

Short latch NMOS
   ``MNA``/``MNB`` 4/0.13 um. 433 ps at tt (395 ps rising), no falling decision at ss_cold.

Current-limited tail
   ``MTAIL`` from 16 to 6 um. At tt the rising decision took 337 ps, and the trip search never
   saw ``q`` fall. The slower tail lets both outputs sit below the detector thresholds together,
   which asserts both SR inputs and keeps ``q`` high, so no falling decision is possible with
   the present detector and SR latch.

Separate low-threshold detectors for the SR latch (hand run)
   A 0.5/2 um inverter on each output drives ``sa`` and ``sb`` in place of ``ia`` and ``ib``,
   so that the dip no longer asserts both SR inputs. Falling decision 523 ps at tt and 418 ps at
   ff_hot (hand baseline 410 and 443 ps). At ff_hot ``q`` still follows the winning output by
   about 100 ps, because the 0.5 um PMOS charges the buffer's gate slowly.

Stronger low-threshold detectors (hand run)
   The same with 2/8 um inverters. 618 ps at tt and 547 ps at ff_hot. The extra 10 um of gate
   on each output slows the split more than the detector gains.

Low-threshold detectors in the schematic
   ``MLPA``/``MLNA`` and ``MLPB``/``MLNB`` (1/4 um) on the outputs, driving the SR buffers in
   place of ``ia`` and ``ib``. comparator_decision gave 464 ps at tt (440 ps rising) with 9.5 mV
   of hysteresis, and no falling decision at ss_cold.

The same with the current-limited tail
   ``MTAIL`` 6 um together with the low-threshold detectors. The trip search at tt never saw
   ``q`` fall within 130 mV of the trip point, so a slow tail cannot be rescued by the SR
   detectors alone. The premature stop on the common-mode dip remains, and the latch then has
   to regenerate without tail current.

Compensation held off (hand run)
   To see how much of the decision time the ``clkc`` edge costs, which rises while the latch
   regenerates at tt, we ran comparator_decision with the comparator's ``clkc`` pin on the
   supply. ``q`` then read low over the whole search range, so the trip point at comparator 1
   lies more than 128 mV away without the compensation, and no decision time could be read. The
   question is open.

Low-threshold stop detector (hand run)
   ``MBPA1``/``MBPB1`` 2 um and ``MBNA1``/``MBNB1`` 8 um, so that the tail runs until one output
   is below about 0.5 V. 544 ps at tt and 436 ps at ff_hot. With the tail still on, both outputs
   keep falling and the split starts from a smaller difference.

Latch offset and integration gain
---------------------------------

comparator_decision now shifts the threshold of one latch device by 10 mV (``delvto`` on
``MNA``, then on ``MPA``) and repeats the trip search. The shift over the trip point's move is
printed as ``latch_nmos_gain`` and ``latch_pmos_gain``, the integration gain that each latch
device sees.

=================== ======= ======= ==============
Figure              tt      ss_cold ff_hot
=================== ======= ======= ==============
latch_nmos_gain     0.73    0.60    0.72
latch_pmos_gain     8.5     71      4.9
=================== ======= ======= ==============

At ss_cold the figures come from the rising trip point, since no falling decision is found there.
If either search reaches the end of its 32 mV range, the testbench prints an error in place of
the gains.

We checked the method by hand at tt with the shift on the two signal devices in place of the
latch. Because the testbench moves each signal input by half the trip value, the two signal
devices' moves per unit shift must add to 2 whatever their currents. They read 1.745 (``MINN``,
at 0.84 V) and 0.230 (``MINP``, at 0.56 V), which add to 1.975. The same hand run with a 100 mV
shift ran the search out of its range and printed the error.

A threshold shift on a latch NMOS reaches the input multiplied by 1.37. With 2 um2 per device
the pair's difference has a sigma of 3.9 mV, which is 5.3 mV at the input, against 1 mV allowed.
The four input and reference devices (1.13 mV each, weighted 1.745 at 0.84 V and 0.23 at 0.56 V)
add 2.8 mV, so the two together come to 6.0 mV of the 8.5 mV measured at comparator 1. The latch
PMOS contributes about 0.4 mV. The cause is the timing found above: the
input drains have fallen to ground before the outputs separate, so the latch NMOS decide from
their own currents, not from the integrated difference.

Longer latch NMOS
   ``MNA``/``MNB`` 8/0.5 um (4 um2). At tt ``latch_nmos_gain`` fell to 0.56 and
   ``latch_pmos_gain`` to 1.9, the trip point moved to -28 mV with 9 mV of hysteresis, and the
   decision took 450 ps. The longer device has a lower threshold and sits nearer weak inversion,
   so its larger area is more than undone by its higher gm over current.

No sizing of the present latch brings its offset to 1 mV at the input. With an integration gain
of 0.73, a latch NMOS would need about 29 um2 per device, whose gate load the decision time cannot
carry. The offset testbench was not run on any of these variants, because none of them lowers the
estimate.

Charge balance
--------------

No attempt was made on the charge balance. It depends on the tail stopping before the input
devices reach triode, and none of the decision attempts above achieved that.

Large-signal speed of the StrongARM
-----------------------------------

Hand runs of comparator_decision, with the first cut and with sizings of it, looked for what sets
the decision time at ss_cold. Each sizing was first screened with 50 mV or 100 mV of overdrive at
comparator 1's levels, where a decision should be far faster than for 4 mV.

============================================ =========== ================
Overdrive, decision at (hand runs)           tt, ps      ss_cold, ps
============================================ =========== ================
100 mV, first cut, comparator 8's levels     not run     434 and 517
50 mV, first cut                             295 and 345 470, none falling
100 mV, no stop, 32 um tail, 2 um SR latch   265 and 294 401 and 627
50 mV, SR latch at 2 um, detector NMOS 2 um  310 and 361 496 and 547
============================================ =========== ================

Even 100 mV takes 400 ps or more at ss_cold, so the limit is the large-signal path, not the
regeneration from a small difference. The waveforms at ss_cold show four parts of it:

- The tail starts late. ``run`` is only 0.6 to 0.8 V at the edge, because the detector's 0.5 um
  NMOS and the NOR recover slowly from the previous decision, so the stacked tail takes about
  100 ps to fall to 0.22 V.
- The input devices act as switches. ``da`` and ``db`` fall from 1.15 V to 0.2 V within about
  60 ps, and with 100 mV in, the outputs are only about 50 mV apart when they reach their common
  level. At comparator 1 the reference pins dip by 60 to 180 mV as the input devices turn on
  (``vrefn`` by 107 mV at ss_cold, before ``clkc`` rises), against 15 to 55 mV on the signal
  pins, which takes most of a 100 mV overdrive.
- The latch slews. Both outputs settle near 0.45 to 0.55 V with ``da`` and ``db`` at ground. At
  1.08 V and 0 C the winning NMOS has about 0.2 V of gate drive and the latch PMOS are nearly
  off, so the winner takes about 160 ps to fall from 0.5 V to 0.15 V.
- The output path is slow. The detectors switch only below about 0.58 V, and from the winning
  output at 0.3 V to ``q`` takes 145 to 155 ps.

The threshold of the lv devices against length explains the third point (constant-current
threshold, 100 nA x W / L, DC runs):

=========== ======= ======= ======= ======= ======= =======
Length, um  0.13    0.18    0.25    0.35    0.5     1.0
=========== ======= ======= ======= ======= ======= =======
NMOS, tt    0.389   0.329   0.283   0.250   0.226   0.195
NMOS, ss    0.473   0.412   0.364   0.329   0.302   0.267
PMOS, tt    0.404   0.396   0.385   0.374   0.365   0.353
PMOS, ss    0.499   0.471   0.452   0.439   0.429   0.418
=========== ======= ======= ======= ======= ======= =======

(ss here is ss_cold, 1.08 V and 0 C.) With NMOS at L = 0.25 um and PMOS at 0.13 um the two
thresholds add to about 0.84 V at ss_cold, leaving some 0.24 V of drive to share at a common
level near half the supply.

Sizings tried in hand runs, none of which brought a 4 mV decision near 310 ps at ss_cold:

- Low-threshold detectors (0.5 um PMOS, 1 um NMOS): the detector output rose over 200 ps through
  its 0.5 um PMOS, and at tt the trips moved to +37.7 and -101.8 mV with 485 ps decisions.
- Short latch devices (NMOS 8/0.13 or 6/0.13 um, PMOS 4/0.13 or 6/0.13 um): latch NMOS gain
  0.72 to 0.75, decisions 481 to 489 ps at tt with the low-threshold detectors.
- A stronger tail, ``MTAIL`` 32 um and ``MSTOP`` 48 um, with 1 um detector NMOS and the clock
  buffer's replica resized to keep the trip near zero: 4 mV decisions of 318 and 373 ps at tt,
  477 and 490 ps at ss_cold and 204 and 397 ps at ff_hot, trips of +7.2 mV (tt), +4.1 and
  -66.1 mV (ss_cold) and +8.4 mV (ff_hot), but a latch NMOS gain of 0.66 and 24% more charge a
  cycle (627 fC). It is the fastest sizing found and was not adopted, because it misses every
  figure it was meant to meet and costs power. Put into the schematics and run on the whole
  converter (``signoff sim signoff/quantizer.toml ramp --corner tt`` on a copy), it gave a
  threshold error of 0.55 LSB but 15 non-monotone words at tt, where the first cut has none.
- A tail gated by a local AND of the clock and ``run``: the gate delayed the tail by about
  120 ps.
- A cross-coupled PMOS pair on ``da`` and ``db``: both drains still fall together, so it only
  added load (10 to 70 ps slower).
- Tail and drains precharged one threshold below the supply: the output reset became slow and
  ``run`` was not high at the next edge.
- Compensation driven from a local inverter on the tail: the tail stops at 0.2 to 0.25 V, so the
  inverter switched 80 to 180 ps after ``clkd``, no earlier than ``clkc``, and the trip moved
  beyond 20 mV.
- Replica sizes in the clock buffer moved the trip at tt from +74 to +7 to -101 mV, which
  confirms that ``clkc``'s timing against the tail sets most of the trip.

Double-tail comparator
----------------------

We built a double-tail comparator at block level to separate the integration from the
regeneration. It was measured on a separate copy of the schematic with the block testbenches
only, and it is not in ``cells/comparator.sch``, which still holds the StrongARM described in
``doc/comparator.rst``. The steps below build on each other.

The first stage keeps the four input devices (24/0.5 um, one instance each) on a common tail.
``MTAIL`` (16/0.13 um, gated by ``clk``) discharges the tail, and the devices integrate onto
``da`` and ``db``, which ``MRDA`` and ``MRDB`` hold at ``vdd`` during reset. ``MPRT`` still sets
the tail to ``vdd`` in reset. The latch is a separate cross-coupled pair (``MNA``/``MNB`` and
``MPA``/``MPB``) with its own PMOS tail ``MLT`` on node ``lt``, switched by ``clkn`` from a local
inverter on ``clk``. ``MDA`` and ``MDB`` (NMOS, gates on ``da`` and ``db``) hold ``outa`` and
``outb`` at ground during reset and release them as the drains fall, so the side whose drain
falls first (``da`` for a positive input) rises and wins. ``MLR`` holds ``lt`` at ground during
reset, so no node of the latch floats. One inverter on each output drives the NAND SR latch
(``sa``, ``sb``), and ``q`` keeps its sense. The compensation devices on ``clkc`` stay at
19/0.5 um until the decision figures are in, and only the last step resizes them.

With the NOR stop the first stage's drains fall to ground before the latch decides. In hand
runs we read the first-stage difference at the moment the mean of ``da`` and ``db`` crosses
half the supply.

First cut
   Latch ``MNA``/``MNB`` 8/0.25 um and ``MPA``/``MPB`` 4/0.25 um, ``MLT`` 8 um, output inverters
   4/0.5 um (high threshold), and the first-stage tail stopped by ``MSTOP`` from a NOR of the
   outputs. At tt the trip points were +35.1 mV rising and -99.0 mV falling (134 mV of
   hysteresis), the decision took 483 ps rising and 486 ps falling, and the latch referral search
   ran out of its range. At ff_hot the decision took 447 and 464 ps, with ``latch_nmos_gain``
   0.62 and ``latch_pmos_gain`` 0.32. A hand run at tt shows the cause. The drains fall from
   1.1 V to 0.22 V within 50 ps, and both outputs then rise together to about 0.45 V, the
   metastable point of the latch, where they separate with a time constant near 55 ps.

Short latch devices
   ``MNA``/``MNB`` and ``MPA``/``MPB`` 4/0.13 um, ``MLT`` 16 um, and output inverters of
   1/0.3 um to unload the outputs. In a hand run at tt with 4 mV of overdrive (trip point taken
   as ideal) the outputs sit near 0.55 V before they split, and ``q`` rises 340 ps after the
   clock, against 585 ps for the first cut in the same run.

   ============================================ ========= ========= =========
   Figure (testbench)                           tt        ss_cold   ff_hot
   ============================================ ========= ========= =========
   Trip point rising/falling, mV (decision)     +1.2/+0.9 no result -6.5/-6.5
   Decision rising/falling, ps (decision)       330/379   487/none  222/257
   latch_nmos_gain (decision)                   2.66      no result 2.40
   latch_pmos_gain (decision)                   0.37      no result 0.40
   balance_worst (kick)                         0.174
   Supply charge per cycle, fC (kick)           533-542
   Comparator power, mW (clock)                 0.61
   Clock buffer power, mW (clock)               11.2
   ============================================ ========= ========= =========

   At ss_cold the falling decision was not found within the window, and the latch referral
   search ran out of its range. A hand run at ss_cold with 4 mV of overdrive shows why. The
   first stage builds about 15 mV between ``da`` and ``db`` at the handoff, but the drains pass
   the threshold of ``MDA`` and ``MDB`` within about 25 ps while the outputs are still near
   ground, so the outputs start with only 1 to 3 mV of difference. They then rise together to
   0.5 V, where at 1.08 V both latch devices sit near their thresholds, and they separate with
   a time constant near 96 ps. The clock testbench gave 1222 fC into the ``clkd`` load and
   4399 fC into ``clkc`` (first cut 1166 and 4378), so the buffer is unchanged by this design.

   The PMOS referral is the weak point of this latch. ``latch_pmos_gain`` of 0.37 means a
   threshold shift on ``MPA`` reaches the input multiplied by 2.7. With 0.52 um2 per device
   (3.0 mV at 2.2 mV um, 4.3 mV for the pair) that is about 11.6 mV of offset at the input. The
   outputs rise through the latch PMOS from the moment ``MDA`` and ``MDB`` release them, and
   that common rise carries the PMOS mismatch before the first stage's small difference has
   arrived.

   Longer latch devices were tried in hand runs at ss_cold with the trip point taken as ideal
   (NMOS and PMOS 2 or 4 um at L = 0.3 or 0.5 um). In every case the outputs rose more slowly and
   had not separated 300 ps after the clock, so none of them was taken to a testbench. Wider
   ``MDA``/``MDB`` (1 and 4 um) and a stronger latch tail (``MLT`` 32 um with 8 um latch PMOS) did
   not change the ss_cold waveforms either.

Half first-stage tail
   ``MTAIL`` from 16 to 8 um, so that the first stage integrates longer. At tt
   ``latch_nmos_gain`` rose to 4.41 and ``latch_pmos_gain`` to 0.44, and the decision took 333
   and 380 ps, but both trip points moved to -84.7 mV. At ss_cold the trip points were -44.5 and
   -128 mV (the end of the search range), with 83 mV of hysteresis, and the decision took 482
   and 507 ps. In hand runs at ss_cold the drains now reach half the supply 148 ps after the
   clock instead of 116 ps, so more of the integration overlaps the rising edge of ``clkc``
   (158 ps after ``clkd`` at ss_cold, 98 ps at tt). We suspect that the compensation's charge,
   which reaches the signal pins through 50 ohm and the reference pins through the tap and its
   500 ohm, moves the trip point. This was not checked. Reverted to 16 um.

Self-limited first-stage tail
   The NOR stop was replaced by two NMOS (16/0.13 um) in series under ``MTAIL``, gated by
   ``da`` and ``db``, so the tail current collapses as soon as either drain falls. At tt the
   trip points moved to -35.9 and -36.0 mV, the decision took 308 and 356 ps, and
   ``latch_nmos_gain`` and ``latch_pmos_gain`` were 7.0 and 0.58. At ss_cold the trip points
   were 0.0 and -48.6 mV (49 mV of hysteresis), the decision took 471 and 487 ps, and the
   gains are not meaningful with that hysteresis. The series stack is not symmetric, since the
   device gated by ``da`` sits above the one gated by ``db``, so we suspected it of the trip
   shift.

Symmetric starving stacks
   Two stacks of 8/0.13 um devices in parallel, one with ``da`` on top and one with ``db`` on
   top. The trip points moved further, to -69.0 and -69.2 mV at tt and -111.5 and -111.6 mV at
   ff_hot, so the stack order was not the cause. The other figures barely moved.

   ============================================ ============= ============= =============
   Figure (testbench)                           tt            ss_cold       ff_hot
   ============================================ ============= ============= =============
   Trip point rising/falling, mV (decision)     -69.0/-69.2   -27.1/-76.0   -111.5/-111.6
   Decision rising/falling, ps (decision)       308/357       471/487       227/261
   latch_nmos_gain (decision)                   7.19          58            4.08
   latch_pmos_gain (decision)                   0.57          0.59          0.41
   Supply charge per cycle, fC (kick)           339-359
   ============================================ ============= ============= =============

   The ss_cold gains come from the rising trip point with 49 mV of hysteresis, so they are not
   taken as figures. The starved tail cuts the input devices' own charge. With ``clkc`` held at
   ``vdd`` the kick testbench read 16.5 to 26.5 fC per edge on each pin, against 42 to 73 fC
   with the NOR stop, and the comparator's supply charge fell from 533-542 fC to 339-359 fC. The
   19 um compensation then overshoots, and ``balance_worst`` read 1.65. The charge it moves
   (42.8 to 66.2 fC a pin at comparator 1) against the held charge puts the balancing width
   near 7.6 um at every level.

   At comparator 1's levels the two sides see the same gate voltages at the trip point, so the
   shift must come from something that treats the signal pins (50 ohm, 100 fF) and the
   reference pins (tap behind 500 ohm) differently. The next step points at the compensation.

Compensation cut to 7.6 um
   ``MCINP``, ``MCREFN``, ``MCREFP`` and ``MCINN`` from 19 to 7.6 um (L 0.5 um, two fingers),
   with the starving stacks kept. The testbenches' ``clkc`` loads for the other comparators were
   changed to the same width, since they stand for those comparators' compensation devices.

   ============================================ =========== =========== ===========
   Figure (testbench)                           tt          ss_cold     ff_hot
   ============================================ =========== =========== ===========
   Trip point rising/falling, mV (decision)     +21.0/+21.0 +22.2/-26.9 +17.2/+17.2
   Decision rising/falling, ps (decision)       306/356     472/487     228/263
   latch_nmos_gain (decision)                   9.55        58          6.46
   latch_pmos_gain (decision)                   0.61        0.55        0.48
   balance_worst (kick)                         0.071       0.186       0.254
   Supply charge per cycle, fC (kick)           341-356     258-282     453-464
   Comparator power, mW (clock)                 0.39        0.28        0.57
   Clock buffer power, mW (clock)               7.84        6.11        10.2
   Clock buffer charge per cycle, fC (clock)    6531        5658        7744
   Charge into clkc load, fC (clock)            1666        1503        1953
   Charge into clkd load, fC (clock)            1063        903         1244
   clkc edges after clkd, rising/falling, ps    57/50       95/80       42/38
   ============================================ =========== =========== ===========

   The compensation now balances the held charge at tt to within 0.2 to 7% (``balance_worst``
   0.071, on ``vrefn`` at comparator 1), against the 1/30 row. At ff_hot the worst is 0.254
   (``vinp`` at comparator 15), where about 10 fC of the 40 fC held charge is left, and at
   ss_cold it is 0.186 (``vrefp`` at comparator 15). The lighter
   ``clkc`` spine moved its edges from 99 and 60 ps after ``clkd`` to 57 and 50 ps, because
   the replica's timing still assumes the old load. The buffer still takes 3.8 pC a cycle in
   its drivers, so it stays far above its 2.5 mW budget until the ``clkc`` branch is resized for
   its new load.

   The trip point moved by +90 mV at tt against the previous step, which shows that the
   compensation's charge, and when it arrives, sets much of the trip shift in this design. A
   hand run at tt (4 mV, trip point taken as ideal) shows the pins during integration. The
   references rise by about 30 mV as ``clkd`` and ``clkc`` rise (``vrefn`` 0.871 V, ``vrefp``
   0.604 V) and fall to 40 mV below their level 60 ps later, while the signal pins move by
   8 mV or less.

   The same hand run shows that the starved tail does not keep the input devices out of
   triode. The tail current stops as the drains fall, and the tail then floats up to the
   drains, so ``da``, ``db`` and the tail all settle near 0.39 V about 150 ps after the clock.
   The input devices end with no drain-source voltage, but at a gate-source voltage of about
   0.45 V on the high side their channel charge is small.

   At ss_cold the 49 mV of hysteresis of the two previous steps remains, so the ss_cold gains
   are again not taken as figures. We have not looked for its cause. Every step with the
   starved tail shows it, so the latch reset (``MDA``/``MDB`` at 2 um against the winning
   side's PMOS, with ``lt`` discharged by ``MLR`` at 0.5 um) is the first place to look.

Summary
-------

The figures below set the last step against the StrongARM first cut.

================================================ =============== ===================
Figure (testbench, corner)                       StrongARM       Double tail, last
================================================ =============== ===================
Decision, 4 mV, ps (decision, tt)                402             356
Decision, 4 mV, ps (decision, ss_cold)           no falling      487
Decision, 4 mV, ps (decision, ff_hot)            441             263
Trip error, mV (decision, tt)                    -3.2            +21.0
latch_nmos_gain (decision, tt)                   0.73            9.55
latch_pmos_gain (decision, tt)                   8.5             0.61
balance_worst (kick, tt)                         0.123           0.071
balance_worst (kick, ss_cold)                    0.137           0.186
balance_worst (kick, ff_hot)                     0.175           0.254
Comparator power, mW (clock, tt)                 0.57            0.39
Clock buffer power, mW (clock, tt)               11.1            7.84
Clock buffer power, mW (clock, ff_hot)           14.3            10.2
================================================ =============== ===================

The double tail does what it was built for on the NMOS side. The latch NMOS offset now reaches
the input divided by 6 to 10, the starved tail cuts the input devices' held charge to about
40%, and the compensation and the comparator's own charge both fall. It fails on three points:

- At ss_cold the latch regenerates from a common level near half the supply, where at 1.08 V
  both latch devices are near their thresholds, so no decision meets 310 ps. At tt the falling
  decision (356 ps) still misses.
- The latch PMOS offset reaches the input multiplied by 1.6 to 2.1 in the last step, because the
  outputs rise through the latch PMOS before the first stage's difference reaches them. With
  0.52 um2 PMOS that is 7 mV or more at the input.
- The trip point moves with the compensation width and its timing, from -69 to +21 mV at tt.

Not run on any step: comparator_cin, the offset testbench and the whole-converter testbenches.
comparator_kick and comparator_clock were run at tt on the short-latch step, comparator_kick at
tt on the symmetric-stack step, and both at all three corners on the last step.

The next steps we see:

- Let the first stage drive the latch outputs' rise, not only release it (for example PMOS
  devices gated by the inverted drains, or a latch whose PMOS tail follows the first stage),
  so that the latch PMOS no longer decide the common rise.
- Give the latch a common level at which one device type is in strong inversion at ss_cold,
  or accept an NMOS-only regenerating pair with PMOS reset and load.
- Retime ``clkc`` for the lighter load and the shorter integration, then find the trip shift
  with the kick and decision testbenches together before resizing anything else.

Output stage and the common dip
-------------------------------

This round looked at the path from the latch outputs to ``q`` and at what the whole converter
does with it. Block figures come from ``signoff sim blocks/comparator.toml comparator_decision``
(marked testbench) or from the hand harness (marked hand). Whole-converter figures come from
``signoff sim signoff/quantizer.toml`` on the schematic with refnet extracted, or from the same
run folder rerun by hand with only the comparator subcircuit replaced (marked converter copy).
None of the variants below is in ``cells/comparator.sch``.

Decision times in the committed design
   We read every ``q`` transition in the sine runs of the CI run on 0b0d785 and took its delay
   after the evaluating edge. At tt the median is 297 ps and 26% come after the 310 ps capture
   instant, at ff_hot the median is 230 ps (4.8% late). At ss_cold every transition comes
   380 to 750 ps after its edge (median 472 ps), so not one decision is read in its own period.
   The ss_cold sine figures (14 codes, no non-monotone word) therefore describe the previous
   sample's words, which near Nyquist form an equally plausible sine. They do not show that the
   comparators decide in time.

Slow detector reset at ss_cold
   In a hand run at ss_cold the detector that fired in the previous period was still at 0.2 V
   at the next edge, because its 0.5 um NMOS discharges the NOR and the next inverter slowly.
   ``run`` was then 0.46 V at the edge and the tail started about 80 ps late. An NMOS on each
   detector output, driven by a local inverted clock (1 um, with a 1/0.5 um inverter), clears
   both detectors early in reset. With the direct driver below and 6 um detectors it cut the
   ss_cold hysteresis of the trip points from 107 to 28 mV (hand). With the NAND SR latch of the committed design it
   gave no gain (hand, ss_cold trips +43.8/-83.2 mV, 486 ps rising, no falling decision).

Direct driver
   The sa/sb inverters and the NAND SR latch replaced by a driver on ``q`` (NMOS 2 um gated by
   ``ib``, PMOS 4 um gated by ``sa``, the inverse of ``ia``) and a weak keeper, so that ``q``
   falls one stage after ``ib``. Detector PMOS 8 um, detector reset as above.

   ============================================ ========== ========== ===========
   Figure                                       tt         ss_cold    ff_hot
   ============================================ ========== ========== ===========
   Trip rise/fall, mV (testbench)               -1.2/-1.7  +24.7/+0.8 -27.4/-28.1
   Decision rise/fall, ps (testbench)           295/271    475/469    211/178
   Median ``q`` delay in the sine, ps           210        320        166
   Sine codes, non-monotone words               16, 11     7, 50      16, 59
   Ramp non-monotone words, threshold error     18, 0.45   not run    156, 0.15
   ============================================ ========== ========== ===========

   The kickback bench at tt gave a residual of 1.87 mV, but the common-mode difference at the
   edge rose from 2.4 to 4.8 mV and over integration from 10.7 to 12.4 mV. The latency falls at
   every corner, but the ramp at tt, which had no non-monotone word, now has 18, so the change
   was not kept. The cause is the common dip. A comparator whose integrated input is near zero
   lets both outputs sag together to about 0.45 of the supply at every corner, and the
   high-threshold detectors both switch on the dip. The driver's PMOS and NMOS then fight, so
   ``q`` sits between the rails at the capture instant. The saved nodes of comparator 13 in a
   converter copy of the sine at ff_hot show this sequence, and there a comparator near the
   input is caught between the rails at nearly every sample. The nodes of the tt ramp were not
   saved.

Gated driver with hold
   The same driver with two devices in series on each side, so that ``q`` is set only while
   ``ia`` alone is high and cleared only while ``ib`` alone is high, and holds otherwise. Hand
   figures: trips +4.9/-6.1 mV at tt, +31.1/-4.3 mV at ss_cold and -7.8/-35.8 mV at ff_hot,
   decisions 321/295, 480/475 and 451/194 ps. Converter copy: sine 15 codes with 13
   non-monotone words at tt and 16 with 45 at ff_hot. A held previous value is not monotone
   with its neighbours near Nyquist, and the series devices slow ``q``'s edge, so more
   comparators are caught between the rails.

Differential detectors
   Detector PMOS with its source on the other output, so that a common dip cannot switch it.
   Hand figures at tt: trips +30.3/-26.8 mV and 481/479 ps. The PMOS conducts from the losing
   output into its own detector's NMOS as soon as the outputs part, which loads the loser and
   slows the regeneration. Not pursued.

NOR SR latch
   ``q`` and its complement as two cross-coupled NOR gates driven by ``ib`` and ``ia``
   (NMOS 2 um, PMOS 4 um in series), so that ``q`` falls one stage after ``ib`` and both
   detectors asserted force ``q`` low. Hand figures: trips +4.8/+3.2 mV at tt, +40.9/-4.1 mV at
   ss_cold and -14.4/-14.2 mV at ff_hot, decisions 377/342, 485/476 and 462/213 ps. Converter
   copy: ramp at tt with no non-monotone word and a threshold error of 0.55 LSB (0.65 committed),
   but at ff_hot 22 non-monotone words and 1.05 LSB, with every threshold 30 to 42 mV high. Sine
   15 codes with 18 non-monotone words at tt and 15 with 8 at ff_hot. Not kept.

   This confirms what sets the thresholds at ff_hot. Both detectors switch on the dip there for
   a wide band of inputs, and the SR latch then writes its forced state: the NAND latch of the
   committed design forces a one, and its thresholds sit 14 to 22 mV low, the NOR latch forces a
   zero and its thresholds sit 30 to 42 mV high. Either forced state keeps a word monotone as
   long as only the comparators at its transition are undecided.

Detector-gated loads
   A 2 um PMOS from the supply to each output, gated by that side's detector, holds the outputs
   up while neither side has won. With the NAND SR latch (hand): trips -9.4/-11.3 mV at tt,
   +29.3/-92.8 mV at ss_cold and -31.2/-31.3 mV at ff_hot, decisions 409/447, 488/514 and
   341/375 ps. With 8 um detectors: 397/437, 484/493 and 313/339 ps. Slower at tt than the
   committed design.

Ground-referenced second latch pair (hand, separate exploration)
   A separate set of hand runs, kept with its netlists outside the project, built on the direct
   driver: detector-gated loads as above, a second cross-coupled NMOS pair (2/0.18 um) whose
   sources are pulled to ground by a 4 um NMOS gated by ``clkc``, latch NMOS 8/0.18 um, latch
   PMOS 1/0.25 um, the NOR halved, and ``q``'s pull-up gated by ``outa`` with a dummy gate on
   ``outb``. Trips -8.2/-8.2, +2.8/+1.6 and -22.7/-25.1 mV, decisions 262/285, 382/417 and
   181/213 ps (tt, ss_cold, ff_hot), a latch NMOS gain of 0.77 and 629, 412 and 798 fC a cycle.
   The loads keep the common level near 0.73 V at ss_cold instead of 0.49 V, and the second pair
   regenerates with a time constant of 36 to 45 ps there against about 100 ps. It still misses
   310 ps at ss_cold, its second pair's source node floats in reset, it ties the latch to the
   compensation clock, and its output stage has the fight described above. The kick, clock,
   input-capacitance and offset testbenches and the whole converter were not run on it.

Input seen by a comparator near the transition
   A converter copy of the sine at ff_hot, with comparator 13's pins saved at a sample where the
   source is 66 mV past its threshold, shows what the comparator integrates. The input bus lags
   the source by about 100 ps, and all four pins rise by 80 to 130 mV while the tail falls and
   ``clkc`` rises. The comparator's own input (signal pair less reference pair) is -14 to -21 mV
   over the integration and turns positive only 80 ps after the edge, reaching +90 mV by 180 ps.
   That comparator therefore sits near zero integrated input and lands on the common dip.

A front end that cannot dip (hand, separate exploration)
   A second set of hand runs, kept with its netlists outside the project, kept the committed
   output stage and added the detector reset, 2 um detector-gated loads, a second cross-coupled
   NMOS pair (2/0.18 um) on a source node ``ls``, latch NMOS 8/0.18 um and PMOS 1/0.25 um, and a
   node ``en``, pulled up by PMOS gated by ``da`` and ``db``, that grounds ``ls`` and stops the
   tail through a third input of the stop NOR as soon as either drain falls. Every new node is
   driven in reset, and ``clkc`` is not used. With the tail's pull-down gone the loads hold the
   outputs at 0.75 V or more, and at the trip point the lower detector never passes 0.36 V at
   any corner (the committed design reaches 0.71 to 0.74 V at tt and 1.22 to 1.24 V at ff_hot,
   so both detectors fire). Trips -17.3/-18.1, -68.8/-98.2 and -38.3/-38.4 mV, decisions
   373/416, 492 ps with no falling decision, and 298/332 ps (tt, ss_cold, ff_hot), with about a
   third more charge a cycle (696, 442 and 857 fC). It removes the common dip but is no faster,
   and its trips are further from zero. At ff_hot the stop must come within about 140 ps of the
   edge, or the dip returns. The cause of the ss_cold trip shift was not found, and the
   testbenches and the whole converter were not run on it.

What follows from this round:

- The output path can lose about 90 ps at tt and 150 ps at ss_cold in latency, but only together
  with a front end that does not dip both outputs below the detectors' threshold. Otherwise the
  converter's monotone rows trade against each other through the SR latch's forced state.
- The dip and the late decisions at ss_cold share a cause, a latch that regenerates from a common
  level where both device types barely conduct. The ground-referenced pair and the detector-gated
  loads address it and are the starting point for the next attempt, with every node driven in
  reset and without a dependence on ``clkc``.
