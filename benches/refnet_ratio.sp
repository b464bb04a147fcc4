refnet gate on-resistance against the source resistance of tap 8

* SUPPLY
vdd vdd 0 {vdd}

* LADDER ENDS
* The rsil pair stands in for the buffer's output impedance of about 5 ohm.
vtop top_in 0 0.86
vbot bot_in 0 0.54
xrtop top_in top 0 rsil w=4u l=1.575u
xrbot bot_in bot 0 rsil w=4u l=1.575u

xdut vdd 0 top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 refnet

* INPUT BUS
* Held at the input common mode, with the mirror gates' comparator side open.
vinp vinp 0 0.70
vinn vinn 0 0.70

* TEST CURRENT
* The comparator side is left open, so the whole test current crosses the gate into the tap.
itest 0 inj dc 0 ac 1
vprobe inj rp8 0

.control
set num_threads=1
save t8 rp8 vprobe#branch
ac lin 1 100k 100k
let r1 = real(v(t8) / i(vprobe))
let r2 = real((v(rp8) - v(t8)) / i(vprobe))
let ratio = r2 / r1
echo "r1_ohm = $&r1"
echo "r2_ohm = $&r2"
echo "r2_over_r1 = $&ratio"
.endc
.end
