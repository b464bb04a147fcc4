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
L 4 80 -10 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=ibias dir=inout}
L 7 -100 50 -80 50 {}
T {ibias} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vrefp_in dir=in}
L 7 -100 70 -80 70 {}
T {vrefp_in} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vrefn_in dir=in}
L 7 -100 90 -80 90 {}
T {vrefn_in} -75 84 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=top dir=inout}
L 7 80 10 100 10 {}
T {top} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=bot dir=inout}
L 7 80 30 100 30 {}
T {bot} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=topfb dir=in}
L 7 80 50 100 50 {}
T {topfb} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=botfb dir=in}
L 7 80 70 100 70 {}
T {botfb} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=t8 dir=in}
L 7 80 90 100 90 {}
T {t8} 75 84 0 1 0.15 0.15 {}
T {@symname} -70 115 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
