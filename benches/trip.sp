comparator 1's trip point, clock buffer and its other loads as in the comparator testbenches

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

* TRIP POINT
* The search starts each run from the opposite decision, and reads q 302 ps before the next
* rising edge, where the encoder's word register samples it. alterparam takes effect at the next reset, so it always comes first.
let found = -0.28
let step = 0.064
repeat 12
  alterparam trip = $&found
  alterparam od = 0
  alterparam pre = -0.1
  reset
  tran 2p 2.1n
  let half = v(vdd)[0] / 2
  meas tran tsecond when v(clkd)=$&half rise=2
  let tread = tsecond + 1n - 302p
  meas tran level find v(q) at=$&tread
  if level > half
    let found = found - step
  else
    let found = found + step
  end
  let step = step / 2
end
* A search that ends at the edge of its range has found no trip point.
let trip_mv = (found + 0.28) * 1000
if abs(trip_mv) > 126
  echo Error: trip search reached the end of its range
else
  print trip_mv
end
.endc
.end
