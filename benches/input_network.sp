input network: 50 ohm source, bus, mirror gates and fifteen comparators, small signal
.include $ROOT/build/netlists/quantizer.spice

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
vrefp refp_src 0 0.86
rrefp refp_src vrefp_in 50
vrefn refn_src 0 0.54
rrefn refn_src vrefn_in 50
ibias 0 ibias 20u
rbias ibias 0 1meg

* CLOCK
* Held at a level through its 50 ohm source; the control block sets which.
vclk clk_src 0 0
rclk clk_src clk 50

* INPUT
* 50 ohm a side and 100 fF of wire, 1 V differential open circuit at the mid-scale common
* mode. The zero-volt sources carry the current into the quantizer's pins.
vinp inp_src 0 dc 0.70 ac 0.5
vinn inn_src 0 dc 0.70 ac 0.5 180
rinp inp_src busp 50
xwinp busp 0 cparasitic C=100f
rinn inn_src busn 50
xwinn busn 0 cparasitic C=100f
vpinp busp vinp 0
vpinn busn vinn 0

xdut vdd 0 ibias vrefp_in vrefn_in vinp vinn clk clkd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer
xload1 qb1 q1 vdd 0 sg13g2_inv_1
xload2 qb2 q2 vdd 0 sg13g2_inv_1
xload3 qb3 q3 vdd 0 sg13g2_inv_1
xload4 qb4 q4 vdd 0 sg13g2_inv_1
xload5 qb5 q5 vdd 0 sg13g2_inv_1
xload6 qb6 q6 vdd 0 sg13g2_inv_1
xload7 qb7 q7 vdd 0 sg13g2_inv_1
xload8 qb8 q8 vdd 0 sg13g2_inv_1
xload9 qb9 q9 vdd 0 sg13g2_inv_1
xload10 qb10 q10 vdd 0 sg13g2_inv_1
xload11 qb11 q11 vdd 0 sg13g2_inv_1
xload12 qb12 q12 vdd 0 sg13g2_inv_1
xload13 qb13 q13 vdd 0 sg13g2_inv_1
xload14 qb14 q14 vdd 0 sg13g2_inv_1
xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
set num_threads=1
let supply = @vdd[dc]
let f = 484.375e6

* AT THE SINE'S FREQUENCY, CLOCK LOW THEN HIGH
* The comparators' input capacitance differs between reset and evaluation, so the worse of
* the two clock levels is kept.
* differential admittance at the pins, as parallel R and C
ac lin 1 484.375meg 484.375meg
let bus = v(vinp) - v(vinn)
let y = i(vpinp) / bus
let bus_gain_low = abs(bus)
let r_diff_kohm_low = 1e-3 / real(y)
let c_diff_ff_low = 1e15 * imag(y) / (2 * 3.14159265 * f)
let gate1_low = abs(v(xdut.sp1) - v(xdut.sn1)) / abs(bus)
let gate8_low = abs(v(xdut.sp8) - v(xdut.sn8)) / abs(bus)
let gate15_low = abs(v(xdut.sp15) - v(xdut.sn15)) / abs(bus)
print bus_gain_low gate1_low gate8_low gate15_low r_diff_kohm_low c_diff_ff_low
set bus_gain_low = $&bus_gain_low
set gate1_low = $&gate1_low
set gate8_low = $&gate8_low
set gate15_low = $&gate15_low

alter vclk dc = $&supply
ac lin 1 484.375meg 484.375meg
let bus = v(vinp) - v(vinn)
let y = i(vpinp) / bus
let bus_gain_high = abs(bus)
let r_diff_kohm_high = 1e-3 / real(y)
let c_diff_ff_high = 1e15 * imag(y) / (2 * 3.14159265 * f)
let gate1_high = abs(v(xdut.sp1) - v(xdut.sn1)) / abs(bus)
let gate8_high = abs(v(xdut.sp8) - v(xdut.sn8)) / abs(bus)
let gate15_high = abs(v(xdut.sp15) - v(xdut.sn15)) / abs(bus)
print bus_gain_high gate1_high gate8_high gate15_high r_diff_kohm_high c_diff_ff_high
set bus_gain_high = $&bus_gain_high
set gate1_high = $&gate1_high
set gate8_high = $&gate8_high
set gate15_high = $&gate15_high

* Each ac run opens a plot of its own, so the worst is taken from variables.
let bus_gain = $bus_gain_low
if $bus_gain_high < bus_gain
  let bus_gain = $bus_gain_high
end
let gate_gain = $gate1_low
foreach gate $gate8_low $gate15_low $gate1_high $gate8_high $gate15_high
  if $gate < gate_gain
    let gate_gain = $gate
  end
end

* A 50 ohm driver's open-circuit peak that puts full scale plus 3% (0.33 V) on the bus.
let source_peak_v = 0.33 / bus_gain
print gate_gain bus_gain source_peak_v
.endc
.end
