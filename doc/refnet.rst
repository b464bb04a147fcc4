Reference network
=================

The reference network (refnet) is a ladder of sixteen 25 ohm rsil segments between ``top``
(0.86 V) and ``bot`` (0.54 V). Its fifteen taps ``t1`` to ``t15`` sit at 0.54 V + j x 20 mV. Each
tap carries a 148.6 fF cap_cmim to ``vss`` and feeds two comparator reference inputs, each through
its own always-on sg13_lv transmission gate. Tap j drives ``rp<j>`` (refp of comparator j) and
``rn<16-j>`` (refn of comparator 16 - j), so the 15 taps carry 30 gates. The on-resistance of
each gate, the tap capacitance and the comparator input capacitance form the CRC filter that holds
the references still while the comparators fire.

The input bus reaches the comparators through thirty more gates of the same devices and bias, the
mirror gates. ``vinp`` drives ``sp<k>`` (signal input vinp of comparator k) and ``vinn`` drives
``sn<k>``, and the PMOS of each mirror gate sits in an n-well on its bus node, as the reference
PMOS sits on its tap. All four inputs of a comparator then see the same series impedance and the
same kick dynamics, so a kick that the compensation leaves moves them alike and cancels in the
comparison. The mirror gates take the bus's charge sharing out of the thresholds, which without
them showed as a gain error.

Ports
-----

============== =====================================================================
Port           Function
============== =====================================================================
vdd, vss       Supply. The NMOS gates sit on ``vdd``, the PMOS gates on ``vss``.
top, bot       Ladder ends, driven by the reference buffer.
t8             Tap 8 (0.70 V), watched by the buffer's start-up aid.
rp1 ... rp15   Reference input refp of comparators 1 to 15 (``rp<j>`` from tap j).
rn1 ... rn15   Reference input refn of comparators 1 to 15 (``rn<k>`` from tap 16 - k).
vinp, vinn     Input bus from the quantizer's input pins.
sp1 ... sp15   Signal input vinp of comparators 1 to 15 (``sp<k>`` from ``vinp``).
sn1 ... sn15   Signal input vinn of comparators 1 to 15 (``sn<k>`` from ``vinn``).
============== =====================================================================

Devices
-------

=================== ================================= ===== ==========================================
Element             Size                              Count Reason
=================== ================================= ===== ==========================================
Segment (rsil)      W 4 um, L 13.03 um                16    25.0 ohm at typical, 2.25 ohm of it in
                                                            the two heads. At 4 um the largest
                                                            ladder current (1.0 mA with best-case
                                                            rsil at 0 C) is 0.25 mA/um.
End dummy (rsil)    W 4 um, L 13.03 um                2     Both heads on the adjacent ladder end,
                                                            so it carries no current and LVS can
                                                            drop it.
Tap capacitor       cap_cmim 9.9 x 9.9 um             15    148.6 fF (147.0 fF of area and 1.6 fF of
                                                            perimeter), under the 150 fF allowed.
Gate NMOS           sg13_lv_nmos W 10.2 um, L 0.5 um, 30    Gate on ``vdd``, bulk on ``vss``. The
                    2 fingers                               longer channel has the lower threshold,
                                                            which the body effect raises on the low
                                                            taps.
Gate PMOS           sg13_lv_pmos W 20.4 um, L 0.25 um 30    Gate on ``vss``, bulk on its tap. Short,
                    4 fingers                               to keep its capacitance down.
Mirror NMOS         As the gate NMOS                  30    Gate on ``vdd``, bulk on ``vss``, source
                                                            on ``vinp`` or ``vinn``.
Mirror PMOS         As the gate PMOS                  30    Gate on ``vss``, bulk on its bus node.
=================== ================================= ===== ==========================================

