v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 230 100 230 {}
L 4 -100 -110 -100 230 {}
L 4 100 -110 100 230 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -130 0 0 0.2 0.2 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
L 4 -120 -80 -100 -80 {}
T {VDD} -95 -84 0 0 0.2 0.2 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
L 4 -120 -40 -100 -40 {}
T {VSS} -95 -44 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=in}
L 4 -120 0 -100 0 {}
T {IREF} -95 -4 0 0 0.2 0.2 {}
B 5 117.5 -82.5 122.5 -77.5 {name=VBN dir=out}
L 4 120 -80 100 -80 {}
T {VBN} 95 -84 0 1 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VBNC dir=out}
L 4 120 -40 100 -40 {}
T {VBNC} 95 -44 0 1 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=VBP dir=out}
L 4 120 0 100 0 {}
T {VBP} 95 -4 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=VBPC dir=out}
L 4 120 40 100 40 {}
T {VBPC} 95 36 0 1 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=EN dir=in}
L 4 -120 40 -100 40 {}
T {EN} -95 36 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=RANGE dir=in}
L 4 -120 80 -100 80 {}
T {RANGE} -95 76 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=SLOW dir=out}
L 4 120 80 100 80 {}
T {SLOW} 95 76 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=FAST dir=out}
L 4 120 120 100 120 {}
T {FAST} 95 116 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=VBPCF dir=out}
L 4 120 160 100 160 {}
T {VBPCF} 95 156 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=VBPCS dir=out}
L 4 120 200 100 200 {}
T {VBPCS} 95 196 0 1 0.2 0.2 {}
