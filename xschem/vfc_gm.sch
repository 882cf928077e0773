v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=VINP}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=VINN}
C {opin.sym} -300 -440 0 0 {name=p5 lab=IOUTP}
C {opin.sym} -300 -400 0 0 {name=p6 lab=IOUTN}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=VBN}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -300 -240 0 0 {name=p10 lab=VBP}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=VBPC}
T {TRIODE INPUT} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -640 0 0 {name=M1A
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -670 0 1 {name=l1 sig_type=std_logic lab=DA}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 20 -610 0 1 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=S}
T {triode, 25 um2 for offset, body at S in deep n-well} 130 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -500 0 0 {name=M1B
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=DB}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=S}
T {matched to M1A} 130 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -360 0 0 {name=M1C
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -390 0 1 {name=l9 sig_type=std_logic lab=DC}
C {lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=GC}
C {lab_pin.sym} 20 -330 0 1 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 20 -360 0 1 {name=l12 sig_type=std_logic lab=S}
T {sets Vds1 from 2Is at Vovb} 130 -370 0 0 0.25 0.25 {}
T {VB DIODE} 560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -640 0 0 {name=M5
W=5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 1 {name=l13 sig_type=std_logic lab=GC}
C {lab_pin.sym} 540 -640 0 0 {name=l14 sig_type=std_logic lab=GC}
C {lab_pin.sym} 580 -610 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 580 -640 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {standard Vt against lvt M1C, Vovb tempco} 690 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -500 0 0 {name=MPB
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -470 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 540 -500 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 -530 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {Ib} 690 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -360 0 0 {name=MPBC
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l21 sig_type=std_logic lab=GC}
C {lab_pin.sym} 540 -360 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 -390 0 1 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 -360 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cascode of Ib} 690 -370 0 0 0.25 0.25 {}
T {CASCODES AND SPLITTERS} 1120 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -640 0 0 {name=M2A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -670 0 1 {name=l25 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 1100 -640 0 0 {name=l26 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1140 -610 0 1 {name=l27 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1140 -640 0 1 {name=l28 sig_type=std_logic lab=S}
T {110 um2 class, offset budget} 1250 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=M3A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l29 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1100 -500 0 0 {name=l30 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1140 -470 0 1 {name=l31 sig_type=std_logic lab=DA}
C {lab_pin.sym} 1140 -500 0 1 {name=l32 sig_type=std_logic lab=S}
T {equal to M2A, takes half of M1A} 1250 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -360 0 0 {name=M2B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -390 0 1 {name=l33 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 1100 -360 0 0 {name=l34 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1140 -330 0 1 {name=l35 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1140 -360 0 1 {name=l36 sig_type=std_logic lab=S}
T {matched to M2A} 1250 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 0 {name=M3B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -250 0 1 {name=l37 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1100 -220 0 0 {name=l38 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1140 -190 0 1 {name=l39 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1140 -220 0 1 {name=l40 sig_type=std_logic lab=S}
T {matched to M3A} 1250 -230 0 0 0.25 0.25 {}
T {VGS COPY DIODES} 1680 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -640 0 0 {name=M4A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -670 0 1 {name=l41 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1660 -640 0 0 {name=l42 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1700 -610 0 1 {name=l43 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1700 -640 0 1 {name=l44 sig_type=std_logic lab=S}
T {equal to M2A so Vgs4 copies Vgs2} 1810 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=M4B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -530 0 1 {name=l45 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1660 -500 0 0 {name=l46 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1700 -470 0 1 {name=l47 sig_type=std_logic lab=DC}
C {lab_pin.sym} 1700 -500 0 1 {name=l48 sig_type=std_logic lab=S}
T {matched to M4A} 1810 -510 0 0 0.25 0.25 {}
T {2IS SOURCES} 2240 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -640 0 0 {name=MPA
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2260 -610 0 1 {name=l49 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2220 -640 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 -670 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -640 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {450 um2 class, offset budget} 2370 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -500 0 0 {name=MPAC
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2260 -470 0 1 {name=l53 sig_type=std_logic lab=GA}
C {lab_pin.sym} 2220 -500 0 0 {name=l54 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2260 -530 0 1 {name=l55 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2260 -500 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {cascode, high output resistance} 2370 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -360 0 0 {name=MPX
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2260 -330 0 1 {name=l57 sig_type=std_logic lab=px}
C {lab_pin.sym} 2220 -360 0 0 {name=l58 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2260 -390 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -360 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {matched to MPA} 2370 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -220 0 0 {name=MPXC
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2260 -190 0 1 {name=l61 sig_type=std_logic lab=GB}
C {lab_pin.sym} 2220 -220 0 0 {name=l62 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2260 -250 0 1 {name=l63 sig_type=std_logic lab=px}
C {lab_pin.sym} 2260 -220 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {matched to MPAC} 2370 -230 0 0 0.25 0.25 {}
T {TAIL} 2800 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -640 0 0 {name=MPT
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2820 -610 0 1 {name=l65 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2780 -640 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2820 -670 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -640 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {two fingers of a 2Is source, 5 uA} 2930 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MTR
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -530 0 1 {name=l69 sig_type=std_logic lab=R}
C {lab_pin.sym} 2780 -500 0 0 {name=l70 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 -470 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {reference unit, Vds held at S} 2930 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -360 0 0 {name=MK
W=5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -390 0 1 {name=l73 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2780 -360 0 0 {name=l74 sig_type=std_logic lab=GC}
C {lab_pin.sym} 2820 -330 0 1 {name=l75 sig_type=std_logic lab=R}
C {lab_pin.sym} 2820 -360 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {follows M5 at equal density, so R tracks S} 2930 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=MCL
W=0.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -250 0 1 {name=l77 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2780 -220 0 0 {name=l78 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 -190 0 1 {name=l79 sig_type=std_logic lab=S}
C {lab_pin.sym} 2820 -220 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {clamp, off in operation; keeps TB from running away with S at 0} 2930 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -80 0 0 {name=MTF1
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -110 0 1 {name=l81 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 -80 0 0 {name=l82 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 -50 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -80 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {fixed tail unit, 5 uA} 2930 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MTF2
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 30 0 1 {name=l85 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 60 0 0 {name=l86 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 90 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 60 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {fixed tail unit} 2930 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MTF3
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 170 0 1 {name=l89 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 200 0 0 {name=l90 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 230 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {fixed tail unit} 2930 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 340 0 0 {name=MTF4
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 310 0 1 {name=l93 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 340 0 0 {name=l94 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 370 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 340 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {fixed tail unit} 2930 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=MTF5
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 450 0 1 {name=l97 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 480 0 0 {name=l98 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 510 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 480 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {fixed tail unit} 2930 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 620 0 0 {name=MTF6
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 590 0 1 {name=l101 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 620 0 0 {name=l102 sig_type=std_logic lab=TB}
C {lab_pin.sym} 2820 650 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 620 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {fixed tail unit} 2930 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 760 0 0 {name=MTV
W=5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 730 0 1 {name=l105 sig_type=std_logic lab=S}
C {lab_pin.sym} 2780 760 0 0 {name=l106 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2820 790 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 760 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {strong inversion, low loop gain} 2930 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 900 0 0 {name=CXP
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2800 870 0 1 {name=l109 sig_type=std_logic lab=S}
C {lab_pin.sym} 2800 930 0 1 {name=l110 sig_type=std_logic lab=VINP}
T {carries the stack along with an input common-mode step} 2930 890 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1040 0 0 {name=CXN
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {lab_pin.sym} 2800 1010 0 1 {name=l111 sig_type=std_logic lab=S}
C {lab_pin.sym} 2800 1070 0 1 {name=l112 sig_type=std_logic lab=VINN}
T {matched to CXP} 2930 1030 0 0 0.25 0.25 {}
