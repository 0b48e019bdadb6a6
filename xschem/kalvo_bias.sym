v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=inout}
L 7 -120 0 -100 0 {}
T {VBP} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VBPC dir=inout}
L 7 -120 20 -100 20 {}
T {VBPC} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VBN dir=inout}
L 7 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBNC dir=inout}
L 7 -120 60 -100 60 {}
T {VBNC} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VDDA dir=inout}
L 7 -120 80 -100 80 {}
T {VDDA} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VSS dir=inout}
L 7 -120 100 -100 100 {}
T {VSS} -95 94 0 0 0.2 0.2 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
