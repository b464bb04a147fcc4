Encoder flow
============

The encoder (``rtl/encoder.sv``) takes the fifteen comparator outputs as a thermometer word,
corrects single bubbles with a three-input majority on each bit and registers the corrected word
on the rising clock edge that starts the next evaluation. Its code is registered on the following
rising edge. We take it from RTL to a routed block with the stock OpenROAD-flow-scripts (ORFS) flow
of the machine, platform ihp-sg13g2, and time the result at the kit's slow and fast corners. The
command bench ``flow`` of ``signoff/quantizer.toml`` runs it and gives the rows logic_slack and
logic_route.

Ports
-----

============ ========= ========================================================================
Port         Direction Function
============ ========= ========================================================================
clk          in        1 GHz clock (clkd of the clock buffer), both registers on its rising edge
rst_n        in        Asynchronous reset, asserted low, clears the code register
therm[14:0]  in        Thermometer from comparators 1 to 15 (``therm[k-1]`` is q_k)
code[3:0]    out       Code of the corrected word, registered
============ ========= ========================================================================

Running it
----------

``flow/run.sh`` (or ``make flow``) runs ORFS from ``$FLOW_HOME`` (default ``/opt/orfs/flow``)
with ``DESIGN_CONFIG=flow/config.mk`` and ``WORK_HOME=build/flow``, so every stage, log and report
is written under ``build/flow`` and nothing under ``$FLOW_HOME``. The work folder is emptied at
the start of each run. The flow is limited to two cores (``NUM_CORES=2``). The script then opens
``6_final.odb`` in three further OpenROAD sessions (two for timing, one for power) and prints:

.. code-block:: text

   slack_ns = ...
   violations = ...
   power_mw = ...
   therm_latest_ns = ...
   therm_lead_ps = ...

``therm_latest_ns`` is the latest arrival at the therm pins that still meets setup at the slow
corner, in ns after the rising edge, and ``therm_lead_ps`` is its lead on the next rising edge.
The script also names the path that sets them on its error output. It exits non-zero when a flow
stage fails or when a report is missing or cannot be read. The reports are parsed by
``sirocco/flow.py``, which is tested in ``tests/test_flow.py``. ``make encoder-power`` runs the
same script and writes the power figure to ``rtl/encoder_power.txt``, with the date and commit of
the run on its first line.

The flow needs OpenROAD and Yosys (with its built-in slang frontend) on the path, KLayout for the
final GDS, and ORFS with the ihp-sg13g2 platform under ``/opt/orfs``. All are part of the design
machine, so ``.ci/run`` only checks that they are there.

Synthesis
---------

Yosys' own ``read_verilog`` stops at the return statement of the RTL's function, so the flow's
slang frontend reads the RTL (``SYNTH_HDL_FRONTEND = slang``). No separate netlist is written
before synthesis. The kit has no D flip-flop without reset, so the word register, which has none
in the RTL, is mapped to ``sg13g2_dfrbpq`` with its reset pin tied high by a tie cell each. The
logic is mapped without the non-inverting AND, OR and AND-OR cells, because their second stage
costs a gate delay that the vote ahead of the word register does not have at the slow corner.

Floorplan
---------

========================= ===============================================================
Item                      Value
========================= ===============================================================
Die                       100 x 100 um
Core                      (18.24, 18.9) to (81.6, 79.38) um, inside the platform's ring
Placement density         0.6
Routing layers            Metal2 to Metal5, layer adjustment 0.3
Tracks                    0.48 um in x and 0.42 um in y on Metal1 to Metal5
Input buffers             one sg13g2_buf_2 on each input pin, none on the outputs
Fill                      sg13g2_fill_1 and sg13g2_fill_2
========================= ===============================================================

The core ring and the power grid are the platform's, and the ring takes 17.5 um on each side.
The routed block fills 47% of the core (1811 um2). We set the tracks on the cells' 0.48 x 0.42
um grid because the platform's tracks miss it and slow the router. Decap cells are left out of the
fill because they can break the kit's M1.b rule.

Each comparator drives q from a NAND latch of 1 um devices. Without input buffers a therm pin
drove up to six gate inputs, 31 fF with its wire, and a hand run of comparator_decision at
ss_cold with 30 fF on q delayed q's settling by 154 ps. Every input pin therefore gets one
buffer, and a therm pin now takes 4.7 to 6.1 fF with the wire inside the block. The two largest
buffers are left out of the flow, because the setup repair once sized the input buffers up to
buf_16.

Clock tree and repair
---------------------

