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
T {unit NMOS of every mirror, 10 uA} 40 -60 0 0 0.25 0.25 {}
T {isolates the pin from VBN,
no DC current} 40 -210 0 0 0.25 0.25 {}
T {copy of the unit, no cascode
so VBP starts alone} 590 -120 0 0 0.25 0.25 {}
T {equal to one 2Is source, 10 uA} 240 -530 0 0 0.25 0.25 {}
T {quarter of MPR, 2.5 uA} 990 -510 0 0 0.25 0.25 {}
T {weak diode, VBNC one
Vdsat above VBN} 980 -130 0 0 0.25 0.25 {}
T {4x the current density of MPR,
Vsg one Vdsat above VBP} 1390 -510 0 0 0.25 0.25 {}
T {cascode of MN2, gate on VBNC} 1390 -310 0 0 0.25 0.25 {}
T {copy of the unit, 10 uA} 1390 -110 0 0 0.25 0.25 {}
T {1 fF estimated wire load} 1440 -250 0 0 0.25 0.25 {}
N -160 -600 500 -600 {lab=VDD}
N 500 -600 900 -600 {lab=VDD}
N 900 -600 1300 -600 {lab=VDD}
N -160 0 20 0 {lab=VSS}
N 20 0 500 0 {lab=VSS}
N 500 0 900 0 {lab=VSS}
N 900 0 1300 0 {lab=VSS}
N 1300 0 1560 0 {lab=VSS}
N 20 -70 20 0 {lab=VSS}
N 20 -100 40 -100 {lab=VSS}
N -20 -100 -20 -260 {lab=IREF}
N 20 -130 20 -260 {lab=IREF}
N -100 -260 -20 -260 {lab=IREF}
N -20 -260 20 -260 {lab=IREF}
N 20 -260 240 -260 {lab=IREF}
N 220 -230 200 -230 {lab=VSS}
N 240 -200 240 -160 {lab=VBN}
N 240 -160 320 -160 {lab=VBN}
N 240 -160 240 -100 {lab=VBN}
N 240 -100 460 -100 {lab=VBN}
N 500 -70 500 0 {lab=VSS}
N 500 -100 520 -100 {lab=VSS}
N 500 -130 500 -300 {lab=VBP}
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
C {iopin.sym} -160 -600 0 1 {name=p1 lab=VDD}
C {iopin.sym} -160 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -100 -260 0 0 {name=p3 lab=IREF}
C {opin.sym} 320 -160 0 0 {name=p4 lab=VBN}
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
W=4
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
