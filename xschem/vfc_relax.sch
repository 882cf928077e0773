v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT DIODE AND COPY (IN)} 160 -1120 0 0 0.4 0.4 {}
T {matched to MDP} 370 -885 0 1 0.2 0.2 {}
T {IN into the subtractor} 570 -885 0 0 0.2 0.2 {}
T {IP into the charge node} 1650 -885 0 1 0.2 0.2 {}
T {OUTPUT DIODE AND COPY (IP)} 1500 -1120 0 0 0.4 0.4 {}
T {lvt diode, 480 um2 for the f0 spread} 1850 -885 0 0 0.2 0.2 {}
T {I0 AND SUBTRACTOR} 860 -1120 0 0 0.4 0.4 {}
T {diode takes I0 - IN} 1010 -885 0 1 0.2 0.2 {}
T {matched to MX} 1210 -885 0 0 0.2 0.2 {}
T {cascode, I0 free of Vx} 900 -705 0 0 0.2 0.2 {}
T {I0 = 2.2 Is from the 10 uA unit} 810 -520 0 0 0.2 0.2 {}
T {wide, low Vsg leaves the copies 0.3 V} 1440 -665 0 0 0.2 0.2 {}
T {STEERING} 1700 -690 0 0 0.4 0.4 {}
T {on while Q low} 1590 -485 0 0 0.2 0.2 {}
T {low half of the ramp} 1790 -485 0 0 0.2 0.2 {}
T {on while Q high} 2030 -485 0 0 0.2 0.2 {}
T {low half of the ramp} 2230 -485 0 0 0.2 0.2 {}
T {CAPACITORS} 1480 -320 0 0 0.4 0.4 {}
T {C Vth = I0 / (2 f0), delay removed by RD1} 1535 -20 0 0 0.2 0.2 {}
T {RD C = loop delay, sized from its operating point} 1535 -175 0 0 0.2 0.2 {}
T {matched to RD1} 1975 -175 0 0 0.2 0.2 {}
T {matched to C1} 1975 -20 0 0 0.2 0.2 {}
T {empties C1 within 5 ns} 1830 -80 0 0 0.2 0.2 {}
T {empties C2 within 5 ns} 2270 -80 0 0 0.2 0.2 {}
T {STARVED SIDE RELEASE} 2640 -1120 0 0 0.4 0.4 {}
T {slow node, small inverter} 2970 -845 0 0 0.2 0.2 {}
T {small inverter} 2970 -685 0 0 0.2 0.2 {}
T {small inverter} 3730 -845 0 1 0.2 0.2 {}
T {small inverter} 3730 -685 0 1 0.2 0.2 {}
T {one finger of MDP, IP / 4} 2730 -885 0 0 0.2 0.2 {}
T {0.16 uA, trips at IP below 0.6 uA} 2730 -665 0 0 0.2 0.2 {}
T {one finger of MDN, IN / 4} 3970 -885 0 1 0.2 0.2 {}
T {0.16 uA, trips at IN below 0.6 uA} 3970 -665 0 1 0.2 0.2 {}
T {switch, sinks the limited current from VCM} 3170 -525 0 0 0.2 0.2 {}
T {switch} 3530 -525 0 1 0.2 0.2 {}
T {1 uA, a fifth of the replica} 3360 -265 0 0 0.2 0.2 {}
T {COMMON-MODE SENSE} 4150 -1120 0 0 0.4 0.4 {}
T {half of MDP, 960 um2
so IP and IN weigh equally} 4230 -885 0 0 0.2 0.2 {}
T {matched to MSP} 4490 -885 0 0 0.2 0.2 {}
T {sums (IP + IN) / 2,
100 um2 for matching} 4210 -585 0 1 0.2 0.2 {}
T {matched to MNS} 4410 -585 0 0 0.2 0.2 {}
T {replica, two fingers of a 2Is source} 4710 -885 0 0 0.2 0.2 {}
T {two fingers of its cascode} 4710 -725 0 0 0.2 0.2 {}
T {dominant loop pole, 1600 um2 so the loop crosses below the stack pole} 4970 -405 0 0 0.2 0.2 {}
T {zero near the output diode pole,
which the larger MSP and MSN lower} 4875 -545 0 0 0.2 0.2 {}
T {LOCAL INVERTERS} 100 120 0 0 0.4 0.4 {}
T {minimum, drives MS2P and the OAI} 230 475 0 0 0.2 0.2 {}
T {minimum} 230 635 0 0 0.2 0.2 {}
T {minimum, drives MS1P} 730 475 0 0 0.2 0.2 {}
T {minimum} 730 635 0 0 0.2 0.2 {}
T {C1 DISCHARGE (OAI AND DELAY)} 960 120 0 0 0.4 0.4 {}
T {long L, holds S until the latch commits} 1750 475 0 0 0.2 0.2 {}
T {long L for delay} 1750 635 0 0 0.2 0.2 {}
T {long L for delay} 2090 475 0 0 0.2 0.2 {}
T {long L for delay} 2090 635 0 0 0.2 0.2 {}
T {two in series, 2x width} 1130 315 0 0 0.2 0.2 {}
T {two in series, 2x width} 1130 475 0 0 0.2 0.2 {}
T {OAI, EN low holds C1 empty} 1430 315 0 0 0.2 0.2 {}
T {two in series, 2x width} 1130 635 0 0 0.2 0.2 {}
T {Q and QB both high: no discharge} 1430 635 0 0 0.2 0.2 {}
T {two in series, 2x width} 1130 795 0 0 0.2 0.2 {}
T {C2 DISCHARGE (NOR AND DELAY)} 2400 120 0 0 0.4 0.4 {}
T {long L, holds R until the latch commits} 3190 475 0 0 0.2 0.2 {}
T {long L for delay} 3190 635 0 0 0.2 0.2 {}
T {long L for delay} 3530 475 0 0 0.2 0.2 {}
T {long L for delay} 3530 635 0 0 0.2 0.2 {}
T {NOR(QBN, Q), two in series} 2570 315 0 0 0.2 0.2 {}
T {two in series, 2x width} 2570 475 0 0 0.2 0.2 {}
T {minimum} 2570 635 0 0 0.2 0.2 {}
T {Q and QB both high: no discharge} 2870 635 0 0 0.2 0.2 {}
T {POWER-DOWN} 5200 -1120 0 0 0.4 0.4 {}
T {minimum inverter} 5290 -805 0 0 0.2 0.2 {}
T {pulls VCM to VSS while EN is low,
W=0.42 L=1 empties MCC in under 1 us,
L=1 keeps its off leakage to picoamperes} 5530 -625 0 0 0.2 0.2 {}
N 350 -920 380 -920 {lab=VDD}
N 560 -920 590 -920 {lab=VDD}
N 990 -920 1020 -920 {lab=VDD}
N 1200 -920 1230 -920 {lab=VDD}
N 1630 -920 1660 -920 {lab=VDD}
N 1840 -920 1870 -920 {lab=VDD}
N 380 -1000 380 -950 {lab=VDD}
N 560 -1000 560 -950 {lab=VDD}
N 1020 -1000 1020 -950 {lab=VDD}
N 1200 -1000 1200 -950 {lab=VDD}
N 1660 -1000 1660 -950 {lab=VDD}
N 1840 -1000 1840 -950 {lab=VDD}
N 420 -920 520 -920 {lab=IOUTN}
N 1060 -920 1160 -920 {lab=X}
N 1700 -920 1800 -920 {lab=IOUTP}
N 380 -890 380 -850 {lab=IOUTN}
N 380 -850 470 -850 {lab=IOUTN}
N 470 -920 470 -850 {lab=IOUTN}
N 160 -850 380 -850 {lab=IOUTN}
N 1840 -890 1840 -850 {lab=IOUTP}
N 1750 -850 1840 -850 {lab=IOUTP}
N 1750 -920 1750 -850 {lab=IOUTP}
N 1840 -850 1900 -850 {lab=IOUTP}
N 800 -700 830 -700 {lab=VSS}
N 800 -560 830 -560 {lab=VSS}
N 560 -890 560 -800 {lab=X}
N 560 -800 800 -800 {lab=X}
N 800 -800 940 -800 {lab=X}
N 940 -800 1020 -800 {lab=X}
N 1020 -850 1020 -800 {lab=X}
N 1020 -890 1020 -850 {lab=X}
N 1020 -850 1110 -850 {lab=X}
N 1110 -920 1110 -850 {lab=X}
N 800 -800 800 -730 {lab=X}
N 800 -670 800 -630 {lab=x0}
N 800 -630 800 -590 {lab=x0}
N 800 -630 900 -630 {lab=x0}
N 800 -530 800 0 {lab=VSS}
N 1430 -700 1460 -700 {lab=VDD}
N 1200 -890 1200 -800 {lab=YS}
N 1200 -800 1300 -800 {lab=YS}
N 1300 -800 1430 -800 {lab=YS}
N 1430 -800 1660 -800 {lab=YS}
N 1660 -890 1660 -800 {lab=YS}
N 1430 -800 1430 -730 {lab=YS}
N 1580 -520 1610 -520 {lab=VDD}
N 1780 -520 1810 -520 {lab=VSS}
N 2020 -520 2050 -520 {lab=VDD}
N 2220 -520 2250 -520 {lab=VSS}
N 1430 -670 1430 -600 {lab=Z}
N 1430 -600 1580 -600 {lab=Z}
N 1580 -600 1780 -600 {lab=Z}
N 1780 -600 2020 -600 {lab=Z}
N 2020 -600 2220 -600 {lab=Z}
N 2220 -600 2300 -600 {lab=Z}
N 1580 -600 1580 -550 {lab=Z}
N 1780 -600 1780 -550 {lab=Z}
N 2020 -600 2020 -550 {lab=Z}
N 2220 -600 2220 -550 {lab=Z}
N 1580 -490 1580 -440 {lab=VC1}
N 1580 -440 1680 -440 {lab=VC1}
N 1680 -440 1780 -440 {lab=VC1}
N 1780 -490 1780 -440 {lab=VC1}
N 2020 -490 2020 -440 {lab=VC2}
N 2020 -440 2120 -440 {lab=VC2}
N 2120 -440 2220 -440 {lab=VC2}
N 2220 -490 2220 -440 {lab=VC2}
N 1520 -30 1520 -10 {lab=b1}
N 1820 -120 1850 -120 {lab=VSS}
N 1960 -30 1960 -10 {lab=b2}
N 2260 -120 2290 -120 {lab=VSS}
N 1520 -220 1520 -190 {lab=VC1}
N 1520 -130 1520 -90 {lab=C1T}
N 1520 -220 1680 -220 {lab=VC1}
N 1680 -220 1820 -220 {lab=VC1}
N 1820 -220 1880 -220 {lab=VC1}
N 1820 -220 1820 -150 {lab=VC1}
N 1680 -440 1680 -220 {lab=VC1}
N 1820 -90 1820 0 {lab=VSS}
N 1960 -220 1960 -190 {lab=VC2}
N 1960 -130 1960 -90 {lab=C2T}
N 1960 -220 2120 -220 {lab=VC2}
N 2120 -220 2260 -220 {lab=VC2}
N 2260 -220 2320 -220 {lab=VC2}
N 2260 -220 2260 -150 {lab=VC2}
N 2120 -440 2120 -220 {lab=VC2}
N 2260 -90 2260 0 {lab=VSS}
N 2720 -920 2750 -920 {lab=VDD}
N 2720 -700 2750 -700 {lab=VSS}
N 3950 -920 3980 -920 {lab=VDD}
N 3950 -700 3980 -700 {lab=VSS}
N 2720 -1000 2720 -950 {lab=VDD}
N 3980 -1000 3980 -950 {lab=VDD}
N 2720 -670 2720 0 {lab=VSS}
N 3980 -670 3980 0 {lab=VSS}
N 2960 -880 2990 -880 {lab=VDD}
N 2960 -720 2990 -720 {lab=VSS}
N 2960 -1000 2960 -910 {lab=VDD}
N 2960 -690 2960 0 {lab=VSS}
N 2960 -850 2960 -800 {lab=kpb}
N 2960 -800 2960 -750 {lab=kpb}
N 2920 -880 2920 -800 {lab=kp}
N 2920 -800 2920 -720 {lab=kp}
N 3710 -880 3740 -880 {lab=VDD}
N 3710 -720 3740 -720 {lab=VSS}
N 3740 -1000 3740 -910 {lab=VDD}
N 3740 -690 3740 0 {lab=VSS}
N 3740 -850 3740 -800 {lab=knb}
N 3740 -800 3740 -750 {lab=knb}
N 3780 -880 3780 -800 {lab=kn}
N 3780 -800 3780 -720 {lab=kn}
N 2720 -890 2720 -800 {lab=kp}
N 2720 -800 2720 -730 {lab=kp}
N 2720 -800 2820 -800 {lab=kp}
N 2820 -800 2920 -800 {lab=kp}
N 3980 -890 3980 -800 {lab=kn}
N 3980 -800 3980 -730 {lab=kn}
N 3880 -800 3980 -800 {lab=kn}
N 3780 -800 3880 -800 {lab=kn}
N 3160 -560 3190 -560 {lab=VSS}
N 3510 -560 3540 -560 {lab=VSS}
N 3350 -300 3380 -300 {lab=VSS}
N 2960 -800 3040 -800 {lab=kpb}
N 3040 -800 3080 -800 {lab=kpb}
N 3080 -800 3080 -560 {lab=kpb}
N 3080 -560 3120 -560 {lab=kpb}
N 3660 -800 3740 -800 {lab=knb}
N 3620 -800 3660 -800 {lab=knb}
N 3620 -800 3620 -560 {lab=knb}
N 3580 -560 3620 -560 {lab=knb}
N 3160 -640 3160 -590 {lab=VCM}
N 3160 -640 3350 -640 {lab=VCM}
N 3350 -640 3540 -640 {lab=VCM}
N 3540 -640 3540 -590 {lab=VCM}
N 3350 -700 3350 -640 {lab=VCM}
N 3350 -700 3400 -700 {lab=VCM}
N 3160 -530 3160 -480 {lab=kl}
N 3160 -480 3350 -480 {lab=kl}
N 3350 -480 3440 -480 {lab=kl}
N 3440 -480 3540 -480 {lab=kl}
N 3540 -530 3540 -480 {lab=kl}
N 3350 -480 3350 -330 {lab=kl}
N 3350 -270 3350 0 {lab=VSS}
N 4220 -920 4250 -920 {lab=VDD}
N 4480 -920 4510 -920 {lab=VDD}
N 4190 -620 4220 -620 {lab=VSS}
N 4400 -620 4430 -620 {lab=VSS}
N 4700 -920 4730 -920 {lab=VDD}
N 4700 -760 4730 -760 {lab=VDD}
N 4960 -440 4990 -440 {lab=VSS}
N 4220 -1000 4220 -950 {lab=VDD}
N 4480 -1000 4480 -950 {lab=VDD}
N 4700 -1000 4700 -950 {lab=VDD}
N 4220 -890 4220 -820 {lab=NS}
N 4220 -820 4360 -820 {lab=NS}
N 4360 -820 4480 -820 {lab=NS}
N 4480 -890 4480 -820 {lab=NS}
N 4220 -820 4220 -650 {lab=NS}
N 4220 -720 4310 -720 {lab=NS}
N 4310 -720 4310 -620 {lab=NS}
N 4260 -620 4360 -620 {lab=NS}
N 4220 -590 4220 0 {lab=VSS}
N 4400 -590 4400 0 {lab=VSS}
N 4700 -890 4700 -840 {lab=rq}
N 4700 -840 4700 -790 {lab=rq}
N 4700 -840 4860 -840 {lab=rq}
N 4400 -680 4400 -650 {lab=VCM}
N 4400 -680 4700 -680 {lab=VCM}
N 4700 -680 4860 -680 {lab=VCM}
N 4860 -680 5020 -680 {lab=VCM}
N 4700 -730 4700 -680 {lab=VCM}
N 4860 -680 4860 -610 {lab=VCM}
N 4860 -550 4860 -440 {lab=vcz}
N 4860 -440 4920 -440 {lab=vcz}
N 4960 -410 4960 0 {lab=VSS}
N 0 -1000 5600 -1000 {lab=VDD}
N 0 0 5600 0 {lab=VSS}
N 0 200 3760 200 {lab=VDD}
N 0 960 3760 960 {lab=VSS}
N 220 440 250 440 {lab=VDD}
N 220 600 250 600 {lab=VSS}
N 220 200 220 410 {lab=VDD}
N 220 630 220 960 {lab=VSS}
N 220 470 220 520 {lab=QN}
N 220 520 220 570 {lab=QN}
N 180 440 180 520 {lab=Q}
N 180 520 180 600 {lab=Q}
N 140 520 180 520 {lab=Q}
N 220 520 300 520 {lab=QN}
N 300 520 380 520 {lab=QN}
N 720 440 750 440 {lab=VDD}
N 720 600 750 600 {lab=VSS}
N 720 200 720 410 {lab=VDD}
N 720 630 720 960 {lab=VSS}
N 720 470 720 520 {lab=QBN}
N 720 520 720 570 {lab=QBN}
N 680 440 680 520 {lab=QB}
N 680 520 680 600 {lab=QB}
N 640 520 680 520 {lab=QB}
N 720 520 800 520 {lab=QBN}
N 800 520 880 520 {lab=QBN}
N 1120 280 1150 280 {lab=VDD}
N 1120 440 1150 440 {lab=VDD}
N 1420 280 1450 280 {lab=VDD}
N 1120 600 1150 600 {lab=VSS}
N 1420 600 1450 600 {lab=VSS}
N 1120 760 1150 760 {lab=VSS}
N 1120 200 1120 250 {lab=VDD}
N 1420 200 1420 250 {lab=VDD}
N 1120 310 1120 360 {lab=d1m}
N 1120 360 1120 410 {lab=d1m}
N 1120 360 1240 360 {lab=d1m}
N 1120 470 1120 520 {lab=d1a}
N 1120 520 1120 570 {lab=d1a}
N 1420 310 1420 520 {lab=d1a}
N 1420 520 1420 570 {lab=d1a}
N 1120 630 1120 680 {lab=d1s}
N 1120 680 1120 730 {lab=d1s}
N 1120 680 1300 680 {lab=d1s}
N 1300 680 1420 680 {lab=d1s}
N 1420 630 1420 680 {lab=d1s}
N 1120 790 1120 960 {lab=VSS}
N 1740 440 1770 440 {lab=VDD}
N 1740 600 1770 600 {lab=VSS}
N 1740 200 1740 410 {lab=VDD}
N 1740 630 1740 960 {lab=VSS}
N 1740 470 1740 520 {lab=d1b}
N 1740 520 1740 570 {lab=d1b}
N 1700 440 1700 520 {lab=d1a}
N 1700 520 1700 600 {lab=d1a}
N 2080 440 2110 440 {lab=VDD}
N 2080 600 2110 600 {lab=VSS}
N 2080 200 2080 410 {lab=VDD}
N 2080 630 2080 960 {lab=VSS}
N 2080 470 2080 520 {lab=D1}
N 2080 520 2080 570 {lab=D1}
N 2040 440 2040 520 {lab=d1b}
N 2040 520 2040 600 {lab=d1b}
N 1740 520 1940 520 {lab=d1b}
N 1940 520 2040 520 {lab=d1b}
N 2080 520 2160 520 {lab=D1}
N 2160 520 2220 520 {lab=D1}
N 1120 520 1420 520 {lab=d1a}
N 1420 520 1560 520 {lab=d1a}
N 1560 520 1700 520 {lab=d1a}
N 2560 280 2590 280 {lab=VDD}
N 2560 440 2590 440 {lab=VDD}
N 2560 600 2590 600 {lab=VSS}
N 2860 600 2890 600 {lab=VSS}
N 2560 200 2560 250 {lab=VDD}
N 2560 310 2560 360 {lab=d2m}
N 2560 360 2560 410 {lab=d2m}
N 2560 360 2680 360 {lab=d2m}
N 2560 470 2560 520 {lab=d2a}
N 2560 520 2560 570 {lab=d2a}
N 2860 520 2860 570 {lab=d2a}
N 2560 630 2560 960 {lab=VSS}
N 2860 630 2860 960 {lab=VSS}
N 3180 440 3210 440 {lab=VDD}
N 3180 600 3210 600 {lab=VSS}
N 3180 200 3180 410 {lab=VDD}
N 3180 630 3180 960 {lab=VSS}
N 3180 470 3180 520 {lab=d2b}
N 3180 520 3180 570 {lab=d2b}
N 3140 440 3140 520 {lab=d2a}
N 3140 520 3140 600 {lab=d2a}
N 3520 440 3550 440 {lab=VDD}
N 3520 600 3550 600 {lab=VSS}
N 3520 200 3520 410 {lab=VDD}
N 3520 630 3520 960 {lab=VSS}
N 3520 470 3520 520 {lab=D2}
N 3520 520 3520 570 {lab=D2}
N 3480 440 3480 520 {lab=d2b}
N 3480 520 3480 600 {lab=d2b}
N 3180 520 3380 520 {lab=d2b}
N 3380 520 3480 520 {lab=d2b}
N 3520 520 3600 520 {lab=D2}
N 3600 520 3660 520 {lab=D2}
N 2560 520 2860 520 {lab=d2a}
N 2860 520 3000 520 {lab=d2a}
N 3000 520 3140 520 {lab=d2a}
N 5260 -1000 5260 -910 {lab=VDD}
N 5260 -880 5290 -880 {lab=VDD}
N 5260 -720 5290 -720 {lab=VSS}
N 5180 -800 5220 -800 {lab=EN}
N 5220 -880 5220 -800 {lab=EN}
N 5220 -800 5220 -720 {lab=EN}
N 5260 -850 5260 -800 {lab=ENB}
N 5260 -800 5260 -750 {lab=ENB}
N 5260 -800 5340 -800 {lab=ENB}
N 5340 -800 5420 -800 {lab=ENB}
N 5420 -800 5420 -640 {lab=ENB}
N 5420 -640 5460 -640 {lab=ENB}
N 5260 -690 5260 0 {lab=VSS}
N 5500 -700 5500 -670 {lab=VCM}
N 5500 -700 5560 -700 {lab=VCM}
N 5500 -640 5530 -640 {lab=VSS}
N 5500 -610 5500 0 {lab=VSS}
C {iopin.sym} 0 -1000 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -200 -1320 0 0 {name=p3 lab=IOUTP}
C {ipin.sym} 160 -850 0 0 {name=p4 lab=IOUTN}
C {opin.sym} 5020 -680 0 0 {name=p5 lab=VCM}
C {ipin.sym} -200 -1280 0 0 {name=p6 lab=VBN}
C {ipin.sym} -200 -1240 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -200 -1200 0 0 {name=p8 lab=VBP}
C {ipin.sym} -200 -1160 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -200 -1120 0 0 {name=p10 lab=Q}
C {ipin.sym} -200 -1080 0 0 {name=p11 lab=QB}
C {ipin.sym} -200 -1040 0 0 {name=p12 lab=EN}
C {opin.sym} 1880 -220 0 0 {name=p13 lab=VC1}
C {opin.sym} 2320 -220 0 0 {name=p14 lab=VC2}
C {ipin.sym} -200 -1000 0 0 {name=p15 lab=FAST}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 -920 0 0 {name=MDP
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -920 0 1 {name=MDN
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -920 0 1 {name=MCP
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 -920 0 0 {name=MCN
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -560 0 0 {name=MI0
W=4.3
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 780 -700 0 0 {name=MI0C
W=4.3
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -920 0 1 {name=MX
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 -920 0 0 {name=MXC
W=60
L=8
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1410 -700 0 0 {name=MCAS
W=40
L=0.5
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -520 0 0 {name=MS1P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -520 2 1 {name=MS1N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -520 0 0 {name=MS2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -520 2 1 {name=MS2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 440 0 0 {name=MIQP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MIQN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 440 0 0 {name=MIBP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MIBN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -120 0 0 {name=MD1
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -120 0 0 {name=MD2
W=2
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1400 280 0 0 {name=MGP1
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 280 0 0 {name=MGP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 440 0 0 {name=MGP3
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MGN1
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MGN3
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=MGN2
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2540 280 0 0 {name=MHP1
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2540 440 0 0 {name=MHP2
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2540 600 0 0 {name=MHN1
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2840 600 0 0 {name=MHN2
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1720 440 0 0 {name=MDA1P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 600 0 0 {name=MDA1N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2060 440 0 0 {name=MDB1P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2060 600 0 0 {name=MDB1N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3160 440 0 0 {name=MDA2P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3160 600 0 0 {name=MDA2N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3500 440 0 0 {name=MDB2P
W=0.84
L=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MDB2N
W=0.42
L=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -920 0 0 {name=MKP
W=15
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -700 0 0 {name=MKPN
W=0.5
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -880 0 0 {name=MKPIP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -720 0 0 {name=MKPIN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3140 -560 0 0 {name=MKPD
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -920 0 1 {name=MKN
W=15
L=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -700 0 1 {name=MKNN
W=0.5
L=16
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3760 -880 0 1 {name=MKNIP
W=0.42
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -720 0 1 {name=MKNIN
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3560 -560 0 1 {name=MKND
W=1
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3330 -300 0 0 {name=MKL
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 -60 0 0 {name=C1
model=cap_mim_m3_1
W=37.6
L=37.6
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -60 0 0 {name=C2
model=cap_mim_m3_1
W=37.6
L=37.6
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 -920 0 0 {name=MSP
W=60
L=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4460 -920 0 0 {name=MSN
W=60
L=16
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4240 -620 0 1 {name=MNS
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -620 0 0 {name=MNS2
W=10
L=10
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 -920 0 0 {name=MPQ
W=40
L=6
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 -760 0 0 {name=MPQC
W=40
L=1
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4940 -440 0 0 {name=MCC
W=80
L=20
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 4860 -580 0 0 {name=RZ
W=0.35
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {capa.sym} 1300 -770 0 0 {name=CW1
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 940 -770 0 0 {name=CW2
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 900 -600 0 0 {name=CW3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2300 -570 0 0 {name=CW4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 800 550 0 0 {name=CW5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 300 550 0 0 {name=CW6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2160 550 0 0 {name=CW7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3600 550 0 0 {name=CW8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1560 550 0 0 {name=CW9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1240 390 0 0 {name=CW10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1300 710 0 0 {name=CW11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2680 390 0 0 {name=CW12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3000 550 0 0 {name=CW13
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 1940 550 0 0 {name=CW14
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3380 550 0 0 {name=CW15
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 2820 -770 0 0 {name=CW16
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3040 -770 0 0 {name=CW17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3440 -450 0 0 {name=CW18
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3880 -770 0 0 {name=CW19
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 3660 -770 0 0 {name=CW20
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 4360 -790 0 0 {name=CW21
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 4860 -810 0 0 {name=CW22
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {capa.sym} 4860 -410 0 0 {name=CW23
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 350 -920 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 590 -920 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 990 -920 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1230 -920 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1630 -920 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -920 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 -850 0 1 {name=l7 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 830 -700 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 830 -560 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -700 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {lab_pin.sym} 760 -560 0 0 {name=l11 sig_type=std_logic lab=VBN}
C {lab_wire.sym} 700 -800 0 0 {name=l12 sig_type=std_logic lab=X}
C {lab_pin.sym} 940 -740 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -570 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 900 -630 0 0 {name=l15 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1460 -700 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1390 -700 0 0 {name=l17 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 1300 -740 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1560 -800 0 0 {name=l19 sig_type=std_logic lab=YS}
C {lab_pin.sym} 1610 -520 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1810 -520 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2050 -520 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2250 -520 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 -520 0 0 {name=l24 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1740 -520 0 0 {name=l25 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1980 -520 0 0 {name=l26 sig_type=std_logic lab=QN}
C {lab_pin.sym} 2180 -520 0 0 {name=l27 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2300 -540 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1520 -600 0 0 {name=l29 sig_type=std_logic lab=Z}
C {lab_pin.sym} 1850 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2290 -120 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 -120 0 0 {name=l32 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2220 -120 0 0 {name=l33 sig_type=std_logic lab=D2}
C {lab_pin.sym} 2750 -920 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2750 -700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3950 -920 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3950 -700 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 -920 0 0 {name=l38 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 4020 -920 0 1 {name=l39 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 2680 -700 0 0 {name=l40 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4020 -700 0 1 {name=l41 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2990 -880 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2990 -720 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3710 -880 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3710 -720 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -740 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2800 -800 0 0 {name=l47 sig_type=std_logic lab=kp}
C {lab_pin.sym} 3880 -740 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3960 -800 0 0 {name=l49 sig_type=std_logic lab=kn}
C {lab_pin.sym} 3190 -560 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3510 -560 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 -300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3040 -740 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3080 -620 0 0 {name=l54 sig_type=std_logic lab=kpb}
C {lab_pin.sym} 3660 -740 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3620 -620 0 0 {name=l56 sig_type=std_logic lab=knb}
C {lab_pin.sym} 3400 -700 0 1 {name=l57 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 3440 -420 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3300 -480 0 0 {name=l59 sig_type=std_logic lab=kl}
C {lab_pin.sym} 3310 -300 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 4250 -920 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4510 -920 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4190 -620 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4430 -620 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4730 -920 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4730 -760 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4990 -440 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4180 -920 0 0 {name=l68 sig_type=std_logic lab=IOUTP}
C {lab_pin.sym} 4440 -920 0 0 {name=l69 sig_type=std_logic lab=IOUTN}
C {lab_pin.sym} 4660 -920 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 4660 -760 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {lab_pin.sym} 4360 -760 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4320 -820 0 0 {name=l73 sig_type=std_logic lab=NS}
C {lab_pin.sym} 4860 -780 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4860 -840 0 0 {name=l75 sig_type=std_logic lab=rq}
C {lab_pin.sym} 4860 -380 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 4900 -440 0 0 {name=l77 sig_type=std_logic lab=vcz}
C {lab_pin.sym} 4840 -580 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 -470 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 200 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 960 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 250 440 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 600 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 520 0 0 {name=l84 sig_type=std_logic lab=Q}
C {lab_pin.sym} 300 580 0 1 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 520 0 1 {name=l86 sig_type=std_logic lab=QN}
C {lab_pin.sym} 750 440 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 600 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 520 0 0 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 800 580 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 520 0 1 {name=l91 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1150 280 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 440 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 280 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 600 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1450 600 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1150 760 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 420 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 360 0 0 {name=l99 sig_type=std_logic lab=d1m}
C {lab_pin.sym} 1300 740 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 680 0 0 {name=l101 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 1080 280 0 0 {name=l102 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1080 440 0 0 {name=l103 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1380 280 0 0 {name=l104 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1080 600 0 0 {name=l105 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1380 600 0 0 {name=l106 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1080 760 0 0 {name=l107 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1770 440 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 600 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2110 440 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2110 600 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 580 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1920 520 0 0 {name=l113 sig_type=std_logic lab=d1b}
C {lab_pin.sym} 2160 580 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 520 0 1 {name=l115 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1560 580 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1540 520 0 0 {name=l117 sig_type=std_logic lab=d1a}
C {lab_pin.sym} 2590 280 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2590 440 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2590 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2890 600 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2680 420 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2660 360 0 0 {name=l123 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 2520 280 0 0 {name=l124 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 2520 440 0 0 {name=l125 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2520 600 0 0 {name=l126 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 2820 600 0 0 {name=l127 sig_type=std_logic lab=Q}
C {lab_pin.sym} 3210 440 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3210 600 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3550 440 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3550 600 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 580 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 3360 520 0 0 {name=l133 sig_type=std_logic lab=d2b}
C {lab_pin.sym} 3600 580 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 520 0 1 {name=l135 sig_type=std_logic lab=D2}
C {lab_pin.sym} 3000 580 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2980 520 0 0 {name=l137 sig_type=std_logic lab=d2a}
C {sky130_fd_pr/pfet_01v8.sym} 5240 -880 0 0 {name=MENP
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5240 -720 0 0 {name=MENN
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5480 -640 0 0 {name=MPD
W=0.42
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {capa.sym} 5340 -770 0 0 {name=CW24
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 5180 -800 0 0 {name=l138 sig_type=std_logic lab=EN}
C {lab_pin.sym} 5290 -880 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5290 -720 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5340 -740 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 5400 -800 0 0 {name=l142 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 5560 -700 0 1 {name=l143 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 5530 -640 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1520 -160 0 0 {name=RD1
W=0.69
L=1.55
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p69.sym} 1960 -160 0 0 {name=RD2
W=0.69
L=1.55
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1500 -160 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1940 -160 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -90 0 1 {name=l202 sig_type=std_logic lab=C1T}
C {lab_pin.sym} 1960 -90 0 1 {name=l203 sig_type=std_logic lab=C2T}
C {lab_pin.sym} 1520 -10 0 1 {name=l298 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1960 -10 0 1 {name=l299 sig_type=std_logic lab=b2}
T {SLOW-RANGE DELAY COMPENSATION} 2600 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 -200 0 0 {name=RDS1
W=0.69
L=2.3
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 2600 -230 2600 -250 {lab=b1}
N 2600 -170 2600 -150 {lab=VSS}
C {lab_pin.sym} 2600 -250 0 1 {name=l301 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2600 -150 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 -200 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {under C1, adds to RD1 in the slow range,
where the comparators are slower} 2630 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -200 0 0 {name=MRN1
W=10
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 2920 -230 2920 -250 {lab=b1}
N 2920 -170 2920 -150 {lab=VSS}
N 2920 -200 2940 -200 {lab=VSS}
C {lab_pin.sym} 2920 -250 0 1 {name=l304 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2920 -150 0 1 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2880 -200 0 0 {name=l306 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 2940 -200 0 1 {name=l307 sig_type=std_logic lab=VSS}
T {shorts RDS1 in the fast range, with its
source at VSS so the gate sees all of VDD} 2950 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3300 -200 0 0 {name=RDS2
W=0.69
L=2.3
model=res_high_po_0p69
spiceprefix=X
mult=1
}
N 3300 -230 3300 -250 {lab=b2}
N 3300 -170 3300 -150 {lab=VSS}
C {lab_pin.sym} 3300 -250 0 1 {name=l308 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3300 -150 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -200 0 0 {name=l310 sig_type=std_logic lab=VSS}
T {matched to RDS1} 3330 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=MRN2
W=10
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 3620 -230 3620 -250 {lab=b2}
N 3620 -170 3620 -150 {lab=VSS}
N 3620 -200 3640 -200 {lab=VSS}
C {lab_pin.sym} 3620 -250 0 1 {name=l311 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3620 -150 0 1 {name=l312 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 -200 0 0 {name=l313 sig_type=std_logic lab=FAST}
C {lab_pin.sym} 3640 -200 0 1 {name=l314 sig_type=std_logic lab=VSS}
