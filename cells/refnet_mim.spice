* MIM-decoupled ladder of refnet's drawn area, for the kickback comparison only
.subckt refnet_mim vdd vss top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15

* LADDER
* refnet's segments, 25 ohm at typical
xr1 bot t1 vss rsil w=4u l=13.03u
xr2 t1 t2 vss rsil w=4u l=13.03u
xr3 t2 t3 vss rsil w=4u l=13.03u
xr4 t3 t4 vss rsil w=4u l=13.03u
xr5 t4 t5 vss rsil w=4u l=13.03u
xr6 t5 t6 vss rsil w=4u l=13.03u
xr7 t6 t7 vss rsil w=4u l=13.03u
xr8 t7 t8 vss rsil w=4u l=13.03u
xr9 t8 t9 vss rsil w=4u l=13.03u
xr10 t9 t10 vss rsil w=4u l=13.03u
xr11 t10 t11 vss rsil w=4u l=13.03u
xr12 t11 t12 vss rsil w=4u l=13.03u
xr13 t12 t13 vss rsil w=4u l=13.03u
xr14 t13 t14 vss rsil w=4u l=13.03u
xr15 t14 t15 vss rsil w=4u l=13.03u
xr16 t15 top vss rsil w=4u l=13.03u

* TAP CAPACITORS
* refnet's 3562 um2 shared by fifteen plates of 15.4 x 15.4 um, 357 fF each
xc1 t1 vss cap_cmim w=15.4u l=15.4u
xc2 t2 vss cap_cmim w=15.4u l=15.4u
xc3 t3 vss cap_cmim w=15.4u l=15.4u
xc4 t4 vss cap_cmim w=15.4u l=15.4u
xc5 t5 vss cap_cmim w=15.4u l=15.4u
xc6 t6 vss cap_cmim w=15.4u l=15.4u
xc7 t7 vss cap_cmim w=15.4u l=15.4u
xc8 t8 vss cap_cmim w=15.4u l=15.4u
xc9 t9 vss cap_cmim w=15.4u l=15.4u
xc10 t10 vss cap_cmim w=15.4u l=15.4u
xc11 t11 vss cap_cmim w=15.4u l=15.4u
xc12 t12 vss cap_cmim w=15.4u l=15.4u
xc13 t13 vss cap_cmim w=15.4u l=15.4u
xc14 t14 vss cap_cmim w=15.4u l=15.4u
xc15 t15 vss cap_cmim w=15.4u l=15.4u

* TAP WIRES
* Each comparator pin is wired straight to its tap, with no gate.
vp1 t1 rp1 0
vp2 t2 rp2 0
vp3 t3 rp3 0
vp4 t4 rp4 0
vp5 t5 rp5 0
vp6 t6 rp6 0
vp7 t7 rp7 0
vp8 t8 rp8 0
vp9 t9 rp9 0
vp10 t10 rp10 0
vp11 t11 rp11 0
vp12 t12 rp12 0
vp13 t13 rp13 0
vp14 t14 rp14 0
vp15 t15 rp15 0
vn1 t15 rn1 0
vn2 t14 rn2 0
vn3 t13 rn3 0
vn4 t12 rn4 0
vn5 t11 rn5 0
vn6 t10 rn6 0
vn7 t9 rn7 0
vn8 t8 rn8 0
vn9 t7 rn9 0
vn10 t6 rn10 0
vn11 t5 rn11 0
vn12 t4 rn12 0
vn13 t3 rn13 0
vn14 t2 rn14 0
vn15 t1 rn15 0
.ends
