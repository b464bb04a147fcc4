charge kicked into the four comparator inputs per clock edge, with and without compensation

.param vcm=0.70 level=1
.param vrefp_level={0.54 + 0.02 * level} vrefn_level={0.54 + 0.02 * (16 - level)}
.param vd={(level - 8) * 0.04 + 0.01}

* SUPPLIES
vbuf vddb 0 {vdd}
vcomp vddc 0 {vdd}
vheld vddh 0 {vdd}
vlogic vdd 0 {vdd}

* CLOCK
* The other thirteen comparators load clkd with their clocked gates and clkc with their
* compensation devices, whose gates sit near the common mode.
vclk clksrc 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vddb 0 clk clkd clkc clkbuf
xload clkd 0 cparasitic c=1.0p
vmid mid 0 {vcm}
xcompload clkc mid clkc 0 sg13_lv_nmos w=19u l=0.5u ng=2 m=52
xinv clkb clkd vdd 0 sg13g2_inv_1

* HELD COMPENSATION CLOCK
xrheld vddh clkheld 0 rsil w=2u l=13u

* PIN SOURCES
* Each reference comes from a tap with its cap_cmim and a 500 ohm gate, each signal input from
* 50 ohm and 100 fF of wire. Zero-volt sources meter the pin currents.
.subckt tapsource out vss level=0.7
vtap top vss {level}
xr1 top tap vss rsil w=2u l=5.9u
xc1 tap vss cap_cmim w=9.9u l=9.9u
xr2 tap out vss rppd w=1u l=1.65u
.ends
.subckt inputsource out vss level=0.7
vsig top vss {level}
xr top drive vss rsil w=2u l=13u
xc drive vss cparasitic c=100f
vmeter drive out 0
.ends
.subckt pins vinp vinn vrefp vrefn vss refp_at=0.7 refn_at=0.7 inp_at=0.7 inn_at=0.7
xtapp rpsrc vss tapsource level={refp_at}
xtapn rnsrc vss tapsource level={refn_at}
vmrp rpsrc vrefp 0
vmrn rnsrc vrefn 0
xinp vinp vss inputsource level={inp_at}
xinn vinn vss inputsource level={inn_at}
.ends

* COMPENSATED
xpc vinpc vinnc vrefpc vrefnc 0 pins refp_at={vrefp_level} refn_at={vrefn_level} inp_at={vcm + vd / 2} inn_at={vcm - vd / 2}
xdut vddc 0 clkd clkc vinpc vinnc vrefpc vrefnc qc comparator
xflopc rc rbc clkb qc vdd vdd 0 sg13g2_dfrbp_1

* UNCOMPENSATED
xpu vinpu vinnu vrefpu vrefnu 0 pins refp_at={vrefp_level} refn_at={vrefn_level} inp_at={vcm + vd / 2} inn_at={vcm - vd / 2}
xheld vdd 0 clkd clkheld vinpu vinnu vrefpu vrefnu qu comparator
xflopu ru rbu clkb qu vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd vcomp#branch
+ v.xpc.vmrp#branch v.xpc.vmrn#branch v.xpc.xinp.vmeter#branch v.xpc.xinn.vmeter#branch
+ v.xpu.vmrp#branch v.xpu.vmrn#branch v.xpu.xinp.vmeter#branch v.xpu.xinn.vmeter#branch
let worst = 0

