Behavioural model
=================

The model (``model/``) is Python that follows the converter's equations. It takes every
parameter from block runs that its command bench makes at the corner being judged, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so refnet enters as its extracted layout. It serves
two purposes: it predicts the kickback at the comparator reference inputs, which the whole
converter checks, and it runs records that are too long for transistors (SNDR over 4096 samples,
thermometer words for the encoder's testbench).

Tap filter
----------

Each tap j is a node with its Thevenin source R1 and capacitance C1, and two gates of
on-resistance R2, one to each comparator pin it feeds (``rp<j>`` and ``rn<16-j>``), each pin
with its own C2 to ground. For one pin the two transfer functions share

.. math::

   D(s) = s^2 R_1 R_2 C_1 C_2 + s (R_1 C_1 + R_1 C_2 + R_2 C_2) + 1

with :math:`v_2/v_1 = 1/D(s)` from ladder to comparator and
:math:`v_1/v_2 = R_1 / (R_1 + R_2 + s R_1 R_2 C_1)` for kickback back to the tap
(``model/filter.py``). In the time domain the three nodes of a tap obey
:math:`C\,\dot v = -G v + i(t)`, which is stepped exactly for currents held over each 1 ps step.
The pin currents are the comparators' kick.

Parameters
----------

=============== ===================================================================================
Parameter       Source (command bench ``model``, ``python3 -m model.characterise``)
=============== ===================================================================================
R1, R2          .ac at 10 MHz with 1 A into each of the 30 pins of the extracted refnet, comparators
                in reset: R1 is the tap's voltage, R2 the pin's less the tap's.
C2              The same runs at 1 GHz: the current that does not cross the (resistive) gate
                charges C2.
C1              The refnet netlist: the tap's MIM (the kit's 1.5 fF/um2 and 40 aF/um of perimeter)
                and every extracted capacitor on the tap's net, counted as if to ground, 176 to
                178 fF. The n-well's junction is not in the extraction (doc/refnet.rst).
Kick current    Fifteen comparators on the clock buffer, reference pins held at their tap levels
                by sources with ammeters, input toggling between -300 and +300 mV each period.
                One stimulus period (two clock periods) is repeated until the network is periodic.
Offset          The kit's threshold mismatch (3.9 mV um for sg13_lv_nmos) over the areas of the
                four input devices and the two latch NMOS read from the comparator netlist, at
                comparator 8's levels. The latch pair is referred at an integration gain of one.
Noise           .noise of the comparator's input devices at the integration-phase bias (tail at
                0.22 V, gates at 0.70 V, noiseless loads), input density at 1 GHz over a 60 ps
                integration window. This is an estimate. ngspice has no periodic noise analysis.
=============== ===================================================================================

The parameters at tt are committed in ``model/params_tt.toml`` by ``make model-params`` for
``python3 -m model.words``, which writes the thermometer words of a near-Nyquist sine for the
encoder's testbench.

Agreement
---------

The command bench also runs the whole converter with the extracted refnet, the input toggling
full scale, once with the clock held and once running, and takes the largest move of any
comparator's differential reference, clocked against held, after 8 ns of settling. The model's
figure is the same largest move from its tap networks. From the model bench of
``signoff run signoff/quantizer.toml`` at this commit, tt:

=============================================== ============ ==================================
Figure                                          Value        Source
=============================================== ============ ==================================
Peak differential kickback, model               58.5 mV      model, comparators 1 and 15
Peak differential kickback, whole converter     52.7 mV      schematic, extracted refnet
model_agreement                                 10.9 %       limit 25 %
Residual at the next edge, model                0.39 mV      model, worst comparator
Residual at the next edge, whole converter      2.11 mV      kickback bench, schematic
Offset sigma, model                             4.50 mV      inputs 2.25 mV, latch 3.90 mV
Offset sigma, offset bench                      4.36 mV      comparator 8, 30 samples
Noise, model estimate                           0.57 mV rms  .noise estimate
SNDR, model estimate, 4096 samples              25.3 dB      stretch row, limit 24 dB
=============================================== ============ ==================================

The model places the peak where the converter has it, at the outer comparators, whose pins sit
at the most unequal levels, and follows the converter's waveform through both edges
(doc/datasheet_edge.png). It predicts a fifth of the residual. The model holds each tap's
source as a resistance, so it leaves out the buffer's recovery and the common-mode pumping of
the ladder by the net charge of thirty pins, which the whole converter shows. The offset estimate
matches comparator 8 of the offset bench. At comparator 1 the bench gives 8.52 mV, because one
device of each pair there carries most of the current and the measured latch integration gain
is 0.73 (doc/comparator_attempts.rst), which the model does not hold. The SNDR leaves out the
input bus's bandwidth and the comparators' decision time, so it is the quantizer's static limit
with the estimated offset and noise.

Planted fault
-------------

With the gates' PMOS held off (tests/faults/gate_pmos_on_vdd.patch, the PMOS gate bars carried to
vdd in the layout script), the extracted gates conduct through their NMOS alone. In hand runs of
the patched copy at tt, the model's residual rose from 0.39 to 4.47 mV and its agreement read
22.2 %, and the kickback bench's residual rose from 2.11 to 11.9 mV. The project rows
model_residual and kickback_residual_tt (both 4 mV at tt) fail on it, and signoff's fault check
passed on both entries in the run above.
