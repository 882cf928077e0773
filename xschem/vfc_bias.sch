v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE} -100 -700 0 0 0.4 0.4 {}
T {VBP} 420 -700 0 0 0.4 0.4 {}
T {VBNC} 820 -700 0 0 0.4 0.4 {}
T {VBPC} 1220 -700 0 0 0.4 0.4 {}
T {POWER-DOWN} 1700 -700 0 0 0.4 0.4 {}
T {unit NMOS of every mirror, 10 uA,
keeps IREF while EN is low} 40 -60 0 0 0.25 0.25 {}
T {isolates the pin from VBN,
no DC current} 40 -210 0 0 0.25 0.25 {}
T {lvt to conduct at 1.6 V,
open while EN is low} 300 -190 0 0 0.25 0.25 {}
T {4.25/4 of the unit: its Vds
is 0.25 V, MNR's 0.75 V} 540 -60 0 0 0.25 0.25 {}
T {lvt cascode with its gate on
IREF, so the current is free
of VDD and VBP starts alone} 560 -255 0 0 0.25 0.25 {}
T {equal to one 2Is source, 10 uA} 240 -530 0 0 0.25 0.25 {}
T {quarter of MPR, 2.5 uA} 990 -510 0 0 0.25 0.25 {}
T {weak diode, VBNC one
Vdsat above VBN} 980 -130 0 0 0.25 0.25 {}
T {4x the current density of MPR,
Vsg one Vdsat above VBP} 1390 -510 0 0 0.25 0.25 {}
T {cascode of MN2, gate on VBNC} 1390 -310 0 0 0.25 0.25 {}
T {copy of the unit, 10 uA} 1390 -110 0 0 0.25 0.25 {}
T {1 fF estimated wire load} 1440 -250 0 0 0.25 0.25 {}
T {EN complement,
no static current} 1810 -350 0 0 0.25 0.25 {}
T {holds VBP at VDD while EN
is low, L=0.5 for pA leakage} 2040 -545 0 0 0.25 0.25 {}
T {holds VBPC at VDD
while EN is low} 2340 -545 0 0 0.25 0.25 {}
T {holds VBN at VSS against the
open switch, pA when off} 2040 -80 0 0 0.25 0.25 {}
T {holds VBNC at VSS,
so MN2C is off} 2340 -80 0 0 0.25 0.25 {}
N -160 -600 500 -600 {lab=VDD}
N 500 -600 900 -600 {lab=VDD}
N 900 -600 1300 -600 {lab=VDD}
N 1300 -600 1780 -600 {lab=VDD}
N 1780 -600 1980 -600 {lab=VDD}
N 1980 -600 2280 -600 {lab=VDD}
N -160 0 20 0 {lab=VSS}
N 20 0 500 0 {lab=VSS}
N 500 0 900 0 {lab=VSS}
N 900 0 1300 0 {lab=VSS}
N 1300 0 1560 0 {lab=VSS}
N 1560 0 1780 0 {lab=VSS}
N 1780 0 1980 0 {lab=VSS}
N 1980 0 2280 0 {lab=VSS}
N 20 -70 20 0 {lab=VSS}
N 20 -100 40 -100 {lab=VSS}
N -20 -100 -20 -260 {lab=IREF}
N 20 -130 20 -260 {lab=IREF}
N -100 -260 -20 -260 {lab=IREF}
N -20 -260 20 -260 {lab=IREF}
N 20 -260 240 -260 {lab=IREF}
N 220 -230 200 -230 {lab=VSS}
N 240 -200 240 -190 {lab=nr}
N 240 -190 240 -180 {lab=nr}
N 180 -150 200 -150 {lab=EN}
N 240 -150 260 -150 {lab=VSS}
N 240 -120 240 -100 {lab=VBN}
N 240 -100 400 -100 {lab=VBN}
N 400 -100 460 -100 {lab=VBN}
N 400 -100 400 -40 {lab=VBN}
N 500 -70 500 0 {lab=VSS}
N 500 -100 520 -100 {lab=VSS}
N 500 -170 500 -150 {lab=n1}
N 500 -150 500 -130 {lab=n1}
N 440 -200 460 -200 {lab=IREF}
N 500 -200 520 -200 {lab=VSS}
N 500 -230 500 -300 {lab=VBP}
N 500 -300 500 -400 {lab=VBP}
N 500 -400 500 -470 {lab=VBP}
N 500 -300 600 -300 {lab=VBP}
N 500 -530 500 -600 {lab=VDD}
N 500 -500 480 -500 {lab=VDD}
N 500 -400 560 -400 {lab=VBP}
N 560 -400 560 -500 {lab=VBP}
N 540 -500 560 -500 {lab=VBP}
N 560 -500 860 -500 {lab=VBP}
N 900 -530 900 -600 {lab=VDD}
N 900 -500 920 -500 {lab=VDD}
N 900 -470 900 -400 {lab=VBNC}
N 900 -400 1000 -400 {lab=VBNC}
N 900 -400 900 -300 {lab=VBNC}
N 900 -300 900 -200 {lab=VBNC}
N 900 -200 900 -130 {lab=VBNC}
N 900 -300 1260 -300 {lab=VBNC}
N 900 -70 900 0 {lab=VSS}
N 900 -100 880 -100 {lab=VSS}
N 940 -100 960 -100 {lab=VBNC}
N 960 -100 960 -200 {lab=VBNC}
N 900 -200 960 -200 {lab=VBNC}
N 1300 -530 1300 -600 {lab=VDD}
N 1300 -500 1320 -500 {lab=VDD}
N 1260 -500 1240 -500 {lab=VBPC}
N 1240 -500 1240 -420 {lab=VBPC}
N 1240 -420 1300 -420 {lab=VBPC}
N 1300 -470 1300 -420 {lab=VBPC}
N 1300 -420 1300 -380 {lab=VBPC}
N 1300 -380 1380 -380 {lab=VBPC}
N 1300 -380 1300 -330 {lab=VBPC}
N 1300 -300 1320 -300 {lab=VSS}
N 1300 -270 1300 -200 {lab=n2}
N 1300 -200 1300 -130 {lab=n2}
N 1300 -200 1560 -200 {lab=n2}
N 1300 -70 1300 0 {lab=VSS}
N 1300 -100 1320 -100 {lab=VSS}
N 1220 -100 1260 -100 {lab=VBN}
N 1560 -140 1560 0 {lab=VSS}
N 1680 -430 1740 -430 {lab=EN}
N 1740 -480 1740 -430 {lab=EN}
N 1740 -430 1740 -380 {lab=EN}
N 1780 -510 1780 -600 {lab=VDD}
N 1780 -480 1800 -480 {lab=VDD}
N 1780 -450 1780 -430 {lab=ENB}
N 1780 -430 1780 -410 {lab=ENB}
N 1780 -430 1840 -430 {lab=ENB}
N 1780 -380 1800 -380 {lab=VSS}
N 1780 -350 1780 0 {lab=VSS}
N 1980 -530 1980 -600 {lab=VDD}
N 1980 -500 2000 -500 {lab=VDD}
N 1920 -500 1940 -500 {lab=EN}
N 1980 -470 1980 -440 {lab=VBP}
N 2280 -530 2280 -600 {lab=VDD}
N 2280 -500 2300 -500 {lab=VDD}
N 2220 -500 2240 -500 {lab=EN}
N 2280 -470 2280 -440 {lab=VBPC}
N 1980 -130 1980 -160 {lab=VBN}
N 1920 -100 1940 -100 {lab=ENB}
N 1980 -100 2000 -100 {lab=VSS}
N 1980 -70 1980 0 {lab=VSS}
N 2280 -130 2280 -160 {lab=VBNC}
N 2220 -100 2240 -100 {lab=ENB}
N 2280 -100 2300 -100 {lab=VSS}
N 2280 -70 2280 0 {lab=VSS}
C {iopin.sym} -160 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -260 0 0 {name=p3 lab=IREF}
C {opin.sym} 400 -40 0 0 {name=p4 lab=VBN}
C {opin.sym} 1000 -400 0 0 {name=p5 lab=VBNC}
C {opin.sym} 600 -300 0 0 {name=p6 lab=VBP}
C {opin.sym} 1380 -380 0 0 {name=p7 lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNR
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 40 -100 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 240 -230 0 0 {name=RF
W=0.35
L=3.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {lab_pin.sym} 200 -230 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=MN1
W=4.25
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -100 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -500 0 1 {name=MPR
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 480 -500 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -500 0 0 {name=MP3
W=20
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -500 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 1 {name=MNC
W=0.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -100 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -500 0 0 {name=MPC
W=20
L=6
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1320 -500 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -300 0 0 {name=MN2C
W=4
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -300 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -100 0 0 {name=MN2
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1320 -100 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 1560 -200 0 0 {name=l11 sig_type=std_logic lab=n2}
C {capa.sym} 1560 -170 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {ipin.sym} 1680 -430 0 0 {name=p8 lab=EN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 -150 0 0 {name=MSW
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 -150 0 0 {name=l12 sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 -150 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -200 0 0 {name=MN1C
W=40
L=1
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 440 -200 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 520 -200 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -480 0 0 {name=MIP
W=2
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -480 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -380 0 0 {name=MIN
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1800 -380 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1840 -430 0 1 {name=l18 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/pfet_01v8.sym} 1960 -500 0 0 {name=MUP
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -500 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2000 -500 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 -440 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 2260 -500 0 0 {name=MUPC
W=1
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -500 0 0 {name=l22 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2300 -500 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2280 -440 0 1 {name=l24 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -100 0 0 {name=MDN
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1920 -100 0 0 {name=l25 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2000 -100 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 -160 0 1 {name=l27 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 2260 -100 0 0 {name=MDNC
W=1
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 -100 0 0 {name=l28 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2300 -100 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -160 0 1 {name=l30 sig_type=std_logic lab=VBNC}
C {lab_wire.sym} 240 -190 0 1 {name=l31 sig_type=std_logic lab=nr}
C {lab_wire.sym} 500 -150 0 1 {name=l32 sig_type=std_logic lab=n1}
C {ipin.sym} 2500 -420 0 0 {name=p9 lab=RANGE}
C {opin.sym} 3500 -240 0 0 {name=p10 lab=SLOW}
C {opin.sym} 3500 -200 0 0 {name=p11 lab=FAST}
C {opin.sym} 3500 -1240 0 0 {name=p12 lab=VBPCF}
C {opin.sym} 3500 -1200 0 0 {name=p13 lab=VBPCS}
T {RANGE LATCH} 2600 -700 0 0 0.4 0.4 {}
T {QUARTER REFERENCE} 4100 -700 0 0 0.4 0.4 {}
T {CASCODE STEERING} 2600 -1300 0 0 0.4 0.4 {}
T {RANGE passes while EN is low, and the loop
holds it while the converter runs} 2600 -650 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -500 0 0 {name=MLIN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2660 -530 2660 -550 {lab=rl}
N 2660 -470 2660 -450 {lab=RANGE}
N 2660 -500 2680 -500 {lab=VSS}
C {lab_pin.sym} 2660 -550 0 1 {name=l101 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2660 -450 0 1 {name=l102 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2620 -500 0 0 {name=l103 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 2680 -500 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {input gate, open while EN is low} 2700 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -340 0 0 {name=MLIP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2660 -370 2660 -390 {lab=rl}
N 2660 -310 2660 -290 {lab=RANGE}
N 2660 -340 2680 -340 {lab=VDD}
C {lab_pin.sym} 2660 -390 0 1 {name=l105 sig_type=std_logic lab=rl}
C {lab_pin.sym} 2660 -290 0 1 {name=l106 sig_type=std_logic lab=RANGE}
C {lab_pin.sym} 2620 -340 0 0 {name=l107 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2680 -340 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3040 -500 0 0 {name=MF1P
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3060 -530 3060 -550 {lab=VDD}
N 3060 -470 3060 -450 {lab=FAST}
N 3060 -500 3080 -500 {lab=VDD}
C {lab_pin.sym} 3060 -550 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3060 -450 0 1 {name=l110 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3020 -500 0 0 {name=l111 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3080 -500 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3040 -340 0 0 {name=MF1N
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3060 -370 3060 -390 {lab=FAST}
N 3060 -310 3060 -290 {lab=VSS}
N 3060 -340 3080 -340 {lab=VSS}
C {lab_pin.sym} 3060 -390 0 1 {name=l113 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3060 -290 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 -340 0 0 {name=l115 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3080 -340 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3340 -500 0 0 {name=MS1P
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3360 -530 3360 -550 {lab=VDD}
N 3360 -470 3360 -450 {lab=SLOW}
N 3360 -500 3380 -500 {lab=VDD}
C {lab_pin.sym} 3360 -550 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3360 -450 0 1 {name=l118 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3320 -500 0 0 {name=l119 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3380 -500 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {drives the steering gates} 3400 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3340 -340 0 0 {name=MS1N
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3360 -370 3360 -390 {lab=SLOW}
N 3360 -310 3360 -290 {lab=VSS}
N 3360 -340 3380 -340 {lab=VSS}
C {lab_pin.sym} 3360 -390 0 1 {name=l121 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3360 -290 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -340 0 0 {name=l123 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3380 -340 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -500 0 0 {name=MLFN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3720 -530 3720 -550 {lab=rl}
N 3720 -470 3720 -450 {lab=SLOW}
N 3720 -500 3740 -500 {lab=VSS}
C {lab_pin.sym} 3720 -550 0 1 {name=l125 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3720 -450 0 1 {name=l126 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3680 -500 0 0 {name=l127 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3740 -500 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {feedback gate, closed while EN is high} 3760 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -340 0 0 {name=MLFP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3720 -370 3720 -390 {lab=rl}
N 3720 -310 3720 -290 {lab=SLOW}
N 3720 -340 3740 -340 {lab=VDD}
C {lab_pin.sym} 3720 -390 0 1 {name=l129 sig_type=std_logic lab=rl}
C {lab_pin.sym} 3720 -290 0 1 {name=l130 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3680 -340 0 0 {name=l131 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3740 -340 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4140 -160 0 0 {name=MNRS1
W=3.75
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4160 -190 4160 -210 {lab=nrs}
N 4160 -130 4160 -110 {lab=VSS}
N 4160 -160 4180 -160 {lab=VSS}
C {lab_pin.sym} 4160 -210 0 1 {name=l133 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 4160 -110 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 -160 0 0 {name=l135 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4180 -160 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {W=3.75 against MNR's 4: IREF/3.81 reaches
the unit in the slow range, which re-centres
the slow f0 on 0.5 MHz} 4200 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4440 -160 0 0 {name=MNRS2
W=3.75
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4460 -190 4460 -210 {lab=nrs}
N 4460 -130 4460 -110 {lab=VSS}
N 4460 -160 4480 -160 {lab=VSS}
C {lab_pin.sym} 4460 -210 0 1 {name=l137 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 4460 -110 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 -160 0 0 {name=l139 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4480 -160 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4740 -160 0 0 {name=MNRS3
W=3.75
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4760 -190 4760 -210 {lab=nrs}
N 4760 -130 4760 -110 {lab=VSS}
N 4760 -160 4780 -160 {lab=VSS}
C {lab_pin.sym} 4760 -210 0 1 {name=l141 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 4760 -110 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -160 0 0 {name=l143 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4780 -160 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4140 -400 0 0 {name=MSR
W=4
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 4160 -430 4160 -450 {lab=IREF}
N 4160 -370 4160 -350 {lab=nrs}
N 4160 -400 4180 -400 {lab=VSS}
C {lab_pin.sym} 4160 -450 0 1 {name=l145 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 4160 -350 0 1 {name=l146 sig_type=std_logic lab=nrs}
C {lab_pin.sym} 4120 -400 0 0 {name=l147 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 4180 -400 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {lvt switch, under 5 mV drop} 4200 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -1100 0 0 {name=MTFN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2660 -1130 2660 -1150 {lab=VBPC}
N 2660 -1070 2660 -1050 {lab=VBPCF}
N 2660 -1100 2680 -1100 {lab=VSS}
C {lab_pin.sym} 2660 -1150 0 1 {name=l149 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2660 -1050 0 1 {name=l150 sig_type=std_logic lab=VBPCF}
C {lab_pin.sym} 2620 -1100 0 0 {name=l151 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2680 -1100 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {VBPCF follows VBPC in the fast range} 2700 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -1100 0 0 {name=MTFP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 2960 -1130 2960 -1150 {lab=VBPC}
N 2960 -1070 2960 -1050 {lab=VBPCF}
N 2960 -1100 2980 -1100 {lab=VDD}
C {lab_pin.sym} 2960 -1150 0 1 {name=l153 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 2960 -1050 0 1 {name=l154 sig_type=std_logic lab=VBPCF}
C {lab_pin.sym} 2920 -1100 0 0 {name=l155 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 2980 -1100 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3240 -1100 0 0 {name=MUF
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3260 -1130 3260 -1150 {lab=VDD}
N 3260 -1070 3260 -1050 {lab=VBPCF}
N 3260 -1100 3280 -1100 {lab=VDD}
C {lab_pin.sym} 3260 -1150 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3260 -1050 0 1 {name=l158 sig_type=std_logic lab=VBPCF}
C {lab_pin.sym} 3220 -1100 0 0 {name=l159 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3280 -1100 0 1 {name=l160 sig_type=std_logic lab=VDD}
T {VBPCF at VDD in the slow range} 3300 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -1100 0 0 {name=MTSN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3660 -1130 3660 -1150 {lab=VBPC}
N 3660 -1070 3660 -1050 {lab=VBPCS}
N 3660 -1100 3680 -1100 {lab=VSS}
C {lab_pin.sym} 3660 -1150 0 1 {name=l161 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3660 -1050 0 1 {name=l162 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 3620 -1100 0 0 {name=l163 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 3680 -1100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {VBPCS follows VBPC in the slow range} 3700 -1125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -1100 0 0 {name=MTSP
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 3960 -1130 3960 -1150 {lab=VBPC}
N 3960 -1070 3960 -1050 {lab=VBPCS}
N 3960 -1100 3980 -1100 {lab=VDD}
C {lab_pin.sym} 3960 -1150 0 1 {name=l165 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 3960 -1050 0 1 {name=l166 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 3920 -1100 0 0 {name=l167 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3980 -1100 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4240 -1100 0 0 {name=MUS
W=1
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 4260 -1130 4260 -1150 {lab=VDD}
N 4260 -1070 4260 -1050 {lab=VBPCS}
N 4260 -1100 4280 -1100 {lab=VDD}
C {lab_pin.sym} 4260 -1150 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4260 -1050 0 1 {name=l170 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 4220 -1100 0 0 {name=l171 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 4280 -1100 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {VBPCS at VDD in the fast range} 4300 -1125 0 0 0.2 0.2 {}
C {capa.sym} 4500 -330 0 0 {name=CW2
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 4500 -360 0 1 {name=l173 sig_type=std_logic lab=rl}
C {lab_pin.sym} 4500 -300 0 1 {name=l174 sig_type=std_logic lab=VSS}
