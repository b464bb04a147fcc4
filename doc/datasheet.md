# sirocco-ladder datasheet

sirocco-ladder is a 4-bit, 1 GS/s flash quantizer in IHP SG13G2 at 1.2 V for the receive slice of
an optical-link chip. A fully differential buffer drives a ladder of sixteen 25 ohm rsil segments
from the chip reference. Each of the ladder's fifteen taps carries a 148.6 fF MIM and feeds two
comparator reference inputs, each through its own always-on transmission gate. The gate's
on-resistance (R2), the tap's source resistance and capacitance (R1, C1) and the comparator's
input capacitance (C2) form a CRC filter. It is a second-order low-pass from ladder to comparator
and a first-order path back for comparator kickback, with the DC division R1 / (R1 + R2). Fifteen
four-input StrongARM comparators with charge compensation on every input compare the input with
their references on the rising clock edge. Each signal input reaches its comparator through a
mirror gate of the reference gates' devices, drawn beside them, so all four inputs see the same
series impedance. A synthesised encoder takes the thermometer on the rising edge that starts the
next evaluation, removes single bubbles and registers the 4-bit code one period later.

The blocks are described in doc/refbuf.rst, doc/refnet.rst, doc/comparator.rst,
doc/encoder.rst, doc/encoder_flow.rst and doc/model.rst.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply (1.08 to 1.32 V) and ground |
| ibias | in | 20 uA bias current into a diode-connected NMOS |
| vrefp_in, vrefn_in | in | Chip reference, 0.86 V and 0.54 V |
| vinp, vinn | in | Differential input, 0.64 Vpp full scale about 0.70 V |
| clk | in | 1 GHz clock, evaluation while high |
| clkd | out | Buffered clock for the encoder |
| q1 ... q15 | out | Thermometer, q_k high when vinp - vinn exceeds (k - 8) x 40 mV |
| rst_n | in | Encoder reset, active low, asynchronous |
| code[3:0] | out | Encoder output, registered on the rising edge of clkd, one period after the word |

## Supply and bias

The analog core and the encoder share one 1.2 V supply. The buffer takes its bias from 20 uA
into a cascoded NMOS diode, so no block is self-biased. The buffer starts from a 0 V ladder
within the startup row's time with supply ramps of 100 ns and 10 us (doc/refbuf.rst).

## Performance

