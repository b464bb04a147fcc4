Reference buffer
================

The reference buffer (refbuf) drives the ladder ends ``top`` and ``bot`` from the chip reference
(``vrefp_in`` at 0.86 V and ``vrefn_in`` at 0.54 V, each behind 50 ohm). It is a fully
differential two-stage Miller OTA in an inverting unity-gain loop. Each summing node (``sa``,
``sb``) sits between a 20 kohm rppd input resistor from one reference input and a 20 kohm rppd
feedback resistor from the opposite ladder end, so the input pair always works at the 0.70 V
common mode whatever the reference does. The feedback is taken from the ladder ends themselves
(``topfb``, ``botfb``), which puts the metal between the output stage and the ladder inside the
loop.

- The first stage is a folded cascode. An NMOS input pair folds into PMOS loads and PMOS
  cascodes, with NMOS cascodes and sinks below. It gives 47.4 to 56.5 dB over the corners.
- The output stage is class A. A PMOS current source holds each end up and an NMOS driver, whose
  gate is the first-stage output (``x1``, ``x2``), pulls it down. The ladder current flows from
  the top source into the bottom driver, so the top source is made larger than the bottom one.
- Each first-stage output has a 2 pF cap_cmim Miller capacitor to its ladder end, and a 2.9 pF
  cap_cmim sits across the ladder ends.
- The common-mode feedback (CMFB) compares the ladder common mode, taken from the feedback pins
  by two 20 kohm rppd, with the midpoint of the reference inputs, taken by two 100 kohm rppd. Its
  output ``pcm`` sets the gates of the first-stage PMOS loads.
- A start-up aid watches tap 8 and pulls both first-stage outputs low until the tap passes about
  0.4 V.

The bias arrives as 20 uA into a cascoded NMOS diode, so no part of the buffer is self-biased.

Ports
-----

================== ======================================================================
Port               Function
================== ======================================================================
vdd, vss           Supply.
ibias              20 uA bias current in, gate of every NMOS mirror.
vrefp_in, vrefn_in Chip reference, 0.86 V and 0.54 V through 50 ohm.
top, bot           Ladder ends, driven.
topfb, botfb       Feedback pins, joined to the ladder ends at the ladder.
t8                 Tap 8 (0.70 V) for the start-up detector.
================== ======================================================================

Operation
---------

The differential loop gain is the first-stage gain times the output stage's gain into the ladder,
which is only 2 to 3 because each end sees about 200 ohm. The ladder span error is about the span
divided by the loop gain, so the first stage must give at least 46 dB for the span to stay within
its budget of 1.5 mV. The stability bench prints both gains.

The CMFB copies half of a first-stage half. Its sense pair ``MA`` and ``MB`` is a half-scale copy
of the input pair, and its diode-connected load, cascode and sink are half-scale copies of the
first-stage load, cascode and sink, so the load current that the CMFB sets is right by device
ratio. A second half-scale branch on the ``cmr`` side holds ``MB`` at the same drain voltage. The
two sense tails are joined by 1.35 kohm of rppd (``RDEG``), which sets the common-mode loop's
crossover. The ladder common mode stays within 2 mV of 0.70 V at every corner without mismatch.

The output stage needs its top source to supply the whole ladder current with room left for the
comparators' kicks. The largest ladder current is 1.02 mA (ss transistors, best-case rsil, 0 C).
The bottom end needs less, because the ladder current also flows into it and the bottom driver
can turn off. The sources are set by a cascoded master (``MPO`` and ``MPOC``), fed by a cascoded
43 uA NMOS mirror, so they track the bias current rather than the corner.

Start-up
--------

At power-up both ladder ends start at 0 V, where the input pair is nearly off and the class-A
drivers would hold the ends low. While tap 8 is below about 0.4 V the detector ``MDET`` is off,
``det`` is pulled high by ``MSP``, ``MSU1`` and ``MSU2`` pull ``x1`` and ``x2`` low, and ``run``
is low. ``MSWR`` and ``MSWD`` then open the CMFB's diode branch, so the first-stage loads turn
off, and the sources raise both ladder ends. Once tap 8 passes the threshold the aid lets go and
the loops take over. The detector is 2 um / 4 um and its pull-up 4 um / 4 um, because narrower
detectors lost threshold to narrow-width effects and let go too early.

