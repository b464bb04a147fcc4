Comparator and clock buffer attempts
====================================

Each entry below is one measured change to the comparator or the clock buffer, with the figures
before and after, the testbench and corner they come from, and the cause we found. Unless an
entry says otherwise the change was reverted, and the schematic on the branch is the first cut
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
