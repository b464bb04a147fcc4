* refbuf loop gain with the ladder and fifteen comparators as load, Middlebrook double injection

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ibias 20u
rib vdd ibias 1meg

* REFERENCES
vrefp refp 0 0.86
vrefn refn 0 0.54
rrefp refp vrefp_in 50
rrefn refn vrefn_in 50

* INPUT AT MID-SCALE AND CLOCK HELD LOW
vcm incm 0 0.7
rinp incm vinp 50
rinn incm vinn 50
xcinp vinp 0 cparasitic c=100f
xcinn vinn 0 cparasitic c=100f
vclk clksrc 0 0
rclk clksrc clk 50
xclk vdd 0 clk clkd clkc clkbuf

* BUFFER, LADDER AND COMPARATORS
vbuf vdd vddbuf 0
xbuf vddbuf 0 ibias vrefp_in vrefn_in top bot topfb botfb t8 refbuf
xnet vdd 0 top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 refnet
xcwtop top 0 cparasitic c=20f
xcwbot bot 0 cparasitic c=20f
xcmp1 vdd 0 clkd clkc sp1 sn1 rp1 rn1 q1 comparator
xcmp2 vdd 0 clkd clkc sp2 sn2 rp2 rn2 q2 comparator
xcmp3 vdd 0 clkd clkc sp3 sn3 rp3 rn3 q3 comparator
xcmp4 vdd 0 clkd clkc sp4 sn4 rp4 rn4 q4 comparator
xcmp5 vdd 0 clkd clkc sp5 sn5 rp5 rn5 q5 comparator
xcmp6 vdd 0 clkd clkc sp6 sn6 rp6 rn6 q6 comparator
xcmp7 vdd 0 clkd clkc sp7 sn7 rp7 rn7 q7 comparator
xcmp8 vdd 0 clkd clkc sp8 sn8 rp8 rn8 q8 comparator
xcmp9 vdd 0 clkd clkc sp9 sn9 rp9 rn9 q9 comparator
xcmp10 vdd 0 clkd clkc sp10 sn10 rp10 rn10 q10 comparator
xcmp11 vdd 0 clkd clkc sp11 sn11 rp11 rn11 q11 comparator
xcmp12 vdd 0 clkd clkc sp12 sn12 rp12 rn12 q12 comparator
xcmp13 vdd 0 clkd clkc sp13 sn13 rp13 rn13 q13 comparator
xcmp14 vdd 0 clkd clkc sp14 sn14 rp14 rn14 q14 comparator
xcmp15 vdd 0 clkd clkc sp15 sn15 rp15 rn15 q15 comparator

* ROUTES
.include $ROOT/benches/routes.inc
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

* LOOP BREAK
* The feedback pins are joined to the ladder ends through zero-volt sources, so the
* operating point is that of the closed loop. Each AC run sets one injection.
vinjt topfb top dc 0 ac 0
vinjb botfb bot dc 0 ac 0
iinjt 0 topfb dc 0 ac 0
iinjb 0 botfb dc 0 ac 0

.control
set num_threads=1
* Gmin stepping does not converge on this circuit, so each operating point starts with
* source stepping.
option gminsteps=0
save v(top) v(bot) v(topfb) v(botfb) v(vdd) i(vinjt) i(vinjb) i(vbuf) v(xbuf.sa) v(xbuf.sb) v(xbuf.x1) v(xbuf.x2)
op
let span_mv = 1000*(v(top) - v(bot))
let cm_mv = 500*(v(top) + v(bot))
let refbuf_mw = 1000*v(vdd)*i(vbuf)
print span_mv cm_mv refbuf_mw

* DIFFERENTIAL, VOLTAGE
alter @vinjt[acmag] = 1
alter @vinjb[acmag] = 1
alter @vinjb[acphase] = 180
ac dec 20 10 10g
let tv_dm = -(v(top) - v(bot))/(v(topfb) - v(botfb))
let a1 = (v(xbuf.x2) - v(xbuf.x1))/(v(xbuf.sa) - v(xbuf.sb))

* DIFFERENTIAL, CURRENT
alter @vinjt[acmag] = 0
alter @vinjb[acmag] = 0
alter @iinjt[acmag] = 1
alter @iinjb[acmag] = 1
alter @iinjb[acphase] = 180
ac dec 20 10 10g
let iy = i(vinjt) - i(vinjb)
let ti_dm = iy/(2 - iy)

* COMMON MODE, VOLTAGE
alter @iinjt[acmag] = 0
alter @iinjb[acmag] = 0
alter @vinjt[acmag] = 1
alter @vinjb[acmag] = 1
alter @vinjb[acphase] = 0
ac dec 20 10 10g
let tv_cm = -(v(top) + v(bot))/(v(topfb) + v(botfb))

* COMMON MODE, CURRENT
alter @vinjt[acmag] = 0
alter @vinjb[acmag] = 0
alter @iinjt[acmag] = 1
alter @iinjb[acmag] = 1
alter @iinjb[acphase] = 0
ac dec 20 10 10g
let iy = i(vinjt) + i(vinjb)
let ti_cm = iy/(2 - iy)

let tv_dm_re = real(ac1.tv_dm)
let tv_dm_im = imag(ac1.tv_dm)
let ti_dm_re = real(ac2.ti_dm)
let ti_dm_im = imag(ac2.ti_dm)
let tv_cm_re = real(ac3.tv_cm)
let tv_cm_im = imag(ac3.tv_cm)
let ti_cm_re = real(ac4.ti_cm)
let ti_cm_im = imag(ac4.ti_cm)
let a1_re = real(ac1.a1)
let a1_im = imag(ac1.a1)
set wr_singlescale
set wr_vecnames
wrdata loopgain.txt tv_dm_re tv_dm_im ti_dm_re ti_dm_im tv_cm_re tv_cm_im ti_cm_re ti_cm_im a1_re a1_im
.endc
.end
