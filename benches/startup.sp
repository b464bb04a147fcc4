* quantizer power-up from a 0 V ladder, 100 ns and 10 us supply ramps

.include $ROOT/build/netlists/quantizer.spice

* The clock is held low for 2 us after the ramp and then runs 50 periods, so a start-up
* slower than the 2000 ns row still ends inside the run and is measured.
.param tramp=100n
.param tclock={tramp + 2u}

* SUPPLY, BIAS AND REFERENCES, ALL RAMPED FROM ZERO
vdd vdd 0 pwl(0 0 {tramp} {vdd})
iib vdd ibias pwl(0 0 {tramp} 20u)
rib vdd ibias 1meg
vrefp refp 0 pwl(0 0 {tramp} 0.86)
vrefn refn 0 pwl(0 0 {tramp} 0.54)
rrefp refp vrefp_in 50
rrefn refn vrefn_in 50

* INPUT AT MID-SCALE
vcm incm 0 pwl(0 0 {tramp} 0.7)
rinp incm vinp 50
rinn incm vinn 50
xcinp vinp 0 cparasitic c=100f
xcinn vinn 0 cparasitic c=100f

* CLOCK, LOW UNTIL TCLOCK
vclk clksrc 0 pulse(0 {vdd} {tclock} 30p 30p 470p 1n)
rclk clksrc clk 50

* QUANTIZER AND OUTPUT LOADS
xq vdd 0 ibias vrefp_in vrefn_in vinp vinn clk clkd q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 quantizer
xload1 y1 q1 vdd 0 sg13g2_inv_1
xload2 y2 q2 vdd 0 sg13g2_inv_1
xload3 y3 q3 vdd 0 sg13g2_inv_1
xload4 y4 q4 vdd 0 sg13g2_inv_1
xload5 y5 q5 vdd 0 sg13g2_inv_1
xload6 y6 q6 vdd 0 sg13g2_inv_1
xload7 y7 q7 vdd 0 sg13g2_inv_1
xload8 y8 q8 vdd 0 sg13g2_inv_1
xload9 y9 q9 vdd 0 sg13g2_inv_1
xload10 y10 q10 vdd 0 sg13g2_inv_1
xload11 y11 q11 vdd 0 sg13g2_inv_1
xload12 y12 q12 vdd 0 sg13g2_inv_1
xload13 y13 q13 vdd 0 sg13g2_inv_1
xload14 y14 q14 vdd 0 sg13g2_inv_1
xload15 y15 q15 vdd 0 sg13g2_inv_1

* The bench reads 1 ns averages of the ladder against windows of several mV, so the
* truncation error is allowed ten times the decision benches' (trtol) while reltol
* stays for convergence. The 1 ns step limit keeps the record as dense as those averages.
.option method=gear reltol=1e-4 trtol=70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* SHORT RAMP
* reset clears the save list, so it is set after each one
alterparam tramp=100n
reset
save v(vdd) v(xq.top) v(xq.bot)
tran 1n 2.15u 0 1n
let supply = v(vdd)
let top = v(xq.top)
let bot = v(xq.bot)
wrdata startup_short.txt supply top bot

* LONG RAMP
alterparam tramp=10u
reset
save v(vdd) v(xq.top) v(xq.bot)
tran 1n 12.05u 0 1n
let supply = v(vdd)
let top = v(xq.top)
let bot = v(xq.bot)
wrdata startup_long.txt supply top bot
.endc
.end
