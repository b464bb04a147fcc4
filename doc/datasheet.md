# sirocco-ladder datasheet

sirocco-ladder is a 4-bit, 1 GS/s flash quantizer in IHP SG13G2 at 1.2 V for the receive slice of
an optical-link chip. A fully differential buffer drives a ladder of sixteen 25 ohm rsil segments
from the chip reference. Each of the ladder's fifteen taps carries a 148.6 fF MIM and feeds two
comparator reference inputs, each through its own always-on transmission gate. The gate's
on-resistance (R2), the tap's source resistance and capacitance (R1, C1) and the comparator's
input capacitance (C2) form a CRC filter. It is a second-order low-pass from ladder to comparator
and a first-order path back for comparator kickback, with the DC division R1 / (R1 + R2). Fifteen
four-input StrongARM comparators with charge compensation on every input compare the input with
their references on the rising clock edge, and a synthesised encoder removes single bubbles and
registers the 4-bit code on the falling edge.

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
| code[3:0] | out | Encoder output, registered on the falling edge of clkd, two periods after capture |

## Supply and bias

The analog core and the encoder share one 1.2 V supply. The buffer takes its bias from 20 uA
into a cascoded NMOS diode, so no block is self-biased. The buffer starts from a 0 V ladder
within the startup row's time with supply ramps of 100 ns and 10 us (doc/refbuf.rst).

## Performance

RESULTS

## Plots

PLOTS

## Area

refnet, drawn in Magic and extracted, is 26.67 x 133.56 um, 3562 um2, against a target of
3000 um2 (`refnet.area_um2` of `signoff run signoff/refnet.toml`). The routed encoder occupies a
130 x 130 um die with 3843 um2 of cells (doc/encoder_flow.rst). The buffer, comparators and clock
buffer are not drawn.

![refnet layout, extracted in CI](refnet_layout.png)

## Power

POWER

## Integration notes

- Clock. The comparators evaluate while clk is high and reset while it is low. The decision must
  be valid at the capture instant, 310 ps after the rising edge of clkd, and the encoder takes
  the thermometer on the falling edge. Its flow constrains the thermometer to arrive 350 ps after
  the rising edge. The clock pin should see a 50 ohm source with edges near 30 ps.
- Capture. The encoder's code appears two falling edges after the thermometer is captured, and
  is timed to be taken by the next stage on the following falling edge with 0.2 ns of setup.
- Input. The benches drive each input from 50 ohm with 100 fF of wire plus 40 fF of route on the
  top level. The fifteen comparators load the bus with about 2.7 pF, so the input source must
  hold its impedance near 50 ohm up to Nyquist. The input bus's slow root at ss_cold is 116 to
  125 ps (doc/runs.rst).
- Reference. vrefp_in and vrefn_in are driven from 50 ohm in the benches. The buffer's inverting
  configuration sets its input common mode at 0.70 V. Its 20 kohm input resistor and the 100 kohm
  divider that senses the reference midpoint draw about 10 uA from each reference input.
- Model. The behavioural model runs from the same block runs at the corner being judged, and
  `python3 -m model.words` writes thermometer words of a near-Nyquist sine for logic testbenches.
