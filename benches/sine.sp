near-Nyquist sine, 31 cycles in 64 samples
.include $ROOT/build/netlists/quantizer.spice
.include $ROOT/benches/fixture.inc

* 31/64 GHz, coherent with the 1 GHz clock. The mirror gates and the fifteen
* comparators load the bus, so the 50 ohm source is set above full scale for a
* fitted 0.33 V differential peak on the bus at tt (input_network bench: bus at 0.777 of the
* open-circuit source at 484 MHz).
.param source_peak=0.43
vinp inp_src 0 sin(0.70 {source_peak / 2} 484.375meg 0 0 5.6)
vinn inn_src 0 sin(0.70 {-source_peak / 2} 484.375meg 0 0 5.6)

.option method=gear reltol=1e-4
.save v(clkd) v(inp_src) v(inn_src) v(vinp) v(vinn) v(xdut.sp1) v(xdut.sn1) i(vdd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 74n
let vin = v(inp_src) - v(inn_src)
let bus = v(vinp) - v(vinn)
let pins1 = v(xdut.sp1) - v(xdut.sn1)
let clkd = v(clkd)
let qvdd = integ(i(vdd))
let q1 = v(q1)
let q2 = v(q2)
let q3 = v(q3)
let q4 = v(q4)
let q5 = v(q5)
let q6 = v(q6)
let q7 = v(q7)
let q8 = v(q8)
let q9 = v(q9)
let q10 = v(q10)
let q11 = v(q11)
let q12 = v(q12)
let q13 = v(q13)
let q14 = v(q14)
let q15 = v(q15)
linearize clkd vin bus pins1 qvdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
wrdata sine.txt clkd vin bus pins1 qvdd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
