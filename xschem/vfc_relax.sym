v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -250 100 -250 {}
L 4 -100 250 100 250 {}
L 4 -100 -250 -100 250 {}
L 4 100 -250 100 250 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -270 0 0 0.2 0.2 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=VDD dir=inout}
L 4 -120 -220 -100 -220 {}
T {VDD} -95 -224 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VSS dir=inout}
L 4 -120 -180 -100 -180 {}
T {VSS} -95 -184 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=IOUTP dir=in}
L 4 -120 -140 -100 -140 {}
T {IOUTP} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=IOUTN dir=in}
L 4 -120 -100 -100 -100 {}
T {IOUTN} -95 -104 0 0 0.2 0.2 {}
B 5 117.5 -222.5 122.5 -217.5 {name=VCM dir=out}
L 4 120 -220 100 -220 {}
T {VCM} 95 -224 0 1 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBN dir=in}
L 4 -120 -60 -100 -60 {}
T {VBN} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBNC dir=in}
L 4 -120 -20 -100 -20 {}
T {VBNC} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBP dir=in}
L 4 -120 20 -100 20 {}
T {VBP} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBPC dir=in}
L 4 -120 60 -100 60 {}
T {VBPC} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=Q dir=in}
L 4 -120 100 -100 100 {}
T {Q} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=QB dir=in}
L 4 -120 140 -100 140 {}
T {QB} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=EN dir=in}
L 4 -120 180 -100 180 {}
T {EN} -95 176 0 0 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=VC1 dir=out}
L 4 120 -180 100 -180 {}
T {VC1} 95 -184 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=VC2 dir=out}
L 4 120 -140 100 -140 {}
T {VC2} 95 -144 0 1 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=FAST dir=in}
L 4 -120 220 -100 220 {}
T {FAST} -95 216 0 0 0.2 0.2 {}
