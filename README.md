# sirocco-ladder

sirocco-ladder is a 4-bit, 1 GS/s flash quantizer for the receive slice of an optical-link chip,
in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 95 C). Its full scale is 0.64 Vpp differential, so
1 LSB is 40 mV. Fifteen four-input StrongARM comparators compare the input with fifteen
differential references from one rsil ladder. Each comparator reference input is joined to its
tap by an always-on transmission gate, so the gate's on-resistance, the tap's cap_cmim and the
comparator's input capacitance form a CRC filter. It low-passes the reference on its way to the
comparator and sends comparator kickback back to the ladder through a first-order path. Each
comparator signal input reaches the input bus through a gate of the same devices and bias (a
mirror gate), so that all four inputs see alike gates and the kick of the fifteen comparators on
the bus does not turn into a gain error. A fully differential buffer drives the ladder ends from
the chip reference, and a synthesised encoder registers the thermometer as a 4-bit code.

```
                 vrefp_in vrefn_in  ibias
                     |       |        |
                 +---v-------v--------v---+
                 |  refbuf: folded-cascode |
                 |  Miller OTA, CMFB,      |<-------- t8 (start-up aid)
                 |  start-up aid           |
                 +----+---------------+----+
                  top |               | bot
                 +----v---------------v----+        +----------------------+
                 | refnet (drawn):          |--rp-->| comparator 1..15     |
                 | 16 x 25 ohm rsil,        |--rn-->| four-input StrongARM |--q1..q15--> encoder
                 | 15 x 148.6 fF MIM,       |--sp-->| precharged tail,     |             (RTL, routed)
                 | 30 reference gates,      |--sn-->| self-timed stop,     |
                 | 30 mirror gates          |       | compensation on clkc,|
                 +------------^-------------+       | NAND SR latch        |
   vinp, vinn ----------------+                     +-----^--------^-------+
   clk ----> clkbuf: inverter chain ------- clkd ----------+        |
                     replica tail --------- clkc -------------------+
```

Comparator k takes refp from tap k and refn from tap 16 - k, so its threshold is (k - 8) x 40 mV,
and its signal inputs from the bus through the mirror gates sp_k and sn_k.
The clock's rising edge starts evaluation, and the encoder captures the thermometer on the
rising edge that starts the next one. Every comparator input carries a compensation device of the input device's type and
length, driven by clkc, whose edges the clock buffer times from a replica of the comparator tail
so that the kick of each edge is cancelled where it arises. The blocks are described in
doc/refbuf.rst, doc/refnet.rst, doc/comparator.rst, doc/encoder.rst and doc/encoder_flow.rst,
the behavioural model in doc/model.rst, and the whole quantizer in the datasheet, doc/datasheet.md.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V core supply and ground |
| ibias | in | 20 uA bias current from the chip |
| vrefp_in, vrefn_in | in | chip reference, 0.86 V and 0.54 V |
| vinp, vinn | in | differential input, common mode 0.70 V |
| clk | in | 1 GHz clock |
| clkd | out | buffered clock for the encoder register |
| q1 ... q15 | out | thermometer, q_k high when the input exceeds threshold k |
| rst_n, code[3:0] | in, out | the encoder's reset (active low) and registered code |

## Results

The table below is printed by `python3 doc/results_table.py build/signoff/quantizer/spec/values.csv`
from the `signoff run signoff/quantizer.toml` of `.ci/run` on a clean clone, 2026-12-21, on the
circuits, RTL and model of commit ec2eb67. Every transistor figure comes from ngspice on the
schematics of refbuf, comparator and clkbuf with refnet, mirror gates included, as its extracted
layout (capacitance only). offset_sigma comes from 30 fixed-seed mismatch samples, the model rows
from the behavioural model characterised in the same run, logic_bench from Icarus and the flow
rows from the routed encoder. The verdict is SIGNOFF OPEN: every row that fails is on the pending
list with its reason. Every testbench reads q 302 ps before the next rising edge of clkd, where
the encoder's word register needs it at the slow corner.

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