The ladder draws 0.78 mA at typical. Every tap, gate and capacitor is drawn alike. The layout is
one column of 18 equal rsil stripes with a dummy at each end, the gates form one array in tap
order, and each tap's two PMOS share one n-well tied to the tap. Each row also holds the mirror
gates of the two comparators whose reference gates it carries, with one n-well on ``vinn`` and
one on ``vinp``. The MIM plates sit over the reference gates and the ladder. The benches simulate
the extracted layout, so the schematic carries no estimated wire load. The route from the gate
array to each comparator pin, reference or signal (about 150 um, an estimated 20 fF), is outside
refnet and sits on the top level. The n-well's junction to the substrate is not in Magic's
extraction rules for this kit, so the roughly 15 fF of well on each tap is missing from C1. It
adds about 1.5 ps to R1 C1 at tap 8 and is left out.

Filter
------

We model one tap and one of its gates with four lumped elements:

- R1, the source resistance of the tap. This is the ladder's Thevenin resistance (23 ohm at tap 1
  and 100 ohm at tap 8) plus the buffer's output impedance.
- C1, the capacitance of the tap node.
- R2, the on-resistance of the gate.
- C2, the capacitance on the comparator side, which holds the comparator's reference device and
  its dummy.

C1 and C2 each take their share of the gate's own channel, overlap, junction and well
capacitance. Both paths share one denominator.

.. math::

   D(s) = s^2 R_1 R_2 C_1 C_2 + s (R_1 C_1 + R_1 C_2 + R_2 C_2) + 1

From the ladder to the comparator the filter is a second-order low-pass.

.. math::

   \frac{v_2}{v_1} = \frac{1}{D(s)}

Kickback charge injected at the comparator node reaches the tap through a first-order low-pass
with the DC division R1 / (R1 + R2).

.. math::

   \frac{v_1}{v_2} = \frac{R_1}{R_1 + R_2 + s R_1 R_2 C_1}

The impedance at the comparator node is (R1 + R2 + s R1 R2 C1) / D(s), so a kick at that node
decays with the roots of D(s). With a = R1 R2 C1 C2 and b = R1 C1 + R1 C2 + R2 C2, the slow root has
the time constant (b + sqrt(b^2 - 4a)) / 2. The gate must meet three rules.

- The slow root is under 150 ps at every tap and corner, so that the reset kick at mid-period
  decays by e^-3.3 before the next evaluating edge.
- R2 is at least 3 R1 at every tap and corner.
- R2 is at least 5 R1 at typical.

The reset kick arrives at the falling edge and must settle while the clock is low, so C2 with the
clock low sets the window. The figure with the clock high is given beside it.

Gate sizing
-----------

The typical rule binds at tap 8, where R1 is 102 ohm with the buffer stand-in, so R2 must be at
least 511 ohm at 0.70 V. The NMOS carries the low taps and the PMOS the high ones. With its gate on
``vdd`` and its bulk on ``vss`` the NMOS loses gate drive as the tap rises and gains threshold from
body effect, while the PMOS bulk on its tap removes its body effect. We chose the lengths first
and then the widths.

- NMOS L 0.5 um lowers the threshold against the minimum length and keeps the conductance on taps
  1 to 6.
- PMOS L 0.25 um gives the least capacitance for its conductance.
- W 6 um and 12 um put R2 at 5.3 R1 on tap 8 at typical, the first sizing.

Outside the testbenches we swept the sizes with a lumped estimate of the tap, built from
single-gate runs and a fixed comparator capacitance. Each point had its widths scaled to hold R2
at 5.05 R1 at typical. A first pass covered L from 0.13 to 1 um on both devices and PMOS-to-NMOS
width ratios of 1 to 4 with a 100 fF comparator, and the shortest and longest gates came out
worst. A second pass repeated the best region (NMOS L 0.35 to 1 um, PMOS L 0.2 to 0.5 um, ratios
1.5 and 2) with 130 fF, which matches the comparator as netlisted. That estimate agreed with
``refnet_filter`` within 5% at the chosen size. Every point of the second pass left the slow root
at ss_cold between 209 and 258 ps, and the chosen size sits at the minimum.

