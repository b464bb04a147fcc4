refnet gate filter, one tap and its comparators in small signal

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE BUFFER STAND-IN
* About 5 ohm of rsil at each ladder end in place of the buffer's output impedance.
vtop topsrc 0 0.86
vbot botsrc 0 0.54
xrtop topsrc top 0 rsil w=4u l=1.575u
xrbot botsrc bot 0 rsil w=4u l=1.575u

xdut vdd 0 top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 refnet

* CLOCK
* Low at the operating point, then one rising edge, after which it stays high.
vclk clksrc 0 pwl(0 0 0.1n 0 0.13n {vdd})
xrclk clksrc clk 0 rsil w=2u l=13.07u
xbuf vdd 0 clk clkd clkc clkbuf

* INPUTS
* Half an LSB apart, so that every comparator decides once the clock is high.
vinp inpsrc 0 0.71
vinn innsrc 0 0.69
xrinp inpsrc vinp 0 rsil w=2u l=13.07u
xrinn innsrc vinn 0 rsil w=2u l=13.07u
xcinp vinp 0 cparasitic c=100f
xcinn vinn 0 cparasitic c=100f

* COMPARATORS
xc1 vdd 0 clkd clkc sp1 sn1 rp1 rn1 q1 comparator
xc2 vdd 0 clkd clkc sp2 sn2 rp2 rn2 q2 comparator
xc3 vdd 0 clkd clkc sp3 sn3 rp3 rn3 q3 comparator
xc4 vdd 0 clkd clkc sp4 sn4 rp4 rn4 q4 comparator
xc5 vdd 0 clkd clkc sp5 sn5 rp5 rn5 q5 comparator
xc6 vdd 0 clkd clkc sp6 sn6 rp6 rn6 q6 comparator
xc7 vdd 0 clkd clkc sp7 sn7 rp7 rn7 q7 comparator
xc8 vdd 0 clkd clkc sp8 sn8 rp8 rn8 q8 comparator
xc9 vdd 0 clkd clkc sp9 sn9 rp9 rn9 q9 comparator
xc10 vdd 0 clkd clkc sp10 sn10 rp10 rn10 q10 comparator
xc11 vdd 0 clkd clkc sp11 sn11 rp11 rn11 q11 comparator
xc12 vdd 0 clkd clkc sp12 sn12 rp12 rn12 q12 comparator
xc13 vdd 0 clkd clkc sp13 sn13 rp13 rn13 q13 comparator
xc14 vdd 0 clkd clkc sp14 sn14 rp14 rn14 q14 comparator
xc15 vdd 0 clkd clkc sp15 sn15 rp15 rn15 q15 comparator

* ROUTES
.include $ROOT/benches/routes.inc
xl1 qb1 q1 vdd 0 sg13g2_inv_1
xl2 qb2 q2 vdd 0 sg13g2_inv_1
xl3 qb3 q3 vdd 0 sg13g2_inv_1
xl4 qb4 q4 vdd 0 sg13g2_inv_1
xl5 qb5 q5 vdd 0 sg13g2_inv_1
xl6 qb6 q6 vdd 0 sg13g2_inv_1
xl7 qb7 q7 vdd 0 sg13g2_inv_1
xl8 qb8 q8 vdd 0 sg13g2_inv_1
xl9 qb9 q9 vdd 0 sg13g2_inv_1
xl10 qb10 q10 vdd 0 sg13g2_inv_1
xl11 qb11 q11 vdd 0 sg13g2_inv_1
xl12 qb12 q12 vdd 0 sg13g2_inv_1
xl13 qb13 q13 vdd 0 sg13g2_inv_1
xl14 qb14 q14 vdd 0 sg13g2_inv_1
xl15 qb15 q15 vdd 0 sg13g2_inv_1

