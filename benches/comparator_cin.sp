comparator input capacitance with the clock low and high, references of comparator 1

.param vcm=0.70 vd=-0.27 vclockload=1.0p
.param stepinp=0 stepinn=0 steprefp=0 steprefn=0

* SUPPLIES
vsup vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vdd 0 clk clkd clkc clkbuf
xload clkd 0 cparasitic c={vclockload}
vmid mid 0 {vcm}
xcompload clkc mid clkc 0 sg13_lv_nmos w=19u l=0.5u ng=2 m=56

* INPUTS
* Every pin is driven through 50 ohm so that a 5 mV step settles within each clock phase. The step
* rises late in the high phase, after the decision, and falls late in the low phase.
.subckt pindrive top pin vss
xr top drive vss rsil w=2u l=13u
xc drive vss cparasitic c=100f
vmeter drive pin 0
.ends
vinp topinp 0 pwl(0 {vcm+vd/2} 1.55n {vcm+vd/2} 1.56n {vcm+vd/2+stepinp} 2.05n {vcm+vd/2+stepinp} 2.06n {vcm+vd/2})
vinn topinn 0 pwl(0 {vcm-vd/2} 1.55n {vcm-vd/2} 1.56n {vcm-vd/2+stepinn} 2.05n {vcm-vd/2+stepinn} 2.06n {vcm-vd/2})
vrefp toprefp 0 pwl(0 0.56 1.55n 0.56 1.56n {0.56+steprefp} 2.05n {0.56+steprefp} 2.06n 0.56)
vrefn toprefn 0 pwl(0 0.84 1.55n 0.84 1.56n {0.84+steprefn} 2.05n {0.84+steprefn} 2.06n 0.84)
xinp topinp vinp 0 pindrive
xinn topinn vinn 0 pindrive
xrefp toprefp vrefp 0 pindrive
xrefn toprefn vrefn 0 pindrive

xdut vdd 0 clkd clkc vinp vinn vrefp vrefn q comparator
xinv ql q vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd q v.xinp.vmeter#branch v.xinn.vmeter#branch v.xrefp.vmeter#branch v.xrefn.vmeter#branch

* BASELINE
tran 1p 2.3n
let half = v(vdd)[0] / 2
meas tran tlow when v(clkd)=$&half fall=2
let high_to = tlow - 20p
meas tran basehigh integ v.xinp.vmeter#branch from=1.54n to=$&high_to
meas tran baselow integ v.xinp.vmeter#branch from=2.04n to=2.3n
set basehigh_inp = $&basehigh
set baselow_inp = $&baselow
meas tran basehigh integ v.xinn.vmeter#branch from=1.54n to=$&high_to
meas tran baselow integ v.xinn.vmeter#branch from=2.04n to=2.3n
set basehigh_inn = $&basehigh
set baselow_inn = $&baselow
meas tran basehigh integ v.xrefp.vmeter#branch from=1.54n to=$&high_to
meas tran baselow integ v.xrefp.vmeter#branch from=2.04n to=2.3n
set basehigh_refp = $&basehigh
set baselow_refp = $&baselow
meas tran basehigh integ v.xrefn.vmeter#branch from=1.54n to=$&high_to
meas tran baselow integ v.xrefn.vmeter#branch from=2.04n to=2.3n
set basehigh_refn = $&basehigh
set baselow_refn = $&baselow

* ONE PIN AT A TIME
* alterparam takes effect at the next reset. The baseline charges are kept as variables because
* vectors of an earlier plot are out of reach after the next tran.
alterparam stepinp = 5m
reset
tran 1p 2.3n
let half = v(vdd)[0] / 2
meas tran tlow when v(clkd)=$&half fall=2
let high_to = tlow - 20p
meas tran qhigh integ v.xinp.vmeter#branch from=1.54n to=$&high_to
meas tran qlow integ v.xinp.vmeter#branch from=2.04n to=2.3n
let cin_inp_high_ff = (qhigh - $basehigh_inp) / 5m * 1e15
let cin_inp_low_ff = ($baselow_inp - qlow) / 5m * 1e15
print cin_inp_high_ff cin_inp_low_ff
alterparam stepinp = 0

alterparam stepinn = 5m
reset
tran 1p 2.3n
let half = v(vdd)[0] / 2
meas tran tlow when v(clkd)=$&half fall=2
let high_to = tlow - 20p
meas tran qhigh integ v.xinn.vmeter#branch from=1.54n to=$&high_to
meas tran qlow integ v.xinn.vmeter#branch from=2.04n to=2.3n
let cin_inn_high_ff = (qhigh - $basehigh_inn) / 5m * 1e15
let cin_inn_low_ff = ($baselow_inn - qlow) / 5m * 1e15
print cin_inn_high_ff cin_inn_low_ff
alterparam stepinn = 0

alterparam steprefp = 5m
reset
tran 1p 2.3n
let half = v(vdd)[0] / 2
meas tran tlow when v(clkd)=$&half fall=2
let high_to = tlow - 20p
meas tran qhigh integ v.xrefp.vmeter#branch from=1.54n to=$&high_to
meas tran qlow integ v.xrefp.vmeter#branch from=2.04n to=2.3n
let cin_refp_high_ff = (qhigh - $basehigh_refp) / 5m * 1e15
let cin_refp_low_ff = ($baselow_refp - qlow) / 5m * 1e15
print cin_refp_high_ff cin_refp_low_ff
alterparam steprefp = 0

alterparam steprefn = 5m
reset
tran 1p 2.3n
let half = v(vdd)[0] / 2
meas tran tlow when v(clkd)=$&half fall=2
let high_to = tlow - 20p
meas tran qhigh integ v.xrefn.vmeter#branch from=1.54n to=$&high_to
meas tran qlow integ v.xrefn.vmeter#branch from=2.04n to=2.3n
let cin_refn_high_ff = (qhigh - $basehigh_refn) / 5m * 1e15
let cin_refn_low_ff = ($baselow_refn - qlow) / 5m * 1e15
print cin_refn_high_ff cin_refn_low_ff
alterparam steprefn = 0
.endc
.end