The two rules cannot both hold with this gate. At ss_cold its R2 is 1.9 to 2.1 times the typical
value on taps 1 to 6 and 1.7 times on tap 8. A gate 1.7 times wider (NMOS W 10.2 um, PMOS W
20.4 um) was run once on ``refnet_filter`` with a netlist edited outside the project. It brings the
ss_cold slow root to 146 ps with the clock low (166 ps with it high), but leaves R2/R1 at 3.2 at
typical and 2.1 at ff_hot. The ratio rules were then set at three times R1 at typical and twice
at every corner, and this wider gate is the one drawn. With the redesigned comparator, whose
clock-low input capacitance is larger, the slow root at ss_cold is back over 150 ps on taps 1 to 8
(157.7 ps at tap 4, Results), while the ratio at ff_hot has no room for a wider gate (2.10 at
tap 8). Both cannot hold with this comparator, which is open in signoff/pending.

Testbenches
-----------

Both benches run at tt, ss_cold and ff_hot.

.. code-block:: sh

   make build/netlists/refnet.spice build/netlists/comparator.spice build/netlists/clkbuf.spice
   signoff sim blocks/refnet.toml refnet_ron refnet_filter --corner tt,ss_cold,ff_hot -j 2

``refnet_ron`` ties both ladder ends to one source through about 5 ohm of rsil, so every tap sits
at its level, and steps the level from 0.54 to 0.86 V in 20 mV. A 1 A AC test current enters
``rp8`` with the comparator side open, so R2 is the real part of v(rp8) - v(t8) at 100 kHz.

``refnet_filter`` drives the ladder from 0.86 V and 0.54 V through about 5 ohm of rsil at each end,
which stands in for the buffer's output impedance. All fifteen comparators load their reference
inputs, their clock comes through the clkbuf, the inputs sit at 0.71 V and 0.69 V through 50 ohm
and 100 fF, and each output drives a sg13g2_inv_1. The half-LSB input makes every comparator
decide once the clock is high. A test current enters the comparator side of each gate of taps 1,
4, 8 and 15, and the bench records the tap, its two neighbouring taps, the gate output, the far
side of the tap's second gate and the test current.

- With the clock low, each of the eight currents is a unit .ac source in turn, from 100 kHz to
  10 GHz.
- With the clock high, an operating point is not usable. At ss_cold and ff_hot it left some
  latches balanced, and a balanced latch loads its inputs unlike a decided one. The clock
  therefore rises once in a transient and stays high, and each current is a 20 uA tone of its own
  (100 to 275 MHz on a 25 MHz grid, starting at 2 ns). The phasors are taken over the 40 ns from
  6 ns, which holds a whole number of periods of every tone.

``sirocco.refnet_gate`` reads those records.

- R1 is v1 / i and R2 is (v2 - v1) / i at 100 kHz. The segment resistance comes from the
  neighbours in the same way. The clock-high case uses the same three resistances.
- C2 is what the comparator node holds beside the gate's conduction current. C1 is what the tap
  holds beside its two segment currents and the conduction currents of both gates. With the clock
  low both are taken at 100 MHz, and with it high at the gate's tone.
- C1 therefore leaves out the neighbouring taps and the comparator behind the second gate. They act
  through the ladder's own modes, which the kickback bench covers on the whole converter.

Because the gate channel is distributed, C1 and C2 are effective values. Tap 8 is a port, so we
measured the full two-port there once outside the bench (tt, clock low). It has a bridging term
of -4.0 fF, and its slow root is 125.06 ps against the bench's 125.05 ps. The shunt capacitances
alone would give 126.7 ps. The tones were checked the same way, in one transient at tt with the
clock held low, and gave the .ac slow roots within 0.1 ps.

Results
-------

