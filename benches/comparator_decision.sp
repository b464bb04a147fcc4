comparator decision time at the references of comparator 1

.param vcm=0.70 trip=-0.28 od=4m pre=-100m

* SUPPLIES
vsup vdd 0 {vdd}

* CLOCK
* The other fourteen comparators load clkd with their clocked gates and clkc with their
* compensation devices, whose gates sit near the common mode.
vclk clksrc 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vdd 0 clk clkd clkc clkbuf
xspine clkd 0 cparasitic c=1.0p
vmid mid 0 {vcm}
xcompload clkc mid clkc 0 sg13_lv_nmos w=19u l=0.5u ng=2 m=56
xinv clkb clkd vdd 0 sg13g2_inv_1
xflop r rb clkb q vdd vdd 0 sg13g2_dfrbp_1

* REFERENCES
.subckt tapsource out vss level=0.7
vtap top vss {level}
xr1 top tap vss rsil w=2u l=5.9u
xc1 tap vss cap_cmim w=9.9u l=9.9u
xr2 tap out vss rppd w=1u l=1.65u
.ends
xtap1 vrefp 0 tapsource level=0.56
xtap15 vrefn 0 tapsource level=0.84

* INPUTS
* The first evaluation is driven 100 mV the other way, so q must switch in the second.
vinp inpsrc 0 pwl(0 {vcm+(trip+pre)/2} 0.95n {vcm+(trip+pre)/2} 1n {vcm+(trip+od)/2})
vinn innsrc 0 pwl(0 {vcm-(trip+pre)/2} 0.95n {vcm-(trip+pre)/2} 1n {vcm-(trip+od)/2})
xrinp inpsrc vinp 0 rsil w=2u l=13u
xrinn innsrc vinn 0 rsil w=2u l=13u
xcinp vinp 0 cparasitic c=100f
xcinn vinn 0 cparasitic c=100f

xdut vdd 0 clkd clkc vinp vinn vrefp vrefn q comparator

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd q

* TRIP POINTS
* Each search starts from the opposite decision, so the two trip points differ by the hysteresis.
* q is read just before the falling edge here, so that a slow decision still counts. alterparam
* takes effect at the next reset, so it always comes first.
foreach side 1 -1
  let found = -0.28
  let step = 0.064
  repeat 12
    alterparam trip = $&found
    alterparam od = 0
    let previous = -0.1 * $side
    alterparam pre = $&previous
    reset
    tran 2p 2n
    let half = v(vdd)[0] / 2
    meas tran tfall when v(clkd)=$&half fall=2
    let tread = tfall - 20p
    meas tran level find v(q) at=$&tread
    if level > half
      let found = found - step
    else
      let found = found + step
    end
    let step = step / 2
  end
  if $side > 0
    set trip_rise = $&found
  else
    set trip_fall = $&found
  end
end

* LATCH OFFSET REFERRED TO THE INPUT
* A 10 mV threshold shift on one latch device moves the trip point by that shift over the
* integration gain. alter acts on the built circuit, so it must follow each reset.
set index = 0
foreach device xmna.nsg13_lv_nmos xmpa.nsg13_lv_pmos
  let found = $trip_rise
  let step = 0.016
  repeat 11
    alterparam trip = $&found
    alterparam od = 0
    alterparam pre = -100m
    reset
    alter n.xdut.$device delvto = 0.01
    tran 2p 2n
    let half = v(vdd)[0] / 2
    meas tran tfall when v(clkd)=$&half fall=2
    let tread = tfall - 20p
    meas tran level find v(q) at=$&tread
    if level > half
      let found = found - step
    else
      let found = found + step
    end
    let step = step / 2
  end
  let index = $index + 1
  set index = $&index
  if $index = 1
    set shifted_nmos = $&found
  else
    set shifted_pmos = $&found
  end
end

* RISING DECISION
alterparam trip = $trip_rise
alterparam od = 4m
alterparam pre = -100m
reset
tran 1p 2n
let half = v(vdd)[0] / 2
meas tran tclock when v(clkd)=$&half rise=2
meas tran trise trig v(clkd) val=$&half rise=2 targ v(q) val=$&half rise=1 td=$&tclock
set rise_s = $&trise

* FALLING DECISION
alterparam trip = $trip_fall
alterparam od = -4m
alterparam pre = 100m
reset
tran 1p 2n
let half = v(vdd)[0] / 2
meas tran tclock when v(clkd)=$&half rise=2
meas tran tfall trig v(clkd) val=$&half rise=2 targ v(q) val=$&half fall=1 td=$&tclock
let decision_rise_ps = $rise_s * 1e12
let decision_fall_ps = tfall * 1e12
let decision_ps = decision_rise_ps
if decision_fall_ps > decision_rise_ps
  let decision_ps = decision_fall_ps
end
let trip_rise_mv = ($trip_rise + 0.28) * 1000
let trip_fall_mv = ($trip_fall + 0.28) * 1000
let hysteresis_mv = trip_rise_mv - trip_fall_mv

* The capture register samples q 310 ps after the rising edge of clkd.
let capture_margin_ps = 310 - decision_ps
* A search that ends at the edge of its range has found no trip point, so it must not print a gain.
let moved_nmos = abs($shifted_nmos - $trip_rise)
let moved_pmos = abs($shifted_pmos - $trip_rise)
if moved_nmos > 0.0315 | moved_pmos > 0.0315
  echo Error: latch referral search reached the end of its range
else
  let latch_nmos_gain = 0.01 / moved_nmos
  let latch_pmos_gain = 0.01 / moved_pmos
  print latch_nmos_gain latch_pmos_gain
end
print trip_rise_mv trip_fall_mv hysteresis_mv decision_rise_ps decision_fall_ps decision_ps capture_margin_ps
.endc
.end
