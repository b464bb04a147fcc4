v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=vinp}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vinn}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=vrefp}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vrefn}
C {opin.sym} -400 -390 0 0 {name=p8 lab=q}
T {STRONGARM CORE} -400 -700 0 0 0.3 0.3 {}
T {OUTPUT BUFFERS} 1300 -700 0 0 0.3 0.3 {}
T {SR LATCH} 2000 -700 0 0 0.3 0.3 {}
T {CHARGE-COMPENSATING DUMMIES} -400 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MRDA l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -470 0 1 {name=l2 lab=da}
C {lab_pin.sym} 20 -500 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l4 lab=clk}
T {reset of da, restores the input drains within the low phase} 90 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=MRA l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -470 0 1 {name=l6 lab=outa}
C {lab_pin.sym} 320 -500 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 280 -500 0 0 {name=l8 lab=clk}
T {reset of outa, 2 um left 26 mV of the last decision at ss_cold} 390 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -350 0 0 {name=MPA l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -380 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -320 0 1 {name=l10 lab=outa}
C {lab_pin.sym} 320 -350 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -350 0 0 {name=l12 lab=outb}
T {latch PMOS, long L for a low threshold at 1.08 V} 390 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -350 0 0 {name=MPB l=0.5u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -380 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 -320 0 1 {name=l14 lab=outb}
C {lab_pin.sym} 620 -350 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 580 -350 0 0 {name=l16 lab=outa}
T {latch PMOS} 690 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=MRB l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -470 0 1 {name=l18 lab=outb}
C {lab_pin.sym} 620 -500 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -500 0 0 {name=l20 lab=clk}
T {reset of outb} 690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=MRDB l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -530 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -470 0 1 {name=l22 lab=db}
C {lab_pin.sym} 920 -500 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -500 0 0 {name=l24 lab=clk}
T {reset of db} 990 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=MNA l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l25 lab=outa}
C {lab_pin.sym} 320 -170 0 1 {name=l26 lab=da}
C {lab_pin.sym} 320 -200 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l28 lab=outb}
T {latch NMOS, 4 um2 because its offset reaches the input almost unscaled} 390 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MNB l=0.5u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=outb}
C {lab_pin.sym} 620 -170 0 1 {name=l30 lab=db}
C {lab_pin.sym} 620 -200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l32 lab=outa}
T {latch NMOS} 690 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINP l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=da}
C {lab_pin.sym} 20 30 0 1 {name=l34 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l36 lab=vinpi}
T {12 um2 for 1.1 mV per device at 3.9 mV um, long L for a low threshold} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MREFN l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l37 lab=da}
C {lab_pin.sym} 320 30 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l40 lab=vrefn}
T {equal to MINP, reference pair of side A} 390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MREFP l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l41 lab=db}
C {lab_pin.sym} 620 30 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l44 lab=vrefp}
T {equal to MINP, reference pair of side B} 690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MINN l=1u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l45 lab=db}
C {lab_pin.sym} 920 30 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l48 lab=vinni}
T {equal to MINP} 990 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RINP w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l49 lab=vinp}
C {lab_pin.sym} -300 -70 0 1 {name=l50 lab=vinpi}
T {about 500 ohm, the tap gate resistance, so both pairs see the same self-kick} -260 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RINN w=1e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -130 0 1 {name=l51 lab=vinn}
C {lab_pin.sym} 1200 -70 0 1 {name=l52 lab=vinni}
T {matches RINP} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=MTAIL l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 470 230 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 470 200 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 430 200 0 0 {name=l56 lab=clk}
T {tail, takes the input channel charge within the clock edge} 540 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=MDINP l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l57 lab=clk}
C {lab_pin.sym} 20 580 0 1 {name=l58 lab=clk}
C {lab_pin.sym} 20 550 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -20 550 0 0 {name=l60 lab=vinpi}
T {three quarters of the MINP area nets the eval-edge charge to zero} 90 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 550 0 0 {name=MDREFN l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 520 0 1 {name=l61 lab=clk}
C {lab_pin.sym} 320 580 0 1 {name=l62 lab=clk}
C {lab_pin.sym} 320 550 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 280 550 0 0 {name=l64 lab=vrefn}
T {three quarters of the MREFN area, tuned on comparator_kick} 390 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 550 0 0 {name=MDREFP l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l65 lab=clk}
C {lab_pin.sym} 620 580 0 1 {name=l66 lab=clk}
C {lab_pin.sym} 620 550 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 580 550 0 0 {name=l68 lab=vrefp}
T {three quarters of the MREFP area} 690 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=MDINN l=1u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 520 0 1 {name=l69 lab=clk}
C {lab_pin.sym} 920 580 0 1 {name=l70 lab=clk}
C {lab_pin.sym} 920 550 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 880 550 0 0 {name=l72 lab=vinni}
T {three quarters of the MINN area} 990 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=MBPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1320 -470 0 1 {name=l74 lab=ia}
C {lab_pin.sym} 1320 -500 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1280 -500 0 0 {name=l76 lab=outa}
T {buffer, same load on outa in either latch state} 1390 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=MBNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -380 0 1 {name=l77 lab=ia}
C {lab_pin.sym} 1320 -320 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1320 -350 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1280 -350 0 0 {name=l80 lab=outa}
T {buffer} 1390 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=MBPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1620 -470 0 1 {name=l82 lab=sa}
C {lab_pin.sym} 1620 -500 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l84 lab=ia}
T {buffer} 1690 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -350 0 0 {name=MBNA2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -380 0 1 {name=l85 lab=sa}
C {lab_pin.sym} 1620 -320 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1620 -350 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1580 -350 0 0 {name=l88 lab=ia}
T {buffer} 1690 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MBPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l90 lab=ib}
C {lab_pin.sym} 1320 -150 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1280 -150 0 0 {name=l92 lab=outb}
T {buffer, same load on outb in either latch state} 1390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MBNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l93 lab=ib}
C {lab_pin.sym} 1320 30 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l96 lab=outb}
T {buffer} 1390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -150 0 0 {name=MBPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 -120 0 1 {name=l98 lab=sb}
C {lab_pin.sym} 1620 -150 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1580 -150 0 0 {name=l100 lab=ib}
T {buffer} 1690 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MBNB2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l101 lab=sb}
C {lab_pin.sym} 1620 30 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l104 lab=ib}
T {buffer} 1690 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=MSPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2020 -470 0 1 {name=l106 lab=q}
C {lab_pin.sym} 2020 -500 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1980 -500 0 0 {name=l108 lab=sa}
T {set NAND} 2090 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=MSPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -530 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2320 -470 0 1 {name=l110 lab=q}
C {lab_pin.sym} 2320 -500 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2280 -500 0 0 {name=l112 lab=qb}
T {set NAND} 2390 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MSNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l113 lab=q}
C {lab_pin.sym} 2020 -270 0 1 {name=l114 lab=sn}
C {lab_pin.sym} 2020 -300 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1980 -300 0 0 {name=l116 lab=sa}
T {set NAND} 2090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MSNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 2320 -270 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 2320 -300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2280 -300 0 0 {name=l120 lab=qb}
T {set NAND} 2390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l122 lab=qb}
C {lab_pin.sym} 2020 0 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l124 lab=sb}
T {reset NAND} 2090 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=MRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l126 lab=qb}
C {lab_pin.sym} 2320 0 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l128 lab=q}
T {reset NAND} 2390 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l129 lab=qb}
C {lab_pin.sym} 2020 230 0 1 {name=l130 lab=rn}
C {lab_pin.sym} 2020 200 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l132 lab=sb}
T {reset NAND} 2090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=MRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l133 lab=rn}
C {lab_pin.sym} 2320 230 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 2320 200 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2280 200 0 0 {name=l136 lab=q}
T {reset NAND} 2390 180 0 0 0.2 0.2 {}