The Liberty fanout limit of 8 holds on the clock net too, so the tree is built with clusters of
at most 8 sinks. It uses the smallest buffer, ``sg13g2_buf_1``, for its root and its leaves and no
dummy loads (``CTS_ARGS``), which gives one root and four leaves of 4 or 5 registers. Its insertion
delay is 0.345 ns at the slow corner and 0.14 to 0.17 ns at the fast one. The flow repairs timing at
both corners (``CORNERS = slow fast``, with ``sg13g2_stdcell_slow_1p08V_125C`` and
``sg13g2_stdcell_fast_1p32V_m40C``), with a setup margin of 50 ps and no hold margin. At the slow
corner the thermometer's window between setup and hold is only 0.13 to 0.23 ns at each word
register, so hold is repaired to zero slack, with buffers, because the kit's delay cells take 0.27
ns and more there.

Constraints
-----------

The constraints are in ``flow/encoder.sdc``.

============================= ==========================================================
Constraint                    Value
============================= ==========================================================
Clock on clk                  1.0 ns, input transition 50 ps, uncertainty 20 ps
therm input delay             0.681 ns (max) and 0.188 ns (min) after the rising edge
therm input transition        100 ps
rst_n input delay             0.2 ns, at most 1.0 ns to any register, no hold check
code output delay             0.2 ns before the next rising edge (max), 0 (min)
code load                     5 fF
Derate                        0.95 early and 1.05 late, on cells and nets
============================= ==========================================================

The word register takes the thermometer on the rising edge that starts the next evaluation, and
both therm delays come from the comparator decision bench (``signoff sim blocks/comparator.toml
comparator_decision``). The maximum is the decision budget. The latch outputs part by 450 ps after
clkd rises, and q then settles within 221 ps at the worst corner, so 450 + 221 ps. The minimum is
the fastest decision, q 198 ps after clkd rises at ff_hot for an input 0.61 V past comparator 1's
threshold (the bus's 0.33 V peak against its -0.28 V). Both figures are taken at clkd of the
comparator, and the spine may skew clkd by 10 ps between the comparators and the encoder's pin, so
the window is widened by 10 ps on each side. The encoder's own clock tree is not part of these
figures, because the timing sessions propagate the routed tree. Its insertion delay (0.345 ns at
the slow corner) delays the capture, which helps setup and costs hold by the same amount. The
input transition covers q's 20 to 80% time (the Liberty's slew points), at most 86 ps.

The code is taken by the receive slice on the next rising edge, like the encoder's own registers,
a full period after launch. Its output delay of 0.2 ns covers that register's setup time at the
slow corner and the skew between the two clock trees. The load is the 1.5 fF D pin of that
flip-flop and about 20 um of wire.

The reset is released by the chip's reset synchroniser at no fixed phase of clk. It is bounded to
one period without a hold check, because a register released one cycle late only delays the first
code.

The figures of comparator_decision behind the delays, from the schematic with q loaded by a kit
flip-flop and 4.7 fF (the flop's D pin and the rest of the encoder's largest therm pin), and the
word read 302 ps before the next rising edge, were:

==================================================== ======= ======= =======
Figure (ps after clkd rises, 4 mV past the trip)     tt      ss_cold ff_hot
==================================================== ======= ======= =======
Outputs parted, rising q (part_rise_ps)              351     482     309
Outputs parted, falling q (part_fall_ps)             344     456     307
Against the reset edge, worst (part_*_from_reset_ps) -158    -33     -194
Margin on 450 ps (part_margin_ps)                    99      -32     141
q settled, rising (settle_rise_ps)                   381     629     257
q settled, falling (settle_fall_ps)                  457     678     494
q settled against the reset edge, worst              -51     163     -9
Parting to q, worst (part_to_q_ps)                   114     221     186
q's 20 to 80% time, worst (q_rise_ps, q_fall_ps)     65      86      42
Fastest q, 0.61 V step (fast_ps)                     257     417     198
==================================================== ======= ======= =======

The trip points, hysteresis and latch gains of the same runs are in doc/comparator.rst. At ss_cold
the outputs part 32 ps later than the 450 ps budget and 33 ps before the reset edge, not the 50 ps
that the budget keeps, and a falling q settles 163 ps after the reset edge. Those figures are
recorded here and belong to the comparator. The delays above follow the budget, not the ss_cold
parting, so at ss_cold q settles 20 ps before it is read (read_margin_ps).

Timing and power
----------------

The flow's own timing at its last stage holds both corners in one session. We time
``6_final.odb`` again with each corner's Liberty loaded alone (``flow/timing.tcl``), with the SDC
above, clocks propagated and the parasitics of ``6_final.spef``. ``slack_ns`` is the worst setup
and hold slack over both corners, recovery and removal included. The SPEF comes from the flow's
single OpenRCX extraction, so both corners use nominal wires, and the 5% derate is the only margin
on the wire delays. The latest thermometer arrival is the therm input delay plus the worst setup
slack of the paths that start at the therm pins, from the slow corner's session.

