kickback with the input toggling full scale every clock
.include $ROOT/build/netlists/quantizer.spice
.include $ROOT/benches/fixture.inc

* -300 mV and +300 mV on alternate periods, changing in the reset phase
vinp inp_src 0 pulse(0.55 0.85 0.85n 30p 30p 970p 2n)
vinn inn_src 0 pulse(0.85 0.55 0.85n 30p 30p 970p 2n)

* Gmin stepping does not converge on the whole converter, so the operating point starts
* with source stepping.
.option method=gear reltol=1e-4 gminsteps=0
* the signal pins behind the mirror gates are saved for the common-mode difference
.save v(clkd) v(xdut.clkc) v(vinp) v(vinn) v(xdut.top) v(xdut.bot) v(xdut.rp1) v(xdut.rp2) v(xdut.rp3) v(xdut.rp4) v(xdut.rp5) v(xdut.rp6) v(xdut.rp7) v(xdut.rp8) v(xdut.rp9) v(xdut.rp10) v(xdut.rp11) v(xdut.rp12) v(xdut.rp13) v(xdut.rp14) v(xdut.rp15) v(xdut.rn1) v(xdut.rn2) v(xdut.rn3) v(xdut.rn4) v(xdut.rn5) v(xdut.rn6) v(xdut.rn7) v(xdut.rn8) v(xdut.rn9) v(xdut.rn10) v(xdut.rn11) v(xdut.rn12) v(xdut.rn13) v(xdut.rn14) v(xdut.rn15)
.save v(xdut.sp1) v(xdut.sp2) v(xdut.sp3) v(xdut.sp4) v(xdut.sp5) v(xdut.sp6) v(xdut.sp7) v(xdut.sp8) v(xdut.sp9) v(xdut.sp10) v(xdut.sp11) v(xdut.sp12) v(xdut.sp13) v(xdut.sp14) v(xdut.sp15)
.save v(xdut.sn1) v(xdut.sn2) v(xdut.sn3) v(xdut.sn4) v(xdut.sn5) v(xdut.sn6) v(xdut.sn7) v(xdut.sn8) v(xdut.sn9) v(xdut.sn10) v(xdut.sn11) v(xdut.sn12) v(xdut.sn13) v(xdut.sn14) v(xdut.sn15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]

* the same circuit with its clock held low
alter @vclk[pulse] = [ 0 0 0.2n 30p 30p 470p 1n ]
* With the clock held only the input moves, so the step may grow to 50 ps between its edges.
tran 5p 30n 0 50p
let clkd = v(clkd)
let vinp = v(vinp)
let vinn = v(vinn)
let top = v(xdut.top)
let bot = v(xdut.bot)
let rp1 = v(xdut.rp1)
let rp2 = v(xdut.rp2)
let rp3 = v(xdut.rp3)
let rp4 = v(xdut.rp4)
let rp5 = v(xdut.rp5)
let rp6 = v(xdut.rp6)
let rp7 = v(xdut.rp7)
let rp8 = v(xdut.rp8)
let rp9 = v(xdut.rp9)
let rp10 = v(xdut.rp10)
let rp11 = v(xdut.rp11)
let rp12 = v(xdut.rp12)
let rp13 = v(xdut.rp13)
let rp14 = v(xdut.rp14)
let rp15 = v(xdut.rp15)
let rn1 = v(xdut.rn1)
let rn2 = v(xdut.rn2)
let rn3 = v(xdut.rn3)
let rn4 = v(xdut.rn4)
let rn5 = v(xdut.rn5)
let rn6 = v(xdut.rn6)
let rn7 = v(xdut.rn7)
let rn8 = v(xdut.rn8)
let rn9 = v(xdut.rn9)
let rn10 = v(xdut.rn10)
let rn11 = v(xdut.rn11)
let rn12 = v(xdut.rn12)
let rn13 = v(xdut.rn13)
let rn14 = v(xdut.rn14)
let rn15 = v(xdut.rn15)
let sp1 = v(xdut.sp1)
let sp2 = v(xdut.sp2)
let sp3 = v(xdut.sp3)
let sp4 = v(xdut.sp4)
let sp5 = v(xdut.sp5)
let sp6 = v(xdut.sp6)
let sp7 = v(xdut.sp7)
let sp8 = v(xdut.sp8)
let sp9 = v(xdut.sp9)
let sp10 = v(xdut.sp10)
let sp11 = v(xdut.sp11)
let sp12 = v(xdut.sp12)
let sp13 = v(xdut.sp13)
let sp14 = v(xdut.sp14)
let sp15 = v(xdut.sp15)
let sn1 = v(xdut.sn1)
let sn2 = v(xdut.sn2)
let sn3 = v(xdut.sn3)
let sn4 = v(xdut.sn4)
let sn5 = v(xdut.sn5)
let sn6 = v(xdut.sn6)
let sn7 = v(xdut.sn7)
let sn8 = v(xdut.sn8)
let sn9 = v(xdut.sn9)
let sn10 = v(xdut.sn10)
let sn11 = v(xdut.sn11)
let sn12 = v(xdut.sn12)
let sn13 = v(xdut.sn13)
let sn14 = v(xdut.sn14)
let sn15 = v(xdut.sn15)
linearize vinp vinn top bot rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
wrdata held.txt vinp vinn top bot rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15