Devices
-------

Every MOS is sg13_lv. Mirror units are 4 um / 1 um NMOS at about 10 uA each.

=================== ============================ ===================================================
Element             Size                         Reason
=================== ============================ ===================================================
MB0, MB0C           NMOS 8 / 1 um, 2 fingers     20 uA reference diode with its cascode, so the
                                                 reference drain sits at the sinks' level.
MTAIL               NMOS 64 / 1 um, 16 fingers   First-stage tail, about 180 uA.
MS1, MS2            NMOS 16 / 1 um, 4 fingers    Folded-cascode sinks, about 43 uA each.
MBO, MBOC           NMOS 16 / 1 um, 4 fingers    About 43 uA into the output current master, with
                                                 a cascode.
MBP, MPB            NMOS 4 / 1 um, PMOS 4 / 1 um 10 uA into the PMOS bias diode ``pb``.
MBV, MPD, RPC       NMOS 4 / 1 um, PMOS          PMOS cascode bias ``vpc``, with the folding nodes
                    6 / 0.5 um, rppd 95 um       about 0.29 V below ``vdd``.
MPV, MND, RNC       PMOS 4 / 1 um, NMOS 8 / 1 um NMOS cascode bias ``vnc``, with the sinks near
                    , rppd 58 um                 0.2 V.
M1, M2              NMOS 24 / 0.3 um, 4 fingers  Input pair, about 90 uA each. Short, so the
                                                 summing nodes stay fast.
MPF1, MPF2          PMOS 32 / 0.5 um, 8 fingers  First-stage loads, about 135 uA, gates on ``pcm``.
MPC1, MPC2          PMOS 24 / 0.5 um, 4 fingers  PMOS cascodes.
MNC1, MNC2          NMOS 32 / 1 um, 8 fingers    NMOS cascodes, wide for their headroom at fast
                                                 and hot corners. 2 um ones went into triode.
MA, MB              NMOS 12 / 0.3 um, 2 fingers  CMFB sense pair, half-scale copies of M1 and M2.
MCTAILA, MCTAILB    NMOS 16 / 1 um, 4 fingers    CMFB tails, a quarter of the first-stage tail
                                                 each.
RDEG                rppd 1 / 5 um                1.35 kohm between the CMFB tails, sets the
                                                 common-mode crossover.
MPFR, MPCR, MNCR,   half-scale load, cascodes    CMFB diode branch on ``pcm``, a half-scale copy
MSR                 and sink                     of one first-stage half.
MPFD, MPCD, MNCD,   as the diode branch          Dummy branch, holds ``MB`` at the drain voltage of
MSD                                              ``MA``.
MSWR, MSWD          NMOS 8 / 0.13 um             Open during start-up so that the loads turn off.
RL1, RL2            rppd 1 / 77.11 um            20 kohm each, ladder common mode from the
                                                 feedback pins.
RR1, RR2            rppd 0.5 / 194 um            100 kohm each, midpoint of the reference inputs.
RI1, RI2            rppd 1 / 76.75 um            Input resistors, 93 ohm short of the feedback
                                                 resistors. The shortfall covers the 50 ohm
                                                 reference source and the loop-gain error.
RF1, RF2            rppd 1 / 77.11 um            20 kohm feedback resistors from the ladder ends.
MPO                 PMOS 7.4 / 0.2 um            Output current master, one 39th of the top
                                                 source.
MPOC                PMOS 24 / 0.5 um, 4 fingers  Holds the master's drain near the top output's
                                                 voltage.
MPO1                PMOS 288 / 0.2 um,           Top source, 1.69 mA at tt and 1.58 mA at
                    48 fingers                   ss_bcs_cold, where the ladder takes 1.02 mA.
MPO2                PMOS 192 / 0.2 um,           Bottom source, 1.26 mA at tt. Smaller than the
                    32 fingers                   top one because the ladder current also pulls
                                                 ``bot`` up.