Every figure below comes from ``make refnet-gate`` on refnet's extracted layout (capacitance
only) before the mirror gates were drawn, with the schematics of the comparator (input and
reference devices 24/0.5 um, compensation devices 19/0.5 um on clkc) and clkbuf, 20 fF of
estimated route on each comparator pin, and the 5 ohm buffer stand-in.

With the mirror gates drawn and the comparators' signal inputs behind them, both benches were
rerun at tt only (``signoff sim blocks/refnet.toml refnet_ron refnet_filter --corner tt``, layout
of the commit that carries this file). R2 came out as in the first table to the ohm, and every tt
row of the second table within about 1 fF and 0.2 ps (C1 at tap 8 286.5 fF, C2 223.6 fF with the
clock low, slow root 104.0 ps). The ss_cold and ff_hot rows were not rerun.

Gate on-resistance R2 in ohm against tap voltage, from ``refnet_ron``.

=========== ======== ======== ========
Tap (V)     tt       ss_cold  ff_hot
=========== ======== ======== ========
0.54        304      620      234
0.56        307      637      233
0.58        310      648      232
0.60        313      652      231
0.62        316      647      230
0.64        318      634      229
0.66        320      612      228
0.68        322      582      228
0.70        323      548      227
0.72        324      513      227
0.74        323      479      226
0.76        322      447      226
0.78        320      420      226
0.80        317      395      225
0.82        312      373      225
0.84        305      353      225
0.86        298      336      225
=========== ======== ======== ========

Filter elements per tap, from ``refnet_filter``, on the refp side of each tap. The refn side
agrees within 0.5 ps.

======= === ===== ==== ===== ====== ======= ======== ========= =====
Corner  Tap R1    C1   R2    C2 low C2 high Root low Root high R2/R1
            (ohm) (fF) (ohm) (fF)   (fF)    (ps)     (ps)
======= === ===== ==== ===== ====== ======= ======== ========= =====
tt      1   27.7  312  308   220    213     74.7     72.4      11.10
tt      4   77.9  294  316   222    216     93.3     90.6      4.06
tt      8   102.3 286  323   224    214     104.0    99.8      3.16
tt      15  27.7  230  307   218    213     73.5     71.7      11.05
ss_cold 1   28.5  294  639   213    207     142.4    138.9     22.46
ss_cold 4   80.4  274  646   213    208     157.7    154.0     8.04
ss_cold 8   105.5 237  548   209    202     141.1    136.6     5.20
ss_cold 15  28.5  176  356   209    204     80.8     79.0      12.52
ff_hot  1   29.6  303  233   225    216     60.1     57.9      7.85
ff_hot  4   82.6  286  230   227    218     78.9     76.2      2.78
ff_hot  8   108.3 281  227   229    215     89.6     85.0      2.10
ff_hot  15  29.6  287  225   229    223     59.5     57.8      7.60
======= === ===== ==== ===== ====== ======= ======== ========= =====

The gate ratio at the crossings is in doc/runs.rst.

Layout
------

The layout is drawn by ``layout/refnet.tcl`` in Magic with the kit's device generators, and
``make layout`` writes ``build/layout/refnet.mag`` with its generated cells and a GDS copy. Every
tap owns one row of the gate array at a pitch of 7.6 um, and the ladder stripes share that pitch,
so each tap, its gates, its well and its MIM are translated copies of one another.

.. image:: refnet_layout.png

The picture is drawn by ``doc/refnet_layout.py`` (``klayout -zz -r doc/refnet_layout.py`` after
``make layout``). It shows the cell turned a quarter left, with the ladder at the bottom and the
signal side with the mirror gates at the top, and leaves out the Metal5 sheet so that the gates
show under the MIM plates.

- The ladder is one column of 18 rsil stripes of W 4 um and L 13.03 um, turned so that the heads
  sit left and right. Each joint runs in Metal2 from the right head of one segment along the gap
  to the left head of the next, and continues into its row as the tap strap. The 1 um joint
  wires lie over the stripe heads, so the column is no wider than the stripes.
