refnet gate on-resistance against tap voltage, ladder held flat

* SUPPLY
vdd vdd 0 {vdd}

* LADDER ENDS
* Both ends are driven to one level so that every tap sits at it, and the level is stepped in
* the control block. The rsil pair stands in for the buffer's output impedance of about 5 ohm.
vlevel level 0 0.70
xrtop level top 0 rsil w=4u l=1.575u
xrbot level bot 0 rsil w=4u l=1.575u

xdut vdd 0 top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 refnet

* INPUT BUS
* Held at the input common mode, with the mirror gates' comparator side open.
vinp vinp 0 0.70
vinn vinn 0 0.70

* TEST CURRENT
* The comparator side of the gate is left open, so the whole test current crosses the gate.
itest 0 inj dc 0 ac 1
vprobe inj rp8 0

.control
set num_threads=1
save t8 rp8 vprobe#branch
let worst = 0
foreach millivolts 540 560 580 600 620 640 660 680 700 720 740 760 780 800 820 840 860
  let level = $millivolts / 1000
  alter vlevel dc = $&level
  ac lin 1 100k 100k
  let ohms = real((v(rp8) - v(t8)) / i(vprobe))
  echo "r2_ohm_$millivolts = $&ohms"
  if ohms > worst
    let worst = ohms
  end
  destroy all
end
echo "r2_max_ohm = $&worst"
.endc
.end