The power row adds the routed encoder's 2.31 mW at typical (rtl/encoder_power.txt) to the
24.0 mW measured on the sine bench. Of the measured power the reference buffer with its ladder
takes 4.1 mW, the clock buffer 11.1 mW and each comparator 0.57 mW (block testbenches,
doc/refbuf.rst and doc/comparator.rst). The ramp's thresholds have a common shift of 1.7, 8.9 and
1.5 mV and a gain error of 0.7, -1.0 and -4.5 mV at comparators 1 and 15 (tt, ss_cold, ff_hot),
read on its 4 mV steps. The sine's 50 ohm source of 0.43 V puts a fitted 330 to 332 mV
differential peak on the bus and 313 to 326 mV at comparator 1's signal pins.

The stretch row kickback_vs_mim comes from the kick_compare bench, which runs the kickback bench on
refnet and on a schematic ladder whose fifteen 357 fF MIMs take refnet's drawn area less its mirror
gates, with the reference pins wired straight to the taps and the same thirty mirror gates as
schematic devices (cells/refnet_mim.spice). The project rows comparator_trip_tt,
kickback_residual_tt and model_residual hold at typical what their specification rows cannot yet
hold at every corner, and they carry the planted circuit faults. input_gate_gain holds the gain
from the bus to the comparators' signal pins at 484 MHz. All four faults of
signoff/quantizer.toml were caught in the same run (bubble_neighbour by logic_bench,
gate_pmos_on_vdd by kickback_residual_tt and by model_residual, input_minimum_length by
comparator_trip_tt).

signoff/refnet.toml, the drawn reference network on its own, passes: DRC clean, LVS matched, and
its gate ratio rows (R2 at least three times R1 at tt and twice at every corner, tap 8) at 3.16 at
tt and 2.10 at ff_hot on the extracted netlist. The planted missing via between a tap and its MIM
plate is caught by LVS.

## Tools

