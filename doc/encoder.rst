Encoder
=======

The encoder (rtl/encoder.sv) turns the fifteen comparator outputs into a 4-bit code. The
comparators evaluate while the clock is high, so the thermometer word is captured on the falling
edge. A three-input majority on each bit then removes single bubbles, taking ones below bit 0 and
zeros above bit 14, and the corrected word is registered on the next falling edge. Its code is
formed from the word's edge terms (each code bit is an OR of bit pairs such as ``w[3] & ~w[7]``,
two gate levels) and registered on the falling edge after that. A word captured on one falling
edge therefore appears on ``code`` two falling edges later. The majority has a register stage of
its own because at the kit's slow corner the correction and a count of ones took 3.1 ns, and the
correction and the edge terms together still missed the period by 0.39 ns
(doc/encoder_flow.rst). The reset is active low and asynchronous, and clears all three registers.

Ports
-----

========== ========= =================================================================
Port       Direction Function
========== ========= =================================================================
clk        in        Encoder clock (``clkd`` of the quantizer), every register on its falling edge
rst_n      in        Asynchronous reset, active low
therm      in        Thermometer word, bit 0 from the lowest threshold
code       out       Code of the corrected word, 0 to 15
========== ========= =================================================================

Registers
---------

========== ===== ============== ======================================
Register   Width Clock          Reset value
========== ===== ============== ======================================
captured   15    falling clk    0
corrected  15    falling clk    0
code       4     falling clk    0
========== ===== ============== ======================================

Bubble rule
-----------

Take the thermometer word of code c (bits 0 to c - 1 set) and flip bit p. The encoder must return
c when p <= c - 3 or p >= c + 2, because the majority removes a bubble that is at least two places
from the edge. Otherwise it returns the count of ones of the word (c - 1 or c + 1). For example
``0017`` reads 4 and ``003b`` reads 6. A word with more than one bubble has no defined code.

Testbench
---------

tb/encoder_tb.sv runs in Icarus with a 1 ns clock. One word enters on each clock and its code is
compared ``LATENCY`` (2) falling edges after its capture. The expected codes come from the bench's own reference, which
searches for the thermometer word and the flipped bit and applies the rule above. It does not
copy the majority logic. We drive three sets of words:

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
- at release, which is placed in the clock's low phase, and just before the first capture,
- after the first capture, because the later registers then take the cleared word,
- during and after a 0.1 ns pulse that holds no clock edge, given while ``code`` reads 15, and
  after the next capture (a register that waited for the clock to clear would leave 15 at one of
  these instants),
- during a reset asserted between edges for three falling edges with ``therm`` unknown, and at its
  release.

From the first assertion on, every change of ``code`` to X or Z is counted too.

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
model's converter (``model/params_tt.toml``), gave ``failures = 0``. The same bench on a copy with
the fault's patch applied gave 48 failures, so the planted fault is caught by logic_bench.
