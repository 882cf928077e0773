v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE INVERTER} 40 -920 0 0 0.4 0.4 {}
T {EN is static, minimum size} 220 -450 0 0 0.2 0.2 {}
T {EN is static, minimum size} 220 -290 0 0 0.2 0.2 {}
T {R INVERTER} 460 -920 0 0 0.4 0.4 {}
T {minimum size} 640 -450 0 0 0.2 0.2 {}
T {minimum size} 550 -240 0 0 0.2 0.2 {}
T {Q SIDE NOR3 (R, ENB, QB)} 700 -920 0 0 0.4 0.4 {}
T {three in series, 3x width} 920 -770 0 0 0.2 0.2 {}
T {three in series, 3x width} 920 -610 0 0 0.2 0.2 {}
T {late input next to the output} 920 -450 0 0 0.2 0.2 {}
T {one device pulls down, minimum} 830 -240 0 0 0.2 0.2 {}
T {one device pulls down, minimum} 1130 -240 0 0 0.2 0.2 {}
T {one device pulls down, minimum} 1430 -240 0 0 0.2 0.2 {}
T {QB SIDE AOI (S AND NOT R, Q)} 1600 -920 0 0 0.4 0.4 {}
T {two in series, 2x width} 1820 -770 0 0 0.2 0.2 {}
T {R high holds qb_core up} 2120 -770 0 0 0.2 0.2 {}
T {late input next to the output} 1820 -610 0 0 0.2 0.2 {}
T {one device pulls down, minimum} 1730 -240 0 0 0.2 0.2 {}
T {S only counts while R is low} 2030 -240 0 0 0.2 0.2 {}
T {two in series, 2x width} 2120 -130 0 0 0.2 0.2 {}
T {QB OUTPUT FROM QB_CORE} 2300 -920 0 0 0.4 0.4 {}
T {light load on the core} 2480 -450 0 0 0.2 0.2 {}
T {light load on the core} 2480 -290 0 0 0.2 0.2 {}
T {30 fF switch load} 2820 -450 0 0 0.2 0.2 {}
T {30 fF switch load} 2820 -290 0 0 0.2 0.2 {}
T {Q OUTPUT FROM Q_CORE} 3000 -920 0 0 0.4 0.4 {}
T {light load on the core} 3180 -450 0 0 0.2 0.2 {}
T {light load on the core} 3180 -290 0 0 0.2 0.2 {}
T {30 fF switch load and buffer} 3520 -450 0 0 0.2 0.2 {}
T {30 fF switch load and buffer} 3520 -290 0 0 0.2 0.2 {}
T {FOUT BUFFER} 3700 -920 0 0 0.4 0.4 {}
T {light load on Q, minimum} 3880 -450 0 0 0.2 0.2 {}
T {light load on Q, minimum} 3880 -290 0 0 0.2 0.2 {}
T {25 fF counter input and wire} 4220 -450 0 0 0.2 0.2 {}
T {25 fF counter input and wire} 4220 -290 0 0 0.2 0.2 {}
N 120 -840 120 -470 {lab=VDD}
N 120 -250 120 -40 {lab=VSS}
N 120 -410 120 -360 {lab=ENB}
N 120 -360 120 -310 {lab=ENB}
N 80 -440 80 -360 {lab=EN}
N 80 -360 80 -280 {lab=EN}
N 120 -440 150 -440 {lab=VDD}
N 120 -280 150 -280 {lab=VSS}
N 0 -360 80 -360 {lab=EN}
N 120 -360 400 -360 {lab=ENB}
N 400 -600 400 -360 {lab=ENB}
N 540 -840 540 -470 {lab=VDD}
N 540 -250 540 -40 {lab=VSS}
N 540 -410 540 -360 {lab=RB}
N 540 -360 540 -310 {lab=RB}
N 500 -440 500 -360 {lab=R}
N 500 -360 500 -280 {lab=R}
N 540 -440 570 -440 {lab=VDD}
N 540 -280 570 -280 {lab=VSS}
N 460 -360 500 -360 {lab=R}
N 540 -360 620 -360 {lab=RB}
N 620 -360 680 -360 {lab=RB}
N 820 -760 850 -760 {lab=VDD}
N 820 -600 850 -600 {lab=VDD}
N 820 -440 850 -440 {lab=VDD}
N 820 -280 850 -280 {lab=VSS}
N 820 -250 820 -40 {lab=VSS}
N 1120 -280 1150 -280 {lab=VSS}
N 1120 -250 1120 -40 {lab=VSS}
N 1420 -280 1450 -280 {lab=VSS}
N 1420 -250 1420 -40 {lab=VSS}
N 820 -840 820 -790 {lab=VDD}
N 820 -730 820 -680 {lab=q_stack1}
N 820 -680 820 -630 {lab=q_stack1}
N 820 -570 820 -520 {lab=q_stack2}
N 820 -520 820 -470 {lab=q_stack2}
N 820 -680 940 -680 {lab=q_stack1}
N 820 -520 940 -520 {lab=q_stack2}
N 400 -600 740 -600 {lab=ENB}
N 740 -600 780 -600 {lab=ENB}
N 740 -600 740 -280 {lab=ENB}
N 740 -280 780 -280 {lab=ENB}
N 820 -410 820 -360 {lab=q_core}
N 820 -360 820 -310 {lab=q_core}
N 820 -360 1120 -360 {lab=q_core}
N 1120 -360 1420 -360 {lab=q_core}
N 1420 -360 1640 -360 {lab=q_core}
N 1120 -360 1120 -310 {lab=q_core}
N 1420 -360 1420 -310 {lab=q_core}
N 1720 -760 1750 -760 {lab=VDD}
N 2020 -760 2050 -760 {lab=VDD}
N 1720 -600 1750 -600 {lab=VDD}
N 1720 -280 1750 -280 {lab=VSS}
N 2020 -280 2050 -280 {lab=VSS}
N 2020 -120 2050 -120 {lab=VSS}
N 1720 -840 1720 -790 {lab=VDD}
N 2020 -840 2020 -790 {lab=VDD}
N 1720 -730 1720 -680 {lab=qb_stack}
N 1720 -680 1720 -630 {lab=qb_stack}
N 1720 -680 1940 -680 {lab=qb_stack}
N 1940 -680 2020 -680 {lab=qb_stack}
N 2020 -730 2020 -680 {lab=qb_stack}
N 1640 -600 1640 -360 {lab=q_core}
N 1640 -600 1680 -600 {lab=q_core}
N 1640 -360 1640 -280 {lab=q_core}
N 1640 -280 1680 -280 {lab=q_core}
N 1720 -570 1720 -360 {lab=qb_core}
N 1720 -360 1720 -310 {lab=qb_core}
N 1720 -360 2020 -360 {lab=qb_core}
N 2020 -360 2100 -360 {lab=qb_core}
N 2020 -360 2020 -310 {lab=qb_core}
N 2020 -250 2020 -200 {lab=qb_set}
N 2020 -200 2020 -150 {lab=qb_set}
N 2020 -200 2080 -200 {lab=qb_set}
N 1720 -250 1720 -40 {lab=VSS}
N 2020 -90 2020 -40 {lab=VSS}
N 2100 -390 2100 -360 {lab=qb_core}
N 1360 -390 2100 -390 {lab=qb_core}
N 760 -390 1360 -390 {lab=qb_core}
N 760 -440 760 -390 {lab=qb_core}
N 760 -440 780 -440 {lab=qb_core}
N 1360 -390 1360 -280 {lab=qb_core}
N 1360 -280 1380 -280 {lab=qb_core}
N 2380 -840 2380 -470 {lab=VDD}
N 2380 -250 2380 -40 {lab=VSS}
N 2380 -410 2380 -360 {lab=qbn_int}
N 2380 -360 2380 -310 {lab=qbn_int}
N 2340 -440 2340 -360 {lab=qb_core}
N 2340 -360 2340 -280 {lab=qb_core}
N 2380 -440 2410 -440 {lab=VDD}
N 2380 -280 2410 -280 {lab=VSS}
N 2720 -840 2720 -470 {lab=VDD}
N 2720 -250 2720 -40 {lab=VSS}
N 2720 -410 2720 -360 {lab=QB}
N 2720 -360 2720 -310 {lab=QB}
N 2680 -440 2680 -360 {lab=qbn_int}
N 2680 -360 2680 -280 {lab=qbn_int}
N 2720 -440 2750 -440 {lab=VDD}
N 2720 -280 2750 -280 {lab=VSS}
N 2380 -360 2580 -360 {lab=qbn_int}
N 2580 -360 2680 -360 {lab=qbn_int}
N 2720 -360 2820 -360 {lab=QB}
N 2100 -360 2200 -360 {lab=qb_core}
N 2200 -360 2340 -360 {lab=qb_core}
N 3080 -840 3080 -470 {lab=VDD}
N 3080 -250 3080 -40 {lab=VSS}
N 3080 -410 3080 -360 {lab=qn_int}
N 3080 -360 3080 -310 {lab=qn_int}
N 3040 -440 3040 -360 {lab=q_core}
N 3040 -360 3040 -280 {lab=q_core}
N 3080 -440 3110 -440 {lab=VDD}
N 3080 -280 3110 -280 {lab=VSS}
N 3420 -840 3420 -470 {lab=VDD}
N 3420 -250 3420 -40 {lab=VSS}
N 3420 -410 3420 -360 {lab=Q}
N 3420 -360 3420 -310 {lab=Q}
N 3380 -440 3380 -360 {lab=qn_int}
N 3380 -360 3380 -280 {lab=qn_int}
N 3420 -440 3450 -440 {lab=VDD}
N 3420 -280 3450 -280 {lab=VSS}
N 3080 -360 3280 -360 {lab=qn_int}
N 3280 -360 3380 -360 {lab=qn_int}
N 3420 -360 3520 -360 {lab=Q}
N 3000 -360 3040 -360 {lab=q_core}
N 3780 -840 3780 -470 {lab=VDD}
N 3780 -250 3780 -40 {lab=VSS}
N 3780 -410 3780 -360 {lab=fout_b}
N 3780 -360 3780 -310 {lab=fout_b}
N 3740 -440 3740 -360 {lab=Q}
N 3740 -360 3740 -280 {lab=Q}
N 3780 -440 3810 -440 {lab=VDD}
N 3780 -280 3810 -280 {lab=VSS}
N 4120 -840 4120 -470 {lab=VDD}
N 4120 -250 4120 -40 {lab=VSS}
N 4120 -410 4120 -360 {lab=FOUT}
N 4120 -360 4120 -310 {lab=FOUT}
N 4080 -440 4080 -360 {lab=fout_b}
N 4080 -360 4080 -280 {lab=fout_b}
N 4120 -440 4150 -440 {lab=VDD}
N 4120 -280 4150 -280 {lab=VSS}
N 3780 -360 3980 -360 {lab=fout_b}
N 3980 -360 4080 -360 {lab=fout_b}
N 4120 -360 4220 -360 {lab=FOUT}
N 3700 -360 3740 -360 {lab=Q}
N -120 -840 4220 -840 {lab=VDD}
N -120 -40 4220 -40 {lab=VSS}
C {iopin.sym} -120 -840 0 1 {name=p1 lab=VDD}
C {iopin.sym} -120 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -120 -980 0 0 {name=p3 lab=S}
C {ipin.sym} -120 -940 0 0 {name=p4 lab=R}
C {ipin.sym} 0 -360 0 0 {name=p5 lab=EN}
C {opin.sym} 3520 -360 0 0 {name=p6 lab=Q}
C {opin.sym} 2820 -360 0 0 {name=p7 lab=QB}
C {opin.sym} 4220 -360 0 0 {name=p8 lab=FOUT}
C {sky130_fd_pr/pfet_01v8.sym} 100 -440 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 400 -330 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 520 -440 0 0 {name=M25
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 520 -280 0 0 {name=M26
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 620 -330 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 800 -760 0 0 {name=M3
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=M4
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -440 0 0 {name=M5
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -280 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 940 -650 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 940 -490 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1560 -330 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -760 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -760 0 0 {name=M27
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M10
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -280 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -280 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -120 0 0 {name=M28
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 1940 -650 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2080 -170 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -440 0 0 {name=M21
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2360 -280 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -440 0 0 {name=M23
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -280 0 0 {name=M24
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 2580 -330 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2200 -330 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -440 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -280 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -440 0 0 {name=M15
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -280 0 0 {name=M16
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 3280 -330 0 0 {name=CW9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -440 0 0 {name=M17
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -280 0 0 {name=M18
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -440 0 0 {name=M19
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -280 0 0 {name=M20
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 3980 -330 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 150 -440 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 150 -280 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 -300 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 360 -360 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 570 -440 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 570 -280 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -360 0 0 {name=l7 sig_type=std_logic lab=R}
C {lab_pin.sym} 680 -360 0 1 {name=l8 sig_type=std_logic lab=RB}
C {lab_pin.sym} 620 -300 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 -760 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -440 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -280 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 -280 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 -280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -620 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 940 -680 0 0 {name=l17 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 940 -460 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 940 -520 0 0 {name=l19 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 780 -760 0 0 {name=l20 sig_type=std_logic lab=R}
C {lab_pin.sym} 1080 -280 0 0 {name=l21 sig_type=std_logic lab=R}
C {lab_pin.sym} 1560 -300 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1000 -360 0 0 {name=l23 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 1750 -760 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2050 -760 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1750 -600 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1750 -280 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2050 -280 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2050 -120 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -620 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1900 -680 0 0 {name=l31 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1680 -760 0 0 {name=l32 sig_type=std_logic lab=S}
C {lab_pin.sym} 1980 -760 0 0 {name=l33 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1980 -280 0 0 {name=l34 sig_type=std_logic lab=S}
C {lab_pin.sym} 1980 -120 0 0 {name=l35 sig_type=std_logic lab=RB}
C {lab_pin.sym} 2080 -140 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2080 -200 0 0 {name=l37 sig_type=std_logic lab=qb_set}
C {lab_wire.sym} 2080 -360 0 0 {name=l38 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 2410 -440 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2410 -280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2750 -440 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2750 -280 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -300 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2550 -360 0 0 {name=l44 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 2200 -300 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3110 -440 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3110 -280 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3450 -440 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3450 -280 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3250 -360 0 0 {name=l51 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 3000 -360 0 0 {name=l52 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 3810 -440 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3810 -280 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4150 -440 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4150 -280 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -300 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3950 -360 0 0 {name=l58 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 3700 -360 0 0 {name=l59 sig_type=std_logic lab=Q}