The project needs ngspice 45, xschem, Magic, Icarus Verilog, Python 3.11 with the packages in
requirements.txt (matplotlib only for the datasheet's plots),
the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine.
The encoder's flow (`make flow`, doc/encoder_flow.rst) needs OpenROAD, Yosys with its built-in slang
frontend, KLayout and OpenROAD-flow-scripts with the ihp-sg13g2 platform under /opt/orfs.
`signoff` runs the benches at the corners, holds every figure to the specification's limits and
prints a verdict. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list (signoff/pending).

## Use

```
make          # netlists, then the ramp at tt, printing codes and thresholds
make check    # signoff run on every configuration in signoff/, then the tests
```

`make sim BENCH=kickback CORNER=ss_cold` runs one bench at one corner, and `make sim
BENCH=input_network` gives the input network's admittance and gain at 484 MHz. `make layout` draws refnet
in Magic, and `signoff run signoff/refnet.toml` checks it (DRC, LVS, extraction and its own
rows). `make refnet-gate` runs the gate characterisation at tt, ss_cold and ff_hot
(doc/refnet.rst). `make flow` takes the encoder through the OpenROAD flow and prints its slack,
routing violations and power, and `make encoder-power` writes that power to rtl/encoder_power.txt,
which the sine bench adds to its power row. `make model-params` characterises the blocks at tt and
writes the model's parameters to model/params_tt.toml, which `python3 -m model.words` reads.
`PYTHONPATH=. python3 doc/datasheet_plots.py` draws the datasheet's plots from a `signoff run`.
The block configurations in blocks/ hold the comparator and buffer testbenches and the runs
outside CI (doc/runs.rst). CI runs `.ci/run`, which installs the Python packages into
build/venv and calls `make check`.

## Area

refnet, drawn and extracted with its thirty mirror gates, is 43.48 x 133.56 um, 5807 um2
(`refnet.area_um2` of `signoff run signoff/refnet.toml`), against a target of 4500 um2, which it
misses by 29%. Its row pitch is set by the PMOS finger and the spacing between the taps' wells,
and its length by the eighteen ladder stripes. The reference side takes 26.67 um of the width and
the signal side 16.81 um, because its four devices sit side by side and the wells of `vinp` and
`vinn` must be 1.8 um apart (doc/refnet.rst).

![refnet layout](doc/refnet_layout.png)

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics and symbols: refbuf, refnet, comparator, clkbuf and the top level, quantizer |
| layout/ | the Magic script that draws refnet |
| benches/ | ngspice decks: the whole-converter benches (ramp, sine, kickback, startup), offset, stability and the block benches |
| blocks/ | signoff configurations for the block benches and the runs outside CI, which are not rows of the specification |
| rtl/ | the encoder's SystemVerilog and its routed power figure |
| tb/ | the encoder's self-checking Icarus testbench with its reset test |
| flow/ | the encoder's OpenROAD flow: configuration, constraints, the script that runs it and its timing and power sessions |
| model/ | the behavioural model, its characterising command bench and its parameters at tt |
| sirocco/ | measurements that read the benches' waveforms and print figures |
| signoff/ | the configurations (quantizer and the drawn refnet), the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet, block notes (refbuf, refnet, comparator, encoder, flow, model), design review, design failures, runs outside CI, and the scripts that draw the plots and the results table |

## Run times

CI must stay within 120 CPU-minutes, whatever the number of cores, and it does not yet. The last
measure, `time .ci/run` on a clean clone of commit 4c09303 (the circuits and benches of ec2eb67)
with an empty HOME on 2026-12-22, took 23.7 minutes and 148.7 CPU-minutes (user 148.0, system
0.7) with the ngspice 45 that this machine's PATH gives; that run does not record which of the
two builds below it was.
`.ci/run` on a clean clone of commit ec2eb67, with `signoff run` taking all eight cores of this
machine and the stock ngspice 45 that CI runs, took 49 minutes and 313 CPU-minutes (user and
system time of `/usr/bin/time -v .ci/run`, every child included). On a machine with two cores
that is about 150 minutes, against CI's 120, because the decks take nearly as long alone as in
the eight-job run. The table gives each bench's time in that run, read
from its run folders, and its CPU time alone with the faster ngspice build that the design machine
runs outside CI (the interactive build; one thread, good to about a third), which was used to
tune the decks.

| bench | simulated | in CI, per corner | alone, interactive build | runs in CI |
|---|---|---|---|---|
| ramp | 170 ns | 34 to 41 min | 5.6 to 9.5 min | three corners |
| startup | 2.15 us and 12.05 us (100 ns and 10 us supply ramps, each then 50 clocked periods) | 17 to 18 min | 3.2 to 4.6 min | three corners |
| sine | 74 ns | 15 to 18 min | 3.0 to 5.0 min | three corners |
| offset | one sample, twelve 2.1 ns steps | 1.2 min | 0.4 min | 30 samples at tt |
| kickback | 2 x 30 ns (held and clocked) | 7 to 8 min | 1.5 to 2.5 min | three corners, and tt for gate_pmos_on_vdd |
| kick_compare | the kickback bench on refnet and on the MIM ladder | 8.8 min | 2.4 min | tt |
| model | 30 pin .ac runs, 8 ns of kick currents, 6 ns and 16 ns of the whole converter, .noise | 8.1 min | 2.2 min | tt, and tt for gate_pmos_on_vdd_model |
| flow | the encoder through ORFS, timing at two corners, power | 2.0 min | | once |
| input_network | .ac at 484 MHz, clock low and high | 0.4 to 1.4 min | | three corners |
| stability | .ac, differential and common mode | 0.4 to 0.8 min | 17 to 28 s | three corners |
| trip | twelve 2.1 ns steps | 0.6 min | 14 to 23 s | tt, and tt for input_minimum_length |
| logic | Icarus, 1282 words and the reset test | 5 s | 5 s | once, and once for bubble_neighbour |

The specification rows took 41 minutes of the run, the faults 7 and refnet's configuration
under one. The stock build is two to five times as slow as the interactive build on one deck alone (the
trip deck took 35 s against 18 s, and the tt ramp alone had run 32 CPU-minutes, against 37 in
CI and 6.5 with the interactive build, when it was stopped), so running the decks on fewer
cores saves little. The benches alone sum to about 75 CPU-minutes with the interactive build (about 90
before the start-up, kickback, stability and model decks were given the step limits and
tolerances that their figures allow, doc/runs.rst). The ramp, sine, offset and trip decks, which
take most of the time, keep their 5 ps and 2 ps limits, because their words and offsets move
with looser numerics (doc/runs.rst).
