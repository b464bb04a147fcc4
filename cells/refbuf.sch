v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -540 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -510 0 0 {name=p4 lab=vrefp_in}
C {ipin.sym} -600 -480 0 0 {name=p5 lab=vrefn_in}
C {iopin.sym} -600 -450 0 0 {name=p6 lab=top}
C {iopin.sym} -600 -420 0 0 {name=p7 lab=bot}
C {ipin.sym} -600 -390 0 0 {name=p8 lab=topfb}
C {ipin.sym} -600 -360 0 0 {name=p9 lab=botfb}
C {ipin.sym} -600 -330 0 0 {name=p10 lab=t8}
T {BIAS} 0 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MB0 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l1 lab=nb0}
C {lab_pin.sym} 20 -220 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 -250 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -250 0 1 {name=l4 lab=vss}
T {20 uA reference, two 4u/1u units} 120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MB0C l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 620 -220 0 1 {name=l6 lab=nb0}
C {lab_pin.sym} 580 -250 0 0 {name=l7 lab=vnc}
C {lab_pin.sym} 620 -250 0 1 {name=l8 lab=vss}
T {cascode, reference drain at the sinks' level} 720 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MTAIL l=1u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -280 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 1220 -220 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1180 -250 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 1220 -250 0 1 {name=l12 lab=vss}
T {about 180 uA, sixteen units} 1320 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -250 0 0 {name=MCTAILA l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -280 0 1 {name=l13 lab=ctaila}
C {lab_pin.sym} 1820 -220 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1780 -250 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1820 -250 0 1 {name=l16 lab=vss}
T {a quarter of the tail} 1920 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MCTAILB l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 1 {name=l17 lab=ctailb}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 -30 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l20 lab=vss}
T {a quarter of the tail} 120 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -30 0 0 {name=MS1 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -60 0 1 {name=l21 lab=s1}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 580 -30 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 620 -30 0 1 {name=l24 lab=vss}
T {about 43 uA folded-cascode sink} 720 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -30 0 0 {name=MS2 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -60 0 1 {name=l25 lab=s2}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1180 -30 0 0 {name=l27 lab=ibias}
C {lab_pin.sym} 1220 -30 0 1 {name=l28 lab=vss}
T {about 43 uA folded-cascode sink} 1320 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -30 0 0 {name=MSR l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -60 0 1 {name=l29 lab=sr}
C {lab_pin.sym} 1820 0 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1780 -30 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1820 -30 0 1 {name=l32 lab=vss}
T {half-scale replica sink} 1920 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MSD l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l33 lab=sd}
C {lab_pin.sym} 20 220 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 190 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 20 190 0 1 {name=l36 lab=vss}
T {half-scale sink of the dummy side} 120 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 190 0 0 {name=MBO l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 160 0 1 {name=l37 lab=nbo}
C {lab_pin.sym} 620 220 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 580 190 0 0 {name=l39 lab=ibias}
C {lab_pin.sym} 620 190 0 1 {name=l40 lab=vss}
T {about 43 uA for the output current master} 720 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 190 0 0 {name=MBOC l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 160 0 1 {name=l41 lab=pbo}
C {lab_pin.sym} 1220 220 0 1 {name=l42 lab=nbo}
C {lab_pin.sym} 1180 190 0 0 {name=l43 lab=vnc}
C {lab_pin.sym} 1220 190 0 1 {name=l44 lab=vss}
T {cascode of the master's sink} 1320 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 190 0 0 {name=MBP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 160 0 1 {name=l45 lab=pb}
C {lab_pin.sym} 1820 220 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1780 190 0 0 {name=l47 lab=ibias}
C {lab_pin.sym} 1820 190 0 1 {name=l48 lab=vss}
T {10 uA into the PMOS bias diode} 1920 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 410 0 0 {name=MBV l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l49 lab=vpc}
C {lab_pin.sym} 20 440 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -20 410 0 0 {name=l51 lab=ibias}
C {lab_pin.sym} 20 410 0 1 {name=l52 lab=vss}
T {10 uA through the PMOS cascode bias} 120 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 410 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 380 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 440 0 1 {name=l54 lab=pb}
C {lab_pin.sym} 580 410 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 620 410 0 1 {name=l56 lab=vdd}
T {PMOS bias diode} 720 390 0 0 0.2 0.2 {}
T {CASCODE BIASES} 0 780 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 930 0 0 {name=RPC w=1u l=95u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 900 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 0 960 0 1 {name=l58 lab=npd}
T {24.6 kohm, folding nodes about 0.29 V below vdd} 120 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 930 0 0 {name=MPD l=0.5u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 900 0 1 {name=l59 lab=npd}
C {lab_pin.sym} 620 960 0 1 {name=l60 lab=vpc}
C {lab_pin.sym} 580 930 0 0 {name=l61 lab=vpc}
C {lab_pin.sym} 620 930 0 1 {name=l62 lab=vdd}
T {density and body bias of the PMOS cascodes} 720 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 930 0 0 {name=MPV l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 900 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 960 0 1 {name=l64 lab=vnc}
C {lab_pin.sym} 1180 930 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 1220 930 0 1 {name=l66 lab=vdd}
T {10 uA into the NMOS cascode bias} 1320 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 930 0 0 {name=MND l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 900 0 1 {name=l67 lab=vnc}
C {lab_pin.sym} 1820 960 0 1 {name=l68 lab=nnd}
C {lab_pin.sym} 1780 930 0 0 {name=l69 lab=vnc}
C {lab_pin.sym} 1820 930 0 1 {name=l70 lab=vss}
T {density of the NMOS cascodes} 1920 910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1150 0 0 {name=RNC w=1u l=58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1120 0 1 {name=l71 lab=nnd}
C {lab_pin.sym} 0 1180 0 1 {name=l72 lab=vss}
T {15 kohm, sinks at about 0.2 V} 120 1130 0 0 0.2 0.2 {}
T {OUTPUT CURRENT MASTER} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1670 0 0 {name=MPO l=0.2u w=7.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1640 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1700 0 1 {name=l74 lab=mo}
C {lab_pin.sym} -20 1670 0 0 {name=l75 lab=pbo}
C {lab_pin.sym} 20 1670 0 1 {name=l76 lab=vdd}
T {one 39th of the top source} 120 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1670 0 0 {name=MPOC l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1640 0 1 {name=l77 lab=mo}
C {lab_pin.sym} 620 1700 0 1 {name=l78 lab=pbo}
C {lab_pin.sym} 580 1670 0 0 {name=l79 lab=vpc}
C {lab_pin.sym} 620 1670 0 1 {name=l80 lab=vdd}
T {holds the master's drain near the top output's} 720 1650 0 0 0.2 0.2 {}
T {FIRST STAGE} 0 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2190 0 0 {name=M1 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2160 0 1 {name=l81 lab=f1}
C {lab_pin.sym} 20 2220 0 1 {name=l82 lab=tail}
C {lab_pin.sym} -20 2190 0 0 {name=l83 lab=sa}
C {lab_pin.sym} 20 2190 0 1 {name=l84 lab=vss}
T {about 90 uA, short for a fast summing node} 120 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2190 0 0 {name=M2 l=0.3u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2160 0 1 {name=l85 lab=f2}
C {lab_pin.sym} 620 2220 0 1 {name=l86 lab=tail}
C {lab_pin.sym} 580 2190 0 0 {name=l87 lab=sb}
C {lab_pin.sym} 620 2190 0 1 {name=l88 lab=vss}
T {about 90 uA, short for a fast summing node} 720 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2190 0 0 {name=MPF1 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2160 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 2220 0 1 {name=l90 lab=f1}
C {lab_pin.sym} 1180 2190 0 0 {name=l91 lab=pcm}
C {lab_pin.sym} 1220 2190 0 1 {name=l92 lab=vdd}
T {about 135 uA load, gate from the CMFB} 1320 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2190 0 0 {name=MPF2 l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2160 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 2220 0 1 {name=l94 lab=f2}
C {lab_pin.sym} 1780 2190 0 0 {name=l95 lab=pcm}
C {lab_pin.sym} 1820 2190 0 1 {name=l96 lab=vdd}
T {about 135 uA load, gate from the CMFB} 1920 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2410 0 0 {name=MPC1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2380 0 1 {name=l97 lab=f1}
C {lab_pin.sym} 20 2440 0 1 {name=l98 lab=x1}
C {lab_pin.sym} -20 2410 0 0 {name=l99 lab=vpc}
C {lab_pin.sym} 20 2410 0 1 {name=l100 lab=vdd}
T {PMOS cascode, carries the sink current} 120 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2410 0 0 {name=MPC2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2380 0 1 {name=l101 lab=f2}
C {lab_pin.sym} 620 2440 0 1 {name=l102 lab=x2}
C {lab_pin.sym} 580 2410 0 0 {name=l103 lab=vpc}
C {lab_pin.sym} 620 2410 0 1 {name=l104 lab=vdd}
T {PMOS cascode, carries the sink current} 720 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2410 0 0 {name=MNC1 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2380 0 1 {name=l105 lab=x1}
C {lab_pin.sym} 1220 2440 0 1 {name=l106 lab=s1}
C {lab_pin.sym} 1180 2410 0 0 {name=l107 lab=vnc}
C {lab_pin.sym} 1220 2410 0 1 {name=l108 lab=vss}
T {wide NMOS cascode, headroom at ff_hot} 1320 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2410 0 0 {name=MNC2 l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2380 0 1 {name=l109 lab=x2}
C {lab_pin.sym} 1820 2440 0 1 {name=l110 lab=s2}
C {lab_pin.sym} 1780 2410 0 0 {name=l111 lab=vnc}
C {lab_pin.sym} 1820 2410 0 1 {name=l112 lab=vss}
T {wide NMOS cascode, headroom at ff_hot} 1920 2390 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 0 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2930 0 0 {name=MA l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2900 0 1 {name=l113 lab=fr}
C {lab_pin.sym} 20 2960 0 1 {name=l114 lab=ctaila}
C {lab_pin.sym} -20 2930 0 0 {name=l115 lab=cml}
C {lab_pin.sym} 20 2930 0 1 {name=l116 lab=vss}
T {half-scale copy of M1, senses the ladder} 120 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2930 0 0 {name=MB l=0.3u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2900 0 1 {name=l117 lab=fd}
C {lab_pin.sym} 620 2960 0 1 {name=l118 lab=ctailb}
C {lab_pin.sym} 580 2930 0 0 {name=l119 lab=cmr}
C {lab_pin.sym} 620 2930 0 1 {name=l120 lab=vss}
T {half-scale copy of M2, senses the references} 720 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 2930 0 0 {name=RDEG w=1u l=5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 2900 0 1 {name=l121 lab=ctaila}
C {lab_pin.sym} 1200 2960 0 1 {name=l122 lab=ctailb}
T {1.35 kohm, sets the CM crossover} 1320 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2930 0 0 {name=MPFR l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2900 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1820 2960 0 1 {name=l124 lab=fr}
C {lab_pin.sym} 1780 2930 0 0 {name=l125 lab=pcm}
C {lab_pin.sym} 1820 2930 0 1 {name=l126 lab=vdd}
T {half-scale load, the CMFB output diode} 1920 2910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3150 0 0 {name=MPCR l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3120 0 1 {name=l127 lab=fr}
C {lab_pin.sym} 20 3180 0 1 {name=l128 lab=pcm}
C {lab_pin.sym} -20 3150 0 0 {name=l129 lab=vpc}
C {lab_pin.sym} 20 3150 0 1 {name=l130 lab=vdd}
T {half-scale PMOS cascode} 120 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3150 0 0 {name=MNCR l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3120 0 1 {name=l131 lab=pcm}
C {lab_pin.sym} 620 3180 0 1 {name=l132 lab=sr2}
C {lab_pin.sym} 580 3150 0 0 {name=l133 lab=vnc}
C {lab_pin.sym} 620 3150 0 1 {name=l134 lab=vss}
T {half-scale NMOS cascode} 720 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3150 0 0 {name=MSWR l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3120 0 1 {name=l135 lab=sr2}
C {lab_pin.sym} 1220 3180 0 1 {name=l136 lab=sr}
C {lab_pin.sym} 1180 3150 0 0 {name=l137 lab=run}
C {lab_pin.sym} 1220 3150 0 1 {name=l138 lab=vss}
T {opens during start-up so the loads turn off} 1320 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3150 0 0 {name=MPFD l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3120 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1820 3180 0 1 {name=l140 lab=fd}
C {lab_pin.sym} 1780 3150 0 0 {name=l141 lab=pcmd}
C {lab_pin.sym} 1820 3150 0 1 {name=l142 lab=vdd}
T {dummy side, same drain voltage for MB} 1920 3130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3370 0 0 {name=MPCD l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3340 0 1 {name=l143 lab=fd}
C {lab_pin.sym} 20 3400 0 1 {name=l144 lab=pcmd}
C {lab_pin.sym} -20 3370 0 0 {name=l145 lab=vpc}
C {lab_pin.sym} 20 3370 0 1 {name=l146 lab=vdd}
T {dummy side cascode} 120 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3370 0 0 {name=MNCD l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3340 0 1 {name=l147 lab=pcmd}
C {lab_pin.sym} 620 3400 0 1 {name=l148 lab=sd2}
C {lab_pin.sym} 580 3370 0 0 {name=l149 lab=vnc}
C {lab_pin.sym} 620 3370 0 1 {name=l150 lab=vss}
T {dummy side NMOS cascode} 720 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3370 0 0 {name=MSWD l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3340 0 1 {name=l151 lab=sd2}
C {lab_pin.sym} 1220 3400 0 1 {name=l152 lab=sd}
C {lab_pin.sym} 1180 3370 0 0 {name=l153 lab=run}
C {lab_pin.sym} 1220 3370 0 1 {name=l154 lab=vss}
T {matches MSWR} 1320 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 3370 0 0 {name=RL1 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 3340 0 1 {name=l155 lab=topfb}
C {lab_pin.sym} 1800 3400 0 1 {name=l156 lab=cml}
T {ladder common mode from the feedback pins} 1920 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3590 0 0 {name=RL2 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3560 0 1 {name=l157 lab=cml}
C {lab_pin.sym} 0 3620 0 1 {name=l158 lab=botfb}
T {ladder common mode from the feedback pins} 120 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3590 0 0 {name=RR1 w=0.5u l=194u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 3560 0 1 {name=l159 lab=vrefp_in}
C {lab_pin.sym} 600 3620 0 1 {name=l160 lab=cmr}
T {100 kohm, midpoint of the reference inputs} 720 3570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 3590 0 0 {name=RR2 w=0.5u l=194u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3560 0 1 {name=l161 lab=cmr}
C {lab_pin.sym} 1200 3620 0 1 {name=l162 lab=vrefn_in}
T {100 kohm, midpoint of the reference inputs} 1320 3570 0 0 0.2 0.2 {}
T {FEEDBACK} 0 3960 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 4110 0 0 {name=RI1 w=1u l=76.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 4080 0 1 {name=l163 lab=vrefp_in}
C {lab_pin.sym} 0 4140 0 1 {name=l164 lab=sa}
T {93 ohm short of RF1, for the 50 ohm source and the loop gain} 120 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 4110 0 0 {name=RF1 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 4080 0 1 {name=l165 lab=botfb}
C {lab_pin.sym} 600 4140 0 1 {name=l166 lab=sa}
T {20 kohm from the bottom ladder end} 720 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 4110 0 0 {name=RI2 w=1u l=76.75u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4080 0 1 {name=l167 lab=vrefn_in}
C {lab_pin.sym} 1200 4140 0 1 {name=l168 lab=sb}
T {93 ohm short of RF2, for the 50 ohm source and the loop gain} 1320 4090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 4110 0 0 {name=RF2 w=1u l=77.11u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 4080 0 1 {name=l169 lab=topfb}
C {lab_pin.sym} 1800 4140 0 1 {name=l170 lab=sb}
T {20 kohm from the top ladder end} 1920 4090 0 0 0.2 0.2 {}
T {OUTPUT STAGE} 0 4480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4630 0 0 {name=MNO1 l=0.13u w=144u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4600 0 1 {name=l171 lab=top}
C {lab_pin.sym} 20 4660 0 1 {name=l172 lab=vss}
C {lab_pin.sym} -20 4630 0 0 {name=l173 lab=x1}
C {lab_pin.sym} 20 4630 0 1 {name=l174 lab=vss}
T {class A driver, 0.55 to 0.95 mA} 120 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4630 0 0 {name=MNO2 l=0.13u w=144u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4600 0 1 {name=l175 lab=bot}
C {lab_pin.sym} 620 4660 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 580 4630 0 0 {name=l177 lab=x2}
C {lab_pin.sym} 620 4630 0 1 {name=l178 lab=vss}
T {class A driver, 1.8 to 2.4 mA} 720 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4630 0 0 {name=MPO1 l=0.2u w=288u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4600 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1220 4660 0 1 {name=l180 lab=top}
C {lab_pin.sym} 1180 4630 0 0 {name=l181 lab=pbo}
C {lab_pin.sym} 1220 4630 0 1 {name=l182 lab=vdd}
T {1.7 mA source, carries the ladder current too} 1320 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4630 0 0 {name=MPO2 l=0.2u w=192u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4600 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1820 4660 0 1 {name=l184 lab=bot}
C {lab_pin.sym} 1780 4630 0 0 {name=l185 lab=pbo}
C {lab_pin.sym} 1820 4630 0 1 {name=l186 lab=vdd}
T {1.25 mA source, the ladder current also pulls bot up} 1920 4610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 4850 0 0 {name=CC1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4820 0 1 {name=l187 lab=x1}
C {lab_pin.sym} 0 4880 0 1 {name=l188 lab=top}
T {2 pF Miller capacitor, sized for the ladder load} 120 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 4850 0 0 {name=CC2 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 600 4820 0 1 {name=l189 lab=x2}
C {lab_pin.sym} 600 4880 0 1 {name=l190 lab=bot}
T {2 pF Miller capacitor, sized for the ladder load} 720 4830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 4850 0 0 {name=CD model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 4820 0 1 {name=l191 lab=top}
C {lab_pin.sym} 1200 4880 0 1 {name=l192 lab=bot}
T {3 pF across the ladder ends for the first kicks} 1320 4830 0 0 0.2 0.2 {}
T {START-UP} 0 5220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5370 0 0 {name=MSP l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5340 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 20 5400 0 1 {name=l194 lab=det}
C {lab_pin.sym} -20 5370 0 0 {name=l195 lab=pb}
C {lab_pin.sym} 20 5370 0 1 {name=l196 lab=vdd}
T {pull-up of about 3 uA} 120 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5370 0 0 {name=MDET l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5340 0 1 {name=l197 lab=det}
C {lab_pin.sym} 620 5400 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 580 5370 0 0 {name=l199 lab=t8}
C {lab_pin.sym} 620 5370 0 1 {name=l200 lab=vss}
T {trips near 0.4 V on tap 8} 720 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5370 0 0 {name=MSU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5340 0 1 {name=l201 lab=x1}
C {lab_pin.sym} 1220 5400 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1180 5370 0 0 {name=l203 lab=det}
C {lab_pin.sym} 1220 5370 0 1 {name=l204 lab=vss}
T {pulls x1 low until tap 8 passes 0.4 V} 1320 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 5370 0 0 {name=MSU2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 5340 0 1 {name=l205 lab=x2}
C {lab_pin.sym} 1820 5400 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1780 5370 0 0 {name=l207 lab=det}
C {lab_pin.sym} 1820 5370 0 1 {name=l208 lab=vss}
T {pulls x2 low until tap 8 passes 0.4 V} 1920 5350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5590 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5560 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 20 5620 0 1 {name=l210 lab=run}
C {lab_pin.sym} -20 5590 0 0 {name=l211 lab=det}
C {lab_pin.sym} 20 5590 0 1 {name=l212 lab=vdd}
T {run is high once started} 120 5570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5590 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 5560 0 1 {name=l213 lab=run}
C {lab_pin.sym} 620 5620 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 580 5590 0 0 {name=l215 lab=det}
C {lab_pin.sym} 620 5590 0 1 {name=l216 lab=vss}
T {run is high once started} 720 5570 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 5960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 6110 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 6080 0 1 {name=l217 lab=x1}
C {lab_pin.sym} 0 6140 0 1 {name=l218 lab=vss}
T {x1 to the output stage} 120 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 6110 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 6080 0 1 {name=l219 lab=x2}
C {lab_pin.sym} 600 6140 0 1 {name=l220 lab=vss}
T {x2 to the output stage} 720 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 6110 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 6080 0 1 {name=l221 lab=top}
C {lab_pin.sym} 1200 6140 0 1 {name=l222 lab=vss}
T {top across the output stage} 1320 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 6110 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 6080 0 1 {name=l223 lab=bot}
C {lab_pin.sym} 1800 6140 0 1 {name=l224 lab=vss}
T {bot across the output stage} 1920 6090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 6330 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 6300 0 1 {name=l225 lab=pcm}
C {lab_pin.sym} 0 6360 0 1 {name=l226 lab=vss}
T {pcm to the loads and replicas} 120 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 6330 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 6300 0 1 {name=l227 lab=topfb}
C {lab_pin.sym} 600 6360 0 1 {name=l228 lab=vss}
T {feedback line from the ladder top} 720 6310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 6330 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 6300 0 1 {name=l229 lab=botfb}
C {lab_pin.sym} 1200 6360 0 1 {name=l230 lab=vss}
T {feedback line from the ladder bottom} 1320 6310 0 0 0.2 0.2 {}
