v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cells.py from its tables; edit them there} -300 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=S}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=R}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=EN}
C {opin.sym} -300 -400 0 0 {name=p6 lab=Q}
C {opin.sym} -300 -360 0 0 {name=p7 lab=QB}
C {opin.sym} -300 -320 0 0 {name=p8 lab=FOUT}
T {ENABLE INVERTER} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -610 0 1 {name=l1 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {EN is static, minimum size} 130 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {EN is static, minimum size} 130 -510 0 0 0.25 0.25 {}
T {Q SIDE NOR3 (R, ENB, QB)} 560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -640 0 0 {name=M3
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -610 0 1 {name=l9 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 540 -640 0 0 {name=l10 sig_type=std_logic lab=R}
C {lab_pin.sym} 580 -670 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -640 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {three in series, 3x width} 690 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -500 0 0 {name=M4
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -470 0 1 {name=l13 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 540 -500 0 0 {name=l14 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 -530 0 1 {name=l15 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 580 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {three in series, 3x width} 690 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -360 0 0 {name=M5
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l17 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 540 -360 0 0 {name=l18 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 580 -390 0 1 {name=l19 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 580 -360 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {late input next to the output} 690 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -220 0 0 {name=M6
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -250 0 1 {name=l21 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 540 -220 0 0 {name=l22 sig_type=std_logic lab=R}
C {lab_pin.sym} 580 -190 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -220 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {one device pulls down, minimum} 690 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=M7
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -110 0 1 {name=l25 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 540 -80 0 0 {name=l26 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 -50 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -80 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {one device pulls down, minimum} 690 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 60 0 0 {name=M8
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 30 0 1 {name=l29 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 540 60 0 0 {name=l30 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 580 90 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 60 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {one device pulls down, minimum} 690 50 0 0 0.25 0.25 {}
T {R INVERTER} 1120 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -640 0 0 {name=M25
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -610 0 1 {name=l33 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1100 -640 0 0 {name=l34 sig_type=std_logic lab=R}
C {lab_pin.sym} 1140 -670 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -640 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {minimum} 1250 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=M26
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l37 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1100 -500 0 0 {name=l38 sig_type=std_logic lab=R}
C {lab_pin.sym} 1140 -470 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum} 1250 -510 0 0 0.25 0.25 {}
T {QB SIDE AOI (S AND NOT R, Q)} 1680 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -640 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -610 0 1 {name=l41 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1660 -640 0 0 {name=l42 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -670 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -640 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {two in series, 2x width} 1810 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -500 0 0 {name=M27
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -470 0 1 {name=l45 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1660 -500 0 0 {name=l46 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1700 -530 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -500 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {R high holds qb_core up} 1810 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -360 0 0 {name=M10
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -330 0 1 {name=l49 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 1660 -360 0 0 {name=l50 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 1700 -390 0 1 {name=l51 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 1700 -360 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {late input next to the output} 1810 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -220 0 0 {name=M11
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -250 0 1 {name=l53 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 1660 -220 0 0 {name=l54 sig_type=std_logic lab=S}
C {lab_pin.sym} 1700 -190 0 1 {name=l55 sig_type=std_logic lab=qb_set}
C {lab_pin.sym} 1700 -220 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {S only counts while R is low} 1810 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -80 0 0 {name=M28
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -110 0 1 {name=l57 sig_type=std_logic lab=qb_set}
C {lab_pin.sym} 1660 -80 0 0 {name=l58 sig_type=std_logic lab=RB}
C {lab_pin.sym} 1700 -50 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -80 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {two in series, 2x width} 1810 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 60 0 0 {name=M12
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 30 0 1 {name=l61 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 1660 60 0 0 {name=l62 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 1700 90 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {one device pulls down, minimum} 1810 50 0 0 0.25 0.25 {}
T {Q OUTPUT FROM Q_CORE} 2240 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -640 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -610 0 1 {name=l65 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 2220 -640 0 0 {name=l66 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 2260 -670 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -640 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {light load on the core} 2370 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -500 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -530 0 1 {name=l69 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 2220 -500 0 0 {name=l70 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 2260 -470 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {light load on the core} 2370 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -360 0 0 {name=M15
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -330 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -360 0 0 {name=l74 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 2260 -390 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -360 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {30 fF switch load and buffer} 2370 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -220 0 0 {name=M16
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -250 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2220 -220 0 0 {name=l78 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 2260 -190 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -220 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {30 fF switch load and buffer} 2370 -230 0 0 0.25 0.25 {}
T {QB OUTPUT FROM QB_CORE} 2800 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -640 0 0 {name=M21
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -610 0 1 {name=l81 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 2780 -640 0 0 {name=l82 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 2820 -670 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -640 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {light load on the core} 2930 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=M22
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -530 0 1 {name=l85 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 2780 -500 0 0 {name=l86 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 2820 -470 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -500 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {light load on the core} 2930 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -360 0 0 {name=M23
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -330 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2780 -360 0 0 {name=l90 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 2820 -390 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -360 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {30 fF switch load} 2930 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=M24
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -250 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2780 -220 0 0 {name=l94 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 2820 -190 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -220 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {30 fF switch load} 2930 -230 0 0 0.25 0.25 {}
T {FOUT BUFFER} 3360 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -640 0 0 {name=M17
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -610 0 1 {name=l97 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 3340 -640 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3380 -670 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -640 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {light load on Q, minimum} 3490 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -500 0 0 {name=M18
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -530 0 1 {name=l101 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 3340 -500 0 0 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3380 -470 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {light load on Q, minimum} 3490 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -360 0 0 {name=M19
W=1.26
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -330 0 1 {name=l105 sig_type=std_logic lab=FOUT}
C {lab_pin.sym} 3340 -360 0 0 {name=l106 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 3380 -390 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -360 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {25 fF counter input and wire} 3490 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -220 0 0 {name=M20
W=0.64
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -250 0 1 {name=l109 sig_type=std_logic lab=FOUT}
C {lab_pin.sym} 3340 -220 0 0 {name=l110 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 3380 -190 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -220 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {25 fF counter input and wire} 3490 -230 0 0 0.25 0.25 {}
T {WIRE LOAD} 3920 -760 0 0 0.4 0.4 {}
C {capa.sym} 3920 -640 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 -670 0 1 {name=l113 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3920 -610 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 -500 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 -530 0 1 {name=l115 sig_type=std_logic lab=q_stack1}
C {lab_pin.sym} 3920 -470 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 -360 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 -390 0 1 {name=l117 sig_type=std_logic lab=q_stack2}
C {lab_pin.sym} 3920 -330 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 -220 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 -250 0 1 {name=l119 sig_type=std_logic lab=q_core}
C {lab_pin.sym} 3920 -190 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 -80 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 -110 0 1 {name=l121 sig_type=std_logic lab=qb_core}
C {lab_pin.sym} 3920 -50 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 60 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 30 0 1 {name=l123 sig_type=std_logic lab=RB}
C {lab_pin.sym} 3920 90 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 200 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 170 0 1 {name=l125 sig_type=std_logic lab=qb_stack}
C {lab_pin.sym} 3920 230 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {capa.sym} 3920 340 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 3920 310 0 1 {name=l127 sig_type=std_logic lab=qb_set}
C {lab_pin.sym} 3920 370 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {capa.sym} 4120 -640 0 0 {name=CW9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4120 -670 0 1 {name=l129 sig_type=std_logic lab=qn_int}
C {lab_pin.sym} 4120 -610 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {capa.sym} 4120 -500 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4120 -530 0 1 {name=l131 sig_type=std_logic lab=qbn_int}
C {lab_pin.sym} 4120 -470 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {capa.sym} 4120 -360 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4120 -390 0 1 {name=l133 sig_type=std_logic lab=fout_b}
C {lab_pin.sym} 4120 -330 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {1 fF estimated wire load} 3920 -680 0 0 0.25 0.25 {}
