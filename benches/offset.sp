comparator input offset at comparators 1 and 8, successive approximation

* SUPPLIES
vsup vdd 0 {vdd}

* CLOCK
* The other thirteen comparators load clkd with their clocked gates and clkc with their
* compensation devices, whose gates sit near the common mode.
vclk clksrc 0 pulse(0 {vdd} 0.05n 30p 30p 470p 1n)
xrclk clksrc clk 0 rsil w=2u l=13u
xbuf vdd 0 clk clkd clkc clkbuf
xspine clkd 0 cparasitic c=0.9p
vmid mid 0 0.7
xcompload clkc mid clkc 0 sg13_lv_nmos w=19u l=0.5u ng=2 m=52
xinv clkb clkd vdd 0 sg13g2_inv_1

* TAP FILTERS
.subckt tapsource out vss level=0.7
vtap top vss {level}
xr1 top tap vss rsil w=2u l=5.9u
xc1 tap vss cap_cmim w=9.9u l=9.9u
xr2 tap out vss rppd w=1u l=1.65u
.ends
.subckt tappair outp outn vss level=0.7
vtap top vss {level}
xr1 top tap vss rsil w=2u l=5.9u
xc1 tap vss cap_cmim w=9.9u l=9.9u
xr2 tap outp vss rppd w=1u l=1.65u
xr3 tap outn vss rppd w=1u l=1.65u
.ends

* COMPARATOR 1
xtap1 rp1 0 tapsource level=0.56
xtap15 rn1 0 tapsource level=0.84
vinp1 inpsrc1 0 0.56
vinn1 innsrc1 0 0.84
xrinp1 inpsrc1 inp1 0 rsil w=2u l=13u
xrinn1 innsrc1 inn1 0 rsil w=2u l=13u
xcinp1 inp1 0 cparasitic c=100f
xcinn1 inn1 0 cparasitic c=100f
xcomp1 vdd 0 clkd clkc inp1 inn1 rp1 rn1 q1 comparator
xflop1 r1 rb1 clkb q1 vdd vdd 0 sg13g2_dfrbp_1

* COMPARATOR 8
xtap8 rp8 rn8 0 tappair level=0.70
vinp8 inpsrc8 0 0.70
vinn8 innsrc8 0 0.70
xrinp8 inpsrc8 inp8 0 rsil w=2u l=13u
xrinn8 innsrc8 inn8 0 rsil w=2u l=13u
xcinp8 inp8 0 cparasitic c=100f
xcinn8 inn8 0 cparasitic c=100f
xcomp8 vdd 0 clkd clkc inp8 inn8 rp8 rn8 q8 comparator
xflop8 r8 rb8 clkb q8 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd clkd q1 q8

* SEARCH
* Each step evaluates twice and reads q 302 ps before the third rising edge, where the encoder's
* word register samples the second decision. Reset reloads the circuit, so the sources are altered after it.
let vcm = 0.70
let trip1 = -0.28
let trip8 = 0
let step = 0.064
repeat 12
  reset
  alter @vinp1[dc] = vcm + trip1 / 2
  alter @vinn1[dc] = vcm - trip1 / 2
  alter @vinp8[dc] = vcm + trip8 / 2
  alter @vinn8[dc] = vcm - trip8 / 2
  tran 2p 2.1n
  let half = v(vdd)[0] / 2
  meas tran tsecond when v(clkd)=$&half rise=2
  let tread = tsecond + 1n - 302p
  meas tran read1 find v(q1) at=$&tread
  meas tran read8 find v(q8) at=$&tread
  if read1 > half
    let trip1 = trip1 - step
  else
    let trip1 = trip1 + step
  end
  if read8 > half
    let trip8 = trip8 - step
  else
    let trip8 = trip8 + step
  end
  let step = step / 2
end

let offset_mv = (trip1 + 0.28) * 1000
let offset8_mv = trip8 * 1000
print offset_mv offset8_mv
.endc
.end