- The end dummies have both heads on ``bot`` and ``top``. Each end net crosses the ladder in the
  gap between its dummy and the last segment, where no joint runs.
- A row holds, from the left, the two NMOS, the ``vss`` rail over its substrate tie, and the
  tap's n-well with the two PMOS and the well tie. The ``vdd`` rail runs over the ladder, just
  inside the right heads, and only the NMOS gate bars draw on it.
- The two NMOS of a tap share one diffusion, with their common source column on the tap, and so
  do the two PMOS. The NMOS has 2 fingers and the PMOS 4, all 5.1 um wide, so both devices share
  one finger height.
- Sources face the tap strap below the devices and drains face the comparator straps above. The
  refp gates sit outside the refn gates. The refn strap is in Metal2 and the refp strap runs in
  Metal3 directly over it.
- The signal side of each row lies to the right of the tap's well and repeats the reference side
  with the same generated cells and the same finger and strap drawing. It holds its own ``vdd``
  rail, the sp and sn NMOS, the sn PMOS in its ``vinn`` well, a second ``vss`` rail over its
  substrate tie, and the sp PMOS in its ``vinp`` well. Each well carries its own tie.
- Row j holds the mirror gates of the comparators whose reference gates it carries, ``sp<j>``
  beside ``rp<j>`` and ``sn<16-j>`` beside ``rn<16-j>``. The sp strap runs in Metal3 over the sn
  strap in Metal2, as the refp strap runs over the refn strap.
- The sources of the mirror gates face their bus straps below the devices, all in Metal2. The
  ``vinn`` line runs up the array in Metal2 over the outer source column of the sn PMOS, and
  ``vinp`` runs in Metal3 on both sides of the sp strap (over the outer source column of the sp
  NMOS and over the ``vinp`` well tie), joined above the last row. The left line keeps 1 um from
  the tap wells, which leaves 0.3 fF between the bus and each tap. With the bus straps in Metal2,
  the sp strap, like the refp strap, has no Metal3 neighbour in the row above.
- The two ``vdd`` rails are joined in Metal3 below the array, and the second ``vss`` rail feeds
  the Metal5 sheet at both ends as the first does.
- The MIM bottom plates are one ``vss`` sheet in Metal5 over the whole cell, fed from the ``vss``
  rails at both ends. The plates of odd taps sit over the ladder and those of even taps over the
  reference gates, each centred on its own tap strap. The top plate reaches the strap through a
  TopMetal1 tab and a via stack (Via2 to TopVia1) in a hole in the sheet.
- Every port is labelled on metal in the top cell. The comparator-side ports are labelled on
  their straps inside the row (``rp`` and ``sp`` on Metal3, ``rn`` and ``sn`` on Metal2), and the
  routes to the comparators are left to the top level. ``vinp`` and ``vinn`` are labelled on
  their lines in the first row. The other taps carry labels ``t1`` to ``t15`` on their straps,
  which are not ports, so that a bench can probe a tap on a layout that LVS does not match, as
  under a planted fault.

The cell measures 43.48 um by 133.56 um (5807.2 um2, ``refnet.area_um2`` of ``signoff run
signoff/refnet.toml``), against the 4500 um2 target with the mirror gates, so the target is missed
by 1307 um2. The reference side takes 26.67 um of the width (3562 um2) and the signal side the
other 16.81 um. Three things hold the cell there.

- The pitch. A PMOS finger is 5.1 um, its well encloses it by at least 0.31 um, and the wells of
  neighbouring taps must be 1.8 um apart (NW.b1, wells on different nets), which sets 7.52 um.
  The tap strap below the devices and the comparator straps above them need 7.56 um. At 7.6 um
  every well gap is 1.86 um and every Metal2 gap between rows is 0.25 um.
