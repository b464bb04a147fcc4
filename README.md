# sirocco-ladder

sirocco-ladder is a 4-bit, 1 GS/s flash quantizer for the receive slice of an optical-link chip,
in IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 95 C). Its full scale is 0.64 Vpp differential, so
1 LSB is 40 mV. Fifteen four-input StrongARM comparators compare the input with fifteen
differential references from one rsil ladder. Each comparator reference input is joined to its
tap by an always-on transmission gate, so the gate's on-resistance, the tap's cap_cmim and the
comparator's input capacitance form a CRC filter. It low-passes the reference on its way to the
comparator and sends comparator kickback back to the ladder through a first-order path. A fully
differential buffer drives the ladder ends from the chip reference, and a synthesised encoder
registers the thermometer as a 4-bit code.

```
                 vrefp_in vrefn_in  ibias
                     |       |        |
                 +---v-------v--------v---+
                 |  refbuf: folded-cascode |
                 |  Miller OTA, CMFB,      |<-------- t8 (start-up aid)
                 |  start-up aid           |
                 +----+---------------+----+
                  top |               | bot
                 +----v---------------v----+        +--------------------+
                 | refnet: 16 x 25 ohm rsil |        | comparator 1..15   |
                 | 15 taps, 148.6 fF MIM    |--rp-->| four-input         |--q1..q15-->  encoder
                 | 30 transmission gates    |--rn-->| StrongARM, dummies |              (later)
                 +--------------------------+        | NAND SR latch      |
   vinp, vinn ------------------------------------->|                    |
                                                     +---------^----------+
   clk ----> clkbuf (four-stage inverter chain) ---- clkd -----+-----------> encoder clock
```

Comparator k takes refp from tap k and refn from tap 16 - k, so its threshold is (k - 8) x 40 mV.
The clock's rising edge starts evaluation, and the encoder captures the thermometer on the
falling edge.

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

## Results

RESULTS_TABLE

## Tools

The project needs ngspice 45, xschem, Python 3.11 with the packages in requirements.txt, the IHP
SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the design machine.
`signoff` runs the benches at the corners, holds every figure to the specification's limits and
prints a verdict. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list (signoff/pending).

## Use

```
make          # netlists, then the ramp at tt, printing codes and thresholds
make check    # signoff run on every configuration in signoff/, then the tests
```

`make sim BENCH=kickback CORNER=ss_cold` runs one bench at one corner, and `make refnet-gate`
runs the gate characterisation at tt, ss_cold and ff_hot (doc/refnet.rst). CI runs `.ci/run`,
which installs the Python packages into build/venv and calls `make check`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics and symbols: refbuf, refnet, comparator, clkbuf and the top level, quantizer |
| benches/ | ngspice decks: the whole-converter benches (ramp, sine, kickback, startup), offset, stability and the block benches |
| blocks/ | signoff configurations for the block benches, which are not rows of the specification |
| sirocco/ | measurements that read the benches' waveforms and print figures |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | tests of the measurements, with their inputs in tests/cases/ |
| doc/ | design review, design failures and the reference network's filter design |

## Run times

RUN_TIMES
