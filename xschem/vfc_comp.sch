v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cells.py from its tables; edit them there} -300 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=VBN}
C {opin.sym} -300 -400 0 0 {name=p6 lab=OUT}
T {INPUT PAIR} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -640 0 0 {name=M1
W=4
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {weak inversion for gm, short L, light stage1} 130 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=M2
W=4
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {matched to M1} 130 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M5
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -360 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half the bias unit, 5 uA} 130 -370 0 0 0.25 0.25 {}
T {MIRROR LOAD} 560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -640 0 0 {name=M3
W=0.7
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -610 0 1 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 540 -640 0 0 {name=l14 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -670 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -640 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {small gate keeps the mirror pole high} 690 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -500 0 0 {name=M4
W=0.7
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -470 0 1 {name=l17 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 540 -500 0 0 {name=l18 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 580 -530 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matched to M3} 690 -510 0 0 0.25 0.25 {}
T {SECOND STAGE} 1120 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -640 0 0 {name=M6
W=1.4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 -610 0 1 {name=l21 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1100 -640 0 0 {name=l22 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1140 -670 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -640 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {twice M3, balanced at M7's 5 uA} 1250 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=M7
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l25 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1100 -500 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1140 -470 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {5 uA sink, falling slew of stage2} 1250 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -360 0 0 {name=M10
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -390 0 1 {name=l29 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1100 -360 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1140 -330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -360 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {0.2 uA bleed, OUT low while the bias starts} 1250 -370 0 0 0.25 0.25 {}
T {OUTPUT INVERTER} 1680 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -640 0 0 {name=M8
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 -610 0 1 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 -640 0 0 {name=l34 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1700 -670 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -640 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {drives the latch input in under 1 ns} 1810 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -530 0 1 {name=l37 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1660 -500 0 0 {name=l38 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 1700 -470 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -500 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {minimum device} 1810 -510 0 0 0.25 0.25 {}
T {WIRE LOAD} 2240 -760 0 0 0.4 0.4 {}
C {capa.sym} 2240 -640 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 -670 0 1 {name=l41 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2240 -610 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 2240 -500 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 -530 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2240 -470 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {capa.sym} 2240 -360 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 -390 0 1 {name=l45 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 2240 -330 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {capa.sym} 2240 -220 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 -250 0 1 {name=l47 sig_type=std_logic lab=stage2}
C {lab_pin.sym} 2240 -190 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {1 fF estimated wire load} 2240 -680 0 0 0.25 0.25 {}
