v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT PAIR AND MIRROR LOAD} 40 -780 0 0 0.4 0.4 {}
T {SECOND STAGE} 760 -780 0 0 0.4 0.4 {}
T {OUTPUT INVERTER} 1240 -780 0 0 0.4 0.4 {}
T {POWER-DOWN DETECTOR} 40 100 0 0 0.4 0.4 {}
T {small gate keeps
the mirror pole high} -180 -620 0 0 0.25 0.25 {}
T {matched to M3} 490 -620 0 0 0.25 0.25 {}
T {W=2 keeps stage1 light,
short L, near weak inversion} -180 -360 0 0 0.25 0.25 {}
T {matched to M1} 470 -365 0 0 0.25 0.25 {}
T {20 uA sets the stage1 lag,
short L kicks little into VBN} 270 -70 0 0 0.25 0.25 {}
T {minimum, tail to VSS
in power-down} 510 -230 0 0 0.25 0.25 {}
T {minimum, stage1 to VSS
in power-down} 700 -60 0 0 0.25 0.25 {}
T {1.2 times M4, carries M7's
12 uA at the stage1 balance,
so the trip follows the mirror} 990 -610 0 0 0.25 0.25 {}
T {minimum, no stage2 current
while stage1 is low} 1000 -250 0 0 0.25 0.25 {}
T {12 uA sets the stage2 fall,
short L as M5} 920 -60 0 0 0.25 0.25 {}
T {minimum, sink to
VSS in power-down} 1180 -70 0 0 0.25 0.25 {}
T {light load on stage2,
drives the latch input} 1430 -470 0 0 0.25 0.25 {}
T {minimum device} 1430 -270 0 0 0.25 0.25 {}
T {long, draws under 0.2 uA
while VBN is up} 360 200 0 0 0.25 0.25 {}
T {2.5 uA, holds down low
in operation} 370 335 0 0 0.25 0.25 {}
T {CW1 to CW6 are the 1 fF estimated
wire load of each internal net} -180 -70 0 0 0.25 0.25 {}
N -60 -700 100 -700 {lab=VDD}
N 100 -700 400 -700 {lab=VDD}
N 400 -700 900 -700 {lab=VDD}
N 900 -700 1340 -700 {lab=VDD}
N -60 0 240 0 {lab=VSS}
N 240 0 500 0 {lab=VSS}
N 500 0 680 0 {lab=VSS}
N 680 0 900 0 {lab=VSS}
N 900 0 1160 0 {lab=VSS}
N 1160 0 1340 0 {lab=VSS}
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
N 520 -500 680 -500 {lab=stage1}
N 680 -500 820 -500 {lab=stage1}
N 820 -500 820 -600 {lab=stage1}
N 820 -600 860 -600 {lab=stage1}
N 820 -500 820 -240 {lab=stage1}
N 820 -240 860 -240 {lab=stage1}
N 680 -500 680 -150 {lab=stage1}
N 680 -90 680 0 {lab=VSS}
N 680 -120 700 -120 {lab=VSS}
N 620 -120 640 -120 {lab=down}
N 100 -350 100 -280 {lab=tail}
N 400 -350 400 -280 {lab=tail}
N 100 -280 240 -280 {lab=tail}
N 240 -280 400 -280 {lab=tail}
N 240 -280 240 -150 {lab=tail}
N 400 -280 460 -280 {lab=tail}
N 460 -280 500 -280 {lab=tail}
N 500 -280 500 -150 {lab=tail}
N 500 -90 500 0 {lab=VSS}
N 500 -120 520 -120 {lab=VSS}
N 440 -120 460 -120 {lab=down}
N 240 -90 240 0 {lab=VSS}
N 240 -120 260 -120 {lab=VSS}
N 100 -120 200 -120 {lab=VBN}
N 900 -630 900 -700 {lab=VDD}
N 900 -600 920 -600 {lab=VDD}
N 900 -570 900 -360 {lab=stage2}
N 900 -360 900 -270 {lab=stage2}
N 900 -360 960 -360 {lab=stage2}
N 960 -360 1300 -360 {lab=stage2}
N 900 -240 920 -240 {lab=VSS}
N 900 -210 900 -180 {lab=sink}
N 900 -180 900 -150 {lab=sink}
N 900 -180 980 -180 {lab=sink}
N 980 -180 1160 -180 {lab=sink}
N 1160 -180 1160 -150 {lab=sink}
N 1160 -90 1160 0 {lab=VSS}
N 1160 -120 1180 -120 {lab=VSS}
N 1100 -120 1120 -120 {lab=down}
N 900 -90 900 0 {lab=VSS}
N 900 -120 920 -120 {lab=VSS}
N 800 -120 860 -120 {lab=VBN}
N 1300 -460 1300 -360 {lab=stage2}
N 1300 -360 1300 -260 {lab=stage2}
N 1340 -430 1340 -360 {lab=OUT}
N 1340 -360 1340 -290 {lab=OUT}
N 1340 -360 1440 -360 {lab=OUT}
N 1340 -490 1340 -700 {lab=VDD}
N 1340 -230 1340 0 {lab=VSS}
N 1340 -460 1360 -460 {lab=VDD}
N 1340 -260 1360 -260 {lab=VSS}
N 240 190 240 160 {lab=VDD}
N 240 220 260 220 {lab=VDD}
N 240 250 240 280 {lab=down}
N 240 280 240 310 {lab=down}
N 240 280 320 280 {lab=down}
N 320 280 400 280 {lab=down}
N 200 220 160 220 {lab=VBN}
N 160 220 160 280 {lab=VBN}
N 160 280 160 340 {lab=VBN}
N 160 340 200 340 {lab=VBN}
N 100 280 160 280 {lab=VBN}
N 240 370 240 400 {lab=VSS}
N 240 340 260 340 {lab=VSS}
C {iopin.sym} -60 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -60 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -20 -380 0 0 {name=p3 lab=INP}
C {ipin.sym} 500 -380 0 1 {name=p4 lab=INN}
C {ipin.sym} 100 -120 0 0 {name=p5 lab=VBN}
C {opin.sym} 1440 -360 0 0 {name=p6 lab=OUT}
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
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 120 -380 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -380 0 1 {name=M2
W=2
L=0.5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 380 -380 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -120 0 0 {name=M5
W=4.6
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 480 -120 0 0 {name=M14
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -120 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -120 0 0 {name=l22 sig_type=std_logic lab=down}
C {capa.sym} 520 -470 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 520 -440 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 -120 0 0 {name=M13
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 -120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -120 0 0 {name=l10 sig_type=std_logic lab=down}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -600 0 0 {name=M6
W=0.84
L=0.35
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 920 -600 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -240 0 0 {name=M10
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -240 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 -120 0 0 {name=M7
W=2.8
L=0.5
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
C {capa.sym} 980 -150 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 980 -120 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -120 0 0 {name=M15
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1180 -120 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -120 0 0 {name=l26 sig_type=std_logic lab=down}
C {sky130_fd_pr/pfet_01v8.sym} 1320 -460 0 0 {name=M8
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 -460 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -260 0 0 {name=M9
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1360 -260 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 220 220 0 0 {name=M11
W=0.42
L=15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 160 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 220 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 220 340 0 0 {name=M12
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 240 400 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 340 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 280 0 0 {name=l31 sig_type=std_logic lab=VBN}
C {capa.sym} 320 310 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 320 340 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 280 0 1 {name=l33 sig_type=std_logic lab=down}
C {lab_wire.sym} 200 -500 0 0 {name=l17 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 240 -280 0 0 {name=l18 sig_type=std_logic lab=tail}
C {lab_wire.sym} 780 -500 0 0 {name=l19 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 1240 -360 0 0 {name=l20 sig_type=std_logic lab=stage2}
C {lab_wire.sym} 1060 -180 0 0 {name=l34 sig_type=std_logic lab=sink}
