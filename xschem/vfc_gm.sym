v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -210 100 -210 {}
L 4 -100 250 100 250 {}
L 4 -100 -210 -100 250 {}
L 4 100 -210 100 250 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -230 0 0 0.2 0.2 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=VDD dir=inout}
L 4 -120 -180 -100 -180 {}
T {VDD} -95 -184 0 0 0.2 0.2 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VSS dir=inout}
L 4 -120 -140 -100 -140 {}
T {VSS} -95 -144 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VINP dir=in}
L 4 -120 -100 -100 -100 {}
T {VINP} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VINN dir=in}
L 4 -120 -60 -100 -60 {}
T {VINN} -95 -64 0 0 0.2 0.2 {}
B 5 117.5 -182.5 122.5 -177.5 {name=IOUTP dir=out}
L 4 120 -180 100 -180 {}
T {IOUTP} 95 -184 0 1 0.2 0.2 {}
B 5 117.5 -142.5 122.5 -137.5 {name=IOUTN dir=out}
L 4 120 -140 100 -140 {}
T {IOUTN} 95 -144 0 1 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VCM dir=in}
L 4 -120 -20 -100 -20 {}
T {VCM} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VBN dir=in}
L 4 -120 20 -100 20 {}
T {VBN} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBNC dir=in}
L 4 -120 60 -100 60 {}
T {VBNC} -95 56 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VBP dir=in}
L 4 -120 100 -100 100 {}
T {VBP} -95 96 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=VBPCF dir=in}
L 4 -120 140 -100 140 {}
T {VBPCF} -95 136 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=VBPCS dir=in}
L 4 -120 180 -100 180 {}
T {VBPCS} -95 176 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=SLOW dir=in}
L 4 -120 220 -100 220 {}
T {SLOW} -95 216 0 0 0.2 0.2 {}