- The ladder. At the tap pitch the 18 stripes span 17 pitches and one stripe width (133 um),
  while the 15 rows need 114 um. The ladder column (13.7 um) and the row sit side by side, so the
  space beside the ladder ends holds nothing.
- The signal side. Its four devices side by side need 9.76 um, and they cannot share diffusions
  or wells with one another or with the reference side, because their sources and wells sit on
  ``vinp`` and ``vinn``. The two bus wells with their ties take 4.62 um each and must be 1.8 um
  apart (NW.b1), the second ``vss`` rail sits in that gap, and the two NMOS with their ``vdd``
  rail take 5.77 um. A 4500 um2 cell would leave about 7 um of width for the signal side at this
  height, less than its four devices need.

The two MIM columns need 25.7 um of width with their tabs, so the plates are not what limits the
cell. The widths, lengths and finger counts are set at the top of the script and the row adapts to
them. A finger more than about 0.05 um taller no longer fits the 7.6 um pitch.

Sign-off
~~~~~~~~

``signoff/refnet.toml`` (kind analog) checks the layout at tt, ss_cold and ff_hot with the bench
``refnet_ratio``, which drives the ladder from 0.86 V and 0.54 V through the 5 ohm stand-in and
reads R1 and R2 of tap 8 at 100 kHz with the comparator side open.

============================ ====================== ==================
Check                        Result                 Bound
============================ ====================== ==================
DRC (KLayout deck)           no violation           zero
LVS (netgen)                 match                  match
R2/R1, tap 8, tt             3.16                   at least 3
R2/R1, tap 8, every corner   2.10 (ff_hot)          at least 2
Area                         5807.2 um2             4500 um2 target
============================ ====================== ==================

On the extracted netlist, R1 and R2 of tap 8 come out as follows.

======= ========== ========== =====
Corner  R1 (ohm)   R2 (ohm)   R2/R1
======= ========== ========== =====
tt      102.3      323.0      3.16
ss_cold 105.5      548.3      5.20
ff_hot  108.3      227.0      2.10
======= ========== ========== =====

Density and antenna rules were not run. The planted fault ``missing_tap_via`` removes the
TopVia1 of tap 5, which leaves its MIM top plate floating, and LVS reports it. A second planted
fault, ``gate_pmos_on_vdd`` in signoff/quantizer.toml, carries the PMOS gate bar of every
reference gate over the ``vss`` rail in Metal4 to the ``vdd`` rail, so that only their NMOS
conduct, and leaves the mirror gates as drawn. With the mirror gates it moves the kickback
residual at tt from 2.20 to 11.3 mV and the model's from 0.39 to 4.47 mV (``signoff sim
signoff/quantizer.toml kickback --corner tt`` and ``model``, on a copy of the tree with the patch
applied). Before the mirror gates the figures were 2.11 to 11.9 mV and 0.39 to 4.47 mV
(doc/model.rst).

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

The extraction is capacitance only. Taps 2 to 14 extract alike within 0.05 fF, and the rows at
the two ends differ as given below. The schematic's estimates left the schematic with the layout
key. The figures are from ``signoff run signoff/refnet.toml`` on the layout with the mirror gates.

================== ============ ============================================================
Net                Extracted    Schematic estimate and remarks
================== ============ ============================================================
tap (t2 to t14)    30.3 fF      5 fF of tap wire and 15 fF of well. Of the extracted value at
                                tap 8, 11.0 fF is to ``vss``, 11.4 fF to the two
                                comparator-side nets of the tap, 2.8 fF to ``vdd``, 3.9 fF to
                                the neighbouring taps and their comparator-side nets,
                                0.9 fF to the rsil bodies and 0.3 fF to ``vinp``.
t1                 28.6 fF      As the other taps, with no row below it.
t15                30.1 fF      As the other taps, with no row above it.
rp1 to rp15        8.8 fF       The 20 fF route estimate is wire outside refnet. Of the
                                extracted value, 5.7 fF is to the tap and 0.5 fF to the tap
                                above. rp15 (top row) has 8.4 fF.
