v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/cells.py from its tables; edit them there} -300 -760 0 0 0.3 0.3 {}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -520 0 0 {name=p3 lab=IOUTP}
C {ipin.sym} -300 -480 0 0 {name=p4 lab=IOUTN}
C {opin.sym} -300 -440 0 0 {name=p5 lab=VCM}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=VBP}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -300 -240 0 0 {name=p10 lab=Q}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=QB}
C {ipin.sym} -300 -160 0 0 {name=p12 lab=EN}
C {opin.sym} -300 -120 0 0 {name=p13 lab=VC1}
C {opin.sym} -300 -80 0 0 {name=p14 lab=VC2}
T {OUTPUT DIODES AND COPIES} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -640 0 0 {name=MDP
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -610 0 1 {name=l1 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} -20 -640 0 0 {name=l2 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -640 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {lvt diode, 480 um2 for the f0 spread} 130 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -500 0 0 {name=MDN
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -470 0 1 {name=l5 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 20 -530 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {matched to MDP} 130 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -360 0 0 {name=MCP
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l9 sig_type=std_logic lab=YS}
C {lab_pin.sym} -20 -360 0 0 {name=l10 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 20 -390 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {IP into the charge node} 130 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -220 0 0 {name=MCN
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=l13 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -220 0 0 {name=l14 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 20 -250 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {IN into the subtractor} 130 -230 0 0 0.25 0.25 {}
T {I0 AND SUBTRACTOR} 560 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -640 0 0 {name=MI0
W=4.3
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -670 0 1 {name=l17 sig_type=std_logic lab=x0}
C {lab_pin.sym} 540 -640 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 580 -610 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -640 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {I0 = 2.2 Is from the 10 uA unit} 690 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -500 0 0 {name=MI0C
W=4.3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 -530 0 1 {name=l21 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 -500 0 0 {name=l22 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 580 -470 0 1 {name=l23 sig_type=std_logic lab=x0}
C {lab_pin.sym} 580 -500 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, I0 free of Vx} 690 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -360 0 0 {name=MX
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -330 0 1 {name=l25 sig_type=std_logic lab=X}
C {lab_pin.sym} 540 -360 0 0 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 -390 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -360 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {diode takes I0 - IN} 690 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -220 0 0 {name=MXC
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -190 0 1 {name=l29 sig_type=std_logic lab=YS}
C {lab_pin.sym} 540 -220 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 -250 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -220 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {matched to MX} 690 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -80 0 0 {name=MCAS
W=40
L=0.5
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 580 -50 0 1 {name=l33 sig_type=std_logic lab=Z}
C {lab_pin.sym} 540 -80 0 0 {name=l34 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 580 -110 0 1 {name=l35 sig_type=std_logic lab=YS}
C {lab_pin.sym} 580 -80 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {wide, low Vsg leaves the copies 0.3 V} 690 -90 0 0 0.25 0.25 {}
T {STEERING} 1120 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -640 0 0 {name=MS1P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -610 0 1 {name=l37 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1100 -640 0 0 {name=l38 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1140 -670 0 1 {name=l39 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1140 -640 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {on while Q low} 1250 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -500 0 0 {name=MS1N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -530 0 1 {name=l41 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 1100 -500 0 0 {name=l42 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1140 -470 0 1 {name=l43 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1140 -500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {low half of the ramp} 1250 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -360 0 0 {name=MS2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -330 0 1 {name=l45 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1100 -360 0 0 {name=l46 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1140 -390 0 1 {name=l47 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1140 -360 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {on while Q high} 1250 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -220 0 0 {name=MS2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1140 -250 0 1 {name=l49 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 1100 -220 0 0 {name=l50 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1140 -190 0 1 {name=l51 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1140 -220 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {low half of the ramp} 1250 -230 0 0 0.25 0.25 {}
T {LOCAL INVERTERS} 1680 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -640 0 0 {name=MIQP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -610 0 1 {name=l53 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1660 -640 0 0 {name=l54 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 -670 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -640 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {minimum, drives MS2P and the NAND} 1810 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MIQN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -530 0 1 {name=l57 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1660 -500 0 0 {name=l58 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 -470 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -500 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum} 1810 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -360 0 0 {name=MIBP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -330 0 1 {name=l61 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1660 -360 0 0 {name=l62 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 -390 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -360 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum, drives MS1P} 1810 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -220 0 0 {name=MIBN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -250 0 1 {name=l65 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1660 -220 0 0 {name=l66 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1700 -190 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -220 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {minimum} 1810 -230 0 0 0.25 0.25 {}
T {DISCHARGE} 2240 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -640 0 0 {name=MD1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -670 0 1 {name=l69 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 2220 -640 0 0 {name=l70 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2260 -610 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -640 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {empties C1 within 5 ns} 2370 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -500 0 0 {name=MD2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -530 0 1 {name=l73 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 2220 -500 0 0 {name=l74 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2260 -470 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -500 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {empties C2 within 5 ns} 2370 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -360 0 0 {name=MGP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -330 0 1 {name=l77 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2220 -360 0 0 {name=l78 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2260 -390 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -360 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {OAI, EN low holds C1 empty} 2370 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -220 0 0 {name=MGP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -190 0 1 {name=l81 sig_type=std_logic lab=d1m}
C {lab_pin.sym} 2220 -220 0 0 {name=l82 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2260 -250 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 -220 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {two in series, 2x width} 2370 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -80 0 0 {name=MGP3
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 -50 0 1 {name=l85 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2220 -80 0 0 {name=l86 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2260 -110 0 1 {name=l87 sig_type=std_logic lab=d1m}
C {lab_pin.sym} 2260 -80 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {two in series, 2x width} 2370 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 60 0 0 {name=MGN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 30 0 1 {name=l89 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2220 60 0 0 {name=l90 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2260 90 0 1 {name=l91 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 2260 60 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {two in series, 2x width} 2370 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 200 0 0 {name=MGN3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 170 0 1 {name=l93 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2220 200 0 0 {name=l94 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2260 230 0 1 {name=l95 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 2260 200 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {Q and QB both high: no discharge} 2370 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 340 0 0 {name=MGN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 310 0 1 {name=l97 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 2220 340 0 0 {name=l98 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2260 370 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 340 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {two in series, 2x width} 2370 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 480 0 0 {name=MHP1
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 510 0 1 {name=l101 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 2220 480 0 0 {name=l102 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 2260 450 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 480 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {NOR(QBN, Q), two in series} 2370 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 620 0 0 {name=MHP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 650 0 1 {name=l105 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2220 620 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 590 0 1 {name=l107 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 2260 620 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {two in series, 2x width} 2370 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 760 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 730 0 1 {name=l109 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2220 760 0 0 {name=l110 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 2260 790 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 760 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum} 2370 750 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 900 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2260 870 0 1 {name=l113 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2220 900 0 0 {name=l114 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2260 930 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 900 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {Q and QB both high: no discharge} 2370 890 0 0 0.25 0.25 {}
T {DISCHARGE DELAY} 2800 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -640 0 0 {name=MDA1P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -610 0 1 {name=l117 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2780 -640 0 0 {name=l118 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2820 -670 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -640 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {long L, holds S until the latch commits} 2930 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -500 0 0 {name=MDA1N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -530 0 1 {name=l121 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2780 -500 0 0 {name=l122 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2820 -470 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -500 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {long L for delay} 2930 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -360 0 0 {name=MDB1P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -330 0 1 {name=l125 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2780 -360 0 0 {name=l126 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2820 -390 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -360 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {long L for delay} 2930 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -220 0 0 {name=MDB1N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -250 0 1 {name=l129 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2780 -220 0 0 {name=l130 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2820 -190 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -220 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {long L for delay} 2930 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -80 0 0 {name=MDA2P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 -50 0 1 {name=l133 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2780 -80 0 0 {name=l134 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2820 -110 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -80 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {long L, holds R until the latch commits} 2930 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=MDA2N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 30 0 1 {name=l137 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2780 60 0 0 {name=l138 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 2820 90 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 60 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {long L for delay} 2930 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MDB2P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 230 0 1 {name=l141 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2780 200 0 0 {name=l142 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2820 170 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 200 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {long L for delay} 2930 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 340 0 0 {name=MDB2N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 310 0 1 {name=l145 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2780 340 0 0 {name=l146 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 2820 370 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 340 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {long L for delay} 2930 330 0 0 0.25 0.25 {}
T {STARVED SIDE RELEASE} 3360 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -640 0 0 {name=MKP
W=15
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3380 -610 0 1 {name=l149 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3340 -640 0 0 {name=l150 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 3380 -670 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -640 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {one finger of MDP, IP / 4} 3490 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -500 0 0 {name=MKPN
W=0.5
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -530 0 1 {name=l153 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3340 -500 0 0 {name=l154 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3380 -470 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -500 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {0.16 uA, trips at IP below 0.6 uA} 3490 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -360 0 0 {name=MKPIP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -330 0 1 {name=l157 sig_type=std_logic lab=kpb}
C {lab_pin.sym} 3340 -360 0 0 {name=l158 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3380 -390 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 -360 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {slow node, small inverter} 3490 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -220 0 0 {name=MKPIN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -250 0 1 {name=l161 sig_type=std_logic lab=kpb}
C {lab_pin.sym} 3340 -220 0 0 {name=l162 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3380 -190 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -220 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {small inverter} 3490 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -80 0 0 {name=MKPD
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 -110 0 1 {name=l165 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3340 -80 0 0 {name=l166 sig_type=std_logic lab=kpb}
C {lab_pin.sym} 3380 -50 0 1 {name=l167 sig_type=std_logic lab=kl}
C {lab_pin.sym} 3380 -80 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {switch, sinks the limited current from VCM} 3490 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 60 0 0 {name=MKN
W=15
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3380 90 0 1 {name=l169 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3340 60 0 0 {name=l170 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 3380 30 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 60 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {one finger of MDN, IN / 4} 3490 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 200 0 0 {name=MKNN
W=0.5
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 170 0 1 {name=l173 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3340 200 0 0 {name=l174 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3380 230 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 200 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {0.16 uA, trips at IN below 0.6 uA} 3490 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 340 0 0 {name=MKNIP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 370 0 1 {name=l177 sig_type=std_logic lab=knb}
C {lab_pin.sym} 3340 340 0 0 {name=l178 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3380 310 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 340 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {small inverter} 3490 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 480 0 0 {name=MKNIN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 450 0 1 {name=l181 sig_type=std_logic lab=knb}
C {lab_pin.sym} 3340 480 0 0 {name=l182 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3380 510 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 480 0 1 {name=l184 sig_type=std_logic lab=VSS}
T {small inverter} 3490 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 620 0 0 {name=MKND
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 590 0 1 {name=l185 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3340 620 0 0 {name=l186 sig_type=std_logic lab=knb}
C {lab_pin.sym} 3380 650 0 1 {name=l187 sig_type=std_logic lab=kl}
C {lab_pin.sym} 3380 620 0 1 {name=l188 sig_type=std_logic lab=VSS}
T {switch} 3490 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 760 0 0 {name=MKL
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 730 0 1 {name=l189 sig_type=std_logic lab=kl}
C {lab_pin.sym} 3340 760 0 0 {name=l190 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3380 790 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 760 0 1 {name=l192 sig_type=std_logic lab=VSS}
T {1 uA, a fifth of the replica} 3490 750 0 0 0.25 0.25 {}
T {CAPACITORS} 3920 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -640 0 0 {name=C1
model=cap_mim_m3_1
W=36.7
L=36.7
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3920 -670 0 1 {name=l193 sig_type=std_logic lab=VC1}
C {lab_pin.sym} 3920 -610 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {C Vth = I0 (1 - 2 td f0) / (2 f0)} 4050 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -500 0 0 {name=C2
model=cap_mim_m3_1
W=36.7
L=36.7
MF=1
spiceprefix=X
}
C {lab_pin.sym} 3920 -530 0 1 {name=l195 sig_type=std_logic lab=VC2}
C {lab_pin.sym} 3920 -470 0 1 {name=l196 sig_type=std_logic lab=VSS}
T {matched to C1} 4050 -510 0 0 0.25 0.25 {}
T {COMMON-MODE SENSE} 4480 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -640 0 0 {name=MSP
W=30
L=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4500 -610 0 1 {name=l197 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4460 -640 0 0 {name=l198 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 4500 -670 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -640 0 1 {name=l200 sig_type=std_logic lab=VDD}
T {half of MDP, loop error under 1%} 4610 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -500 0 0 {name=MSN
W=30
L=8
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4500 -470 0 1 {name=l201 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4460 -500 0 0 {name=l202 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 4500 -530 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -500 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {half of MDN} 4610 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -360 0 0 {name=MNS
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4500 -390 0 1 {name=l205 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4460 -360 0 0 {name=l206 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4500 -330 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -360 0 1 {name=l208 sig_type=std_logic lab=VSS}
T {sums (IP + IN) / 2, 100 um2 for matching} 4610 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 -220 0 0 {name=MNS2
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4500 -250 0 1 {name=l209 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4460 -220 0 0 {name=l210 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4500 -190 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 -220 0 1 {name=l212 sig_type=std_logic lab=VSS}
T {matched to MNS} 4610 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 -80 0 0 {name=MPQ
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4500 -50 0 1 {name=l213 sig_type=std_logic lab=rq}
C {lab_pin.sym} 4460 -80 0 0 {name=l214 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4500 -110 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -80 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {replica, two fingers of a 2Is source} 4610 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4480 60 0 0 {name=MPQC
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 4500 90 0 1 {name=l217 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4460 60 0 0 {name=l218 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4500 30 0 1 {name=l219 sig_type=std_logic lab=rq}
C {lab_pin.sym} 4500 60 0 1 {name=l220 sig_type=std_logic lab=VDD}
T {two fingers of its cascode} 4610 50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 200 0 0 {name=MCC
W=40
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4500 170 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4460 200 0 0 {name=l222 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 4500 230 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4500 200 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {dominant loop pole} 4610 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 4480 340 0 0 {name=RZ
W=0.35
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 4480 310 0 1 {name=l225 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4480 370 0 1 {name=l226 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 4460 340 0 0 {name=l227 sig_type=std_logic lab=VSS}
T {zero near the output diode pole} 4610 330 0 0 0.25 0.25 {}
T {WIRE LOAD} 5040 -760 0 0 0.4 0.4 {}
C {capa.sym} 5040 -640 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 -670 0 1 {name=l228 sig_type=std_logic lab=YS}
C {lab_pin.sym} 5040 -610 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 -500 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 -530 0 1 {name=l230 sig_type=std_logic lab=X}
C {lab_pin.sym} 5040 -470 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 -360 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 -390 0 1 {name=l232 sig_type=std_logic lab=x0}
C {lab_pin.sym} 5040 -330 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 -220 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 -250 0 1 {name=l234 sig_type=std_logic lab=Z}
C {lab_pin.sym} 5040 -190 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 -80 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 -110 0 1 {name=l236 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 5040 -50 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 60 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 30 0 1 {name=l238 sig_type=std_logic lab=QN}
C {lab_pin.sym} 5040 90 0 1 {name=l239 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 200 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 170 0 1 {name=l240 sig_type=std_logic lab=D1}
C {lab_pin.sym} 5040 230 0 1 {name=l241 sig_type=std_logic lab=VSS}
C {capa.sym} 5040 340 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5040 310 0 1 {name=l242 sig_type=std_logic lab=D2}
C {lab_pin.sym} 5040 370 0 1 {name=l243 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 -640 0 0 {name=CW9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 -670 0 1 {name=l244 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 5240 -610 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 -500 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 -530 0 1 {name=l246 sig_type=std_logic lab=d1m}
C {lab_pin.sym} 5240 -470 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 -360 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 -390 0 1 {name=l248 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 5240 -330 0 1 {name=l249 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 -220 0 0 {name=CW12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 -250 0 1 {name=l250 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 5240 -190 0 1 {name=l251 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 -80 0 0 {name=CW13
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 -110 0 1 {name=l252 sig_type=std_logic lab=d2a}
C {lab_pin.sym} 5240 -50 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 60 0 0 {name=CW14
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 30 0 1 {name=l254 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 5240 90 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 200 0 0 {name=CW15
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 170 0 1 {name=l256 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 5240 230 0 1 {name=l257 sig_type=std_logic lab=VSS}
C {capa.sym} 5240 340 0 0 {name=CW16
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5240 310 0 1 {name=l258 sig_type=std_logic lab=kp}
C {lab_pin.sym} 5240 370 0 1 {name=l259 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 -640 0 0 {name=CW17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 -670 0 1 {name=l260 sig_type=std_logic lab=kpb}
C {lab_pin.sym} 5440 -610 0 1 {name=l261 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 -500 0 0 {name=CW18
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 -530 0 1 {name=l262 sig_type=std_logic lab=kl}
C {lab_pin.sym} 5440 -470 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 -360 0 0 {name=CW19
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 -390 0 1 {name=l264 sig_type=std_logic lab=kn}
C {lab_pin.sym} 5440 -330 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 -220 0 0 {name=CW20
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 -250 0 1 {name=l266 sig_type=std_logic lab=knb}
C {lab_pin.sym} 5440 -190 0 1 {name=l267 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 -80 0 0 {name=CW21
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 -110 0 1 {name=l268 sig_type=std_logic lab=NS}
C {lab_pin.sym} 5440 -50 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 60 0 0 {name=CW22
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 30 0 1 {name=l270 sig_type=std_logic lab=rq}
C {lab_pin.sym} 5440 90 0 1 {name=l271 sig_type=std_logic lab=VSS}
C {capa.sym} 5440 200 0 0 {name=CW23
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5440 170 0 1 {name=l272 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 5440 230 0 1 {name=l273 sig_type=std_logic lab=VSS}
T {1 fF estimated wire load} 5040 -680 0 0 0.25 0.25 {}
