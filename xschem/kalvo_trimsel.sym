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
L 4 -100 480 100 480 {}
L 4 -100 -20 -100 480 {}
L 4 100 -20 100 480 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T0 dir=inout}
L 7 -120 0 -100 0 {}
T {T0} -95 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T1 dir=inout}
L 7 -120 20 -100 20 {}
T {T1} -95 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T2 dir=inout}
L 7 -120 40 -100 40 {}
T {T2} -95 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T3 dir=inout}
L 7 -120 60 -100 60 {}
T {T3} -95 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T4 dir=inout}
L 7 -120 80 -100 80 {}
T {T4} -95 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T5 dir=inout}
L 7 -120 100 -100 100 {}
T {T5} -95 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T6 dir=inout}
L 7 -120 120 -100 120 {}
T {T6} -95 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T7 dir=inout}
L 7 -120 140 -100 140 {}
T {T7} -95 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=T8 dir=inout}
L 7 -120 160 -100 160 {}
T {T8} -95 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=T9 dir=inout}
L 7 -120 180 -100 180 {}
T {T9} -95 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=T10 dir=inout}
L 7 -120 200 -100 200 {}
T {T10} -95 194 0 0 0.2 0.2 {}
B 5 -102.5 217.5 -97.5 222.5 {name=T11 dir=inout}
L 7 -120 220 -100 220 {}
T {T11} -95 214 0 0 0.2 0.2 {}
B 5 -102.5 237.5 -97.5 242.5 {name=T12 dir=inout}
L 7 -120 240 -100 240 {}
T {T12} -95 234 0 0 0.2 0.2 {}
B 5 -102.5 257.5 -97.5 262.5 {name=T13 dir=inout}
L 7 -120 260 -100 260 {}
T {T13} -95 254 0 0 0.2 0.2 {}
B 5 -102.5 277.5 -97.5 282.5 {name=T14 dir=inout}
L 7 -120 280 -100 280 {}
T {T14} -95 274 0 0 0.2 0.2 {}
B 5 -102.5 297.5 -97.5 302.5 {name=T15 dir=inout}
L 7 -120 300 -100 300 {}
T {T15} -95 294 0 0 0.2 0.2 {}
B 5 -102.5 317.5 -97.5 322.5 {name=SNS dir=out}
L 7 -120 320 -100 320 {}
T {SNS} -95 314 0 0 0.2 0.2 {}
B 5 -102.5 337.5 -97.5 342.5 {name=C0 dir=in}
L 7 -120 340 -100 340 {}
T {C0} -95 334 0 0 0.2 0.2 {}
B 5 -102.5 357.5 -97.5 362.5 {name=C1 dir=in}
L 7 -120 360 -100 360 {}
T {C1} -95 354 0 0 0.2 0.2 {}
B 5 -102.5 377.5 -97.5 382.5 {name=C2 dir=in}
L 7 -120 380 -100 380 {}
T {C2} -95 374 0 0 0.2 0.2 {}
B 5 -102.5 397.5 -97.5 402.5 {name=C3 dir=in}
L 7 -120 400 -100 400 {}
T {C3} -95 394 0 0 0.2 0.2 {}
B 5 -102.5 417.5 -97.5 422.5 {name=VDDA dir=inout}
L 7 -120 420 -100 420 {}
T {VDDA} -95 414 0 0 0.2 0.2 {}
B 5 -102.5 437.5 -97.5 442.5 {name=VSS dir=inout}
L 7 -120 440 -100 440 {}
T {VSS} -95 434 0 0 0.2 0.2 {}
T {@symname} -60 485 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