``violations`` adds the detailed router's remaining DRC violations (``5_route_drc.rpt``, checked
against the router's last count in its log), the nets that break the antenna rule at the router's
last ``check_antennas``, and the signal nets that have no wire in the final database. The kit's
KLayout DRC deck and LVS are not run on the routed block, and the flow's ``make lvs`` fails as
installed.

``power_mw`` is the total of ``report_power`` at typical (``sg13g2_stdcell_typ_1p20V_25C``), with
the clock tree and the registers' clock pins included (``flow/power.tcl``). The thermometer bits
switch as the sine bench's input makes them: a 31/64 GHz sine of 0.30 V amplitude at the
comparators, sampled at 1 GHz. ``sirocco/flow.py`` counts each bit's transitions over the 64
samples of the coherent record. The bits near mid-scale switch 0.97 times a clock period (therm[7]
62 times in 64) and the outermost 0.22 times. Inside the block OpenSTA propagates these
activities, and the reset is held released. OpenSTA propagates them as if the bits were
independent, which neighbouring bits of a thermometer are not, so the activity of the voted word
is probably overstated. We have not measured by how much.

Results
-------

The figures below were printed by ``make encoder-power`` (``flow/run.sh``) on the RTL and flow of
commit a7fed9e, from the routed block, and ``rtl/encoder_power.txt`` holds its power figure.

================ ========= ===================================================
Figure           Value     Note
================ ========= ===================================================
slack_ns         +0.0167   setup, slow corner, therm[13] to word[13]
violations       0         DRC 0, antenna 0, unrouted nets 0
power_mw         2.31      typical, 1 GHz, sine activity
therm_latest_ns  0.698     slow corner
therm_lead_ps    302       slow corner
================ ========= ===================================================

=============================== ========== ==========
Slack (ns)                      Slow       Fast
=============================== ========== ==========
setup, worst                    +0.017     +0.176
hold, worst                     +0.082     +0.147
=============================== ========== ==========

The worst setup path at both corners runs from therm[13] through its input buffer, a hold buffer
and two NAND gates to the D pin of word[13], and the worst hold path from therm[6] to word[7]. At
the slow corner the code outputs keep 0.038 ns and the path from the word register to code[0]
0.022 ns.

The latest thermometer arrival that meets setup at the slow corner is 0.698 ns after the rising
edge of clk, that is 302 ps before the next rising edge. It is set by the path from therm[13] to
the D pin of word[13], a ``sg13g2_dfrbpq_2``, whose setup time there is 0.176 ns with its clock
0.345 ns after the edge. The whole-converter benches are to read q 302 ps before the next rising
edge of clkd, and comparator_decision reads it there.

The script took 2 min 2 s of wall time on two cores, 120 s of it in ORFS.

Cells and power
---------------

=============================== ===== ===============
Cells                           Count Power (mW)
=============================== ===== ===============
Word register, sg13g2_dfrbpq    15    1.14
Code register, sg13g2_dfrbpq    4     0.39
Input buffers, sg13g2_buf_2     16    0.26
Clock tree, sg13g2_buf_1        5     0.19
Logic (vote and encoding)       57    0.29
Hold and repair buffers         7     0.04
Tie cells                       15    0.01
Total                                 2.31
=============================== ===== ===============

Of the 19 registers, 6 were sized up to ``sg13g2_dfrbpq_2``. The 2.31 mW misses the 2.0 mW planned
for the encoder, and the power row adds this figure. The registers take two thirds of it. OpenSTA
charges a ``sg13g2_dfrbpq_1`` 52 uW at 1 GHz with its data held, and 67 uW with its data switching
every other period (a one-cell session at typical), where its Liberty gives 21 to 31 fJ of
clock-pin energy a cycle. We looked for a cheaper word register among the kit's register cells:

==================== ============ ============================== ==========================
Cell                 Reset        Clock or gate pin energy a     OpenSTA at 1 GHz, data
                                  cycle, Liberty, typical (fJ)   held / switching half the
                                                                 periods (uW)
==================== ============ ============================== ==========================
sg13g2_dfrbpq_1      yes          21 to 31                       52 / 67
sg13g2_dfrbp_1       yes          21 to 31                       43 / 74
sg13g2_sdfrbpq_1     yes (scan)   21                             39 / 70
sg13g2_dlhq_1        no (latch)   23                             29 / 38
sg13g2_dllrq_1       yes (latch)  15 to 28                       37 / 49
==================== ============ ============================== ==========================

Every flip-flop of the kit has a reset, so leaving the word register's reset out saves only its
routing. The latches are cheaper, but a latch that closes on the rising edge passes the next word
half a period later, so the code register behind it must take its word on the falling edge. We
tried that and the other cuts below in flow runs on this branch, with the flow settings of their
time (no input buffers, a stronger clock tree) and the therm input delay then in use. None was
kept.

