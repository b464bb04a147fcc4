comparator array on one clock spine, clock edges and supply power

.param vcm=0.70 vd=-0.279

* SUPPLIES
vbuf vddb 0 {vdd}
vcomp vddc 0 {vdd}
vlogic vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vddb 0 clk clkdout clkcout clkbuf

* Zero-volt sources meter the charge that each spine delivers to its load.
vmeterd clkdout clkd 0
vmeterc clkcout clkc 0

* CAPTURE REGISTER
xinv clkb clkd vdd 0 sg13g2_inv_1
xflop qr qrb clkb q1 vdd vdd 0 sg13g2_dfrbp_1
xclkpins clkd 0 cparasitic c=60f  $ the other fifteen register clock pins

* TAPS
.subckt tap outp outn vss level=0.7
vtap top vss {level}
xr1 top node vss rsil w=2u l=5.9u
xc1 node vss cap_cmim w=9.9u l=9.9u
xr2 node outp vss rppd w=1u l=1.65u
xr3 node outn vss rppd w=1u l=1.65u
.ends
xt1 rp1 rn15 0 tap level=0.56
xt2 rp2 rn14 0 tap level=0.58
xt3 rp3 rn13 0 tap level=0.60
xt4 rp4 rn12 0 tap level=0.62
xt5 rp5 rn11 0 tap level=0.64
xt6 rp6 rn10 0 tap level=0.66
xt7 rp7 rn9 0 tap level=0.68
xt8 rp8 rn8 0 tap level=0.70
xt9 rp9 rn7 0 tap level=0.72
xt10 rp10 rn6 0 tap level=0.74
xt11 rp11 rn5 0 tap level=0.76
xt12 rp12 rn4 0 tap level=0.78
xt13 rp13 rn3 0 tap level=0.80
xt14 rp14 rn2 0 tap level=0.82
xt15 rp15 rn1 0 tap level=0.84

* INPUTS
vinp inpsrc 0 {vcm+vd/2}
vinn innsrc 0 {vcm-vd/2}
xrinp inpsrc vinp 0 rsil w=2u l=13u
xrinn innsrc vinn 0 rsil w=2u l=13u
xcinp vinp 0 cparasitic c=100f
xcinn vinn 0 cparasitic c=100f

* COMPARATORS
xc1 vddc 0 clkd clkc vinp vinn rp1 rn1 q1 comparator
xc2 vddc 0 clkd clkc vinp vinn rp2 rn2 q2 comparator
xc3 vddc 0 clkd clkc vinp vinn rp3 rn3 q3 comparator
xc4 vddc 0 clkd clkc vinp vinn rp4 rn4 q4 comparator
xc5 vddc 0 clkd clkc vinp vinn rp5 rn5 q5 comparator
xc6 vddc 0 clkd clkc vinp vinn rp6 rn6 q6 comparator
xc7 vddc 0 clkd clkc vinp vinn rp7 rn7 q7 comparator
xc8 vddc 0 clkd clkc vinp vinn rp8 rn8 q8 comparator
xc9 vddc 0 clkd clkc vinp vinn rp9 rn9 q9 comparator
xc10 vddc 0 clkd clkc vinp vinn rp10 rn10 q10 comparator
xc11 vddc 0 clkd clkc vinp vinn rp11 rn11 q11 comparator
xc12 vddc 0 clkd clkc vinp vinn rp12 rn12 q12 comparator
xc13 vddc 0 clkd clkc vinp vinn rp13 rn13 q13 comparator
xc14 vddc 0 clkd clkc vinp vinn rp14 rn14 q14 comparator
xc15 vddc 0 clkd clkc vinp vinn rp15 rn15 q15 comparator
xl2 ql2 q2 vdd 0 sg13g2_inv_1
xl3 ql3 q3 vdd 0 sg13g2_inv_1
xl4 ql4 q4 vdd 0 sg13g2_inv_1
xl5 ql5 q5 vdd 0 sg13g2_inv_1
xl6 ql6 q6 vdd 0 sg13g2_inv_1
xl7 ql7 q7 vdd 0 sg13g2_inv_1
xl8 ql8 q8 vdd 0 sg13g2_inv_1
xl9 ql9 q9 vdd 0 sg13g2_inv_1
xl10 ql10 q10 vdd 0 sg13g2_inv_1
xl11 ql11 q11 vdd 0 sg13g2_inv_1
xl12 ql12 q12 vdd 0 sg13g2_inv_1
xl13 ql13 q13 vdd 0 sg13g2_inv_1
xl14 ql14 q14 vdd 0 sg13g2_inv_1
xl15 ql15 q15 vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd clkc vbuf#branch vcomp#branch vmeterd#branch vmeterc#branch
tran 1p 4.2n
* EDGES AND SUPPLY CURRENTS
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran rise trig v(clkd) val=$&low rise=3 targ v(clkd) val=$&high rise=3
meas tran fall trig v(clkd) val=$&high fall=3 targ v(clkd) val=$&low fall=3
meas tran crise trig v(clkc) val=$&low rise=3 targ v(clkc) val=$&high rise=3
meas tran cfall trig v(clkc) val=$&high fall=3 targ v(clkc) val=$&low fall=3

* COMPENSATION EDGES AGAINST THE CLOCK
let half = 0.5 * v(vdd)[0]
meas tran drise when v(clkd)=$&half rise=3
meas tran dfall when v(clkd)=$&half fall=3
meas tran crisehalf when v(clkc)=$&half rise=3
meas tran cfallhalf when v(clkc)=$&half fall=3
meas tran ibuf avg i(vbuf) from=2.2n to=4.2n
meas tran icomp avg i(vcomp) from=2.2n to=4.2n
let clock_rise_ps = rise * 1e12
let clock_fall_ps = fall * 1e12
let clkc_rise_ps = crise * 1e12
let clkc_fall_ps = cfall * 1e12
let clkc_eval_delay_ps = (crisehalf - drise) * 1e12
let clkc_reset_delay_ps = (cfallhalf - dfall) * 1e12
let clkbuf_power_mw = -ibuf * v(vdd)[0] * 1e3

* CHARGE PER CYCLE
* Each load is charged on its rising edge only, so one edge's charge is one cycle's.
let dstart = drise - 100p
let dstop = drise + 400p
let cstart = crisehalf - 100p
let cstop = crisehalf + 400p
meas tran qclkd integ vmeterd#branch from=$&dstart to=$&dstop
meas tran qclkc integ vmeterc#branch from=$&cstart to=$&cstop
let clkbuf_charge_fc = -ibuf * 1e-9 * 1e15
let clkd_load_fc = qclkd * 1e15
let clkc_load_fc = qclkc * 1e15
let driver_fc = clkbuf_charge_fc - clkd_load_fc - clkc_load_fc
let comparator_power_mw = -icomp * v(vdd)[0] * 1e3 / 15
print clock_rise_ps clock_fall_ps clkc_rise_ps clkc_fall_ps clkc_eval_delay_ps clkc_reset_delay_ps
print clkbuf_power_mw comparator_power_mw
print clkbuf_charge_fc clkd_load_fc clkc_load_fc driver_fc
.endc
.end
