* MIM-decoupled ladder of refnet's drawn area, for the kickback comparison only
.subckt refnet_mim vdd vss top bot t8 rp1 rp2 rp3 rp4 rp5 rp6 rp7 rp8 rp9 rp10 rp11 rp12 rp13 rp14 rp15
+ rn1 rn2 rn3 rn4 rn5 rn6 rn7 rn8 rn9 rn10 rn11 rn12 rn13 rn14 rn15
+ vinp vinn sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15
+ sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15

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
* refnet's area less its mirror gates, 3562 um2, shared by fifteen plates of 15.4 x 15.4 um,
* 357 fF each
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

* MIRROR GATES
* refnet's signal side as schematic devices, so that the two networks differ only in their
* reference side
xmnsp1 vinp vdd sp1 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp1 sp1 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn1 vinn vdd sn1 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn1 sn1 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp2 vinp vdd sp2 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp2 sp2 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn2 vinn vdd sn2 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn2 sn2 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp3 vinp vdd sp3 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp3 sp3 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn3 vinn vdd sn3 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn3 sn3 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp4 vinp vdd sp4 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp4 sp4 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn4 vinn vdd sn4 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn4 sn4 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp5 vinp vdd sp5 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp5 sp5 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn5 vinn vdd sn5 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn5 sn5 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp6 vinp vdd sp6 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp6 sp6 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn6 vinn vdd sn6 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn6 sn6 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp7 vinp vdd sp7 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp7 sp7 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn7 vinn vdd sn7 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn7 sn7 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp8 vinp vdd sp8 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp8 sp8 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn8 vinn vdd sn8 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn8 sn8 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp9 vinp vdd sp9 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp9 sp9 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn9 vinn vdd sn9 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn9 sn9 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp10 vinp vdd sp10 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp10 sp10 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn10 vinn vdd sn10 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn10 sn10 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp11 vinp vdd sp11 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp11 sp11 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn11 vinn vdd sn11 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn11 sn11 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp12 vinp vdd sp12 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp12 sp12 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn12 vinn vdd sn12 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn12 sn12 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp13 vinp vdd sp13 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp13 sp13 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn13 vinn vdd sn13 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn13 sn13 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp14 vinp vdd sp14 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp14 sp14 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn14 vinn vdd sn14 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn14 sn14 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsp15 vinp vdd sp15 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsp15 sp15 vss vinp vinp sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
xmnsn15 vinn vdd sn15 vss sg13_lv_nmos w=10.2u l=0.5u ng=2 m=1
xmpsn15 sn15 vss vinn vinn sg13_lv_pmos w=20.4u l=0.25u ng=4 m=1
.ends
