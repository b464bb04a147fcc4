ramp at 0.1 LSB a clock across full scale
.include $ROOT/build/netlists/quantizer.spice
.include $ROOT/benches/fixture.inc

* staircase from -328 mV to +328 mV, one 4 mV step each period in the reset
* phase with a 30 ps edge, after four periods at the first level
.param vstart=-0.328 vstep=0.004 steps=164
binp inp_src 0 v = 0.70 + 0.5 * (vstart + vstep * min(steps, max(0, floor((time - 3.85n) / 1n) + min(1, max(0, ((time - 3.85n) / 1n - floor((time - 3.85n) / 1n)) / 0.03)))))
binn inn_src 0 v = 0.70 - 0.5 * (vstart + vstep * min(steps, max(0, floor((time - 3.85n) / 1n) + min(1, max(0, ((time - 3.85n) / 1n - floor((time - 3.85n) / 1n)) / 0.03)))))

.option method=gear reltol=1e-4
.save v(clkd) v(inp_src) v(inn_src) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 170n
let vin = v(inp_src) - v(inn_src)
let clkd = v(clkd)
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
linearize clkd vin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
wrdata ramp.txt clkd vin q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
.endc
.end