* LEVELS OF COMPARATORS 1, 8 AND 15
* Each window opens 150 ps before the clock crosses half supply, so the whole edge and the
* compensation edge that follows it fall inside. A positive kick is charge that leaves the pin.
foreach level 1 8 15
  alterparam level = $level
  reset
  tran 1p 3.6n
  let half = v(vdd)[0] / 2
  meas tran trise when v(clkd)=$&half rise=3
  meas tran tfall when v(clkd)=$&half fall=3
  let tedge = trise - 150p
  let tmid = tfall - 150p
  let tend = trise + 1n - 150p

  meas tran qsupply integ vcomp#branch from=$&tedge to=$&tend
  let supply_charge_fc_$level = -qsupply * 1e15
  let comparator_power_mw_$level = -qsupply * v(vdd)[0] * 1e3 / 1n
  print supply_charge_fc_$level comparator_power_mw_$level

  meas tran qce integ v.xpc.vmrp#branch from=$&tedge to=$&tmid
  meas tran qcr integ v.xpc.vmrp#branch from=$&tmid to=$&tend
  meas tran que integ v.xpu.vmrp#branch from=$&tedge to=$&tmid
  meas tran qur integ v.xpu.vmrp#branch from=$&tmid to=$&tend
  let kick_vrefp_eval_fc_$level = -qce * 1e15
  let kick_vrefp_reset_fc_$level = -qcr * 1e15
  let held_vrefp_eval_fc_$level = -que * 1e15
  let held_vrefp_reset_fc_$level = -qur * 1e15
  let balance_vrefp_eval_$level = abs(qce / que)
  let balance_vrefp_reset_$level = abs(qcr / qur)
  print kick_vrefp_eval_fc_$level held_vrefp_eval_fc_$level balance_vrefp_eval_$level
  print kick_vrefp_reset_fc_$level held_vrefp_reset_fc_$level balance_vrefp_reset_$level
  let worst = max(worst, max(abs(qce / que), abs(qcr / qur)))

  meas tran qce integ v.xpc.vmrn#branch from=$&tedge to=$&tmid
  meas tran qcr integ v.xpc.vmrn#branch from=$&tmid to=$&tend
  meas tran que integ v.xpu.vmrn#branch from=$&tedge to=$&tmid
  meas tran qur integ v.xpu.vmrn#branch from=$&tmid to=$&tend
  let kick_vrefn_eval_fc_$level = -qce * 1e15
  let kick_vrefn_reset_fc_$level = -qcr * 1e15
  let held_vrefn_eval_fc_$level = -que * 1e15
  let held_vrefn_reset_fc_$level = -qur * 1e15
  let balance_vrefn_eval_$level = abs(qce / que)
  let balance_vrefn_reset_$level = abs(qcr / qur)
  print kick_vrefn_eval_fc_$level held_vrefn_eval_fc_$level balance_vrefn_eval_$level
  print kick_vrefn_reset_fc_$level held_vrefn_reset_fc_$level balance_vrefn_reset_$level
  let worst = max(worst, max(abs(qce / que), abs(qcr / qur)))

  meas tran qce integ v.xpc.xinp.vmeter#branch from=$&tedge to=$&tmid
  meas tran qcr integ v.xpc.xinp.vmeter#branch from=$&tmid to=$&tend
  meas tran que integ v.xpu.xinp.vmeter#branch from=$&tedge to=$&tmid
  meas tran qur integ v.xpu.xinp.vmeter#branch from=$&tmid to=$&tend
  let kick_vinp_eval_fc_$level = -qce * 1e15
  let kick_vinp_reset_fc_$level = -qcr * 1e15
  let held_vinp_eval_fc_$level = -que * 1e15
  let held_vinp_reset_fc_$level = -qur * 1e15
  let balance_vinp_eval_$level = abs(qce / que)
  let balance_vinp_reset_$level = abs(qcr / qur)
  print kick_vinp_eval_fc_$level held_vinp_eval_fc_$level balance_vinp_eval_$level
  print kick_vinp_reset_fc_$level held_vinp_reset_fc_$level balance_vinp_reset_$level
  let worst = max(worst, max(abs(qce / que), abs(qcr / qur)))

  meas tran qce integ v.xpc.xinn.vmeter#branch from=$&tedge to=$&tmid
  meas tran qcr integ v.xpc.xinn.vmeter#branch from=$&tmid to=$&tend
  meas tran que integ v.xpu.xinn.vmeter#branch from=$&tedge to=$&tmid
  meas tran qur integ v.xpu.xinn.vmeter#branch from=$&tmid to=$&tend
  let kick_vinn_eval_fc_$level = -qce * 1e15
  let kick_vinn_reset_fc_$level = -qcr * 1e15
  let held_vinn_eval_fc_$level = -que * 1e15
  let held_vinn_reset_fc_$level = -qur * 1e15
  let balance_vinn_eval_$level = abs(qce / que)
  let balance_vinn_reset_$level = abs(qcr / qur)
  print kick_vinn_eval_fc_$level held_vinn_eval_fc_$level balance_vinn_eval_$level
  print kick_vinn_reset_fc_$level held_vinn_reset_fc_$level balance_vinn_reset_$level
  let worst = max(worst, max(abs(qce / que), abs(qcr / qur)))
end

* The compensated charge must stay within a thirtieth of the held one.
let balance_worst = worst
print balance_worst
.endc
.end
