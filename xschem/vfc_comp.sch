v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND MIRROR LOAD} 40 -780 0 0 0.4 0.4 {}
T {SECOND STAGE} 760 -780 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 1100 -780 0 0 0.4 0.4 {}
T {small gate keeps
the mirror pole high} -180 -620 0 0 0.25 0.25 {}
T {matched to M3} 490 -620 0 0 0.25 0.25 {}
T {weak inversion for gm,
short L, light stage1} -180 -360 0 0 0.25 0.25 {}
T {matched to M1} 520 -365 0 0 0.25 0.25 {}
T {half the bias unit, 5 uA} 330 -130 0 0 0.25 0.25 {}
T {0.2 uA bleed, OUT low
while the bias starts} 660 -70 0 0 0.25 0.25 {}
T {twice M3, holds stage2
against M7 with margin} 990 -610 0 0 0.25 0.25 {}
T {1.25 uA sink, a quarter of the tail so
stage1 wins the race as VBN rises} 990 -130 0 0 0.25 0.25 {}
T {drives the latch input
in under 1 ns} 1290 -470 0 0 0.25 0.25 {}
T {minimum device} 1290 -270 0 0 0.25 0.25 {}
T {CW1 to CW4 are the 1 fF estimated
wire load of each internal net} -180 -70 0 0 0.25 0.25 {}
N -60 -700 100 -700 {lab=VDD}
N 100 -700 400 -700 {lab=VDD}
N 400 -700 900 -700 {lab=VDD}
N 900 -700 1200 -700 {lab=VDD}
N -60 0 240 0 {lab=VSS}
N 240 0 640 0 {lab=VSS}
N 640 0 900 0 {lab=VSS}
N 900 0 1200 0 {lab=VSS}
N 100 -630 100 -700 {lab=VDD}
N 100 -600 80 -600 {lab=VDD}
N 400 -630 400 -700 {lab=VDD}
N 400 -600 420 -600 {lab=VDD}
N 140 -600 200 -600 {lab=mirror}
N 200 -600 360 -600 {lab=mirror}
N 200 -600 200 -500 {lab=mirror}
N 100 -500 200 -500 {lab=mirror}
N 100 -570 100 -520 {lab=mirror}
N 100 -520 100 -500 {lab=mirror}
N 100 -500 100 -410 {lab=mirror}
N 100 -520 40 -520 {lab=mirror}
N -20 -380 60 -380 {lab=INP}
N 100 -380 120 -380 {lab=VSS}
N 440 -380 500 -380 {lab=INN}
N 400 -380 380 -380 {lab=VSS}
N 400 -570 400 -500 {lab=stage1}
N 400 -500 400 -410 {lab=stage1}
N 400 -500 520 -500 {lab=stage1}
N 520 -500 640 -500 {lab=stage1}
N 640 -500 820 -500 {lab=stage1}
N 820 -500 820 -600 {lab=stage1}
N 820 -600 860 -600 {lab=stage1}
N 640 -500 640 -150 {lab=stage1}
N 640 -90 640 0 {lab=VSS}
N 640 -120 660 -120 {lab=VSS}
N 560 -120 600 -120 {lab=VBN}
N 100 -350 100 -280 {lab=tail}
N 400 -350 400 -280 {lab=tail}
N 100 -280 240 -280 {lab=tail}
N 240 -280 400 -280 {lab=tail}
N 240 -280 240 -150 {lab=tail}
N 400 -280 460 -280 {lab=tail}
N 240 -90 240 0 {lab=VSS}
N 240 -120 260 -120 {lab=VSS}
N 100 -120 200 -120 {lab=VBN}
N 900 -630 900 -700 {lab=VDD}
N 900 -600 920 -600 {lab=VDD}
N 900 -570 900 -360 {lab=stage2}
N 900 -360 900 -150 {lab=stage2}
N 900 -360 960 -360 {lab=stage2}
N 960 -360 1160 -360 {lab=stage2}
N 900 -90 900 0 {lab=VSS}
N 900 -120 920 -120 {lab=VSS}
N 800 -120 860 -120 {lab=VBN}
N 1160 -460 1160 -360 {lab=stage2}
N 1160 -360 1160 -260 {lab=stage2}
N 1200 -430 1200 -360 {lab=OUT}
N 1200 -360 1200 -290 {lab=OUT}
N 1200 -360 1300 -360 {lab=OUT}
N 1200 -490 1200 -700 {lab=VDD}
N 1200 -230 1200 0 {lab=VSS}
N 1200 -460 1220 -460 {lab=VDD}
N 1200 -260 1220 -260 {lab=VSS}
C {iopin.sym} -60 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -60 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -20 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} 500 -380 0 1 {name=p4 lab=INN}
C {ipin.sym} 100 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} 1300 -360 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -600 0 1 {name=M3
W=0.7
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 80 -600 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -600 0 0 {name=M4
W=0.7
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -600 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {capa.sym} 40 -490 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 40 -460 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -380 0 0 {name=M1
W=4
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -380 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -380 0 1 {name=M2
W=4
L=0.5
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -380 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=M5
W=2
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -120 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {capa.sym} 460 -250 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 460 -220 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {capa.sym} 520 -470 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 -120 0 0 {name=M10
W=0.42
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 660 -120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -120 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -600 0 0 {name=M6
W=1.4
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -120 0 0 {name=M7
W=0.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -120 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -120 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {capa.sym} 960 -330 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 960 -300 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -460 0 0 {name=M8
W=1
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -460 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -260 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 200 -500 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 240 -280 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_wire.sym} 820 -500 0 0 {name=l19 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 1160 -360 0 0 {name=l20 sig_type=std_logic lab=stage2}
