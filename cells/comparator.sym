v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -10 80 -10 {}
L 4 80 -10 80 170 {}
L 4 80 170 -80 170 {}
L 4 -80 170 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=clk dir=in}
L 7 -100 50 -80 50 {}
T {clk} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=clkc dir=in}
L 7 -100 70 -80 70 {}
T {clkc} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vinp dir=in}
L 7 -100 90 -80 90 {}
T {vinp} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vinn dir=in}
L 7 -100 110 -80 110 {}
T {vinn} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vrefp dir=in}
L 7 -100 130 -80 130 {}
T {vrefp} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=vrefn dir=in}
L 7 -100 150 -80 150 {}
T {vrefn} -75 144 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=q dir=out}
L 7 80 10 100 10 {}
T {q} 75 4 0 1 0.15 0.15 {}
T {@symname} -70 175 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