MNO1, MNO2          NMOS 144 / 0.13 um,          Drivers, 0.56 to 0.93 mA (top) and 1.79 to
                    18 fingers                   2.34 mA (bottom) over the corners. Sized so that
                                                 ``x1`` stays above the NMOS cascodes' headroom
                                                 at ff_hot_low and ``x2`` below the PMOS
                                                 cascodes' at ss_hot_low.
CC1, CC2            cap_cmim 36 x 36 um          2 pF Miller capacitors.
CD                  cap_cmim 44 x 44 um          2.9 pF across the ladder ends. It holds the span
                                                 through the first clock edges.
MSP, MDET           PMOS 4 / 4 um, NMOS 2 / 4 um Start-up detector on tap 8, trips near 0.4 V.
MSU1, MSU2          NMOS 2 / 0.13 um             Pull ``x1`` and ``x2`` low during start-up.
MIP, MIN            1 / 0.13 um inverter         ``run`` from ``det``.
CW1 to CW7          cparasitic 10 to 20 fF       Estimated wire loads on ``x1``, ``x2``, ``top``,
                                                 ``bot``, ``pcm``, ``topfb`` and ``botfb``.
=================== ============================ ===================================================

Power
-----

The buffer with the ladder draws 4.12 mW at tt with the clock running, against its 4.3 mW
budget. The two output sources take 2.95 mA of it (1.69 mA top, 1.26 mA bottom), the ladder's own
0.25 mW included, and the first stage, CMFB and bias about 0.6 mW.

The output stage was first biased at 1.6 mA a side, which drew 4.76 mW. With the comparators'
kicks being balanced, the sum of the two sources is cut from 3.3 mA to 2.95 mA, and it is split
by load. The top source carries the ladder current, so only the rest of it is left to its driver
and to the kicks. The bottom driver carries its source current plus the ladder current, and the
bottom end is pulled up by both when the driver lets go. With equal sources the top driver runs
at a quarter of the bottom driver's current and has the weaker grip on its end. A common-mode kick
then turns into a differential one. With the split, the top source keeps 0.56 mA beyond the
largest ladder current at ss_bcs_cold, and the drivers run at 0.87 mA and 2.07 mA at tt, so one
size serves both.

Attempts on the way, each from the stability bench or a shortened ``refbuf_span`` (clock started
at 1 ns, 8 ns long) run by hand on edited netlists:

- Output sources at 1.3 mA a side by the master alone gave 3.90 mW at tt, but the drivers'
  gates fell with their current and the first stage dropped to 46.1 dB with ff transistors,
  best-case passives and 95 C at 1.2 V (49.4 dB with the first design).
- Drivers narrowed to 128 um at 1.3 mA brought that back to 48.2 dB, but the common-mode margin
  fell to 53.1 degrees, because the weaker drivers lower the output pole.
- Equal sources at 1.4 mA a side with 136 um drivers and 1.35 kohm of CMFB degeneration held
  both phase margins and the first-stage gain at tt, ss_cold and ff_hot (4.16 mW), but the
  first stage reached only 46.5 dB at ff_hot_low. Drivers of 96 um (top) and 176 um (bottom)
  lifted it to 48.2 dB.
- That circuit missed the start-up row at ss_bcs_cold (2011 ns with the 100 ns ramp, 3001 ns with
  the 10 us ramp). The first clock edge kicks both ladder ends up (top by 70 mV, bottom by
  45 mV), and the span averaged over the first period reached 325.7 mV, over the 324.8 mV window.
  The first design reached 323.9 mV there. A 3.75 pF capacitor across the ends gave 325.2 mV and
  equal 136 um drivers 324.7 mV. The split sources give 323.3 mV.

Testbenches
-----------

Three benches check the buffer. Each loads it with refnet and the fifteen comparators, whose
clock comes through the clkbuf, with the inputs at 0.70 V behind 50 ohm and 100 fF, and each
comparator output driving a sg13g2_inv_1.

- ``stability`` holds the clock low and breaks the loop at the feedback pins with Middlebrook's
  double injection, so the operating point is that of the closed loop. ``sirocco.stability``
  combines the voltage and current ratios and prints the differential and common-mode phase
  margins, their crossover frequencies, the DC loop gains and the first-stage gain
  ``(x2 - x1) / (sa - sb)``.