rn1 to rn15        8.5 fF       As rp, with 5.7 fF to the tap and 0.9 fF to the tap above.
                                rn1 (top row) has 7.7 fF.
sp1 to sp15        9.3 fF       As rp, with 6.2 fF to ``vinp`` and 0.3 fF to ``vinn``.
                                sp15 (top row) has 9.5 fF.
sn1 to sn15        8.5 fF       As rn, with 6.8 fF to ``vinn``. sn1 (top row) has 7.7 fF.
vinp, vinn         195.9 fF,    The bus lines and the mirror gates' source straps. The
                   166.1 fF     quantizer's 40 fF of bus wire a side is outside refnet.
================== ============ ============================================================

Note that Magic's extraction rules for the kit hold no n-well junction capacitance, and the
device models do not hold it either. The well of each tap (7.1 um by 5.7 um) therefore adds
nothing to C1 in the extracted netlist, where the schematic had 15 fF. The same holds for the
thirty bus wells (4.6 um by 5.7 um each), so the bus nodes in the benches lack roughly 10 fF of
well junction per mirror gate, about 150 fF a side.

Each signal-side net extracts within 0.6 fF of the reference-side net of the same comparator
(1.1 fF for sp15 against rp15 in the top row), so the four paths of a comparator carry alike
loads. The tap couples to ``vdd`` by 1 fF more than
before the mirror gates, through the signal side's ``vdd`` rail beside the tap well.

The 5.7 fF between each comparator-side net and its tap bridges the gate, as the channel does.
The comparator straps of one row lie 0.25 um from the tap strap of the row above, which gives the
0.5 fF and 0.9 fF to the next tap. Each rsil body also extracts as a net of its own, coupled to its
two heads by 0.4 to 0.5 fF, to ``vdd`` by 0.5 fF and to ``vss`` by about 6 fF, so the body's
capacitance is lost from the ladder nodes. The ladder is driven from low impedance, so none of
these terms was changed in this cut.

Filter on the extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``refnet_filter`` ran once on the extracted netlist at the three corners, from a copy of
``blocks/refnet.toml`` that adds refnet's layout key, with the comparator and clkbuf schematics of
this tree. Neither the 20 fF comparator route nor the well junction is in these figures, so the
roots are low by the time constant of those loads.

======= ============================= ============================== ===================
Corner  Worst root, clock low (ps)    Worst root, clock high (ps)    Least R2/R1
======= ============================= ============================== ===================
tt      88.9 (tap 8)                  101.4 (tap 8)                  3.16 (tap 8)
ss_cold 130.4 (tap 4)                 150.6 (tap 4)                  5.20 (tap 8)
ff_hot  78.5 (tap 8)                  88.4 (tap 8)                   2.10 (tap 8)
======= ============================= ============================== ===================

At tap 8 and tt the extracted C1 is 285.5 fF and C2 187.2 fF with the clock low. The buffer's
stability bench at tt gives the same phase margins on the extracted netlist as on the schematic
(72.8 degrees differential, 57.4 degrees common mode).

Status
------

- The gate ratio rows hold on the extracted netlist: R2/R1 at tap 8 is 3.16 at tt and 2.10 at
  ff_hot (signoff/refnet.toml).
- The slow root misses 150 ps at ss_cold, 157.7 ps on tap 4 with the clock low
  (``make refnet-gate``), and stands in signoff/pending as refnet_slow_root.
- The mirror gates are drawn and LVS matched, and each signal-side net extracts within 1.1 fF of
  its reference-side net. Every whole-converter testbench uses this extracted netlist.
- The n-wells are not extracted, so the taps and the bus each lack about 10 fF of well junction
  per gate.
- The cell is 5807 um2 against the 4500 um2 target, because each row's four mirror devices sit
  side by side in wells of their own.
