Encoder
=======

The encoder (rtl/encoder.sv) turns the fifteen comparator outputs into a 4-bit code. Each
comparator's NAND latch holds q from its decision until its next decision, so the encoder takes
the thermometer on the rising edge of the clock that starts the next evaluation. A three-input
majority on each bit removes single bubbles ahead of that register, taking ones below bit 0 and
zeros above bit 14, and the corrected word is registered on that edge. Its code is formed from
the word's edge terms (each code bit is an OR of bit pairs such as ``w[3] & ~w[7]``, two gate
levels) and registered on the next rising edge. A word that a decision puts on ``therm`` therefore
appears on ``code`` two rising edges later.

The vote sits ahead of the word register and the encoding after it because the thermometer arrives
late in the period. At the kit's slow corner the vote fits between the latest arrival and the
rising edge, but no further gate level does. The vote after the word register missed by 0.31 to 0.35 ns
there with one clock tree, and by 24 ps or more with the two registers skewed (doc/failures.rst).
These trials, and those with part of the encoding ahead of the register or with a latch for the
word, are listed in doc/encoder_flow.rst.

The reset is active low and asynchronous, and clears the code register only. The word register
has no reset, because it takes a new word on every edge and the comparators hold a rail at every
edge. The first code after a release is therefore the word taken on the last rising edge before it.

Ports
-----

========== ========= =================================================================
Port       Direction Function
========== ========= =================================================================
clk        in        Encoder clock (``clkd`` of the quantizer), both registers on its rising edge
rst_n      in        Asynchronous reset of the code register, active low
therm      in        Thermometer word, bit 0 from the lowest threshold
code       out       Code of the corrected word, 0 to 15
========== ========= =================================================================

Registers
---------

========== ===== ============== ======================================
Register   Width Clock          Reset value
========== ===== ============== ======================================
word       15    rising clk     none
code       4     rising clk     0
========== ===== ============== ======================================

Bubble rule
-----------

Take the thermometer word of code c (bits 0 to c - 1 set) and flip bit p. The encoder must return
c when p <= c - 3 or p >= c + 2, because the majority removes a bubble that is at least two places
from the edge. Otherwise it returns the count of ones of the word (c - 1 or c + 1). For example
``0017`` reads 4 and ``003b`` reads 6. A word with more than one bubble has no defined code.

Testbench
---------

tb/encoder_tb.sv runs in Icarus with a 1 ns clock. One word enters in each clock period, 0.1 ns
after the rising edge like a comparator decision, and its code is compared ``LATENCY`` (2) periods
later. The expected codes come from the bench's own reference, which searches for the thermometer
word and the flipped bit and applies the rule above. It does not copy the majority logic. We drive
three sets of words:

- every thermometer word (16 words),
- every single-bubble word, all c and all p (240 words),
- the behavioural model's words for a near-Nyquist sine, written by
  ``python3 -m model.words --count 1024`` and read from the file given by ``+words=FILE``.

Each line of the model's file holds a word and the model's code, both in hex. The model's code is
only compared with the reference and the number of differences is printed. It is not judged,
because the reference decides the expected code. A model word with more than one bubble is
counted as a failure of the data and printed with its line number.

The bench stops with ``$fatal`` and prints no result when the plusarg is missing, the file can't
be opened, it holds no words, or a line is not a word of at most 15 bits followed by a code from
0 to f. It also stops if the number of compared words or reset instants differs from what the
sequence should give. tests/test_encoder_bench.py runs the bench on the word files in
tests/cases/ to show these cases.

Reset test
----------

``rst_n`` falls 0.1 ns into the run, so the registers see the edge whatever order the processes
start in. ``code`` must read 0, and never X or Z, at each of these instants:

- at assertion, with ``therm`` unknown,
- in both clock phases for 4 cycles with ``therm`` unknown, then 8 cycles with ``therm`` random
  (fixed seed) and changed in each phase,
- at release, which is placed in the clock's low phase, and just before the next rising edge,
- during and after a 0.1 ns pulse that holds no clock edge, given while ``code`` reads 15 (a
  register that waited for the clock to clear would leave 15 at one of these instants),
- during a reset asserted between edges for three rising edges with ``therm`` unknown, on a fourth
  edge that takes a defined word, and at its release.

Because the word register has no reset, the bench gives it a defined word on the last rising edge
before each release, as the comparators do. The first code after the first release must then read
that word's code (9), and the first code after the pulse must read 15 again. From the first
assertion on, every change of ``code`` to X or Z is counted too. A hand run on a copy whose code
register has no reset counted 18 unknown outputs and 18 mismatches, so the bench catches it.

The bench prints ``failures = N``, where N adds the mismatches, the unknown outputs and the data
failures. The command bench ``logic`` (benches/logic.sh) writes the model's words, compiles the
bench with ``iverilog -g2012`` and runs it in its own folder, and signoff holds ``logic.failures``
to the row logic_bench (at most 0). It has no corners, because RTL simulation in Icarus has no
process corner.

Planted fault
-------------

tests/faults/bubble_neighbour.patch makes the corrector's upper input read ``word[k + 2]`` in
place of the next bit, and gives bits 13 and 14 a zero above. Every thermometer word still reads
right, but a bubble one or two places from the edge gets the wrong code (``0017`` reads 3). The
``[[fault]]`` entry in signoff/quantizer.toml expects it to fail logic_bench.

Results
-------

``signoff sim signoff/quantizer.toml logic`` on the encoder of this commit, with 1024 words of the
model's converter (``model/params_tt.toml``), gave ``failures = 0`` (1282 words and 37 reset
instants checked). The same bench on a copy with the fault's patch applied gave 48 failures, so
the planted fault is caught by logic_bench.
