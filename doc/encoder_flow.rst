Encoder flow
============

The encoder (``rtl/encoder.sv``) takes the fifteen comparator outputs as a thermometer word,
corrects single bubbles with a three-input majority on each bit and registers the number of ones
as a 4-bit code. Both registers capture on the falling clock edge, half a period after the rising
edge that starts the comparators. We take it from RTL to a routed block with the stock
OpenROAD-flow-scripts (ORFS) flow of the machine, platform ihp-sg13g2, and time the result at the
kit's slow and fast corners. The command bench ``flow`` of ``signoff/quantizer.toml`` runs it and
gives the rows logic_slack and logic_route.

Ports
-----

============ ========= ========================================================================
Port         Direction Function
============ ========= ========================================================================
clk          in        1 GHz clock (clkd of the clock buffer)
rst_n        in        Asynchronous reset, asserted low, clears both registers
therm[14:0]  in        Thermometer from comparators 1 to 15 (``therm[k-1]`` is q_k)
code[3:0]    out       Number of ones in the corrected word, registered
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

It exits non-zero when a flow stage fails or when a report is missing or cannot be read. The
reports are parsed by ``sirocco/flow.py``, which is tested in ``tests/test_flow.py``.
``make encoder-power`` runs the same script and writes the power figure to
``rtl/encoder_power.txt``, with the date and commit of the run on its first line.

The flow needs OpenROAD and Yosys (with its built-in slang frontend) on the path, KLayout for the
final GDS, and ORFS with the ihp-sg13g2 platform under ``/opt/orfs``. All are part of the design
machine, so ``.ci/run`` only checks that they are there.

Synthesis
---------

Yosys' own ``read_verilog`` stops at the return statement of the RTL's function, so the flow's
slang frontend reads the RTL (``SYNTH_HDL_FRONTEND = slang``). No separate netlist is written
before synthesis. The negative-edge registers are mapped to ``sg13g2_dfrbpq`` behind a clock
inverter.

Floorplan
---------

========================= ===============================================================
Item                      Value
========================= ===============================================================
Die                       130 x 130 um
Core                      (18.24, 18.9) to (111.84, 111.3) um, inside the platform's ring
Placement density         0.6
Routing layers            Metal2 to Metal5, layer adjustment 0.3
Tracks                    0.48 um in x and 0.42 um in y on Metal1 to Metal5
Fill                      sg13g2_fill_1 and sg13g2_fill_2
========================= ===============================================================

The core ring and the power grid are the platform's. The die is larger than the logic needs
because the ring takes 17.5 um on each side and the repair steps add buffers. A first run on a
63 um core reached 98% utilisation after repair and failed detailed placement. We set the tracks
on the cells' 0.48 x 0.42 um grid because the platform's tracks miss it and slow the router. Decap
cells are left out of the fill because they can break the kit's M1.b rule.

Clock tree and repair
---------------------

The Liberty fanout limit of 8 holds on the clock net too, so the tree is built with
``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``. The flow repairs timing at both corners
(``CORNERS = slow fast``, with ``sg13g2_stdcell_slow_1p08V_125C`` and
``sg13g2_stdcell_fast_1p32V_m40C``), with a hold margin of 50 ps and a setup margin of 20 ps.

Constraints
-----------

The constraints are in ``flow/encoder.sdc``.

============================= ==========================================================
Constraint                    Value
============================= ==========================================================
Clock on clk                  1.0 ns, input transition 50 ps, uncertainty 20 ps
therm input delay             0.35 ns after the rising edge, transition 100 ps
rst_n input delay             0.2 ns, at most 1.0 ns to any register, no hold check
code output delay             0.2 ns before the next falling edge (max), 0 (min)
code load                     5 fF
Derate                        0.95 early and 1.05 late, on cells and nets
============================= ==========================================================

The comparators decide after the rising edge and their word must be settled 350 ps later. The
capture register takes it at the falling edge (0.5 ns), so the thermometer has 150 ps, less the
register's setup time, plus the clock tree's latency inside the encoder. The code is taken by the
receive slice on the next falling edge, like the encoder's own registers, a full period after
launch. Its output delay of 0.2 ns covers that register's setup time at the slow corner and the
skew between the two clock trees. The load is the 1.5 fF D pin of
that flip-flop and about 20 um of wire.

The reset is released by the chip's reset synchroniser at no fixed phase of clk. It is bounded to
one period without a hold check, because a register released one cycle late only delays the first
code.

Timing and power
----------------

The flow's own timing at its last stage holds both corners in one session. We time
``6_final.odb`` again with each corner's Liberty loaded alone (``flow/timing.tcl``), with the SDC
above, clocks propagated and the parasitics of ``6_final.spef``. ``slack_ns`` is the worst setup
and hold slack over both corners, recovery and removal included. The SPEF comes from the flow's
single OpenRCX extraction, so both corners use nominal wires, and the 5% derate is the only margin
on the wire delays. The one unannotated driver is a load cell of the clock tree (``clkload0``),
whose output drives nothing.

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
activities, and the reset is held released.

Results
-------

The figures below were printed by ``make encoder-power`` (``flow/run.sh``) on the RTL and flow of
this commit, and ``rtl/encoder_power.txt`` holds its power figure.

================ ========= ===================================================
Figure           Value     Note
================ ========= ===================================================
slack_ns         +0.0013   setup, slow corner, code register to the code port
violations       0         DRC 0, antenna 0, unrouted nets 0
power_mw         4.36      typical, 1 GHz, sine activity
================ ========= ===================================================

=============================== ========== ==========
Slack (ns)                      Slow       Fast
=============================== ========== ==========
setup, worst                    +0.001     +0.137
hold, worst                     +0.382     +0.150
=============================== ========== ==========

The script took about 2 min 10 s of wall time on two cores, 122 to 129 s of it in ORFS.

The first RTL counted the ones of the corrected word within one period. From the capture
register's clock pin to the code register's D pin that path took 3.1 ns at the slow corner
(slack -2.32 ns), and the code outputs, timed then to the next rising edge, missed by 0.46 ns.
Forming the code from the word's edge terms still left the path 0.39 ns short, so the majority
vote now has a register of its own, and the code is timed to the next falling edge, where the
receive slice takes it. The slow corner's Liberty is characterised at 1.08 V and 125 C, beyond
the specification's 95 C, so it is pessimistic for this block.

Of the 4.36 mW, the 34 registers take 3.00 mW, the clock tree 0.94 mW and the logic 0.42 mW. This
is four times the 1.0 mW planned for the encoder, and the power row now adds this figure in place
of that budget.
