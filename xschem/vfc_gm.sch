v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2IS SOURCES} 860 -1180 0 0 0.4 0.4 {}
T {IB SOURCE AND VB DIODE} 1380 -1180 0 0 0.4 0.4 {}
T {TAIL REFERENCE} 2360 -1180 0 0 0.4 0.4 {}
T {CASCODES AND SPLITTERS} 60 -820 0 0 0.4 0.4 {}
T {VGS COPY DIODES} 950 -800 0 0 0.4 0.4 {}
T {TRIODE INPUT} 40 -600 0 0 0.4 0.4 {}
T {TAIL} 40 -440 0 0 0.4 0.4 {}
T {450 um2 class, offset budget} 910 -1005 0 0 0.2 0.2 {}
T {cascode, high output resistance} 910 -905 0 0 0.2 0.2 {}
T {matched to MPA} 1190 -1005 0 1 0.2 0.2 {}
T {matched to MPAC} 1190 -905 0 1 0.2 0.2 {}
T {Ib} 1430 -1005 0 0 0.2 0.2 {}
T {cascode of Ib} 1430 -905 0 0 0.2 0.2 {}
T {two fingers of a 2Is source, 5 uA} 2410 -1005 0 0 0.2 0.2 {}
T {60 um2 for the offset budget
against the gate load on GA and GB,
body at S in the isolated well} 350 -665 0 1 0.2 0.2 {}
T {equal to M2A, takes half of M1A} 610 -665 0 0 0.2 0.2 {}
T {matched to M3A} 1630 -665 0 1 0.2 0.2 {}
T {matched to M2A} 1890 -665 0 0 0.2 0.2 {}
T {equal to M2A so Vgs4 copies Vgs2} 910 -665 0 0 0.2 0.2 {}
T {matched to M4A} 1190 -665 0 1 0.2 0.2 {}
T {triode, 36 um2 for offset, two fingers
as in the layout, body at S in deep n-well} 490 -505 0 0 0.2 0.2 {}
T {sets Vds1 from 2Is at Vovb} 1040 -505 0 1 0.2 0.2 {}
T {matched to M1A} 1750 -505 0 1 0.2 0.2 {}
T {standard Vt against lvt M1C,
Vovb tempco} 1430 -505 0 0 0.2 0.2 {}
T {carries the stack
along with an input
common-mode step} 300 -530 0 0 0.2 0.2 {}
T {matched to CXP} 2180 -530 0 0 0.2 0.2 {}
T {strong inversion,
low loop gain} 330 -345 0 0 0.2 0.2 {}
T {fixed tail unit, 5 uA} 570 -345 0 0 0.2 0.2 {}
T {fixed tail unit} 750 -345 0 0 0.2 0.2 {}
T {fixed tail unit} 930 -345 0 0 0.2 0.2 {}
T {fixed tail unit} 1110 -345 0 0 0.2 0.2 {}
T {fixed tail unit} 1290 -345 0 0 0.2 0.2 {}
T {fixed tail unit} 1470 -345 0 0 0.2 0.2 {}
T {clamp, off in operation, keeps
TB from running away with S at 0} 1650 -345 0 0 0.2 0.2 {}
T {follows M5 at equal density,
so R tracks S} 2670 -395 0 0 0.2 0.2 {}
T {reference unit, Vds held at S} 2670 -295 0 0 0.2 0.2 {}
N 480 -540 510 -540 {lab=S}
N 1730 -540 1760 -540 {lab=S}
N 1020 -540 1050 -540 {lab=S}
N 1420 -540 1450 -540 {lab=VSS}
N 1420 -1040 1450 -1040 {lab=VDD}
N 1420 -940 1450 -940 {lab=VDD}
N 1420 -1100 1420 -1070 {lab=VDD}
N 1420 -1010 1420 -970 {lab=pb}
N 1420 -910 1420 -600 {lab=GC}
N 1420 -600 1420 -570 {lab=GC}
N 1380 -600 1380 -540 {lab=GC}
N 1380 -600 1420 -600 {lab=GC}
N 1090 -540 1380 -540 {lab=GC}
N 1420 -510 1420 -460 {lab=S}
N 330 -700 360 -700 {lab=S}
N 600 -700 630 -700 {lab=S}
N 1880 -700 1910 -700 {lab=S}
N 1610 -700 1640 -700 {lab=S}
N 900 -700 930 -700 {lab=S}
N 1170 -700 1200 -700 {lab=S}
N 900 -1040 930 -1040 {lab=VDD}
N 900 -940 930 -940 {lab=VDD}
N 1170 -1040 1200 -1040 {lab=VDD}
N 1170 -940 1200 -940 {lab=VDD}
N 900 -1100 900 -1070 {lab=VDD}
N 1200 -1100 1200 -1070 {lab=VDD}
N 900 -1010 900 -970 {lab=pa}
N 1200 -1010 1200 -970 {lab=px}
N 2400 -1040 2430 -1040 {lab=VDD}
N 2400 -1100 2400 -1070 {lab=VDD}
N 900 -910 900 -860 {lab=GA}
N 860 -760 860 -700 {lab=GA}
N 860 -760 900 -760 {lab=GA}
N 1200 -910 1200 -820 {lab=GB}
N 1240 -760 1240 -700 {lab=GB}
N 1200 -760 1240 -760 {lab=GB}
N 480 -860 480 -700 {lab=GA}
N 1640 -860 1640 -730 {lab=GA}
N 1760 -820 1760 -700 {lab=GB}
N 600 -820 600 -730 {lab=GB}
N 360 -880 360 -730 {lab=IOUTP}
N 100 -880 360 -880 {lab=IOUTP}
N 1880 -880 1880 -730 {lab=IOUTN}
N 1880 -880 2280 -880 {lab=IOUTN}
N 360 -670 360 -620 {lab=DA}
N 600 -670 600 -620 {lab=DA}
N 480 -620 480 -570 {lab=DA}
N 1640 -670 1640 -620 {lab=DB}
N 1880 -670 1880 -620 {lab=DB}
N 1760 -620 1760 -570 {lab=DB}
N 900 -670 900 -620 {lab=DC}
N 1200 -670 1200 -620 {lab=DC}
N 1050 -620 1050 -570 {lab=DC}
N 0 -540 200 -540 {lab=VINP}
N 200 -540 440 -540 {lab=VINP}
N 1800 -540 2080 -540 {lab=VINN}
N 2080 -540 2280 -540 {lab=VINN}
N 200 -480 200 -460 {lab=S}
N 2080 -480 2080 -460 {lab=S}
N 480 -510 480 -460 {lab=S}
N 1760 -510 1760 -460 {lab=S}
N 1050 -510 1050 -460 {lab=S}
N 320 -380 350 -380 {lab=VSS}
N 320 -460 320 -410 {lab=S}
N 320 -350 320 -200 {lab=VSS}
N 560 -380 590 -380 {lab=VSS}
N 560 -460 560 -410 {lab=S}
N 560 -350 560 -200 {lab=VSS}
N 740 -380 770 -380 {lab=VSS}
N 740 -460 740 -410 {lab=S}
N 740 -350 740 -200 {lab=VSS}
N 920 -380 950 -380 {lab=VSS}
N 920 -460 920 -410 {lab=S}
N 920 -350 920 -200 {lab=VSS}
N 1100 -380 1130 -380 {lab=VSS}
N 1100 -460 1100 -410 {lab=S}
N 1100 -350 1100 -200 {lab=VSS}
N 1280 -380 1310 -380 {lab=VSS}
N 1280 -460 1280 -410 {lab=S}
N 1280 -350 1280 -200 {lab=VSS}
N 1460 -380 1490 -380 {lab=VSS}
N 1460 -460 1460 -410 {lab=S}
N 1460 -350 1460 -200 {lab=VSS}
N 1640 -380 1670 -380 {lab=VSS}
N 1640 -460 1640 -410 {lab=S}
N 1640 -350 1640 -300 {lab=TB}
N 1600 -380 1600 -300 {lab=TB}
N 0 -380 280 -380 {lab=VCM}
N 520 -380 520 -300 {lab=TB}
N 700 -380 700 -300 {lab=TB}
N 880 -380 880 -300 {lab=TB}
N 1060 -380 1060 -300 {lab=TB}
N 1240 -380 1240 -300 {lab=TB}
N 1420 -380 1420 -300 {lab=TB}
N 2600 -380 2630 -380 {lab=VSS}
N 2600 -280 2630 -280 {lab=VSS}
N 2600 -350 2600 -310 {lab=R}
N 2600 -250 2600 -200 {lab=VSS}
N 2400 -280 2560 -280 {lab=TB}
N 2600 -440 2600 -410 {lab=TB}
N 2400 -440 2600 -440 {lab=TB}
N 900 -860 900 -760 {lab=GA}
N 900 -760 900 -730 {lab=GA}
N 1200 -820 1200 -760 {lab=GB}
N 1200 -760 1200 -730 {lab=GB}
N 400 -700 480 -700 {lab=GA}
N 480 -700 560 -700 {lab=GA}
N 480 -860 900 -860 {lab=GA}
N 900 -860 1640 -860 {lab=GA}
N 1760 -700 1840 -700 {lab=GB}
N 1680 -700 1760 -700 {lab=GB}
N 1200 -820 1760 -820 {lab=GB}
N 600 -820 1200 -820 {lab=GB}
N 360 -620 480 -620 {lab=DA}
N 480 -620 600 -620 {lab=DA}
N 1640 -620 1760 -620 {lab=DB}
N 1760 -620 1880 -620 {lab=DB}
N 900 -620 1050 -620 {lab=DC}
N 1050 -620 1200 -620 {lab=DC}
N 2400 -300 2400 -280 {lab=TB}
N 0 -1100 900 -1100 {lab=VDD}
N 900 -1100 1200 -1100 {lab=VDD}
N 1200 -1100 1420 -1100 {lab=VDD}
N 1420 -1100 2400 -1100 {lab=VDD}
N 2400 -1010 2400 -970 {lab=pt}
N 2400 -940 2430 -940 {lab=VDD}
N 2400 -910 2400 -440 {lab=TB}
N 2400 -440 2400 -300 {lab=TB}
N 1640 -300 2400 -300 {lab=TB}
N 1280 -460 1420 -460 {lab=S}
N 1420 -460 1460 -460 {lab=S}
N 1460 -460 1640 -460 {lab=S}
N 1640 -460 1760 -460 {lab=S}
N 1760 -460 2080 -460 {lab=S}
N 520 -300 700 -300 {lab=TB}
N 700 -300 880 -300 {lab=TB}
N 1240 -300 1420 -300 {lab=TB}
N 1420 -300 1600 -300 {lab=TB}
N 1600 -300 1640 -300 {lab=TB}
N 0 -200 320 -200 {lab=VSS}
N 320 -200 560 -200 {lab=VSS}
N 560 -200 740 -200 {lab=VSS}
N 740 -200 920 -200 {lab=VSS}
N 920 -200 1100 -200 {lab=VSS}
N 1100 -200 1280 -200 {lab=VSS}
N 1280 -200 1460 -200 {lab=VSS}
N 1460 -200 2600 -200 {lab=VSS}
N 200 -460 320 -460 {lab=S}
N 320 -460 480 -460 {lab=S}
N 1050 -460 1100 -460 {lab=S}
N 1100 -460 1280 -460 {lab=S}
N 880 -300 1060 -300 {lab=TB}
N 1060 -300 1240 -300 {lab=TB}
N 480 -460 560 -460 {lab=S}
N 560 -460 740 -460 {lab=S}
N 740 -460 920 -460 {lab=S}
N 920 -460 1050 -460 {lab=S}
C {iopin.sym} 0 -1100 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 -200 0 1 {name=p2 lab=VSS}
C {ipin.sym} 0 -540 0 0 {name=p3 lab=VINP}
C {ipin.sym} 2280 -540 0 1 {name=p4 lab=VINN}
C {opin.sym} 100 -880 0 1 {name=p5 lab=IOUTP}
C {opin.sym} 2280 -880 0 0 {name=p6 lab=IOUTN}
C {ipin.sym} 0 -380 0 0 {name=p7 lab=VCM}
C {ipin.sym} -200 -1100 0 0 {name=p8 lab=VBN}
C {ipin.sym} -200 -1060 0 0 {name=p9 lab=VBNC}
C {ipin.sym} -200 -1020 0 0 {name=p10 lab=VBP}
C {ipin.sym} -200 -980 0 0 {name=p11 lab=VBPCF}
C {ipin.sym} -200 -940 0 0 {name=p12 lab=VBPCS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 -540 0 0 {name=M1A
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1780 -540 0 1 {name=M1B
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1070 -540 0 1 {name=M1C
W=12
L=3
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -540 0 0 {name=M5
W=5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1040 0 0 {name=MPB
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -940 0 0 {name=MPBC
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 380 -700 0 1 {name=M2A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 580 -700 0 0 {name=M3A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -700 0 0 {name=M2B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -700 0 1 {name=M3B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -700 0 0 {name=M4A
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1220 -700 0 1 {name=M4B
W=30
L=2
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -1040 0 0 {name=MPA
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -940 0 0 {name=MPAC
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -1040 0 1 {name=MPX
W=80
L=6
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -940 0 1 {name=MPXC
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -1040 0 0 {name=MPT
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -280 0 0 {name=MTR
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -380 0 0 {name=MK
W=5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -380 2 1 {name=MCL
W=0.5
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 540 -380 0 0 {name=MTF1
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 -380 0 0 {name=MTF2
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 -380 0 0 {name=MTF3
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -380 0 0 {name=MTF4
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -380 0 0 {name=MTF5
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -380 0 0 {name=MTF6
W=20
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -380 0 0 {name=MTV
W=5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -510 2 1 {name=CXP
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -510 2 1 {name=CXN
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {lab_pin.sym} 510 -540 0 1 {name=l1 sig_type=std_logic lab=S}
C {lab_pin.sym} 1730 -540 0 0 {name=l2 sig_type=std_logic lab=S}
C {lab_pin.sym} 1020 -540 0 0 {name=l3 sig_type=std_logic lab=S}
C {lab_pin.sym} 1450 -540 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 -1040 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 -940 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -1040 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1380 -940 0 0 {name=l8 sig_type=std_logic lab=VBPCF}
C {lab_wire.sym} 1420 -990 3 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1420 -700 3 0 {name=l10 sig_type=std_logic lab=GC}
C {lab_pin.sym} 330 -700 0 0 {name=l11 sig_type=std_logic lab=S}
C {lab_pin.sym} 630 -700 0 1 {name=l12 sig_type=std_logic lab=S}
C {lab_pin.sym} 1910 -700 0 1 {name=l13 sig_type=std_logic lab=S}
C {lab_pin.sym} 1610 -700 0 0 {name=l14 sig_type=std_logic lab=S}
C {lab_pin.sym} 930 -700 0 1 {name=l15 sig_type=std_logic lab=S}
C {lab_pin.sym} 1170 -700 0 0 {name=l16 sig_type=std_logic lab=S}
C {lab_pin.sym} 930 -1040 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 930 -940 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -1040 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 -940 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -1040 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 860 -940 0 0 {name=l22 sig_type=std_logic lab=VBPCF}
C {lab_pin.sym} 1240 -1040 0 1 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1240 -940 0 1 {name=l24 sig_type=std_logic lab=VBPCF}
C {lab_wire.sym} 900 -990 3 0 {name=l25 sig_type=std_logic lab=pa}
C {lab_wire.sym} 1200 -990 3 0 {name=l26 sig_type=std_logic lab=px}
C {lab_pin.sym} 2430 -1040 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -1040 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 700 -860 0 0 {name=l29 sig_type=std_logic lab=GA}
C {lab_wire.sym} 760 -820 0 0 {name=l30 sig_type=std_logic lab=GB}
C {lab_wire.sym} 420 -620 0 0 {name=l31 sig_type=std_logic lab=DA}
C {lab_wire.sym} 1700 -620 0 0 {name=l32 sig_type=std_logic lab=DB}
C {lab_wire.sym} 980 -620 0 0 {name=l33 sig_type=std_logic lab=DC}
C {lab_wire.sym} 260 -460 0 0 {name=l34 sig_type=std_logic lab=S}
C {lab_pin.sym} 350 -380 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 590 -380 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -380 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 950 -380 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1130 -380 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -380 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1490 -380 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -380 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 -380 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2630 -280 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -380 0 0 {name=l45 sig_type=std_logic lab=GC}
C {lab_wire.sym} 2600 -330 3 0 {name=l46 sig_type=std_logic lab=R}
C {lab_wire.sym} 2400 -700 3 0 {name=l47 sig_type=std_logic lab=TB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2380 -940 0 0 {name=MPTC
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2430 -940 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2360 -940 0 0 {name=l49 sig_type=std_logic lab=VBPCF}
C {lab_wire.sym} 2400 -990 3 0 {name=l50 sig_type=std_logic lab=pt}
T {steers the tail reference,
as MPBC steers Ib} 2430 -905 0 0 0.2 0.2 {}
T {SLOW SET: STEERING CASCODES} 3000 -1180 0 0 0.4 0.4 {}
T {SLOW SET: CASCODES AND SPLITTERS} 3000 -820 0 0 0.4 0.4 {}
T {SLOW SET: TRIODE INPUT AND VB DIODE} 3000 -600 0 0 0.4 0.4 {}
T {SLOW SET: TAIL} 3000 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -1040 0 0 {name=MPACS
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3120 -1070 3120 -1090 {lab=pa}
N 3120 -1010 3120 -990 {lab=GAS}
N 3120 -1040 3140 -1040 {lab=VDD}
C {lab_pin.sym} 3120 -1090 0 1 {name=l201 sig_type=std_logic lab=pa}
C {lab_pin.sym} 3120 -990 0 1 {name=l202 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 3080 -1040 0 0 {name=l203 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 3140 -1040 0 1 {name=l204 sig_type=std_logic lab=VDD}
T {steers the shared 2Is source, as MPAC} 3150 -1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 -1040 0 0 {name=MPXCS
W=80
L=1
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 3620 -1070 3620 -1090 {lab=px}
N 3620 -1010 3620 -990 {lab=GBS}
N 3620 -1040 3640 -1040 {lab=VDD}
C {lab_pin.sym} 3620 -1090 0 1 {name=l205 sig_type=std_logic lab=px}
C {lab_pin.sym} 3620 -990 0 1 {name=l206 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 3580 -1040 0 0 {name=l207 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 3640 -1040 0 1 {name=l208 sig_type=std_logic lab=VDD}
T {matched to MPACS} 3650 -1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 -1040 0 0 {name=MPBCS
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4120 -1070 4120 -1090 {lab=pb}
N 4120 -1010 4120 -990 {lab=GCS}
N 4120 -1040 4140 -1040 {lab=VDD}
C {lab_pin.sym} 4120 -1090 0 1 {name=l209 sig_type=std_logic lab=pb}
C {lab_pin.sym} 4120 -990 0 1 {name=l210 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 4080 -1040 0 0 {name=l211 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 4140 -1040 0 1 {name=l212 sig_type=std_logic lab=VDD}
T {steers Ib} 4150 -1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4600 -1040 0 0 {name=MPTCS
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
N 4620 -1070 4620 -1090 {lab=pt}
N 4620 -1010 4620 -990 {lab=TBS}
N 4620 -1040 4640 -1040 {lab=VDD}
C {lab_pin.sym} 4620 -1090 0 1 {name=l213 sig_type=std_logic lab=pt}
C {lab_pin.sym} 4620 -990 0 1 {name=l214 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 4580 -1040 0 0 {name=l215 sig_type=std_logic lab=VBPCS}
C {lab_pin.sym} 4640 -1040 0 1 {name=l216 sig_type=std_logic lab=VDD}
T {steers the tail reference} 4650 -1065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -700 0 0 {name=M2AS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3120 -730 3120 -750 {lab=IOUTP}
N 3120 -670 3120 -650 {lab=DAS}
N 3120 -700 3140 -700 {lab=SS}
C {lab_pin.sym} 3120 -750 0 1 {name=l217 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 3120 -650 0 1 {name=l218 sig_type=std_logic lab=DAS}
C {lab_pin.sym} 3080 -700 0 0 {name=l219 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 3140 -700 0 1 {name=l220 sig_type=std_logic lab=SS}
T {quarter W/L of M2A at its gate area,
so Vgs and Vds1 stay as in the fast set} 3150 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -700 0 0 {name=M3AS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3520 -730 3520 -750 {lab=GBS}
N 3520 -670 3520 -650 {lab=DAS}
N 3520 -700 3540 -700 {lab=SS}
C {lab_pin.sym} 3520 -750 0 1 {name=l221 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 3520 -650 0 1 {name=l222 sig_type=std_logic lab=DAS}
C {lab_pin.sym} 3480 -700 0 0 {name=l223 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 3540 -700 0 1 {name=l224 sig_type=std_logic lab=SS}
T {matched to M2AS} 3550 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -700 0 0 {name=M4AS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3920 -730 3920 -750 {lab=GAS}
N 3920 -670 3920 -650 {lab=DCS}
N 3920 -700 3940 -700 {lab=SS}
C {lab_pin.sym} 3920 -750 0 1 {name=l225 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 3920 -650 0 1 {name=l226 sig_type=std_logic lab=DCS}
C {lab_pin.sym} 3880 -700 0 0 {name=l227 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 3940 -700 0 1 {name=l228 sig_type=std_logic lab=SS}
T {equal to M2AS} 3950 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -700 0 0 {name=M4BS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4320 -730 4320 -750 {lab=GBS}
N 4320 -670 4320 -650 {lab=DCS}
N 4320 -700 4340 -700 {lab=SS}
C {lab_pin.sym} 4320 -750 0 1 {name=l229 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 4320 -650 0 1 {name=l230 sig_type=std_logic lab=DCS}
C {lab_pin.sym} 4280 -700 0 0 {name=l231 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 4340 -700 0 1 {name=l232 sig_type=std_logic lab=SS}
T {matched to M4AS} 4350 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -700 0 0 {name=M3BS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4720 -730 4720 -750 {lab=GAS}
N 4720 -670 4720 -650 {lab=DBS}
N 4720 -700 4740 -700 {lab=SS}
C {lab_pin.sym} 4720 -750 0 1 {name=l233 sig_type=std_logic lab=GAS}
C {lab_pin.sym} 4720 -650 0 1 {name=l234 sig_type=std_logic lab=DBS}
C {lab_pin.sym} 4680 -700 0 0 {name=l235 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 4740 -700 0 1 {name=l236 sig_type=std_logic lab=SS}
T {matched to M3AS} 4750 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5100 -700 0 0 {name=M2BS
W=15
L=4
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5120 -730 5120 -750 {lab=IOUTN}
N 5120 -670 5120 -650 {lab=DBS}
N 5120 -700 5140 -700 {lab=SS}
C {lab_pin.sym} 5120 -750 0 1 {name=l237 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 5120 -650 0 1 {name=l238 sig_type=std_logic lab=DBS}
C {lab_pin.sym} 5080 -700 0 0 {name=l239 sig_type=std_logic lab=GBS}
C {lab_pin.sym} 5140 -700 0 1 {name=l240 sig_type=std_logic lab=SS}
T {matched to M2AS} 5150 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -540 0 0 {name=M1AS
W=6
L=6
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3120 -570 3120 -590 {lab=DAS}
N 3120 -510 3120 -490 {lab=SS}
N 3120 -540 3140 -540 {lab=SS}
C {lab_pin.sym} 3120 -590 0 1 {name=l241 sig_type=std_logic lab=DAS}
C {lab_pin.sym} 3120 -490 0 1 {name=l242 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3080 -540 0 0 {name=l243 sig_type=std_logic lab=VINP}
C {lab_pin.sym} 3140 -540 0 1 {name=l244 sig_type=std_logic lab=SS}
T {triode, 36 um2 as M1A, quarter W/L,
body at SS in its own isolated well} 3150 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -540 0 0 {name=M1BS
W=6
L=6
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3520 -570 3520 -590 {lab=DBS}
N 3520 -510 3520 -490 {lab=SS}
N 3520 -540 3540 -540 {lab=SS}
C {lab_pin.sym} 3520 -590 0 1 {name=l245 sig_type=std_logic lab=DBS}
C {lab_pin.sym} 3520 -490 0 1 {name=l246 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3480 -540 0 0 {name=l247 sig_type=std_logic lab=VINN}
C {lab_pin.sym} 3540 -540 0 1 {name=l248 sig_type=std_logic lab=SS}
T {matched to M1AS} 3550 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 -540 0 0 {name=M1CS
W=6
L=6
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 3920 -570 3920 -590 {lab=DCS}
N 3920 -510 3920 -490 {lab=SS}
N 3920 -540 3940 -540 {lab=SS}
C {lab_pin.sym} 3920 -590 0 1 {name=l249 sig_type=std_logic lab=DCS}
C {lab_pin.sym} 3920 -490 0 1 {name=l250 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3880 -540 0 0 {name=l251 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 3940 -540 0 1 {name=l252 sig_type=std_logic lab=SS}
T {sets Vds1 from 2Is at Vovb} 3950 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -540 0 0 {name=M5S
W=2.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4320 -570 4320 -590 {lab=GCS}
N 4320 -510 4320 -490 {lab=SS}
N 4320 -540 4340 -540 {lab=VSS}
C {lab_pin.sym} 4320 -590 0 1 {name=l253 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 4320 -490 0 1 {name=l254 sig_type=std_logic lab=SS}
C {lab_pin.sym} 4280 -540 0 0 {name=l255 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 4340 -540 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {quarter W/L of M5} 4350 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -380 0 0 {name=MTFS1
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3120 -410 3120 -430 {lab=SS}
N 3120 -350 3120 -330 {lab=VSS}
N 3120 -380 3140 -380 {lab=VSS}
C {lab_pin.sym} 3120 -430 0 1 {name=l257 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3120 -330 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3080 -380 0 0 {name=l259 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 3140 -380 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {fixed tail unit, 1.25 uA} 3150 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -380 0 0 {name=MTFS2
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3420 -410 3420 -430 {lab=SS}
N 3420 -350 3420 -330 {lab=VSS}
N 3420 -380 3440 -380 {lab=VSS}
C {lab_pin.sym} 3420 -430 0 1 {name=l261 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3420 -330 0 1 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -380 0 0 {name=l263 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 3440 -380 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {fixed tail unit} 3450 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -380 0 0 {name=MTFS3
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3720 -410 3720 -430 {lab=SS}
N 3720 -350 3720 -330 {lab=VSS}
N 3720 -380 3740 -380 {lab=VSS}
C {lab_pin.sym} 3720 -430 0 1 {name=l265 sig_type=std_logic lab=SS}
C {lab_pin.sym} 3720 -330 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3680 -380 0 0 {name=l267 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 3740 -380 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {fixed tail unit} 3750 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -380 0 0 {name=MTFS4
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4020 -410 4020 -430 {lab=SS}
N 4020 -350 4020 -330 {lab=VSS}
N 4020 -380 4040 -380 {lab=VSS}
C {lab_pin.sym} 4020 -430 0 1 {name=l269 sig_type=std_logic lab=SS}
C {lab_pin.sym} 4020 -330 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 -380 0 0 {name=l271 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 4040 -380 0 1 {name=l272 sig_type=std_logic lab=VSS}
T {fixed tail unit} 4050 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -380 0 0 {name=MTFS5
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4320 -410 4320 -430 {lab=SS}
N 4320 -350 4320 -330 {lab=VSS}
N 4320 -380 4340 -380 {lab=VSS}
C {lab_pin.sym} 4320 -430 0 1 {name=l273 sig_type=std_logic lab=SS}
C {lab_pin.sym} 4320 -330 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4280 -380 0 0 {name=l275 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 4340 -380 0 1 {name=l276 sig_type=std_logic lab=VSS}
T {fixed tail unit} 4350 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -380 0 0 {name=MTFS6
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4620 -410 4620 -430 {lab=SS}
N 4620 -350 4620 -330 {lab=VSS}
N 4620 -380 4640 -380 {lab=VSS}
C {lab_pin.sym} 4620 -430 0 1 {name=l277 sig_type=std_logic lab=SS}
C {lab_pin.sym} 4620 -330 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4580 -380 0 0 {name=l279 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 4640 -380 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {fixed tail unit} 4650 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -380 0 0 {name=MTVS
W=2.5
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 4920 -410 4920 -430 {lab=SS}
N 4920 -350 4920 -330 {lab=VSS}
N 4920 -380 4940 -380 {lab=VSS}
C {lab_pin.sym} 4920 -430 0 1 {name=l281 sig_type=std_logic lab=SS}
C {lab_pin.sym} 4920 -330 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4880 -380 0 0 {name=l283 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 4940 -380 0 1 {name=l284 sig_type=std_logic lab=VSS}
T {quarter W/L of MTV, same VCM} 4950 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -380 0 0 {name=MCLS
W=0.5
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 5220 -410 5220 -430 {lab=TBS}
N 5220 -350 5220 -330 {lab=SS}
N 5220 -380 5240 -380 {lab=VSS}
C {lab_pin.sym} 5220 -430 0 1 {name=l285 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 5220 -330 0 1 {name=l286 sig_type=std_logic lab=SS}
C {lab_pin.sym} 5180 -380 0 0 {name=l287 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 5240 -380 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {clamp, as MCL} 5250 -405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=MKS
W=2.5
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3120 -270 3120 -290 {lab=TBS}
N 3120 -210 3120 -190 {lab=RS}
N 3120 -240 3140 -240 {lab=VSS}
C {lab_pin.sym} 3120 -290 0 1 {name=l289 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 3120 -190 0 1 {name=l290 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3080 -240 0 0 {name=l291 sig_type=std_logic lab=GCS}
C {lab_pin.sym} 3140 -240 0 1 {name=l292 sig_type=std_logic lab=VSS}
T {follows M5S, so RS tracks SS} 3150 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -240 0 0 {name=MTRS
W=10
L=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3520 -270 3520 -290 {lab=RS}
N 3520 -210 3520 -190 {lab=VSS}
N 3520 -240 3540 -240 {lab=VSS}
C {lab_pin.sym} 3520 -290 0 1 {name=l293 sig_type=std_logic lab=RS}
C {lab_pin.sym} 3520 -190 0 1 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3480 -240 0 0 {name=l295 sig_type=std_logic lab=TBS}
C {lab_pin.sym} 3540 -240 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {reference unit, Vds held at SS} 3550 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 -540 0 0 {name=CXPS
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
N 4700 -570 4700 -590 {lab=cps}
N 4700 -510 4700 -490 {lab=VINP}
C {lab_pin.sym} 4700 -590 0 1 {name=l400 sig_type=std_logic lab=cps}
C {lab_pin.sym} 4700 -490 0 1 {name=l401 sig_type=std_logic lab=VINP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5000 -540 0 0 {name=CXNS
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
N 5000 -570 5000 -590 {lab=cns}
N 5000 -510 5000 -490 {lab=VINN}
C {lab_pin.sym} 5000 -590 0 1 {name=l402 sig_type=std_logic lab=cns}
C {lab_pin.sym} 5000 -490 0 1 {name=l403 sig_type=std_logic lab=VINN}
T {1 pF each, as CXP and CXN: the slow well's
junction and stack follow a common-mode step
through them (0.3 pF left 564 ns at ff_hot)} 4730 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 -540 0 0 {name=MCXP
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 5420 -570 5420 -590 {lab=SS}
N 5420 -510 5420 -490 {lab=cps}
N 5420 -540 5440 -540 {lab=VSS}
C {lab_pin.sym} 5420 -590 0 1 {name=l410 sig_type=std_logic lab=SS}
C {lab_pin.sym} 5420 -490 0 1 {name=l411 sig_type=std_logic lab=cps}
C {lab_pin.sym} 5380 -540 0 0 {name=l412 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 5440 -540 0 1 {name=l413 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5700 -540 0 0 {name=MCXN
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 5720 -570 5720 -590 {lab=SS}
N 5720 -510 5720 -490 {lab=cns}
N 5720 -540 5740 -540 {lab=VSS}
C {lab_pin.sym} 5720 -590 0 1 {name=l414 sig_type=std_logic lab=SS}
C {lab_pin.sym} 5720 -490 0 1 {name=l415 sig_type=std_logic lab=cns}
C {lab_pin.sym} 5680 -540 0 0 {name=l416 sig_type=std_logic lab=SLOW}
C {lab_pin.sym} 5740 -540 0 1 {name=l417 sig_type=std_logic lab=VSS}
T {open in the fast range, so CXPS and CXNS
do not load the inputs there} 5430 -610 0 0 0.2 0.2 {}
C {ipin.sym} -200 -900 0 0 {name=p13 lab=SLOW}
