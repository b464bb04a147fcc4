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
T {INVERTER CHAIN} -400 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l138 lab=c1}
C {lab_pin.sym} 20 -300 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l140 lab=clk}
T {first stage, light load on the clock pin} 90 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l141 lab=c1}
C {lab_pin.sym} 20 -70 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l144 lab=clk}
T {first stage} 90 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP2 l=0.13u w=15u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 320 -270 0 1 {name=l146 lab=c2}
C {lab_pin.sym} 320 -300 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l148 lab=c1}
T {fan-out of four} 390 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=MN2 l=0.13u w=7.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l149 lab=c2}
C {lab_pin.sym} 320 -70 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 280 -100 0 0 {name=l152 lab=c1}
T {fan-out of four} 390 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MP3 l=0.13u w=60u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 620 -270 0 1 {name=l154 lab=c3}
C {lab_pin.sym} 620 -300 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l156 lab=c2}
T {fan-out of four} 690 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=MN3 l=0.13u w=30u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l157 lab=c3}
C {lab_pin.sym} 620 -70 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l160 lab=c2}
T {fan-out of four} 690 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP4 l=0.13u w=240u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 920 -270 0 1 {name=l162 lab=clkd}
C {lab_pin.sym} 920 -300 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l164 lab=c3}
T {spine driver for fifteen comparators and the capture clock} 990 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MN4 l=0.13u w=120u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l165 lab=clkd}
C {lab_pin.sym} 920 -70 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 920 -100 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 880 -100 0 0 {name=l168 lab=c3}
T {spine driver} 990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -200 0 0 {name=CSPINE model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 1200 -230 0 1 {name=l169 lab=clkd}
C {lab_pin.sym} 1200 -170 0 1 {name=l170 lab=vss}
T {spine wire, 400 um at 0.2 fF per um} 1240 -210 0 0 0.2 0.2 {}
