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
L 4 -100 260 100 260 {}
L 4 -100 -20 -100 260 {}
L 4 100 -20 100 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
L 7 -120 0 -100 0 {}
T {VREF} -95 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VREF_BUF dir=inout}
L 7 100 0 120 0 {}
T {VREF_BUF} 95 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=inout}
L 7 -120 20 -100 20 {}
T {EN} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ENB dir=inout}
L 7 -120 40 -100 40 {}
T {ENB} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=inout}
L 7 -120 60 -100 60 {}
T {VBP} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VBPC dir=inout}
L 7 -120 80 -100 80 {}
T {VBPC} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=VBN dir=inout}
L 7 -120 100 -100 100 {}
T {VBN} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=VBNC dir=inout}
L 7 -120 120 -100 120 {}
T {VBNC} -95 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=VDDA dir=inout}
L 7 -120 140 -100 140 {}
T {VDDA} -95 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=VSS dir=inout}
L 7 -120 160 -100 160 {}
T {VSS} -95 154 0 0 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=OUT dir=inout}
L 7 100 180 120 180 {}
T {OUT} 95 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=GATE dir=inout}
L 7 100 200 120 200 {}
T {GATE} 95 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=X dir=inout}
L 7 100 220 120 220 {}
T {X} 95 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=XG dir=inout}
L 7 100 240 120 240 {}
T {XG} 95 234 0 1 0.2 0.2 {}
T {@symname} -60 265 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
