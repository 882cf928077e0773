v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
T {@symname} -40 -6 0 0 0.3 0.3 {}
T {@name} 105 -150 0 0 0.2 0.2 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=VDD dir=inout}
L 4 -120 -100 -100 -100 {}
T {VDD} -95 -104 0 0 0.2 0.2 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
T {VSS} -95 -64 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
L 4 -120 -20 -100 -20 {}
T {INP} -95 -24 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 -120 20 -100 20 {}
T {INN} -95 16 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBN dir=in}
L 4 -120 60 -100 60 {}
T {VBN} -95 56 0 0 0.2 0.2 {}
B 5 117.5 -102.5 122.5 -97.5 {name=OUT dir=out}
L 4 120 -100 100 -100 {}
T {OUT} 95 -104 0 1 0.2 0.2 {}