- ``refbuf_span`` runs the clock at 1 GHz for 26 ns and prints the ladder span, common mode and
  the buffer's power, averaged over the last 10 ns.
- ``startup`` ramps the supply, bias and references from zero in 100 ns and in 10 us with the
  clock held, then runs 50 clock periods. ``sirocco.startup`` prints the time from 90% of the
  supply until the period-averaged span and common mode stay inside their rows' windows.

The main corners run through the quantizer configuration and the crossings through the block
configuration.

.. code-block:: sh

   make netlists
   signoff sim signoff/quantizer.toml stability --corner tt          # also ss_cold, ff_hot
   signoff sim blocks/refbuf.toml refbuf_span --corner tt             # every corner
   signoff sim signoff/quantizer.toml startup --corner tt             # also ss_cold, ff_hot
   signoff sim blocks/refbuf.toml stability --corner ss_bcs_cold      # each crossing
   signoff sim blocks/refbuf.toml startup --corner ss_bcs_cold        # each crossing

The crossings are defined in blocks/refbuf.toml.

============= ======= ====== ===== ====== ===== ===================================
Corner        Process Supply Temp  rsil   MIM   Case
============= ======= ====== ===== ====== ===== ===================================
ss_hot_low    ss      1.08 V 95 C  wcs    wcs   slow and hot
ff_hot_low    ff      1.08 V 95 C  bcs    bcs   fast and hot at low supply
ff_cold_high  ff      1.32 V 0 C   bcs    bcs   fast and cold at high supply
ss_bcs_cold   ss      1.08 V 0 C   bcs    bcs   largest ladder current, weakest output stage
ff_wcs_hot    ff      1.32 V 95 C  wcs    wcs   passives against transistors
============= ======= ====== ===== ====== ===== ===================================

Results
-------

Every figure below is from the schematic of this buffer, with refnet, the comparator and the
clkbuf schematics as they stand beside it. That comparator still has its dummies, whose clock
coupling makes the first clock edges the hardest case for the span. Each figure comes from one
``signoff sim`` run of the commands above, at the corner named in its column.

Main corners:

============================= =============== ====== ======= ====== ====================
Figure                        Bench           tt     ss_cold ff_hot Limit               
============================= =============== ====== ======= ====== ====================
pm_diff (deg)                 ``stability``   72.6   72.6    73.8   at least 55
pm_cm (deg)                   ``stability``   59.5   63.3    56.9   at least 50
Differential crossover (MHz)  ``stability``   32.9   30.9    32.7
Common-mode crossover (MHz)   ``stability``   30.3   27.1    31.5
DC loop gain (dB)             ``stability``   56.0   51.6    54.6
Common-mode DC loop gain (dB) ``stability``   68.6   63.7    65.7
First-stage gain (dB)         ``stability``   53.7   49.8    51.9   at least 46 (design)
Span, clock held (mV)         ``stability``   320.18 320.06  320.06 315.2 to 324.8
Common mode, clock held (mV)  ``stability``   699.68 700.86  698.30 690 to 710
Span, clocked (mV)            ``refbuf_span`` 320.20 320.07  320.07 315.2 to 324.8
Common mode, clocked (mV)     ``refbuf_span`` 699.71 700.88  698.38 690 to 710
Power, clocked (mW)           ``refbuf_span`` 4.12   3.47    4.81   budget 4.3 at tt
Start-up, 100 ns ramp (ns)    ``startup``     18     24      14     at most 2000
Start-up, 10 us ramp (ns)     ``startup``     867    854     886    at most 2000
============================= =============== ====== ======= ====== ====================

Crossings:

============================= =============== ========== ========== ============ =========== ========== ====================
Figure                        Bench           ss_hot_low ff_hot_low ff_cold_high ss_bcs_cold ff_wcs_hot Limit               
============================= =============== ========== ========== ============ =========== ========== ====================
pm_diff (deg)                 ``stability``   75.3       75.0       71.3         74.1        73.3       at least 55
pm_cm (deg)                   ``stability``   65.0       57.3       54.5         56.7        63.5       at least 50
Differential crossover (MHz)  ``stability``   25.4       29.6       38.5         33.4        28.4
Common-mode crossover (MHz)   ``stability``   22.9       29.4       36.8         33.2        24.9
DC loop gain (dB)             ``stability``   50.3       49.2       57.5         49.5        56.1
Common-mode DC loop gain (dB) ``stability``   60.5       59.1       71.6         62.3        65.4
First-stage gain (dB)         ``stability``   47.4       48.2       56.5         50.2        51.6       at least 46 (design)
Span, clock held (mV)         ``stability``   320.02     319.78     320.12       319.71      320.34     315.2 to 324.8
Common mode, clock held (mV)  ``stability``   700.72     699.16     699.05       700.94      698.32     690 to 710
Span, clocked (mV)            ``refbuf_span`` 320.01     319.79     320.13       319.74      320.35     315.2 to 324.8
Common mode, clocked (mV)     ``refbuf_span`` 700.72     699.28     699.04       700.98      698.39     690 to 710
Power, clocked (mW)           ``refbuf_span`` 3.47       3.62       4.78         3.56        4.69       budget 4.3 at tt
Start-up, 100 ns ramp (ns)    ``startup``     26         24         14           25          16 (a)     at most 2000
Start-up, 10 us ramp (ns)     ``startup``     856        874        875          864         887 (a)    at most 2000
============================= =============== ========== ========== ============ =========== ========== ====================

(a) The start-up bench's measurement stopped at ff_wcs_hot with "time is not rising". Near the
first clock edge of the 10 us ramp two samples were written with the same time stamp, because
``wrdata`` prints seven digits (10 fs at 12 us). Both figures were recomputed from the same
waveforms with ``sirocco.startup.settle_time`` after dropping the repeated sample. The bench
now writes twelve digits, and ff_wcs_hot has not been run again since.

The start-up figure with the 10 us ramp is set by the bench, not by the buffer. The references
ramp with the supply until 10 us, and the ladder follows them within a fraction of a millivolt,
so the span enters its window when the references reach 98.5% of their value, 850 ns after the
supply passes 90%. With the 100 ns ramp the buffer settles in tens of nanoseconds.

The first clock edge after start-up is the hardest moment for the span. It kicks both ladder
ends up, and the span averaged over the period that holds the edge rises by a few millivolts
before it returns. The largest period-averaged span after the clock starts, read from the
start-up waveforms (100 ns ramp) with ``sirocco.startup.period_average``:

============ ============= ============= =========== ===========
Corner       Span max (mV) Span min (mV) CM max (mV) CM min (mV)
============ ============= ============= =========== ===========
tt           322.0         318.5         705.3       697.7
ss_cold      322.5         318.7         707.2       699.5
ff_hot       321.1         318.0         703.6       695.9
ss_hot_low   321.8         318.5         707.5       699.5
ff_hot_low   321.4         317.3         705.9       696.6
ff_cold_high 321.7         317.9         704.0       696.3
ss_bcs_cold  323.2         317.8         708.4       698.9
ff_wcs_hot   321.0         318.7         702.9       696.5
============ ============= ============= =========== ===========

What was not run
----------------

- The ref_span and ref_cm rows of the specification are judged on the whole-converter kickback
  bench, which was not run with this buffer beside the first comparator. With the redesigned
  comparator and the extracted refnet, the signoff run of the README's results table gives
  ref_span 320.0 to 320.2 mV and ref_cm 698.2 to 700.8 mV at the three corners.
- No mismatch run was made on the buffer, so the 2 mV common-mode figure holds without mismatch
  only.
- The kickback bench at ss_bcs_cold, which the design review asks for beside ref_span, was not
  run.
- The output current was cut on the expectation that the comparators' kicks are balanced at each
  edge. The comparator beside this buffer still has its dummies, so the clocked figures here were
  taken with the larger kicks. ``refbuf_span`` and ``startup`` must be run again once the
  balanced comparator is in place.
- The crossings were run once each by hand, outside CI, as listed above.
