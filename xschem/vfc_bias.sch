v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cells.py from its tables; edit them there} -300 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=IREF}
C {opin.sym} -300 -480 0 0 {name=p4 lab=VBN}
C {opin.sym} -300 -440 0 0 {name=p5 lab=VBNC}
C {opin.sym} -300 -400 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -360 0 0 {name=p7 lab=VBPC}
T {REFERENCE DIODE} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -640 0 0 {name=MNR
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit NMOS of every mirror, 10 uA} 130 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -500 0 0 {name=RF
W=0.35
L=3.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 0 -530 0 1 {name=l5 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 0 -470 0 1 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -20 -500 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {parts the pin from VBN, no DC current} 130 -510 0 0 0.25 0.25 {}
T {VBP BRANCH} 560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -640 0 0 {name=MN1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 1 {name=l8 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -640 0 0 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -610 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -640 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {copy of the unit, no cascode so VBP starts alone} 690 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -500 0 0 {name=MPR
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -470 0 1 {name=l12 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 540 -500 0 0 {name=l13 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 -530 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {equal to one 2Is source, 10 uA} 690 -510 0 0 0.25 0.25 {}
T {VBPC BRANCH} 1120 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -640 0 0 {name=MN2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -670 0 1 {name=l16 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1100 -640 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1140 -610 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1140 -640 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {copy of the unit, 10 uA} 1250 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=MN2C
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l20 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1100 -500 0 0 {name=l21 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1140 -470 0 1 {name=l22 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1140 -500 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {cascode, as MN1C} 1250 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -360 0 0 {name=MPC
W=20
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1140 -330 0 1 {name=l24 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1100 -360 0 0 {name=l25 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1140 -390 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -360 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {4x density, Vsg one Vdsat above VBP} 1250 -370 0 0 0.25 0.25 {}
T {VBNC BRANCH} 1680 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -640 0 0 {name=MP3
W=20
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 -610 0 1 {name=l28 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1660 -640 0 0 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1700 -670 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -640 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {quarter of MPR, 2.5 uA} 1810 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MNC
W=0.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -530 0 1 {name=l32 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1660 -500 0 0 {name=l33 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 1700 -470 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -500 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {weak diode, VBNC one Vdsat above VBN} 1810 -510 0 0 0.25 0.25 {}
T {WIRE LOAD} 2240 -760 0 0 0.4 0.4 {}
C {capa.sym} 2240 -640 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 2240 -670 0 1 {name=l36 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2240 -610 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {1 fF estimated wire load} 2240 -680 0 0 0.25 0.25 {}
