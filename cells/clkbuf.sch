v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -510 0 0 {name=p4 lab=clkd}
C {opin.sym} -400 -480 0 0 {name=p5 lab=clkc}
T {INVERTER CHAIN} -400 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 0 0 0 {name=MP1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 30 0 1 {name=l2 lab=c1}
C {lab_pin.sym} -380 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -420 0 0 0 {name=l4 lab=clk}
T {first stage, light load on the clock pin} -310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=MN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=c1}
C {lab_pin.sym} -80 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -80 0 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -120 0 0 0 {name=l8 lab=clk}
T {first stage} -10 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l10 lab=c2}
C {lab_pin.sym} 220 0 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l12 lab=c1}
T {fan-out of four} 290 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MN2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 520 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=c1}
T {fan-out of four} 590 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 150 0 0 {name=MP3 l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 120 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -380 180 0 1 {name=l18 lab=c3}
C {lab_pin.sym} -380 150 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -420 150 0 0 {name=l20 lab=c2}
T {fan-out of four} -310 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 150 0 0 {name=MN3 l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 120 0 1 {name=l21 lab=c3}
C {lab_pin.sym} -80 180 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -80 150 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -120 150 0 0 {name=l24 lab=c2}
T {fan-out of four} -10 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MP4 l=0.13u w=240u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 220 180 0 1 {name=l26 lab=clkd}
C {lab_pin.sym} 220 150 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 180 150 0 0 {name=l28 lab=c3}
T {spine driver, fifteen tails and the capture clock} 290 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 150 0 0 {name=MN4 l=0.13u w=120u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l29 lab=clkd}
C {lab_pin.sym} 520 180 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 150 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 480 150 0 0 {name=l32 lab=c3}
T {spine driver} 590 130 0 0 0.2 0.2 {}
T {REPLICA TAIL} -400 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 500 0 0 {name=MRP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -380 530 0 1 {name=l34 lab=rt}
C {lab_pin.sym} -380 500 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} -420 500 0 0 {name=l36 lab=clk}
T {precharge} -310 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 500 0 0 {name=MRN l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 470 0 1 {name=l37 lab=rt}
C {lab_pin.sym} -80 530 0 1 {name=l38 lab=rs1}
C {lab_pin.sym} -80 500 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -120 500 0 0 {name=l40 lab=clk}
T {a quarter of MTAIL, on the clock pin, so that clkc rises once the tails have fallen} -10 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MRS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l41 lab=rs1}
C {lab_pin.sym} 220 530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l44 lab=vdd}
T {copy of MSTOP, held on} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=MRL1 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l45 lab=rt}
C {lab_pin.sym} 520 530 0 1 {name=l46 lab=rt}
C {lab_pin.sym} 520 500 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 480 500 0 0 {name=l48 lab=vss}
T {sources of two input devices} 590 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 650 0 0 {name=MRL2 l=0.5u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 620 0 1 {name=l49 lab=rt}
C {lab_pin.sym} -380 680 0 1 {name=l50 lab=rt}
C {lab_pin.sym} -380 650 0 1 {name=l51 lab=vss}
C {lab_pin.sym} -420 650 0 0 {name=l52 lab=vss}
T {sources of two input devices} -310 630 0 0 0.2 0.2 {}
T {COMPENSATION CLOCK} -400 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 900 0 0 {name=MCP1 l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 870 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -380 930 0 1 {name=l54 lab=k1}
C {lab_pin.sym} -380 900 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -420 900 0 0 {name=l56 lab=rt}
T {high threshold, fires as the replica tail falls} -310 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 900 0 0 {name=MCN1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 870 0 1 {name=l57 lab=k1}
C {lab_pin.sym} -80 930 0 1 {name=l58 lab=vss}
C {lab_pin.sym} -80 900 0 1 {name=l59 lab=vss}
C {lab_pin.sym} -120 900 0 0 {name=l60 lab=rt}
T {weak, delays the reset edge until the tails are released} -10 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MGP1 l=0.13u w=80u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 220 930 0 1 {name=l62 lab=k2}
C {lab_pin.sym} 220 900 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l64 lab=k1}
T {predriver} 290 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 900 0 0 {name=MGN1 l=0.13u w=50u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l65 lab=k2}
C {lab_pin.sym} 520 930 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l68 lab=k1}
T {predriver} 590 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 1050 0 0 {name=MCP3 l=0.13u w=240u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 1020 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -380 1080 0 1 {name=l70 lab=clkc}
C {lab_pin.sym} -380 1050 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} -420 1050 0 0 {name=l72 lab=k2}
T {drives sixty compensation devices} -310 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1050 0 0 {name=MCN3 l=0.13u w=240u ng=96 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1020 0 1 {name=l73 lab=clkc}
C {lab_pin.sym} -80 1080 0 1 {name=l74 lab=vss}
C {lab_pin.sym} -80 1050 0 1 {name=l75 lab=vss}
C {lab_pin.sym} -120 1050 0 0 {name=l76 lab=k2}
T {clkc driver} -10 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CSPINE model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l77 lab=clkd}
C {lab_pin.sym} 1200 -170 0 1 {name=l78 lab=vss}
T {spine wire, 400 um at 0.2 fF per um} 1240 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 100 0 0 {name=CSPINEC model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1200 70 0 1 {name=l79 lab=clkc}
C {lab_pin.sym} 1200 130 0 1 {name=l80 lab=vss}
T {compensation spine, 400 um at 0.2 fF per um} 1240 90 0 0 0.2 0.2 {}