Every row of the specification, and the project's own rows, from the `signoff run
signoff/quantizer.toml` of `.ci/run` on a clean clone of commit ec2eb67, 2026-12-21. Transistor figures are
ngspice on the schematics of refbuf, comparator and clkbuf with refnet as its extracted layout
(capacitance only). The verdict is SIGNOFF OPEN: the rows that fail are listed, with their
reasons and attempts, in signoff/pending and doc/failures.rst.

| Row | Limit | Unit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|---|
| input_gate_gain | >= 0.9 |  | 0.9745 | 0.937 | 0.9855 | input_network | schematic, extracted refnet |
| cm_difference | <= 1.15 | mV | 1.028 | 1.236 | 5.084 | kickback | schematic, extracted refnet |
| cm_difference_integration | <= 1.15 | mV | 3.272 | 3.299 | 7.879 | kickback | schematic, extracted refnet |
| kickback_residual_tt | <= 4 | mV | 2.198 |  |  | kickback | schematic, extracted refnet |
| comparator_trip_tt | >= -12 and <= 12 | mV | -0.8438 |  |  | trip | schematic, one comparator |
| model_residual | <= 4 | mV | 0.3913 |  |  | model | model, from block runs with extracted refnet |
| function_tt | >= 16 |  | 16 |  |  | ramp | schematic, extracted refnet |
| monotone_tt | <= 0 |  | 0 |  |  | ramp | schematic, extracted refnet |
| function | >= 16 |  | 16 | 16 | 16 | ramp | schematic, extracted refnet |
| monotone | <= 0 |  | 0 | 1 | 0 | ramp | schematic, extracted refnet |
| sine_function | >= 16 |  | 16 | 16 | 16 | sine | schematic, extracted refnet |
| sine_monotone | <= 0 |  | 0 | 6 | 0 | sine | schematic, extracted refnet |
| threshold_error | <= 0.3 | LSB | 0.05 | 0.25 | 0.15 | ramp | schematic, extracted refnet |
| kickback_residual | <= 4 | mV | 2.198 | 4.28 | 1.418 | kickback | schematic, extracted refnet |
| offset_sigma | <= 4 | mV | 8.528 |  |  | offset | schematic, one comparator, 30 fixed-seed mismatch samples |
| ref_span | >= 315.2 and <= 324.8 | mV | 320.2 | 320.1 | 320 | kickback | schematic, extracted refnet |
| ref_cm | >= 690 and <= 710 | mV | 699.6 | 700.8 | 698.2 | kickback | schematic, extracted refnet |
| pm_diff | >= 55 | deg | 72.46 | 72.53 | 73.64 | stability | schematic, extracted refnet |
| pm_cm | >= 50 | deg | 59.11 | 63 | 56.52 | stability | schematic, extracted refnet |
| startup | <= 2000 | ns | 866.7 | 853.9 | 886.4 | startup | schematic, extracted refnet |
| power | <= 14 | mW | 26.27 |  |  | sine | schematic, extracted refnet, plus the routed encoder at typical |
| model_agreement | <= 25 | % | 12.67 |  |  | model | model, from block runs with extracted refnet |
| logic_bench | <= 0 |  | 0 |  |  | logic | RTL in Icarus |
| logic_slack | >= 0 | ns | 0.0167 |  |  | flow | routed encoder, OpenROAD |
| logic_route | <= 0 |  | 0 |  |  | flow | routed encoder, OpenROAD |
| kickback_vs_mim (stretch) | <= 0.5 |  | 1.749 |  |  | kick_compare | schematic, extracted refnet against a schematic MIM ladder |
| sndr (stretch) | >= 24 | dB | 25.33 |  |  | model | model, from block runs with extracted refnet |

The stretch row kickback_vs_mim compares the residual on refnet, 2.20 mV at tt, with 1.26 mV on a
schematic MIM-decoupled ladder of equal area (kick_compare bench).

The rows met at tt, ss_cold and ff_hot are the ramp's function and threshold error, the sine's
codes, the reference span and common mode, both phase margins, start-up, the input network's
gain, the model's agreement and the encoder's bench, slack and routing. threshold_error fails at
ss, 1.08 V, 95 C with worst-case passives, where the comparator loses small-overdrive decisions
at the reset and q keeps the previous sample (doc/runs.rst). The comparator is the open block.
At ss_cold a small-overdrive decision settles after the encoder's capture instant, which leaves
one non-monotone ramp word and six sine words there. Its kick leaves 4.28 mV at ss_cold with the
kickback bench's input toggling every clock. kickback_residual also fails at ss, 1.08 V, 95 C and
with an input held at full scale or changing slowly, where the residual is larger than that,
because the reset kick has not yet decayed through the gate's slow root when the next evaluation
starts; the bench runs neither case. The kick also moves the reference pair off the signal pair's
common mode, the offset sigma is 8.53 mV at comparator 1, and the quantizer draws 26.3 mW against
14 mW. doc/comparator_attempts.rst and doc/failures.rst record the attempts and the causes found.

## Plots

The plots are drawn by `PYTHONPATH=. python3 doc/datasheet_plots.py` from the bench folders of the
same `signoff run`.

![Transfer curve and threshold errors](datasheet_transfer.png)

Transfer curve and threshold error of each comparator from the ramp at tt, ss_cold and ff_hot
(schematic, extracted refnet). The grey band is the 0.3 LSB limit.

![Reference inputs around the evaluating edges](datasheet_edge.png)

Differential reference at comparator 1 over one stimulus period of the input toggling full
scale, clocked against held: the whole converter with the extracted refnet (model bench's
converter run) and the model's prediction from the same run's block characterisation, tt.

![Reference buffer loop gain and phase](datasheet_loop.png)

Differential and common-mode loop gain of the reference buffer with refnet and the comparators'
reference inputs as load, at tt, ss_cold and ff_hot (stability bench, schematic with extracted
refnet).

## Area

refnet, drawn in Magic and extracted with its thirty mirror gates, is 43.48 x 133.56 um,
5807 um2, against a target of 4500 um2 (`refnet.area_um2` of `signoff run signoff/refnet.toml`).
The four mirror devices of each row need 9.8 um of width side by side, because their wells sit on
vinp and vinn and cannot be shared with the taps' wells. The routed encoder occupies a 100 x 100 um
die with 1811 um2 of cells (doc/encoder_flow.rst). The buffer, comparators and clock
buffer are not drawn.

![refnet layout, extracted in CI](refnet_layout.png)

## Power

Total power at tt on the near-Nyquist sine is 26.3 mW against the 14 mW limit (power row, open).

| Part | Power at tt | Source |
|---|---|---|
| Reference buffer and ladder | 4.12 mW | refbuf_span block testbench, clock running |
| Clock buffer with tails and compensation | 11.1 mW | comparator_clock block testbench |
| Comparators, 15 x 0.57 mW | 8.6 mW | comparator_clock block testbench |
| Encoder, routed | 2.31 mW | flow, typical Liberty, 1 GHz, sine activity |
| Whole quantizer | 26.3 mW | sine bench (24.0 mW) plus the routed encoder |

The block figures come from separate testbenches, so they do not add exactly to the sine bench's
24.0 mW.

## Input network

The sixty gates and fifteen comparators load the input bus, so the pins are not a 50 ohm
termination. The table gives the differential admittance at the pins at 484 MHz as a parallel R
and C, the gain from the bus to the comparators' signal pins, and the open-circuit peak that a
50 ohm source per side needs for a 0.33 V differential peak on the bus (input_network bench,
schematic with extracted refnet, worse of clock low and high).

| Corner | R diff | C diff | Pins/bus | Source for 0.33 V |
|---|---|---|---|---|
| tt | 0.91 kohm | 2.1 pF | 0.974 | 0.425 V |
| ss_cold | 0.64 kohm | 1.8 pF | 0.937 | 0.422 V |
| ff_hot | 1.18 kohm | 2.2 pF | 0.985 | 0.423 V |

The sine bench drives 0.43 V and fits 330 to 332 mV on the bus and 313 to 326 mV at
comparator 1's pins over the three corners. The mirror PMOS n-wells on the bus are not extracted
(about 150 fF a side), so a driver should allow a few percent more.

## Integration notes

- Clock. The comparators evaluate while clk is high and reset while it is low, and each q holds
  from its decision to the next. The encoder's word register takes the thermometer on the next
  rising edge of clkd and needs it settled 302 ps before that edge at the slow corner, which is
  where every testbench reads q. The clock pin should see a 50 ohm source with edges near 30 ps.
- Encoder. The code appears on the rising edge one period after the word register, and is timed
  for the next stage to take it on the following rising edge with 0.2 ns of setup. Each therm pin
  has an input buffer and takes 4.7 to 6.1 fF with its wire.
- Input. The benches drive each input from 50 ohm with 100 fF of wire plus 40 fF of route on the
  top level. Full scale is defined on the bus, behind the source (see Input network).
- Reference. vrefp_in and vrefn_in are driven from 50 ohm in the benches. The buffer's inverting
  configuration sets its input common mode at 0.70 V. Its 20 kohm input resistor and the 100 kohm
  divider that senses the reference midpoint draw about 10 uA from each reference input.
- Model. The behavioural model runs from the same block runs at the corner being judged, and
  `python3 -m model.words` writes thermometer words of a near-Nyquist sine for logic testbenches.
