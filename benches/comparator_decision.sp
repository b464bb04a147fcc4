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

* ENCODER INPUT
* The word register takes q on the rising edge of clkd. The encoder's therm pin takes up to
* 6.1 fF, its input buffer and the wire inside the block (doc/encoder_flow.rst), of which the
* flop's D pin gives 1.4 fF.
xflop r rb clkd q vdd vdd 0 sg13g2_dfrbp_1
xqload q 0 cparasitic c=4.7f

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
save vdd clkd q xdut.outa xdut.outb

* READ INSTANT
* The encoder's word register takes q on the rising edge of clkd that starts the next
* evaluation. Its latest arrival at the slow corner is this long before that edge
* (doc/encoder_flow.rst), and every search reads q there.
set read_before = 302e-12

* TRIP POINTS
* Each search starts from the opposite decision, so the two trip points differ by the hysteresis.
* alterparam takes effect at the next reset, so it always comes first.
foreach side 1 -1
  let found = -0.28
  let step = 0.064
  repeat 12
    alterparam trip = $&found
    alterparam od = 0
    let previous = -0.1 * $side
    alterparam pre = $&previous
    reset
    tran 2p 2.4n
    let half = v(vdd)[0] / 2
    meas tran tnext when v(clkd)=$&half rise=3
    let tread = tnext - $read_before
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
    tran 2p 2.4n
    let half = v(vdd)[0] / 2
    meas tran tnext when v(clkd)=$&half rise=3
    let tread = tnext - $read_before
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

* DECISION AT 4 MV
* The outputs have parted when the lower of outa and outb falls below a quarter of the supply,
* and q has settled at its last crossing of half the supply. q's transition is timed between
* its last crossings of 20% and 80% of the supply, the kit Liberty's slew points. The input
* stays past the trip point, so the next evaluation leaves q where it is.
foreach side 1 -1
  if $side > 0
    alterparam trip = $trip_rise
  else
    alterparam trip = $trip_fall
  end
  let overdrive = 0.004 * $side
  let previous = -0.1 * $side
  alterparam od = $&overdrive
  alterparam pre = $&previous
  reset
  tran 1p 2.4n
  let half = v(vdd)[0] / 2
  let quarter = v(vdd)[0] / 4
  meas tran tclock when v(clkd)=$&half rise=2
  meas tran treset when v(clkd)=$&half fall=2
  meas tran tnext when v(clkd)=$&half rise=3
  let lower = (v(xdut.outa) + v(xdut.outb) - abs(v(xdut.outa) - v(xdut.outb))) / 2
  meas tran tpart when lower=$&quarter fall=1 td=$&tclock
  meas tran tsettle when v(q)=$&half cross=LAST
  let low = v(vdd)[0] * 0.2
  let high = v(vdd)[0] * 0.8
  meas tran tlow when v(q)=$&low cross=LAST
  meas tran thigh when v(q)=$&high cross=LAST
  let part = (tpart - tclock) * 1e12
  let settle = (tsettle - tclock) * 1e12
  let transition = abs(thigh - tlow) * 1e12
  let reset_edge = (treset - tclock) * 1e12
  let read = (tnext - $read_before - tclock) * 1e12
  if $side > 0
    set part_rise = $&part
    set settle_rise = $&settle
    set transition_rise = $&transition
  else
    set part_fall = $&part
    set settle_fall = $&settle
    set transition_fall = $&transition
  end
  set reset_edge = $&reset_edge
  set read = $&read
end

* FASTEST DECISION
* The input steps 0.61 V past comparator 1's threshold, the bus's 0.33 V peak against its
* -0.28 V. The falling step stands for comparator 15 at the other end of the swing.
foreach side 1 -1
  let overdrive = 0.61 * $side
  let previous = -0.1 * $side
  alterparam trip = -0.28
  alterparam od = $&overdrive
  alterparam pre = $&previous
  reset
  tran 1p 2n
  let half = v(vdd)[0] / 2
  meas tran tclock when v(clkd)=$&half rise=2
  meas tran tq when v(q)=$&half cross=1 td=$&tclock
  let fast = (tq - tclock) * 1e12
  if $side > 0
    set fast_rise = $&fast
  else
    set fast_fall = $&fast
  end
end

* FIGURES
let trip_rise_mv = ($trip_rise + 0.28) * 1000
let trip_fall_mv = ($trip_fall + 0.28) * 1000
let hysteresis_mv = trip_rise_mv - trip_fall_mv

let reset_edge_ps = $reset_edge
let read_ps = $read
let part_rise_ps = $part_rise
let part_fall_ps = $part_fall
let settle_rise_ps = $settle_rise
let settle_fall_ps = $settle_fall
let part_rise_from_reset_ps = part_rise_ps - reset_edge_ps
let part_fall_from_reset_ps = part_fall_ps - reset_edge_ps
let settle_rise_from_reset_ps = settle_rise_ps - reset_edge_ps
let settle_fall_from_reset_ps = settle_fall_ps - reset_edge_ps
let part_ps = part_rise_ps
if part_fall_ps > part_rise_ps
  let part_ps = part_fall_ps
end
let part_to_q_rise_ps = settle_rise_ps - part_rise_ps
let part_to_q_fall_ps = settle_fall_ps - part_fall_ps
let part_to_q_ps = part_to_q_rise_ps
if part_to_q_fall_ps > part_to_q_rise_ps
  let part_to_q_ps = part_to_q_fall_ps
end
let settle_ps = settle_rise_ps
if settle_fall_ps > settle_rise_ps
  let settle_ps = settle_fall_ps
end
* The outputs must part 50 ps ahead of the reset edge, 450 ps after clkd rises.
let part_margin_ps = 450 - part_ps
let read_margin_ps = read_ps - settle_ps
let q_rise_ps = $transition_rise
let q_fall_ps = $transition_fall
let fast_rise_ps = $fast_rise
let fast_fall_ps = $fast_fall
let fast_ps = fast_rise_ps
if fast_fall_ps < fast_rise_ps
  let fast_ps = fast_fall_ps
end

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
print trip_rise_mv trip_fall_mv hysteresis_mv
print reset_edge_ps read_ps part_rise_ps part_fall_ps part_rise_from_reset_ps part_fall_from_reset_ps
print settle_rise_ps settle_fall_ps settle_rise_from_reset_ps settle_fall_from_reset_ps
print part_ps part_margin_ps part_to_q_rise_ps part_to_q_fall_ps part_to_q_ps settle_ps read_margin_ps
print q_rise_ps q_fall_ps
print fast_rise_ps fast_fall_ps fast_ps
.endc
.end