* TEST CURRENTS
* Each current is a unit in .ac and a tone of its own in the transient. The tones sit on a 25 MHz
* grid, so that the 40 ns from 6 ns holds a whole number of periods of each.
iinjp1 0 injp1 dc 0 ac 0 sin(0 20u 100meg 2n)
vprobep1 injp1 rp1 0
iinjn1 0 injn1 dc 0 ac 0 sin(0 20u 125meg 2n)
vproben1 injn1 rn15 0
iinjp4 0 injp4 dc 0 ac 0 sin(0 20u 150meg 2n)
vprobep4 injp4 rp4 0
iinjn4 0 injn4 dc 0 ac 0 sin(0 20u 175meg 2n)
vproben4 injn4 rn12 0
iinjp8 0 injp8 dc 0 ac 0 sin(0 20u 200meg 2n)
vprobep8 injp8 rp8 0
iinjn8 0 injn8 dc 0 ac 0 sin(0 20u 225meg 2n)
vproben8 injn8 rn8 0
iinjp15 0 injp15 dc 0 ac 0 sin(0 20u 250meg 2n)
vprobep15 injp15 rp15 0
iinjn15 0 injn15 dc 0 ac 0 sin(0 20u 275meg 2n)
vproben15 injn15 rn1 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sep = _
set txt = .txt

* CASES
* Each case injects at the comparator side of one gate and records its tap, the two
* neighbouring taps and the far side of the tap's second gate.
set cases = ( p1 n1 p4 n4 p8 n8 p15 n15 )
set taps = ( xdut.t1 xdut.t1 xdut.t4 xdut.t4 t8 t8 xdut.t15 xdut.t15 )
set lefts = ( bot bot xdut.t3 xdut.t3 xdut.t7 xdut.t7 xdut.t14 xdut.t14 )
set rights = ( xdut.t2 xdut.t2 xdut.t5 xdut.t5 xdut.t9 xdut.t9 top top )
set outputs = ( rp1 rn15 rp4 rn12 rp8 rn8 rp15 rn1 )
set siblings = ( rn15 rp1 rn12 rp4 rn8 rp8 rn1 rp15 )
save bot top t8 xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t7 xdut.t9 xdut.t14 xdut.t15
save rp1 rn15 rp4 rn12 rp8 rn8 rp15 rn1
save vprobep1#branch vproben1#branch vprobep4#branch vproben4#branch
save vprobep8#branch vproben8#branch vprobep15#branch vproben15#branch

* CLOCK LOW
let index = 1
foreach case $cases
  set tap = $taps[$&index]
  set left = $lefts[$&index]
  set right = $rights[$&index]
  set output = $outputs[$&index]
  set sibling = $siblings[$&index]
  alter iinj$case acmag = 1
  ac dec 20 100k 10g
  let tap_re = real(v($tap))
  let tap_im = imag(v($tap))
  let left_re = real(v($left))
  let left_im = imag(v($left))
  let right_re = real(v($right))
  let right_im = imag(v($right))
  let output_re = real(v($output))
  let output_im = imag(v($output))
  let sibling_re = real(v($sibling))
  let sibling_im = imag(v($sibling))
  let current_re = real(i(vprobe$case))
  let current_im = imag(i(vprobe$case))
  wrdata gate_low$sep$case$txt tap_re tap_im left_re left_im right_re right_im output_re output_im sibling_re sibling_im current_re current_im
  alter iinj$case acmag = 0
  destroy all
  let index = index + 1
end

* CLOCK HIGH
* An operating point with the clock held high often leaves a latch balanced, which loads its
* inputs unlike a decided one. The latches therefore decide in a transient, and the tones run
* once they have settled.
option method=gear reltol=1e-4
tran 20p 46n 0 20p
linearize
let t0 = v(bot)
let t1 = v(xdut.t1)
let t2 = v(xdut.t2)
let t3 = v(xdut.t3)
let t4 = v(xdut.t4)
let t5 = v(xdut.t5)
let t7 = v(xdut.t7)
let t9 = v(xdut.t9)
let t14 = v(xdut.t14)
let t15 = v(xdut.t15)
let t16 = v(top)
let ip1 = i(vprobep1)
let in1 = i(vproben1)
let ip4 = i(vprobep4)
let in4 = i(vproben4)
let ip8 = i(vprobep8)
let in8 = i(vproben8)
let ip15 = i(vprobep15)
let in15 = i(vproben15)
wrdata gate_high.txt t0 t1 t2 t3 t4 t5 t7 t8 t9 t14 t15 t16 rp1 rn15 rp4 rn12 rp8 rn8 rp15 rn1 ip1 in1 ip4 in4 ip8 in8 ip15 in15
.endc
.end
