v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=clkc}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vinp}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=vinn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vrefp}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=vrefn}
C {opin.sym} -400 -360 0 0 {name=p9 lab=q}
T {INPUT PAIRS} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MINP l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=da}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=tail}
C {lab_pin.sym} -380 0 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -420 0 0 0 {name=l4 lab=vinp}
T {12 um2, 1.1 mV sigma at 3.9 mV um} -310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MREFN l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=da}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} -80 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l8 lab=vrefn}
T {equal to MINP, own instance} -10 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MREFP l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=db}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=vrefp}
T {equal to MINP, own instance} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MINN l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=db}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=vinn}
T {equal to MINP, own instance} 590 -20 0 0 0.2 0.2 {}
T {TAIL AND STOP} -400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MTAIL l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -380 530 0 1 {name=l18 lab=ts}
C {lab_pin.sym} -380 500 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -420 500 0 0 {name=l20 lab=clk}
T {clocked tail} -310 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MSTOP l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l21 lab=ts}
C {lab_pin.sym} -80 530 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -80 500 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -120 500 0 0 {name=l24 lab=run}
T {opens once either output has fallen} -10 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MPRT l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 530 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 220 500 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 180 500 0 0 {name=l28 lab=clk}
T {tail precharge to vdd} 290 480 0 0 0.2 0.2 {}
T {RESET} -400 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=MRDA l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 870 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -380 930 0 1 {name=l30 lab=da}
C {lab_pin.sym} -380 900 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -420 900 0 0 {name=l32 lab=clk}
T {reset of da} -310 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MRDB l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 870 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -80 930 0 1 {name=l34 lab=db}
C {lab_pin.sym} -80 900 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -120 900 0 0 {name=l36 lab=clk}
T {reset of db} -10 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MRA l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l38 lab=outa}
C {lab_pin.sym} 220 900 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l40 lab=clk}
T {reset of outa} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MRB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 520 930 0 1 {name=l42 lab=outb}
C {lab_pin.sym} 520 900 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 480 900 0 0 {name=l44 lab=clk}
T {reset of outb} 590 880 0 0 0.2 0.2 {}
T {LATCH} -400 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1300 0 0 {name=MNA l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1270 0 1 {name=l45 lab=outa}
C {lab_pin.sym} -380 1330 0 1 {name=l46 lab=da}
C {lab_pin.sym} -380 1300 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -420 1300 0 0 {name=l48 lab=outb}
T {2 um2, its offset is divided by the integration gain} -310 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1300 0 0 {name=MNB l=0.25u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1270 0 1 {name=l49 lab=outb}
C {lab_pin.sym} -80 1330 0 1 {name=l50 lab=db}
C {lab_pin.sym} -80 1300 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -120 1300 0 0 {name=l52 lab=outa}
T {equal to MNA} -10 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPA l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 220 1330 0 1 {name=l54 lab=outa}
C {lab_pin.sym} 220 1300 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l56 lab=outb}
T {latch PMOS} 290 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1300 0 0 {name=MPB l=0.25u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 520 1330 0 1 {name=l58 lab=outb}
C {lab_pin.sym} 520 1300 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 480 1300 0 0 {name=l60 lab=outa}
T {latch PMOS} 590 1280 0 0 0.2 0.2 {}
T {CHARGE COMPENSATION} -400 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 1700 0 0 {name=MCINP l=0.5u w=19u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 1670 0 1 {name=l61 lab=clkc}
C {lab_pin.sym} -380 1730 0 1 {name=l62 lab=clkc}
C {lab_pin.sym} -380 1700 0 1 {name=l63 lab=vss}
C {lab_pin.sym} -420 1700 0 0 {name=l64 lab=vinp}
T {same L as MINP, 19u balances the charge of each edge} -310 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1700 0 0 {name=MCREFN l=0.5u w=19u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1670 0 1 {name=l65 lab=clkc}
C {lab_pin.sym} -80 1730 0 1 {name=l66 lab=clkc}
C {lab_pin.sym} -80 1700 0 1 {name=l67 lab=vss}
C {lab_pin.sym} -120 1700 0 0 {name=l68 lab=vrefn}
T {same as MCINP} -10 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=MCREFP l=0.5u w=19u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l69 lab=clkc}
C {lab_pin.sym} 220 1730 0 1 {name=l70 lab=clkc}
C {lab_pin.sym} 220 1700 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 180 1700 0 0 {name=l72 lab=vrefp}
T {same as MCINP} 290 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1700 0 0 {name=MCINN l=0.5u w=19u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1670 0 1 {name=l73 lab=clkc}
C {lab_pin.sym} 520 1730 0 1 {name=l74 lab=clkc}
C {lab_pin.sym} 520 1700 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 480 1700 0 0 {name=l76 lab=vinn}
T {same as MCINP} 590 1680 0 0 0.2 0.2 {}
T {OUTPUT BUFFERS} 1100 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=MBPA1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1120 -270 0 1 {name=l78 lab=ia}
C {lab_pin.sym} 1120 -300 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1080 -300 0 0 {name=l80 lab=outa}
T {high threshold, stops the tail early} 1190 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MBNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l81 lab=ia}
C {lab_pin.sym} 1420 -270 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1420 -300 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1380 -300 0 0 {name=l84 lab=outa}
T {buffer} 1490 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MBPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 -270 0 1 {name=l86 lab=ib}
C {lab_pin.sym} 1720 -300 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1680 -300 0 0 {name=l88 lab=outb}
T {high threshold, stops the tail early} 1790 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=MBNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l89 lab=ib}
C {lab_pin.sym} 2020 -270 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2020 -300 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1980 -300 0 0 {name=l92 lab=outb}
T {buffer} 2090 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -150 0 0 {name=MBPA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -180 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1120 -120 0 1 {name=l94 lab=sa}
C {lab_pin.sym} 1120 -150 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1080 -150 0 0 {name=l96 lab=ia}
T {buffer} 1190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MBNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 1 {name=l97 lab=sa}
C {lab_pin.sym} 1420 -120 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1420 -150 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1380 -150 0 0 {name=l100 lab=ia}
T {buffer} 1490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MBPB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -180 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1720 -120 0 1 {name=l102 lab=sb}
C {lab_pin.sym} 1720 -150 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1680 -150 0 0 {name=l104 lab=ib}
T {buffer} 1790 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -150 0 0 {name=MBNB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 1 {name=l105 lab=sb}
C {lab_pin.sym} 2020 -120 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2020 -150 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1980 -150 0 0 {name=l108 lab=ib}
T {buffer} 2090 -170 0 0 0.2 0.2 {}
T {STOP GATE} 1100 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=MNOP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1120 330 0 1 {name=l110 lab=nr}
C {lab_pin.sym} 1120 300 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l112 lab=ia}
T {NOR of the inverted outputs drives MSTOP} 1190 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MNOP2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l113 lab=nr}
C {lab_pin.sym} 1420 330 0 1 {name=l114 lab=run}
C {lab_pin.sym} 1420 300 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1380 300 0 0 {name=l116 lab=ib}
T {NOR} 1490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNON1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l117 lab=run}
C {lab_pin.sym} 1720 330 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1720 300 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l120 lab=ia}
T {NOR} 1790 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNON2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l121 lab=run}
C {lab_pin.sym} 2020 330 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1980 300 0 0 {name=l124 lab=ib}
T {NOR} 2090 280 0 0 0.2 0.2 {}
T {SR LATCH} 1100 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=MSPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1120 730 0 1 {name=l126 lab=q}
C {lab_pin.sym} 1120 700 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1080 700 0 0 {name=l128 lab=sa}
T {set NAND} 1190 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MSPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1420 730 0 1 {name=l130 lab=q}
C {lab_pin.sym} 1420 700 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1380 700 0 0 {name=l132 lab=qb}
T {set NAND} 1490 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 700 0 0 {name=MSNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l133 lab=q}
C {lab_pin.sym} 1720 730 0 1 {name=l134 lab=sn}
C {lab_pin.sym} 1720 700 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1680 700 0 0 {name=l136 lab=sa}
T {set NAND, 2 um for the encoder pin and its wire} 1790 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MSNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l137 lab=sn}
C {lab_pin.sym} 2020 730 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 2020 700 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1980 700 0 0 {name=l140 lab=qb}
T {set NAND} 2090 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 850 0 0 {name=MRPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1120 880 0 1 {name=l142 lab=qb}
C {lab_pin.sym} 1120 850 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1080 850 0 0 {name=l144 lab=sb}
T {reset NAND} 1190 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 850 0 0 {name=MRPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1420 880 0 1 {name=l146 lab=qb}
C {lab_pin.sym} 1420 850 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1380 850 0 0 {name=l148 lab=q}
T {reset NAND} 1490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 850 0 0 {name=MRNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 1 {name=l149 lab=qb}
C {lab_pin.sym} 1720 880 0 1 {name=l150 lab=rn}
C {lab_pin.sym} 1720 850 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1680 850 0 0 {name=l152 lab=sb}
T {reset NAND} 1790 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 850 0 0 {name=MRNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=l153 lab=rn}
C {lab_pin.sym} 2020 880 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2020 850 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1980 850 0 0 {name=l156 lab=q}
T {reset NAND} 2090 830 0 0 0.2 0.2 {}
