v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -560 0 0 {name=p3 lab=ibias}
C {ipin.sym} -1200 -540 0 0 {name=p4 lab=vrefp_in}
C {ipin.sym} -1200 -520 0 0 {name=p5 lab=vrefn_in}
C {ipin.sym} -1200 -500 0 0 {name=p6 lab=vinp}
C {ipin.sym} -1200 -480 0 0 {name=p7 lab=vinn}
C {ipin.sym} -1200 -460 0 0 {name=p8 lab=clk}
C {opin.sym} -1200 -440 0 0 {name=p9 lab=clkd}
C {opin.sym} -1200 -420 0 0 {name=p10 lab=q1}
C {opin.sym} -1200 -400 0 0 {name=p11 lab=q2}
C {opin.sym} -1200 -380 0 0 {name=p12 lab=q3}
C {opin.sym} -1200 -360 0 0 {name=p13 lab=q4}
C {opin.sym} -1200 -340 0 0 {name=p14 lab=q5}
C {opin.sym} -1200 -320 0 0 {name=p15 lab=q6}
C {opin.sym} -1200 -300 0 0 {name=p16 lab=q7}
C {opin.sym} -1200 -280 0 0 {name=p17 lab=q8}
C {opin.sym} -1200 -260 0 0 {name=p18 lab=q9}
C {opin.sym} -1200 -240 0 0 {name=p19 lab=q10}
C {opin.sym} -1200 -220 0 0 {name=p20 lab=q11}
C {opin.sym} -1200 -200 0 0 {name=p21 lab=q12}
C {opin.sym} -1200 -180 0 0 {name=p22 lab=q13}
C {opin.sym} -1200 -160 0 0 {name=p23 lab=q14}
C {opin.sym} -1200 -140 0 0 {name=p24 lab=q15}
C {refbuf.sym} -700 0 0 0 {name=xbuf}
C {lab_pin.sym} -800 10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -800 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -800 50 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} -800 70 0 0 {name=l28 lab=vrefp_in}
C {lab_pin.sym} -800 90 0 0 {name=l29 lab=vrefn_in}
C {lab_pin.sym} -600 10 0 0 {name=l30 lab=top}
C {lab_pin.sym} -600 30 0 0 {name=l31 lab=bot}
C {lab_pin.sym} -600 50 0 0 {name=l32 lab=top}
C {lab_pin.sym} -600 70 0 0 {name=l33 lab=bot}
C {lab_pin.sym} -600 90 0 0 {name=l34 lab=t8}
T {feedback taken at the ladder ends, so the wire to the ladder is inside the loop} -800 -80 0 0 0.2 0.2 {}
C {refnet.sym} -2200 0 0 0 {name=xnet}
C {lab_pin.sym} -2300 10 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} -2300 30 0 0 {name=l36 lab=vss}
C {lab_pin.sym} -2300 50 0 0 {name=l37 lab=top}
C {lab_pin.sym} -2300 70 0 0 {name=l38 lab=bot}
C {lab_pin.sym} -2300 90 0 0 {name=l39 lab=t8}
C {lab_pin.sym} -2100 10 0 0 {name=l40 lab=rp1}
C {lab_pin.sym} -2100 30 0 0 {name=l41 lab=rp2}
C {lab_pin.sym} -2100 50 0 0 {name=l42 lab=rp3}
C {lab_pin.sym} -2100 70 0 0 {name=l43 lab=rp4}
C {lab_pin.sym} -2100 90 0 0 {name=l44 lab=rp5}
C {lab_pin.sym} -2100 110 0 0 {name=l45 lab=rp6}
C {lab_pin.sym} -2100 130 0 0 {name=l46 lab=rp7}
C {lab_pin.sym} -2100 150 0 0 {name=l47 lab=rp8}
C {lab_pin.sym} -2100 170 0 0 {name=l48 lab=rp9}
C {lab_pin.sym} -2100 190 0 0 {name=l49 lab=rp10}
C {lab_pin.sym} -2100 210 0 0 {name=l50 lab=rp11}
C {lab_pin.sym} -2100 230 0 0 {name=l51 lab=rp12}
C {lab_pin.sym} -2100 250 0 0 {name=l52 lab=rp13}
C {lab_pin.sym} -2100 270 0 0 {name=l53 lab=rp14}
C {lab_pin.sym} -2100 290 0 0 {name=l54 lab=rp15}
C {lab_pin.sym} -2100 310 0 0 {name=l55 lab=rn1}
C {lab_pin.sym} -2100 330 0 0 {name=l56 lab=rn2}
C {lab_pin.sym} -2100 350 0 0 {name=l57 lab=rn3}
C {lab_pin.sym} -2100 370 0 0 {name=l58 lab=rn4}
C {lab_pin.sym} -2100 390 0 0 {name=l59 lab=rn5}
C {lab_pin.sym} -2100 410 0 0 {name=l60 lab=rn6}
C {lab_pin.sym} -2100 430 0 0 {name=l61 lab=rn7}
C {lab_pin.sym} -2100 450 0 0 {name=l62 lab=rn8}
C {lab_pin.sym} -2100 470 0 0 {name=l63 lab=rn9}
C {lab_pin.sym} -2100 490 0 0 {name=l64 lab=rn10}
C {lab_pin.sym} -2100 510 0 0 {name=l65 lab=rn11}
C {lab_pin.sym} -2100 530 0 0 {name=l66 lab=rn12}
C {lab_pin.sym} -2100 550 0 0 {name=l67 lab=rn13}
C {lab_pin.sym} -2100 570 0 0 {name=l68 lab=rn14}
C {lab_pin.sym} -2100 590 0 0 {name=l69 lab=rn15}
C {lab_pin.sym} -2300 110 0 0 {name=l35a lab=vinp}
C {lab_pin.sym} -2300 130 0 0 {name=l35b lab=vinn}
C {lab_pin.sym} -2100 610 0 0 {name=ls0 lab=sp1}
C {lab_pin.sym} -2100 630 0 0 {name=ls1 lab=sp2}
C {lab_pin.sym} -2100 650 0 0 {name=ls2 lab=sp3}
C {lab_pin.sym} -2100 670 0 0 {name=ls3 lab=sp4}
C {lab_pin.sym} -2100 690 0 0 {name=ls4 lab=sp5}
C {lab_pin.sym} -2100 710 0 0 {name=ls5 lab=sp6}
C {lab_pin.sym} -2100 730 0 0 {name=ls6 lab=sp7}
C {lab_pin.sym} -2100 750 0 0 {name=ls7 lab=sp8}
C {lab_pin.sym} -2100 770 0 0 {name=ls8 lab=sp9}
C {lab_pin.sym} -2100 790 0 0 {name=ls9 lab=sp10}
C {lab_pin.sym} -2100 810 0 0 {name=ls10 lab=sp11}
C {lab_pin.sym} -2100 830 0 0 {name=ls11 lab=sp12}
C {lab_pin.sym} -2100 850 0 0 {name=ls12 lab=sp13}
C {lab_pin.sym} -2100 870 0 0 {name=ls13 lab=sp14}
C {lab_pin.sym} -2100 890 0 0 {name=ls14 lab=sp15}
C {lab_pin.sym} -2100 910 0 0 {name=ls15 lab=sn1}
C {lab_pin.sym} -2100 930 0 0 {name=ls16 lab=sn2}
C {lab_pin.sym} -2100 950 0 0 {name=ls17 lab=sn3}
C {lab_pin.sym} -2100 970 0 0 {name=ls18 lab=sn4}
C {lab_pin.sym} -2100 990 0 0 {name=ls19 lab=sn5}
C {lab_pin.sym} -2100 1010 0 0 {name=ls20 lab=sn6}
C {lab_pin.sym} -2100 1030 0 0 {name=ls21 lab=sn7}
C {lab_pin.sym} -2100 1050 0 0 {name=ls22 lab=sn8}
C {lab_pin.sym} -2100 1070 0 0 {name=ls23 lab=sn9}
C {lab_pin.sym} -2100 1090 0 0 {name=ls24 lab=sn10}
C {lab_pin.sym} -2100 1110 0 0 {name=ls25 lab=sn11}
C {lab_pin.sym} -2100 1130 0 0 {name=ls26 lab=sn12}
C {lab_pin.sym} -2100 1150 0 0 {name=ls27 lab=sn13}
C {lab_pin.sym} -2100 1170 0 0 {name=ls28 lab=sn14}
C {lab_pin.sym} -2100 1190 0 0 {name=ls29 lab=sn15}
C {clkbuf.sym} -200 900 0 0 {name=xclk}
C {lab_pin.sym} -100 930 0 0 {name=lc0 lab=clkc}
C {lab_pin.sym} -300 910 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} -300 930 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -300 950 0 0 {name=l72 lab=clk}
C {lab_pin.sym} -100 910 0 0 {name=l73 lab=clkd}
C {comparator.sym} 400 0 0 0 {name=xcmp1}
C {lab_pin.sym} 300 10 0 0 {name=lc1_0 lab=vdd}
C {lab_pin.sym} 300 30 0 0 {name=lc1_1 lab=vss}
C {lab_pin.sym} 300 50 0 0 {name=lc1_2 lab=clkd}
C {lab_pin.sym} 300 70 0 0 {name=lc1_3 lab=clkc}
C {lab_pin.sym} 300 90 0 0 {name=lc1_4 lab=sp1}
C {lab_pin.sym} 300 110 0 0 {name=lc1_5 lab=sn1}
C {lab_pin.sym} 300 130 0 0 {name=lc1_6 lab=rp1}
C {lab_pin.sym} 300 150 0 0 {name=lc1_7 lab=rn1}
C {lab_pin.sym} 500 10 0 0 {name=lc1_q lab=q1}
C {comparator.sym} 400 200 0 0 {name=xcmp2}
C {lab_pin.sym} 300 210 0 0 {name=lc2_0 lab=vdd}
C {lab_pin.sym} 300 230 0 0 {name=lc2_1 lab=vss}
C {lab_pin.sym} 300 250 0 0 {name=lc2_2 lab=clkd}
C {lab_pin.sym} 300 270 0 0 {name=lc2_3 lab=clkc}
C {lab_pin.sym} 300 290 0 0 {name=lc2_4 lab=sp2}
C {lab_pin.sym} 300 310 0 0 {name=lc2_5 lab=sn2}
C {lab_pin.sym} 300 330 0 0 {name=lc2_6 lab=rp2}
C {lab_pin.sym} 300 350 0 0 {name=lc2_7 lab=rn2}
C {lab_pin.sym} 500 210 0 0 {name=lc2_q lab=q2}
C {comparator.sym} 400 400 0 0 {name=xcmp3}
C {lab_pin.sym} 300 410 0 0 {name=lc3_0 lab=vdd}
C {lab_pin.sym} 300 430 0 0 {name=lc3_1 lab=vss}
C {lab_pin.sym} 300 450 0 0 {name=lc3_2 lab=clkd}
C {lab_pin.sym} 300 470 0 0 {name=lc3_3 lab=clkc}
C {lab_pin.sym} 300 490 0 0 {name=lc3_4 lab=sp3}
C {lab_pin.sym} 300 510 0 0 {name=lc3_5 lab=sn3}
C {lab_pin.sym} 300 530 0 0 {name=lc3_6 lab=rp3}
C {lab_pin.sym} 300 550 0 0 {name=lc3_7 lab=rn3}
C {lab_pin.sym} 500 410 0 0 {name=lc3_q lab=q3}
C {comparator.sym} 400 600 0 0 {name=xcmp4}
C {lab_pin.sym} 300 610 0 0 {name=lc4_0 lab=vdd}
C {lab_pin.sym} 300 630 0 0 {name=lc4_1 lab=vss}
C {lab_pin.sym} 300 650 0 0 {name=lc4_2 lab=clkd}
C {lab_pin.sym} 300 670 0 0 {name=lc4_3 lab=clkc}
C {lab_pin.sym} 300 690 0 0 {name=lc4_4 lab=sp4}
C {lab_pin.sym} 300 710 0 0 {name=lc4_5 lab=sn4}
C {lab_pin.sym} 300 730 0 0 {name=lc4_6 lab=rp4}
C {lab_pin.sym} 300 750 0 0 {name=lc4_7 lab=rn4}
C {lab_pin.sym} 500 610 0 0 {name=lc4_q lab=q4}
C {comparator.sym} 400 800 0 0 {name=xcmp5}
C {lab_pin.sym} 300 810 0 0 {name=lc5_0 lab=vdd}
C {lab_pin.sym} 300 830 0 0 {name=lc5_1 lab=vss}
C {lab_pin.sym} 300 850 0 0 {name=lc5_2 lab=clkd}
C {lab_pin.sym} 300 870 0 0 {name=lc5_3 lab=clkc}
C {lab_pin.sym} 300 890 0 0 {name=lc5_4 lab=sp5}
C {lab_pin.sym} 300 910 0 0 {name=lc5_5 lab=sn5}
C {lab_pin.sym} 300 930 0 0 {name=lc5_6 lab=rp5}
C {lab_pin.sym} 300 950 0 0 {name=lc5_7 lab=rn5}
C {lab_pin.sym} 500 810 0 0 {name=lc5_q lab=q5}
C {comparator.sym} 400 1000 0 0 {name=xcmp6}
C {lab_pin.sym} 300 1010 0 0 {name=lc6_0 lab=vdd}
C {lab_pin.sym} 300 1030 0 0 {name=lc6_1 lab=vss}
C {lab_pin.sym} 300 1050 0 0 {name=lc6_2 lab=clkd}
C {lab_pin.sym} 300 1070 0 0 {name=lc6_3 lab=clkc}
C {lab_pin.sym} 300 1090 0 0 {name=lc6_4 lab=sp6}
C {lab_pin.sym} 300 1110 0 0 {name=lc6_5 lab=sn6}
C {lab_pin.sym} 300 1130 0 0 {name=lc6_6 lab=rp6}
C {lab_pin.sym} 300 1150 0 0 {name=lc6_7 lab=rn6}
C {lab_pin.sym} 500 1010 0 0 {name=lc6_q lab=q6}
C {comparator.sym} 400 1200 0 0 {name=xcmp7}
C {lab_pin.sym} 300 1210 0 0 {name=lc7_0 lab=vdd}
C {lab_pin.sym} 300 1230 0 0 {name=lc7_1 lab=vss}
C {lab_pin.sym} 300 1250 0 0 {name=lc7_2 lab=clkd}
C {lab_pin.sym} 300 1270 0 0 {name=lc7_3 lab=clkc}
C {lab_pin.sym} 300 1290 0 0 {name=lc7_4 lab=sp7}
C {lab_pin.sym} 300 1310 0 0 {name=lc7_5 lab=sn7}
C {lab_pin.sym} 300 1330 0 0 {name=lc7_6 lab=rp7}
C {lab_pin.sym} 300 1350 0 0 {name=lc7_7 lab=rn7}
C {lab_pin.sym} 500 1210 0 0 {name=lc7_q lab=q7}
C {comparator.sym} 400 1400 0 0 {name=xcmp8}
C {lab_pin.sym} 300 1410 0 0 {name=lc8_0 lab=vdd}
C {lab_pin.sym} 300 1430 0 0 {name=lc8_1 lab=vss}
C {lab_pin.sym} 300 1450 0 0 {name=lc8_2 lab=clkd}
C {lab_pin.sym} 300 1470 0 0 {name=lc8_3 lab=clkc}
C {lab_pin.sym} 300 1490 0 0 {name=lc8_4 lab=sp8}
C {lab_pin.sym} 300 1510 0 0 {name=lc8_5 lab=sn8}
C {lab_pin.sym} 300 1530 0 0 {name=lc8_6 lab=rp8}
C {lab_pin.sym} 300 1550 0 0 {name=lc8_7 lab=rn8}
C {lab_pin.sym} 500 1410 0 0 {name=lc8_q lab=q8}
C {comparator.sym} 400 1600 0 0 {name=xcmp9}
C {lab_pin.sym} 300 1610 0 0 {name=lc9_0 lab=vdd}
C {lab_pin.sym} 300 1630 0 0 {name=lc9_1 lab=vss}
C {lab_pin.sym} 300 1650 0 0 {name=lc9_2 lab=clkd}
C {lab_pin.sym} 300 1670 0 0 {name=lc9_3 lab=clkc}
C {lab_pin.sym} 300 1690 0 0 {name=lc9_4 lab=sp9}
C {lab_pin.sym} 300 1710 0 0 {name=lc9_5 lab=sn9}
C {lab_pin.sym} 300 1730 0 0 {name=lc9_6 lab=rp9}
C {lab_pin.sym} 300 1750 0 0 {name=lc9_7 lab=rn9}
C {lab_pin.sym} 500 1610 0 0 {name=lc9_q lab=q9}
C {comparator.sym} 400 1800 0 0 {name=xcmp10}
C {lab_pin.sym} 300 1810 0 0 {name=lc10_0 lab=vdd}
C {lab_pin.sym} 300 1830 0 0 {name=lc10_1 lab=vss}
C {lab_pin.sym} 300 1850 0 0 {name=lc10_2 lab=clkd}
C {lab_pin.sym} 300 1870 0 0 {name=lc10_3 lab=clkc}
C {lab_pin.sym} 300 1890 0 0 {name=lc10_4 lab=sp10}
C {lab_pin.sym} 300 1910 0 0 {name=lc10_5 lab=sn10}
C {lab_pin.sym} 300 1930 0 0 {name=lc10_6 lab=rp10}
C {lab_pin.sym} 300 1950 0 0 {name=lc10_7 lab=rn10}
C {lab_pin.sym} 500 1810 0 0 {name=lc10_q lab=q10}
C {comparator.sym} 400 2000 0 0 {name=xcmp11}
C {lab_pin.sym} 300 2010 0 0 {name=lc11_0 lab=vdd}
C {lab_pin.sym} 300 2030 0 0 {name=lc11_1 lab=vss}
C {lab_pin.sym} 300 2050 0 0 {name=lc11_2 lab=clkd}
C {lab_pin.sym} 300 2070 0 0 {name=lc11_3 lab=clkc}
C {lab_pin.sym} 300 2090 0 0 {name=lc11_4 lab=sp11}
C {lab_pin.sym} 300 2110 0 0 {name=lc11_5 lab=sn11}
C {lab_pin.sym} 300 2130 0 0 {name=lc11_6 lab=rp11}
C {lab_pin.sym} 300 2150 0 0 {name=lc11_7 lab=rn11}
C {lab_pin.sym} 500 2010 0 0 {name=lc11_q lab=q11}
C {comparator.sym} 400 2200 0 0 {name=xcmp12}
C {lab_pin.sym} 300 2210 0 0 {name=lc12_0 lab=vdd}
C {lab_pin.sym} 300 2230 0 0 {name=lc12_1 lab=vss}
C {lab_pin.sym} 300 2250 0 0 {name=lc12_2 lab=clkd}
C {lab_pin.sym} 300 2270 0 0 {name=lc12_3 lab=clkc}
C {lab_pin.sym} 300 2290 0 0 {name=lc12_4 lab=sp12}
C {lab_pin.sym} 300 2310 0 0 {name=lc12_5 lab=sn12}
C {lab_pin.sym} 300 2330 0 0 {name=lc12_6 lab=rp12}
C {lab_pin.sym} 300 2350 0 0 {name=lc12_7 lab=rn12}
C {lab_pin.sym} 500 2210 0 0 {name=lc12_q lab=q12}
C {comparator.sym} 400 2400 0 0 {name=xcmp13}
C {lab_pin.sym} 300 2410 0 0 {name=lc13_0 lab=vdd}
C {lab_pin.sym} 300 2430 0 0 {name=lc13_1 lab=vss}
C {lab_pin.sym} 300 2450 0 0 {name=lc13_2 lab=clkd}
C {lab_pin.sym} 300 2470 0 0 {name=lc13_3 lab=clkc}
C {lab_pin.sym} 300 2490 0 0 {name=lc13_4 lab=sp13}
C {lab_pin.sym} 300 2510 0 0 {name=lc13_5 lab=sn13}
C {lab_pin.sym} 300 2530 0 0 {name=lc13_6 lab=rp13}
C {lab_pin.sym} 300 2550 0 0 {name=lc13_7 lab=rn13}
C {lab_pin.sym} 500 2410 0 0 {name=lc13_q lab=q13}
C {comparator.sym} 400 2600 0 0 {name=xcmp14}
C {lab_pin.sym} 300 2610 0 0 {name=lc14_0 lab=vdd}
C {lab_pin.sym} 300 2630 0 0 {name=lc14_1 lab=vss}
C {lab_pin.sym} 300 2650 0 0 {name=lc14_2 lab=clkd}
C {lab_pin.sym} 300 2670 0 0 {name=lc14_3 lab=clkc}
C {lab_pin.sym} 300 2690 0 0 {name=lc14_4 lab=sp14}
C {lab_pin.sym} 300 2710 0 0 {name=lc14_5 lab=sn14}
C {lab_pin.sym} 300 2730 0 0 {name=lc14_6 lab=rp14}
C {lab_pin.sym} 300 2750 0 0 {name=lc14_7 lab=rn14}
C {lab_pin.sym} 500 2610 0 0 {name=lc14_q lab=q14}
C {comparator.sym} 400 2800 0 0 {name=xcmp15}
C {lab_pin.sym} 300 2810 0 0 {name=lc15_0 lab=vdd}
C {lab_pin.sym} 300 2830 0 0 {name=lc15_1 lab=vss}
C {lab_pin.sym} 300 2850 0 0 {name=lc15_2 lab=clkd}
C {lab_pin.sym} 300 2870 0 0 {name=lc15_3 lab=clkc}
C {lab_pin.sym} 300 2890 0 0 {name=lc15_4 lab=sp15}
C {lab_pin.sym} 300 2910 0 0 {name=lc15_5 lab=sn15}
C {lab_pin.sym} 300 2930 0 0 {name=lc15_6 lab=rp15}
C {lab_pin.sym} 300 2950 0 0 {name=lc15_7 lab=rn15}
C {lab_pin.sym} 500 2810 0 0 {name=lc15_q lab=q15}
C {sg13g2_pr/cap_cpara.sym} -500 1200 0 0 {name=Cwtop model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -500 1170 0 0 {name=l194 lab=top}
C {lab_pin.sym} -500 1230 0 0 {name=l195 lab=vss}
T {buffer to ladder end, 100 um of Metal3} -440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 1200 0 0 {name=Cwbot model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -300 1170 0 0 {name=l196 lab=bot}
C {lab_pin.sym} -300 1230 0 0 {name=l197 lab=vss}
T {buffer to ladder end, 100 um of Metal3} -240 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -100 1200 0 0 {name=Cwinp model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} -100 1170 0 0 {name=l198 lab=vinp}
C {lab_pin.sym} -100 1230 0 0 {name=l199 lab=vss}
T {input run to and along the mirror gates in refnet's gate array} -40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=Cwinn model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 0 {name=l200 lab=vinn}
C {lab_pin.sym} 100 1230 0 0 {name=l201 lab=vss}
T {input run to and along the mirror gates in refnet's gate array} 160 1190 0 0 0.2 0.2 {}
T {ROUTES FROM THE GATE ARRAY, about 150 um each} -100 1300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 1400 0 0 {name=Cwrp1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 1370 0 0 {name=lwrp1 lab=rp1}
C {lab_pin.sym} -100 1430 0 0 {name=lwrp1g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1400 0 0 {name=Cwrp2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=lwrp2 lab=rp2}
C {lab_pin.sym} 20 1430 0 0 {name=lwrp2g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 1400 0 0 {name=Cwrp3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 140 1370 0 0 {name=lwrp3 lab=rp3}
C {lab_pin.sym} 140 1430 0 0 {name=lwrp3g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1400 0 0 {name=Cwrp4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1370 0 0 {name=lwrp4 lab=rp4}
C {lab_pin.sym} 260 1430 0 0 {name=lwrp4g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 1400 0 0 {name=Cwrp5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 380 1370 0 0 {name=lwrp5 lab=rp5}
C {lab_pin.sym} 380 1430 0 0 {name=lwrp5g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1400 0 0 {name=Cwrp6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1370 0 0 {name=lwrp6 lab=rp6}
C {lab_pin.sym} 500 1430 0 0 {name=lwrp6g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1400 0 0 {name=Cwrp7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=lwrp7 lab=rp7}
C {lab_pin.sym} 620 1430 0 0 {name=lwrp7g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 1400 0 0 {name=Cwrp8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 1370 0 0 {name=lwrp8 lab=rp8}
C {lab_pin.sym} 740 1430 0 0 {name=lwrp8g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1400 0 0 {name=Cwrp9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 1370 0 0 {name=lwrp9 lab=rp9}
C {lab_pin.sym} 860 1430 0 0 {name=lwrp9g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1400 0 0 {name=Cwrp10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 1370 0 0 {name=lwrp10 lab=rp10}
C {lab_pin.sym} 980 1430 0 0 {name=lwrp10g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1400 0 0 {name=Cwrp11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1370 0 0 {name=lwrp11 lab=rp11}
C {lab_pin.sym} 1100 1430 0 0 {name=lwrp11g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 1400 0 0 {name=Cwrp12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=lwrp12 lab=rp12}
C {lab_pin.sym} 1220 1430 0 0 {name=lwrp12g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 1400 0 0 {name=Cwrp13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 0 {name=lwrp13 lab=rp13}
C {lab_pin.sym} 1340 1430 0 0 {name=lwrp13g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1400 0 0 {name=Cwrp14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=lwrp14 lab=rp14}
C {lab_pin.sym} 1460 1430 0 0 {name=lwrp14g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1400 0 0 {name=Cwrp15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 0 {name=lwrp15 lab=rp15}
C {lab_pin.sym} 1580 1430 0 0 {name=lwrp15g lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 1540 0 0 {name=Cwrn1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 1510 0 0 {name=lwrn1 lab=rn1}
C {lab_pin.sym} -100 1570 0 0 {name=lwrn1g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1540 0 0 {name=Cwrn2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=lwrn2 lab=rn2}
C {lab_pin.sym} 20 1570 0 0 {name=lwrn2g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 1540 0 0 {name=Cwrn3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 140 1510 0 0 {name=lwrn3 lab=rn3}
C {lab_pin.sym} 140 1570 0 0 {name=lwrn3g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1540 0 0 {name=Cwrn4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1510 0 0 {name=lwrn4 lab=rn4}
C {lab_pin.sym} 260 1570 0 0 {name=lwrn4g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 1540 0 0 {name=Cwrn5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 380 1510 0 0 {name=lwrn5 lab=rn5}
C {lab_pin.sym} 380 1570 0 0 {name=lwrn5g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1540 0 0 {name=Cwrn6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1510 0 0 {name=lwrn6 lab=rn6}
C {lab_pin.sym} 500 1570 0 0 {name=lwrn6g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1540 0 0 {name=Cwrn7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 1510 0 0 {name=lwrn7 lab=rn7}
C {lab_pin.sym} 620 1570 0 0 {name=lwrn7g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 1540 0 0 {name=Cwrn8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 1510 0 0 {name=lwrn8 lab=rn8}
C {lab_pin.sym} 740 1570 0 0 {name=lwrn8g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1540 0 0 {name=Cwrn9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 1510 0 0 {name=lwrn9 lab=rn9}
C {lab_pin.sym} 860 1570 0 0 {name=lwrn9g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1540 0 0 {name=Cwrn10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 1510 0 0 {name=lwrn10 lab=rn10}
C {lab_pin.sym} 980 1570 0 0 {name=lwrn10g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1540 0 0 {name=Cwrn11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1510 0 0 {name=lwrn11 lab=rn11}
C {lab_pin.sym} 1100 1570 0 0 {name=lwrn11g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 1540 0 0 {name=Cwrn12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=lwrn12 lab=rn12}
C {lab_pin.sym} 1220 1570 0 0 {name=lwrn12g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 1540 0 0 {name=Cwrn13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1340 1510 0 0 {name=lwrn13 lab=rn13}
C {lab_pin.sym} 1340 1570 0 0 {name=lwrn13g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1540 0 0 {name=Cwrn14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 1510 0 0 {name=lwrn14 lab=rn14}
C {lab_pin.sym} 1460 1570 0 0 {name=lwrn14g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1540 0 0 {name=Cwrn15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1580 1510 0 0 {name=lwrn15 lab=rn15}
C {lab_pin.sym} 1580 1570 0 0 {name=lwrn15g lab=vss}
T {SIGNAL ROUTES FROM THE MIRROR GATES, about 150 um each} -100 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -100 1800 0 0 {name=Cwsp1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 1770 0 0 {name=lwsp1 lab=sp1}
C {lab_pin.sym} -100 1830 0 0 {name=lwsp1g lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 1940 0 0 {name=Cwsn1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} -100 1910 0 0 {name=lwsn1 lab=sn1}
C {lab_pin.sym} -100 1970 0 0 {name=lwsn1g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1800 0 0 {name=Cwsp2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=lwsp2 lab=sp2}
C {lab_pin.sym} 20 1830 0 0 {name=lwsp2g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 20 1940 0 0 {name=Cwsn2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=lwsn2 lab=sn2}
C {lab_pin.sym} 20 1970 0 0 {name=lwsn2g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 1800 0 0 {name=Cwsp3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 140 1770 0 0 {name=lwsp3 lab=sp3}
C {lab_pin.sym} 140 1830 0 0 {name=lwsp3g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 140 1940 0 0 {name=Cwsn3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 140 1910 0 0 {name=lwsn3 lab=sn3}
C {lab_pin.sym} 140 1970 0 0 {name=lwsn3g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1800 0 0 {name=Cwsp4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1770 0 0 {name=lwsp4 lab=sp4}
C {lab_pin.sym} 260 1830 0 0 {name=lwsp4g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 1940 0 0 {name=Cwsn4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 1910 0 0 {name=lwsn4 lab=sn4}
C {lab_pin.sym} 260 1970 0 0 {name=lwsn4g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 1800 0 0 {name=Cwsp5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 380 1770 0 0 {name=lwsp5 lab=sp5}
C {lab_pin.sym} 380 1830 0 0 {name=lwsp5g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 380 1940 0 0 {name=Cwsn5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 380 1910 0 0 {name=lwsn5 lab=sn5}
C {lab_pin.sym} 380 1970 0 0 {name=lwsn5g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1800 0 0 {name=Cwsp6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1770 0 0 {name=lwsp6 lab=sp6}
C {lab_pin.sym} 500 1830 0 0 {name=lwsp6g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1940 0 0 {name=Cwsn6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 500 1910 0 0 {name=lwsn6 lab=sn6}
C {lab_pin.sym} 500 1970 0 0 {name=lwsn6g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1800 0 0 {name=Cwsp7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=lwsp7 lab=sp7}
C {lab_pin.sym} 620 1830 0 0 {name=lwsp7g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 620 1940 0 0 {name=Cwsn7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 620 1910 0 0 {name=lwsn7 lab=sn7}
C {lab_pin.sym} 620 1970 0 0 {name=lwsn7g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 1800 0 0 {name=Cwsp8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=lwsp8 lab=sp8}
C {lab_pin.sym} 740 1830 0 0 {name=lwsp8g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 740 1940 0 0 {name=Cwsn8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 740 1910 0 0 {name=lwsn8 lab=sn8}
C {lab_pin.sym} 740 1970 0 0 {name=lwsn8g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1800 0 0 {name=Cwsp9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 1770 0 0 {name=lwsp9 lab=sp9}
C {lab_pin.sym} 860 1830 0 0 {name=lwsp9g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 860 1940 0 0 {name=Cwsn9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 860 1910 0 0 {name=lwsn9 lab=sn9}
C {lab_pin.sym} 860 1970 0 0 {name=lwsn9g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1800 0 0 {name=Cwsp10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 1770 0 0 {name=lwsp10 lab=sp10}
C {lab_pin.sym} 980 1830 0 0 {name=lwsp10g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 1940 0 0 {name=Cwsn10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 980 1910 0 0 {name=lwsn10 lab=sn10}
C {lab_pin.sym} 980 1970 0 0 {name=lwsn10g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1800 0 0 {name=Cwsp11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=lwsp11 lab=sp11}
C {lab_pin.sym} 1100 1830 0 0 {name=lwsp11g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1940 0 0 {name=Cwsn11 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1100 1910 0 0 {name=lwsn11 lab=sn11}
C {lab_pin.sym} 1100 1970 0 0 {name=lwsn11g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 1800 0 0 {name=Cwsp12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=lwsp12 lab=sp12}
C {lab_pin.sym} 1220 1830 0 0 {name=lwsp12g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 1940 0 0 {name=Cwsn12 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1220 1910 0 0 {name=lwsn12 lab=sn12}
C {lab_pin.sym} 1220 1970 0 0 {name=lwsn12g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 1800 0 0 {name=Cwsp13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 0 {name=lwsp13 lab=sp13}
C {lab_pin.sym} 1340 1830 0 0 {name=lwsp13g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 1940 0 0 {name=Cwsn13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1340 1910 0 0 {name=lwsn13 lab=sn13}
C {lab_pin.sym} 1340 1970 0 0 {name=lwsn13g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1800 0 0 {name=Cwsp14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 1770 0 0 {name=lwsp14 lab=sp14}
C {lab_pin.sym} 1460 1830 0 0 {name=lwsp14g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1460 1940 0 0 {name=Cwsn14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1460 1910 0 0 {name=lwsn14 lab=sn14}
C {lab_pin.sym} 1460 1970 0 0 {name=lwsn14g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1800 0 0 {name=Cwsp15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=lwsp15 lab=sp15}
C {lab_pin.sym} 1580 1830 0 0 {name=lwsp15g lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 1940 0 0 {name=Cwsn15 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1580 1910 0 0 {name=lwsn15 lab=sn15}
C {lab_pin.sym} 1580 1970 0 0 {name=lwsn15g lab=vss}
