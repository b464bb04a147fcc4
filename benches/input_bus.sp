input bus with its fifteen comparators, small signal, clock held low and held high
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
* 50 ohm a side and 100 fF of wire, driven in antiphase at the mid-scale common mode.
vinp inp_src 0 dc 0.70 ac 0.5
vinn inn_src 0 dc 0.70 ac 0.5 180
rinp inp_src vinp 50
xwinp vinp 0 cparasitic C=100f
rinn inn_src vinn 50
xwinn vinn 0 cparasitic C=100f

xdut vdd 0 ibias vrefp_in vrefn_in vinp vinn clk clkd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer
xload1 qb1 q1 vdd 0 sg13g2_inv_1
xload8 qb8 q8 vdd 0 sg13g2_inv_1
xload15 qb15 q15 vdd 0 sg13g2_inv_1

.control
set num_threads=1
let supply = @vdd[dc]

* NYQUIST GAIN AND BANDWIDTH
* 484.375 MHz is the sine bench's input frequency. The bus's time constant is taken from the
* -3 dB frequency as if it had a single pole.
ac dec 40 10meg 20g
let bus = mag(v(vinp) - v(vinn))
meas ac gain find bus at=484.375meg
meas ac dc_gain find bus at=10meg
let edge = dc_gain / sqrt(2)
meas ac f3db when bus=$&edge fall=1
let bus_gain_nyquist_clock_low = gain / dc_gain
let bus_f3db_mhz_clock_low = f3db / 1e6
let bus_tau_ps_clock_low = 1e12 / (2 * 3.14159265 * f3db)
print bus_gain_nyquist_clock_low bus_f3db_mhz_clock_low bus_tau_ps_clock_low

alter vclk dc = $&supply
ac dec 40 10meg 20g
let bus = mag(v(vinp) - v(vinn))
meas ac gain find bus at=484.375meg
meas ac dc_gain find bus at=10meg
let edge = dc_gain / sqrt(2)
meas ac f3db when bus=$&edge fall=1
let bus_gain_nyquist_clock_high = gain / dc_gain
let bus_f3db_mhz_clock_high = f3db / 1e6
let bus_tau_ps_clock_high = 1e12 / (2 * 3.14159265 * f3db)
print bus_gain_nyquist_clock_high bus_f3db_mhz_clock_high bus_tau_ps_clock_high
.endc
.end
