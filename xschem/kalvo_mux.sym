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
L 4 -100 320 100 320 {}
L 4 -100 -20 -100 320 {}
L 4 100 -20 100 320 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
L 7 -120 0 -100 0 {}
T {VREF} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A dir=inout}
L 7 -120 20 -100 20 {}
T {A} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=E2 dir=inout}
L 7 -120 40 -100 40 {}
T {E2} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VBUF dir=inout}
L 7 -120 60 -100 60 {}
T {VBUF} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TPIN dir=inout}
L 7 -120 80 -100 80 {}
T {TPIN} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=S0 dir=in}
L 7 -120 100 -100 100 {}
T {S0} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=S0B dir=in}
L 7 -120 120 -100 120 {}
T {S0B} -95 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=S1 dir=in}
L 7 -120 140 -100 140 {}
T {S1} -95 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=S1B dir=in}
L 7 -120 160 -100 160 {}
T {S1B} -95 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=S2 dir=in}
L 7 -120 180 -100 180 {}
T {S2} -95 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=S2B dir=in}
L 7 -120 200 -100 200 {}
T {S2B} -95 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=S3 dir=in}
L 7 -120 220 -100 220 {}
T {S3} -95 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=EN dir=in}
L 7 -120 240 -100 240 {}
T {EN} -95 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=VDDA dir=inout}
L 7 -120 260 -100 260 {}
T {VDDA} -95 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=VSS dir=inout}
L 7 -120 280 -100 280 {}
T {VSS} -95 274 0 0 0.2 0.2 {}
T {@symname} -60 325 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