alter @vclk[pulse] = [ 0 $&supply 0.2n 30p 30p 470p 1n ]
tran 5p 30n
let clkd = v(clkd)
let clkc = v(xdut.clkc)
let vinp = v(vinp)
let vinn = v(vinn)
let top = v(xdut.top)
let bot = v(xdut.bot)
let rp1 = v(xdut.rp1)
let rp2 = v(xdut.rp2)
let rp3 = v(xdut.rp3)
let rp4 = v(xdut.rp4)
let rp5 = v(xdut.rp5)
let rp6 = v(xdut.rp6)
let rp7 = v(xdut.rp7)
let rp8 = v(xdut.rp8)
let rp9 = v(xdut.rp9)
let rp10 = v(xdut.rp10)
let rp11 = v(xdut.rp11)
let rp12 = v(xdut.rp12)
let rp13 = v(xdut.rp13)
let rp14 = v(xdut.rp14)
let rp15 = v(xdut.rp15)
let rn1 = v(xdut.rn1)
let rn2 = v(xdut.rn2)
let rn3 = v(xdut.rn3)
let rn4 = v(xdut.rn4)
let rn5 = v(xdut.rn5)
let rn6 = v(xdut.rn6)
let rn7 = v(xdut.rn7)
let rn8 = v(xdut.rn8)
let rn9 = v(xdut.rn9)
let rn10 = v(xdut.rn10)
let rn11 = v(xdut.rn11)
let rn12 = v(xdut.rn12)
let rn13 = v(xdut.rn13)
let rn14 = v(xdut.rn14)
let rn15 = v(xdut.rn15)
let sp1 = v(xdut.sp1)
let sp2 = v(xdut.sp2)
let sp3 = v(xdut.sp3)
let sp4 = v(xdut.sp4)
let sp5 = v(xdut.sp5)
let sp6 = v(xdut.sp6)
let sp7 = v(xdut.sp7)
let sp8 = v(xdut.sp8)
let sp9 = v(xdut.sp9)
let sp10 = v(xdut.sp10)
let sp11 = v(xdut.sp11)
let sp12 = v(xdut.sp12)
let sp13 = v(xdut.sp13)
let sp14 = v(xdut.sp14)
let sp15 = v(xdut.sp15)
let sn1 = v(xdut.sn1)
let sn2 = v(xdut.sn2)
let sn3 = v(xdut.sn3)
let sn4 = v(xdut.sn4)
let sn5 = v(xdut.sn5)
let sn6 = v(xdut.sn6)
let sn7 = v(xdut.sn7)
let sn8 = v(xdut.sn8)
let sn9 = v(xdut.sn9)
let sn10 = v(xdut.sn10)
let sn11 = v(xdut.sn11)
let sn12 = v(xdut.sn12)
let sn13 = v(xdut.sn13)
let sn14 = v(xdut.sn14)
let sn15 = v(xdut.sn15)
linearize clkd clkc vinp vinn top bot rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
wrdata clocked.txt clkd clkc vinp vinn top bot rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15 rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15
.endc
.end