================================================================ ========== ======== ==========
Trial                                                            Input      Slack,   Power (mW)
                                                                 delay (ns) slow (ns)
================================================================ ========== ======== ==========
Word as latches open while clk is low, code on the falling edge  0.55       -0.010   2.08
Word register of the upper half folded into the lower (8 bits)   0.657      -0.232   1.53
Word register of the edge terms ORed in pairs (8 bits)           0.657      -0.253   1.70
Word register of the corrected word's one-hot edge               0.657      -0.061   2.29
================================================================ ========== ======== ==========

The latch missed on the path from its opening edge through the encoding to the code register, at
an input delay 0.13 ns earlier than this commit's. The two 8-bit words put a third gate level ahead of
the word register, which the thermometer's arrival leaves no room for. The one-hot word changes
1.7 bits a period with the sine in place of 9.5, but OpenSTA propagates the port activities as if
the bits were independent and gave it no saving, and its hold missed at the slow corner. The vote
after the word register missed by 0.35 ns at the slow corner (doc/failures.rst).

Word register at the pins
-------------------------

The latest arrival is set by the spread between the longest and the shortest path from a therm
pin to its register, because the register's sampling instant has to sit between the latest
arrival plus setup and the earliest change (188 ps after the next edge) less hold. With the
input buffer, the hold buffer and the vote ahead of the register, the first cut's lead is 302 ps
with 82 ps of hold slack left at slow. We therefore took the thermometer straight into the word register and moved the vote
into the period of the encoding, with the same two registers and latency. The runs below are
``flow/run.sh`` on the same SDC, with the figures it printed. Slack is the worst of setup,
recovery and the outputs, hold the worst hold slack, power the total at typical. From the fourth
row on, each row changes one thing from the row above.

========================================================== ====== ======== ======== ============ ======
Trial                                                      Lead   Setup    Setup    Hold         Power
                                                           (ps)   slow     fast     slow / fast  (mW)
                                                                  (ns)     (ns)     (ns)
========================================================== ====== ======== ======== ============ ======
First cut (vote ahead of the word register), kept          302    +0.017   +0.176   +0.082/0.147 2.31
Word register at the pins, buf_2 input buffers, one tree   245    -0.310   n/a      +0.075/n/a   2.73
As above, no input buffers, word clock from two buf_4 and  83     -0.123   +0.282   +0.061/0.067 2.41
code clock one buf_1 ahead of the tree
Word clock from two buf_8                                  127    -0.059   +0.262   +0.111/0.130 2.50
Code clock two buf_1 ahead of the tree                     127    -0.060   +0.261   +0.116/0.067 2.48
Code clock one buf_1 and two inv_1 ahead of the tree       127    -0.024   +0.262   +0.116/0.084 2.46
========================================================== ====== ======== ======== ============ ======

With one balanced tree the vote and the encoding after the word register missed by 0.31 ns at
slow (word[4] to code[0]: the flop's clock to Q 0.34 ns, a buffer and four gates 0.72 ns). The
later rows skew the two registers with buffers of the netlist, kept by ``set_dont_touch``, and let
the clock tree step build only the code register's tree (``-clk_nets``), because it stops with an
ODB error when it meets a buffer or net that is kept. The word register then samples 0.13 to 0.17
ns after the edge with no buffer on its D pins and no hold buffers, which gives the 83 to 127 ps
leads. The code register's clock is then caught between two limits at slow: the vote and the
encoding need it at least 0.39 ns after the edge as timed for setup (early derate), and the code
outputs, due 0.2 ns before the next edge behind a 0.31 ns clock to Q, at most 0.47 ns as timed
for them (late derate). Without the derate that leaves 0.41 to 0.45 ns. The best run met the
inner path and missed the outputs by 24 ps.

None of them saves power. Split per instance at typical (the buf_4 and buf_8 runs), the 19
registers drew 1.59 and 1.62 mW, 78 to 107 uW each, against 1.53 mW in the first cut. The word
register's two clock buffers took 0.16 mW as buf_4 and 0.24 mW as buf_8, and the logic with its
repair buffers 0.54 and 0.55 mW, against 0.33 mW. Dropping the 0.26 mW of input buffers was
therefore eaten by the rest. With 19 flip-flops at 70 uW or more, 2.0 mW leaves about 0.6 mW
for the logic and the clock, which these runs did not reach.

Two further costs come from the comparator. The input buffers (0.26 mW) are there because q comes
from a 1 um NAND, and the thermometer's late arrival leaves the vote no slack, so the word cannot
be made any smaller ahead of its register.
