charge kicked into the comparator inputs through the tap filter and the input source

.param vcm=0.70 vd=-0.27 vclockload=3.7p

* SUPPLIES
vbuf vddb 0 {vdd}
vcomp vddc 0 {vdd}
vlogic vdd 0 {vdd}

* CLOCK
vclk clksrc 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vddb 0 clk clkd clkbuf
xload clkd 0 cparasitic c={vclockload}  $ fourteen comparators and the capture register
vamclk clkd clkdut 0

* REFERENCES OF COMPARATOR 1
* Zero-volt sources meter the pin currents.
.subckt tapsource out vss level=0.7
vtap top vss {level}
xr1 top tap vss rsil w=2u l=5.9u
xc1 tap vss cap_cmim w=9.9u l=9.9u
xr2 tap out vss rppd w=1u l=1.65u
.ends
xtapp rpsrc 0 tapsource level=0.56
xtapn rnsrc 0 tapsource level=0.84
vamrp rpsrc vrefp 0
vamrn rnsrc vrefn 0

* INPUTS
vinp inpsrc 0 {vcm+vd/2}
vinn innsrc 0 {vcm-vd/2}
xrinp inpsrc inp 0 rsil w=2u l=13u
xrinn innsrc inn 0 rsil w=2u l=13u
xcinp inp 0 cparasitic c=100f
xcinn inn 0 cparasitic c=100f
vamip inp vinp 0
vamin inn vinn 0

xdut vddc 0 clkdut vinp vinn vrefp vrefn q comparator
xflop qr qrb clkb q vdd vdd 0 sg13g2_dfrbp_1
xinv clkb clkd vdd 0 sg13g2_inv_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd vamclk#branch vamrp#branch vamrn#branch vamip#branch vamin#branch vcomp#branch
tran 1p 3.6n

* CHARGE PER EDGE
* Each window opens 150 ps before the clock crosses half supply, so the whole edge falls inside it.
let half = v(vdd)[0] / 2
meas tran trise when v(clkd)=$&half rise=3
meas tran tfall when v(clkd)=$&half fall=3
let tedge = trise - 150p
let tmid = tfall - 150p
let tend = trise + 1n - 150p
meas tran rpeval integ vamrp#branch from=$&tedge to=$&tmid
meas tran rpreset integ vamrp#branch from=$&tmid to=$&tend
meas tran rneval integ vamrn#branch from=$&tedge to=$&tmid
meas tran rnreset integ vamrn#branch from=$&tmid to=$&tend
meas tran ipeval integ vamip#branch from=$&tedge to=$&tmid
meas tran ipreset integ vamip#branch from=$&tmid to=$&tend
meas tran ineval integ vamin#branch from=$&tedge to=$&tmid
meas tran inreset integ vamin#branch from=$&tmid to=$&tend
meas tran clkcharge integ vamclk#branch from=$&tmid to=$&tend
meas tran icomp avg vcomp#branch from=$&tedge to=$&tend
* A positive kick is charge that leaves the comparator pin towards its source.
let kick_refp_eval_fc = -rpeval * 1e15
let kick_refp_reset_fc = -rpreset * 1e15
let kick_refn_eval_fc = -rneval * 1e15
let kick_refn_reset_fc = -rnreset * 1e15
let kick_inp_eval_fc = -ipeval * 1e15
let kick_inp_reset_fc = -ipreset * 1e15
let kick_inn_eval_fc = -ineval * 1e15
let kick_inn_reset_fc = -inreset * 1e15
let clock_charge_fc = clkcharge * 1e15
let comparator_power_mw = -icomp * v(vdd)[0] * 1e3
print kick_refp_eval_fc kick_refp_reset_fc kick_refn_eval_fc kick_refn_reset_fc
print kick_inp_eval_fc kick_inp_reset_fc kick_inn_eval_fc kick_inn_reset_fc
print clock_charge_fc comparator_power_mw
.endc
.end
