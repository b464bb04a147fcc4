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
L 4 80 -10 80 1210 {}
L 4 80 1210 -80 1210 {}
L 4 -80 1210 -80 -10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 7 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 7 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=top dir=inout}
L 7 -100 50 -80 50 {}
T {top} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=bot dir=inout}
L 7 -100 70 -80 70 {}
T {bot} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=t8 dir=inout}
L 7 -100 90 -80 90 {}
T {t8} -75 84 0 0 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=rp1 dir=inout}
L 7 80 10 100 10 {}
T {rp1} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=rp2 dir=inout}
L 7 80 30 100 30 {}
T {rp2} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=rp3 dir=inout}
L 7 80 50 100 50 {}
T {rp3} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=rp4 dir=inout}
L 7 80 70 100 70 {}
T {rp4} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=rp5 dir=inout}
L 7 80 90 100 90 {}
T {rp5} 75 84 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=rp6 dir=inout}
L 7 80 110 100 110 {}
T {rp6} 75 104 0 1 0.15 0.15 {}
B 5 97.5 127.5 102.5 132.5 {name=rp7 dir=inout}
L 7 80 130 100 130 {}
T {rp7} 75 124 0 1 0.15 0.15 {}
B 5 97.5 147.5 102.5 152.5 {name=rp8 dir=inout}
L 7 80 150 100 150 {}
T {rp8} 75 144 0 1 0.15 0.15 {}
B 5 97.5 167.5 102.5 172.5 {name=rp9 dir=inout}
L 7 80 170 100 170 {}
T {rp9} 75 164 0 1 0.15 0.15 {}
B 5 97.5 187.5 102.5 192.5 {name=rp10 dir=inout}
L 7 80 190 100 190 {}
T {rp10} 75 184 0 1 0.15 0.15 {}
B 5 97.5 207.5 102.5 212.5 {name=rp11 dir=inout}
L 7 80 210 100 210 {}
T {rp11} 75 204 0 1 0.15 0.15 {}
B 5 97.5 227.5 102.5 232.5 {name=rp12 dir=inout}
L 7 80 230 100 230 {}
T {rp12} 75 224 0 1 0.15 0.15 {}
B 5 97.5 247.5 102.5 252.5 {name=rp13 dir=inout}
L 7 80 250 100 250 {}
T {rp13} 75 244 0 1 0.15 0.15 {}
B 5 97.5 267.5 102.5 272.5 {name=rp14 dir=inout}
L 7 80 270 100 270 {}
T {rp14} 75 264 0 1 0.15 0.15 {}
B 5 97.5 287.5 102.5 292.5 {name=rp15 dir=inout}
L 7 80 290 100 290 {}
T {rp15} 75 284 0 1 0.15 0.15 {}
B 5 97.5 307.5 102.5 312.5 {name=rn1 dir=inout}
L 7 80 310 100 310 {}
T {rn1} 75 304 0 1 0.15 0.15 {}
B 5 97.5 327.5 102.5 332.5 {name=rn2 dir=inout}
L 7 80 330 100 330 {}
T {rn2} 75 324 0 1 0.15 0.15 {}
B 5 97.5 347.5 102.5 352.5 {name=rn3 dir=inout}
L 7 80 350 100 350 {}
T {rn3} 75 344 0 1 0.15 0.15 {}
B 5 97.5 367.5 102.5 372.5 {name=rn4 dir=inout}
L 7 80 370 100 370 {}
T {rn4} 75 364 0 1 0.15 0.15 {}
B 5 97.5 387.5 102.5 392.5 {name=rn5 dir=inout}
L 7 80 390 100 390 {}
T {rn5} 75 384 0 1 0.15 0.15 {}
B 5 97.5 407.5 102.5 412.5 {name=rn6 dir=inout}
L 7 80 410 100 410 {}
T {rn6} 75 404 0 1 0.15 0.15 {}
B 5 97.5 427.5 102.5 432.5 {name=rn7 dir=inout}
L 7 80 430 100 430 {}
T {rn7} 75 424 0 1 0.15 0.15 {}
B 5 97.5 447.5 102.5 452.5 {name=rn8 dir=inout}
L 7 80 450 100 450 {}
T {rn8} 75 444 0 1 0.15 0.15 {}
B 5 97.5 467.5 102.5 472.5 {name=rn9 dir=inout}
L 7 80 470 100 470 {}
T {rn9} 75 464 0 1 0.15 0.15 {}
B 5 97.5 487.5 102.5 492.5 {name=rn10 dir=inout}
L 7 80 490 100 490 {}
T {rn10} 75 484 0 1 0.15 0.15 {}
B 5 97.5 507.5 102.5 512.5 {name=rn11 dir=inout}
L 7 80 510 100 510 {}
T {rn11} 75 504 0 1 0.15 0.15 {}
B 5 97.5 527.5 102.5 532.5 {name=rn12 dir=inout}
L 7 80 530 100 530 {}
T {rn12} 75 524 0 1 0.15 0.15 {}
B 5 97.5 547.5 102.5 552.5 {name=rn13 dir=inout}
L 7 80 550 100 550 {}
T {rn13} 75 544 0 1 0.15 0.15 {}
B 5 97.5 567.5 102.5 572.5 {name=rn14 dir=inout}
L 7 80 570 100 570 {}
T {rn14} 75 564 0 1 0.15 0.15 {}
B 5 97.5 587.5 102.5 592.5 {name=rn15 dir=inout}
L 7 80 590 100 590 {}
T {rn15} 75 584 0 1 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=vinp dir=inout}
L 7 -100 110 -80 110 {}
T {vinp} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=vinn dir=inout}
L 7 -100 130 -80 130 {}
T {vinn} -75 124 0 0 0.15 0.15 {}
B 5 97.5 607.5 102.5 612.5 {name=sp1 dir=inout}
L 7 80 610 100 610 {}
T {sp1} 75 604 0 1 0.15 0.15 {}
B 5 97.5 627.5 102.5 632.5 {name=sp2 dir=inout}
L 7 80 630 100 630 {}
T {sp2} 75 624 0 1 0.15 0.15 {}
B 5 97.5 647.5 102.5 652.5 {name=sp3 dir=inout}
L 7 80 650 100 650 {}
T {sp3} 75 644 0 1 0.15 0.15 {}
B 5 97.5 667.5 102.5 672.5 {name=sp4 dir=inout}
L 7 80 670 100 670 {}
T {sp4} 75 664 0 1 0.15 0.15 {}
B 5 97.5 687.5 102.5 692.5 {name=sp5 dir=inout}
L 7 80 690 100 690 {}
T {sp5} 75 684 0 1 0.15 0.15 {}
B 5 97.5 707.5 102.5 712.5 {name=sp6 dir=inout}
L 7 80 710 100 710 {}
T {sp6} 75 704 0 1 0.15 0.15 {}
B 5 97.5 727.5 102.5 732.5 {name=sp7 dir=inout}
L 7 80 730 100 730 {}
T {sp7} 75 724 0 1 0.15 0.15 {}
B 5 97.5 747.5 102.5 752.5 {name=sp8 dir=inout}
L 7 80 750 100 750 {}
T {sp8} 75 744 0 1 0.15 0.15 {}
B 5 97.5 767.5 102.5 772.5 {name=sp9 dir=inout}
L 7 80 770 100 770 {}
T {sp9} 75 764 0 1 0.15 0.15 {}
B 5 97.5 787.5 102.5 792.5 {name=sp10 dir=inout}
L 7 80 790 100 790 {}
T {sp10} 75 784 0 1 0.15 0.15 {}
B 5 97.5 807.5 102.5 812.5 {name=sp11 dir=inout}
L 7 80 810 100 810 {}
T {sp11} 75 804 0 1 0.15 0.15 {}
B 5 97.5 827.5 102.5 832.5 {name=sp12 dir=inout}
L 7 80 830 100 830 {}
T {sp12} 75 824 0 1 0.15 0.15 {}
B 5 97.5 847.5 102.5 852.5 {name=sp13 dir=inout}
L 7 80 850 100 850 {}
T {sp13} 75 844 0 1 0.15 0.15 {}
B 5 97.5 867.5 102.5 872.5 {name=sp14 dir=inout}
L 7 80 870 100 870 {}
T {sp14} 75 864 0 1 0.15 0.15 {}
B 5 97.5 887.5 102.5 892.5 {name=sp15 dir=inout}
L 7 80 890 100 890 {}
T {sp15} 75 884 0 1 0.15 0.15 {}
B 5 97.5 907.5 102.5 912.5 {name=sn1 dir=inout}
L 7 80 910 100 910 {}
T {sn1} 75 904 0 1 0.15 0.15 {}
B 5 97.5 927.5 102.5 932.5 {name=sn2 dir=inout}
L 7 80 930 100 930 {}
T {sn2} 75 924 0 1 0.15 0.15 {}
B 5 97.5 947.5 102.5 952.5 {name=sn3 dir=inout}
L 7 80 950 100 950 {}
T {sn3} 75 944 0 1 0.15 0.15 {}
B 5 97.5 967.5 102.5 972.5 {name=sn4 dir=inout}
L 7 80 970 100 970 {}
T {sn4} 75 964 0 1 0.15 0.15 {}
B 5 97.5 987.5 102.5 992.5 {name=sn5 dir=inout}
L 7 80 990 100 990 {}
T {sn5} 75 984 0 1 0.15 0.15 {}
B 5 97.5 1007.5 102.5 1012.5 {name=sn6 dir=inout}
L 7 80 1010 100 1010 {}
T {sn6} 75 1004 0 1 0.15 0.15 {}
B 5 97.5 1027.5 102.5 1032.5 {name=sn7 dir=inout}
L 7 80 1030 100 1030 {}
T {sn7} 75 1024 0 1 0.15 0.15 {}
B 5 97.5 1047.5 102.5 1052.5 {name=sn8 dir=inout}
L 7 80 1050 100 1050 {}
T {sn8} 75 1044 0 1 0.15 0.15 {}
B 5 97.5 1067.5 102.5 1072.5 {name=sn9 dir=inout}
L 7 80 1070 100 1070 {}
T {sn9} 75 1064 0 1 0.15 0.15 {}
B 5 97.5 1087.5 102.5 1092.5 {name=sn10 dir=inout}
L 7 80 1090 100 1090 {}
T {sn10} 75 1084 0 1 0.15 0.15 {}
B 5 97.5 1107.5 102.5 1112.5 {name=sn11 dir=inout}
L 7 80 1110 100 1110 {}
T {sn11} 75 1104 0 1 0.15 0.15 {}
B 5 97.5 1127.5 102.5 1132.5 {name=sn12 dir=inout}
L 7 80 1130 100 1130 {}
T {sn12} 75 1124 0 1 0.15 0.15 {}
B 5 97.5 1147.5 102.5 1152.5 {name=sn13 dir=inout}
L 7 80 1150 100 1150 {}
T {sn13} 75 1144 0 1 0.15 0.15 {}
B 5 97.5 1167.5 102.5 1172.5 {name=sn14 dir=inout}
L 7 80 1170 100 1170 {}
T {sn14} 75 1164 0 1 0.15 0.15 {}
B 5 97.5 1187.5 102.5 1192.5 {name=sn15 dir=inout}
L 7 80 1190 100 1190 {}
T {sn15} 75 1184 0 1 0.15 0.15 {}
T {@symname} -70 1215 0 0 0.2 0.2 {}
T {@name} -80 -30 0 0 0.2 0.2 {}
