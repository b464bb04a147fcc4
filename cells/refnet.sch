v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=top}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=bot}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=t8}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=rp1}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=rp2}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=rp3}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=rp4}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=rp5}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=rp6}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=rp7}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=rp8}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=rp9}
C {iopin.sym} -600 20 0 0 {name=p15 lab=rp10}
C {iopin.sym} -600 50 0 0 {name=p16 lab=rp11}
C {iopin.sym} -600 80 0 0 {name=p17 lab=rp12}
C {iopin.sym} -600 110 0 0 {name=p18 lab=rp13}
C {iopin.sym} -600 140 0 0 {name=p19 lab=rp14}
C {iopin.sym} -600 170 0 0 {name=p20 lab=rp15}
C {iopin.sym} -600 200 0 0 {name=p21 lab=rn1}
C {iopin.sym} -600 230 0 0 {name=p22 lab=rn2}
C {iopin.sym} -600 260 0 0 {name=p23 lab=rn3}
C {iopin.sym} -600 290 0 0 {name=p24 lab=rn4}
C {iopin.sym} -600 320 0 0 {name=p25 lab=rn5}
C {iopin.sym} -600 350 0 0 {name=p26 lab=rn6}
C {iopin.sym} -600 380 0 0 {name=p27 lab=rn7}
C {iopin.sym} -600 410 0 0 {name=p28 lab=rn8}
C {iopin.sym} -600 440 0 0 {name=p29 lab=rn9}
C {iopin.sym} -600 470 0 0 {name=p30 lab=rn10}
C {iopin.sym} -600 500 0 0 {name=p31 lab=rn11}
C {iopin.sym} -600 530 0 0 {name=p32 lab=rn12}
C {iopin.sym} -600 560 0 0 {name=p33 lab=rn13}
C {iopin.sym} -600 590 0 0 {name=p34 lab=rn14}
C {iopin.sym} -600 620 0 0 {name=p35 lab=rn15}
T {LADDER} -40 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/rsil.sym} 0 -300 0 0 {name=RDT w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -270 0 1 {name=l2 sig_type=std_logic lab=top}
T {end dummy, both heads on top, carries no current} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 3100 0 0 {name=R1 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 1 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 3130 0 1 {name=l4 sig_type=std_logic lab=bot}
C {sg13g2_pr/rsil.sym} 0 2900 0 0 {name=R2 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2870 0 1 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 2930 0 1 {name=l6 sig_type=std_logic lab=t1}
C {sg13g2_pr/rsil.sym} 0 2700 0 0 {name=R3 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 1 {name=l7 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 2730 0 1 {name=l8 sig_type=std_logic lab=t2}
C {sg13g2_pr/rsil.sym} 0 2500 0 0 {name=R4 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l9 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 2530 0 1 {name=l10 sig_type=std_logic lab=t3}
C {sg13g2_pr/rsil.sym} 0 2300 0 0 {name=R5 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2270 0 1 {name=l11 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 2330 0 1 {name=l12 sig_type=std_logic lab=t4}
C {sg13g2_pr/rsil.sym} 0 2100 0 0 {name=R6 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l13 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 2130 0 1 {name=l14 sig_type=std_logic lab=t5}
C {sg13g2_pr/rsil.sym} 0 1900 0 0 {name=R7 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l15 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 1930 0 1 {name=l16 sig_type=std_logic lab=t6}
C {sg13g2_pr/rsil.sym} 0 1700 0 0 {name=R8 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 1 {name=l17 sig_type=std_logic lab=t8}
C {lab_pin.sym} 0 1730 0 1 {name=l18 sig_type=std_logic lab=t7}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=R9 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l19 sig_type=std_logic lab=t9}
C {lab_pin.sym} 0 1530 0 1 {name=l20 sig_type=std_logic lab=t8}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=R10 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l21 sig_type=std_logic lab=t10}
C {lab_pin.sym} 0 1330 0 1 {name=l22 sig_type=std_logic lab=t9}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=R11 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l23 sig_type=std_logic lab=t11}
C {lab_pin.sym} 0 1130 0 1 {name=l24 sig_type=std_logic lab=t10}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R12 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l25 sig_type=std_logic lab=t12}
C {lab_pin.sym} 0 930 0 1 {name=l26 sig_type=std_logic lab=t11}
C {sg13g2_pr/rsil.sym} 0 700 0 0 {name=R13 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l27 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 730 0 1 {name=l28 sig_type=std_logic lab=t12}
C {sg13g2_pr/rsil.sym} 0 500 0 0 {name=R14 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l29 sig_type=std_logic lab=t14}
C {lab_pin.sym} 0 530 0 1 {name=l30 sig_type=std_logic lab=t13}
C {sg13g2_pr/rsil.sym} 0 300 0 0 {name=R15 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l31 sig_type=std_logic lab=t15}
C {lab_pin.sym} 0 330 0 1 {name=l32 sig_type=std_logic lab=t14}
C {sg13g2_pr/rsil.sym} 0 100 0 0 {name=R16 w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l33 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 130 0 1 {name=l34 sig_type=std_logic lab=t15}
T {25 ohm, 2.25 ohm of it in the heads. 4 um wide keeps 1 mA at 0.25 mA/um and matches well} 90 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 3300 0 0 {name=RDB w=4u l=13.03u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3270 0 1 {name=l35 sig_type=std_logic lab=bot}
C {lab_pin.sym} 0 3330 0 1 {name=l36 sig_type=std_logic lab=bot}
T {end dummy, both heads on bot} 90 3280 0 0 0.2 0.2 {}
T {TAP CAPACITORS} 400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 500 3000 0 0 {name=C1 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 1 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 500 3030 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 2800 0 0 {name=C2 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2770 0 1 {name=l43 sig_type=std_logic lab=t2}
C {lab_pin.sym} 500 2830 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 2600 0 0 {name=C3 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2570 0 1 {name=l49 sig_type=std_logic lab=t3}
C {lab_pin.sym} 500 2630 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 2400 0 0 {name=C4 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2370 0 1 {name=l55 sig_type=std_logic lab=t4}
C {lab_pin.sym} 500 2430 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 2200 0 0 {name=C5 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l61 sig_type=std_logic lab=t5}
C {lab_pin.sym} 500 2230 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 2000 0 0 {name=C6 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1970 0 1 {name=l67 sig_type=std_logic lab=t6}
C {lab_pin.sym} 500 2030 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1800 0 0 {name=C7 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l73 sig_type=std_logic lab=t7}
C {lab_pin.sym} 500 1830 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1600 0 0 {name=C8 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 1 {name=l79 sig_type=std_logic lab=t8}
C {lab_pin.sym} 500 1630 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1400 0 0 {name=C9 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1370 0 1 {name=l85 sig_type=std_logic lab=t9}
C {lab_pin.sym} 500 1430 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1200 0 0 {name=C10 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l91 sig_type=std_logic lab=t10}
C {lab_pin.sym} 500 1230 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1000 0 0 {name=C11 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 970 0 1 {name=l97 sig_type=std_logic lab=t11}
C {lab_pin.sym} 500 1030 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 800 0 0 {name=C12 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 770 0 1 {name=l103 sig_type=std_logic lab=t12}
C {lab_pin.sym} 500 830 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 600 0 0 {name=C13 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 1 {name=l109 sig_type=std_logic lab=t13}
C {lab_pin.sym} 500 630 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 400 0 0 {name=C14 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 370 0 1 {name=l115 sig_type=std_logic lab=t14}
C {lab_pin.sym} 500 430 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 200 0 0 {name=C15 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 500 170 0 1 {name=l121 sig_type=std_logic lab=t15}
C {lab_pin.sym} 500 230 0 1 {name=l122 sig_type=std_logic lab=vss}
T {148.6 fF, under the 150 fF allowed a tap} 560 140 0 0 0.2 0.2 {}
T {TRANSMISSION GATES} 1300 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3000 0 0 {name=MNP1 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2970 0 1 {name=l127 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1280 3000 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 3030 0 1 {name=l129 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1320 3000 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=MPP1 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 1 {name=l131 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1580 3000 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 3030 0 1 {name=l133 sig_type=std_logic lab=rp1}
C {lab_pin.sym} 1620 3000 0 1 {name=l134 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3000 0 0 {name=MNN1 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2970 0 1 {name=l137 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2280 3000 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 3030 0 1 {name=l139 sig_type=std_logic lab=rn15}
C {lab_pin.sym} 2320 3000 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3000 0 0 {name=MPN1 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2970 0 1 {name=l141 sig_type=std_logic lab=t1}
C {lab_pin.sym} 2580 3000 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 3030 0 1 {name=l143 sig_type=std_logic lab=rn15}
C {lab_pin.sym} 2620 3000 0 1 {name=l144 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2800 0 0 {name=MNP2 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2770 0 1 {name=l147 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1280 2800 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2830 0 1 {name=l149 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1320 2800 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2800 0 0 {name=MPP2 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 1 {name=l151 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1580 2800 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2830 0 1 {name=l153 sig_type=std_logic lab=rp2}
C {lab_pin.sym} 1620 2800 0 1 {name=l154 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2800 0 0 {name=MNN2 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2770 0 1 {name=l157 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2280 2800 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2830 0 1 {name=l159 sig_type=std_logic lab=rn14}
C {lab_pin.sym} 2320 2800 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2800 0 0 {name=MPN2 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2770 0 1 {name=l161 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2580 2800 0 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2830 0 1 {name=l163 sig_type=std_logic lab=rn14}
C {lab_pin.sym} 2620 2800 0 1 {name=l164 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2600 0 0 {name=MNP3 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2570 0 1 {name=l167 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1280 2600 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2630 0 1 {name=l169 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1320 2600 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2600 0 0 {name=MPP3 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2570 0 1 {name=l171 sig_type=std_logic lab=t3}
C {lab_pin.sym} 1580 2600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2630 0 1 {name=l173 sig_type=std_logic lab=rp3}
C {lab_pin.sym} 1620 2600 0 1 {name=l174 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2600 0 0 {name=MNN3 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2570 0 1 {name=l177 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2280 2600 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2630 0 1 {name=l179 sig_type=std_logic lab=rn13}
C {lab_pin.sym} 2320 2600 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2600 0 0 {name=MPN3 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2570 0 1 {name=l181 sig_type=std_logic lab=t3}
C {lab_pin.sym} 2580 2600 0 0 {name=l182 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2630 0 1 {name=l183 sig_type=std_logic lab=rn13}
C {lab_pin.sym} 2620 2600 0 1 {name=l184 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2400 0 0 {name=MNP4 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2370 0 1 {name=l187 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1280 2400 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2430 0 1 {name=l189 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 1320 2400 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=MPP4 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l191 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1580 2400 0 0 {name=l192 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2430 0 1 {name=l193 sig_type=std_logic lab=rp4}
C {lab_pin.sym} 1620 2400 0 1 {name=l194 sig_type=std_logic lab=t4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2400 0 0 {name=MNN4 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2370 0 1 {name=l197 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2280 2400 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2430 0 1 {name=l199 sig_type=std_logic lab=rn12}
C {lab_pin.sym} 2320 2400 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2400 0 0 {name=MPN4 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 1 {name=l201 sig_type=std_logic lab=t4}
C {lab_pin.sym} 2580 2400 0 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2430 0 1 {name=l203 sig_type=std_logic lab=rn12}
C {lab_pin.sym} 2620 2400 0 1 {name=l204 sig_type=std_logic lab=t4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2200 0 0 {name=MNP5 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2170 0 1 {name=l207 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1280 2200 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2230 0 1 {name=l209 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1320 2200 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2200 0 0 {name=MPP5 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 1 {name=l211 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1580 2200 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2230 0 1 {name=l213 sig_type=std_logic lab=rp5}
C {lab_pin.sym} 1620 2200 0 1 {name=l214 sig_type=std_logic lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2200 0 0 {name=MNN5 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 2170 0 1 {name=l217 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2280 2200 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2230 0 1 {name=l219 sig_type=std_logic lab=rn11}
C {lab_pin.sym} 2320 2200 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2200 0 0 {name=MPN5 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2170 0 1 {name=l221 sig_type=std_logic lab=t5}
C {lab_pin.sym} 2580 2200 0 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2230 0 1 {name=l223 sig_type=std_logic lab=rn11}
C {lab_pin.sym} 2620 2200 0 1 {name=l224 sig_type=std_logic lab=t5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2000 0 0 {name=MNP6 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1970 0 1 {name=l227 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1280 2000 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 2030 0 1 {name=l229 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1320 2000 0 1 {name=l230 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MPP6 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 1 {name=l231 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1580 2000 0 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2030 0 1 {name=l233 sig_type=std_logic lab=rp6}
C {lab_pin.sym} 1620 2000 0 1 {name=l234 sig_type=std_logic lab=t6}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 2000 0 0 {name=MNN6 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1970 0 1 {name=l237 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2280 2000 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 2030 0 1 {name=l239 sig_type=std_logic lab=rn10}
C {lab_pin.sym} 2320 2000 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2000 0 0 {name=MPN6 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1970 0 1 {name=l241 sig_type=std_logic lab=t6}
C {lab_pin.sym} 2580 2000 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2030 0 1 {name=l243 sig_type=std_logic lab=rn10}
C {lab_pin.sym} 2620 2000 0 1 {name=l244 sig_type=std_logic lab=t6}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1800 0 0 {name=MNP7 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 1 {name=l247 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1280 1800 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1830 0 1 {name=l249 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1320 1800 0 1 {name=l250 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1800 0 0 {name=MPP7 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l251 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1580 1800 0 0 {name=l252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1830 0 1 {name=l253 sig_type=std_logic lab=rp7}
C {lab_pin.sym} 1620 1800 0 1 {name=l254 sig_type=std_logic lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1800 0 0 {name=MNN7 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 1 {name=l257 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2280 1800 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1830 0 1 {name=l259 sig_type=std_logic lab=rn9}
C {lab_pin.sym} 2320 1800 0 1 {name=l260 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1800 0 0 {name=MPN7 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 1 {name=l261 sig_type=std_logic lab=t7}
C {lab_pin.sym} 2580 1800 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1830 0 1 {name=l263 sig_type=std_logic lab=rn9}
C {lab_pin.sym} 2620 1800 0 1 {name=l264 sig_type=std_logic lab=t7}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1600 0 0 {name=MNP8 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l267 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1280 1600 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1630 0 1 {name=l269 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 1320 1600 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPP8 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 1 {name=l271 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1580 1600 0 0 {name=l272 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1630 0 1 {name=l273 sig_type=std_logic lab=rp8}
C {lab_pin.sym} 1620 1600 0 1 {name=l274 sig_type=std_logic lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1600 0 0 {name=MNN8 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1570 0 1 {name=l277 sig_type=std_logic lab=t8}
C {lab_pin.sym} 2280 1600 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1630 0 1 {name=l279 sig_type=std_logic lab=rn8}
C {lab_pin.sym} 2320 1600 0 1 {name=l280 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1600 0 0 {name=MPN8 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l281 sig_type=std_logic lab=t8}
C {lab_pin.sym} 2580 1600 0 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1630 0 1 {name=l283 sig_type=std_logic lab=rn8}
C {lab_pin.sym} 2620 1600 0 1 {name=l284 sig_type=std_logic lab=t8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1400 0 0 {name=MNP9 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l287 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1280 1400 0 0 {name=l288 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1430 0 1 {name=l289 sig_type=std_logic lab=rp9}
C {lab_pin.sym} 1320 1400 0 1 {name=l290 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPP9 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 1 {name=l291 sig_type=std_logic lab=t9}
C {lab_pin.sym} 1580 1400 0 0 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1430 0 1 {name=l293 sig_type=std_logic lab=rp9}
C {lab_pin.sym} 1620 1400 0 1 {name=l294 sig_type=std_logic lab=t9}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MNN9 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l297 sig_type=std_logic lab=t9}
C {lab_pin.sym} 2280 1400 0 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1430 0 1 {name=l299 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 2320 1400 0 1 {name=l300 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1400 0 0 {name=MPN9 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l301 sig_type=std_logic lab=t9}
C {lab_pin.sym} 2580 1400 0 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1430 0 1 {name=l303 sig_type=std_logic lab=rn7}
C {lab_pin.sym} 2620 1400 0 1 {name=l304 sig_type=std_logic lab=t9}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1200 0 0 {name=MNP10 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1170 0 1 {name=l307 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1280 1200 0 0 {name=l308 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1230 0 1 {name=l309 sig_type=std_logic lab=rp10}
C {lab_pin.sym} 1320 1200 0 1 {name=l310 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPP10 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l311 sig_type=std_logic lab=t10}
C {lab_pin.sym} 1580 1200 0 0 {name=l312 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1230 0 1 {name=l313 sig_type=std_logic lab=rp10}
C {lab_pin.sym} 1620 1200 0 1 {name=l314 sig_type=std_logic lab=t10}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1200 0 0 {name=MNN10 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 1 {name=l317 sig_type=std_logic lab=t10}
C {lab_pin.sym} 2280 1200 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1230 0 1 {name=l319 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 2320 1200 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1200 0 0 {name=MPN10 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l321 sig_type=std_logic lab=t10}
C {lab_pin.sym} 2580 1200 0 0 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1230 0 1 {name=l323 sig_type=std_logic lab=rn6}
C {lab_pin.sym} 2620 1200 0 1 {name=l324 sig_type=std_logic lab=t10}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1000 0 0 {name=MNP11 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 970 0 1 {name=l327 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1280 1000 0 0 {name=l328 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 1030 0 1 {name=l329 sig_type=std_logic lab=rp11}
C {lab_pin.sym} 1320 1000 0 1 {name=l330 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPP11 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l331 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1580 1000 0 0 {name=l332 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1030 0 1 {name=l333 sig_type=std_logic lab=rp11}
C {lab_pin.sym} 1620 1000 0 1 {name=l334 sig_type=std_logic lab=t11}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1000 0 0 {name=MNN11 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l337 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2280 1000 0 0 {name=l338 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 1030 0 1 {name=l339 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 2320 1000 0 1 {name=l340 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1000 0 0 {name=MPN11 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l341 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2580 1000 0 0 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1030 0 1 {name=l343 sig_type=std_logic lab=rn5}
C {lab_pin.sym} 2620 1000 0 1 {name=l344 sig_type=std_logic lab=t11}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MNP12 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l347 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1280 800 0 0 {name=l348 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 830 0 1 {name=l349 sig_type=std_logic lab=rp12}
C {lab_pin.sym} 1320 800 0 1 {name=l350 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPP12 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 1 {name=l351 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1580 800 0 0 {name=l352 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 830 0 1 {name=l353 sig_type=std_logic lab=rp12}
C {lab_pin.sym} 1620 800 0 1 {name=l354 sig_type=std_logic lab=t12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 800 0 0 {name=MNN12 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 770 0 1 {name=l357 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2280 800 0 0 {name=l358 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 830 0 1 {name=l359 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 2320 800 0 1 {name=l360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 800 0 0 {name=MPN12 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 770 0 1 {name=l361 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2580 800 0 0 {name=l362 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 830 0 1 {name=l363 sig_type=std_logic lab=rn4}
C {lab_pin.sym} 2620 800 0 1 {name=l364 sig_type=std_logic lab=t12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MNP13 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l367 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1280 600 0 0 {name=l368 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 630 0 1 {name=l369 sig_type=std_logic lab=rp13}
C {lab_pin.sym} 1320 600 0 1 {name=l370 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPP13 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l371 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1580 600 0 0 {name=l372 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 630 0 1 {name=l373 sig_type=std_logic lab=rp13}
C {lab_pin.sym} 1620 600 0 1 {name=l374 sig_type=std_logic lab=t13}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 600 0 0 {name=MNN13 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 570 0 1 {name=l377 sig_type=std_logic lab=t13}
C {lab_pin.sym} 2280 600 0 0 {name=l378 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 630 0 1 {name=l379 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 2320 600 0 1 {name=l380 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 600 0 0 {name=MPN13 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 570 0 1 {name=l381 sig_type=std_logic lab=t13}
C {lab_pin.sym} 2580 600 0 0 {name=l382 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 630 0 1 {name=l383 sig_type=std_logic lab=rn3}
C {lab_pin.sym} 2620 600 0 1 {name=l384 sig_type=std_logic lab=t13}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MNP14 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l387 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1280 400 0 0 {name=l388 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 430 0 1 {name=l389 sig_type=std_logic lab=rp14}
C {lab_pin.sym} 1320 400 0 1 {name=l390 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 400 0 0 {name=MPP14 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l391 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1580 400 0 0 {name=l392 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 430 0 1 {name=l393 sig_type=std_logic lab=rp14}
C {lab_pin.sym} 1620 400 0 1 {name=l394 sig_type=std_logic lab=t14}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MNN14 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l397 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2280 400 0 0 {name=l398 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 430 0 1 {name=l399 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 2320 400 0 1 {name=l400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 400 0 0 {name=MPN14 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 370 0 1 {name=l401 sig_type=std_logic lab=t14}
C {lab_pin.sym} 2580 400 0 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 430 0 1 {name=l403 sig_type=std_logic lab=rn2}
C {lab_pin.sym} 2620 400 0 1 {name=l404 sig_type=std_logic lab=t14}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNP15 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 1 {name=l407 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1280 200 0 0 {name=l408 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 230 0 1 {name=l409 sig_type=std_logic lab=rp15}
C {lab_pin.sym} 1320 200 0 1 {name=l410 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPP15 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l411 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1580 200 0 0 {name=l412 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l413 sig_type=std_logic lab=rp15}
C {lab_pin.sym} 1620 200 0 1 {name=l414 sig_type=std_logic lab=t15}
T {L 0.5 um lowers the threshold that the body effect raises on the low taps} 1360 90 0 0 0.2 0.2 {}
T {W 10.2 um and 20.4 um hold the slow root under 150 ps at ss_cold with R2 at 3.2 R1 on tap 8 at typical} 1360 110 0 0 0.2 0.2 {}
T {L 0.25 um, four fingers: least capacitance for the conductance on the high taps} 1660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MNN15 l=0.5u w=10.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l417 sig_type=std_logic lab=t15}
C {lab_pin.sym} 2280 200 0 0 {name=l418 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2320 230 0 1 {name=l419 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2320 200 0 1 {name=l420 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=MPN15 l=0.25u w=20.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l421 sig_type=std_logic lab=t15}
C {lab_pin.sym} 2580 200 0 0 {name=l422 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 230 0 1 {name=l423 sig_type=std_logic lab=rn1}
C {lab_pin.sym} 2620 200 0 1 {name=l424 sig_type=std_logic lab=t15}
T {REFP SIDE} 1300 -500 0 0 0.25 0.25 {}
T {REFN SIDE} 2300 -500 0 0 0.25 0.25 {}
