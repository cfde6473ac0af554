v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 0 100 0 {}
L 4 100 0 100 420 {}
L 4 100 420 -100 420 {}
L 4 -100 420 -100 0 {}
T {@symname} -70 425 0 0 0.2 0.2 {}
T {@name} 105 -25 0 0 0.2 0.2 {}
L 4 -40 0 -40 -20 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=AVDD dir=inout}
T {AVDD} -52 5 0 0 0.15 0.15 {}
L 4 40 0 40 -20 {}
B 5 37.5 -22.5 42.5 -17.5 {name=DVDD dir=inout}
T {DVDD} 28 5 0 0 0.15 0.15 {}
L 4 0 420 0 440 {}
B 5 -2.5 437.5 2.5 442.5 {name=VSS dir=inout}
T {VSS} -10 403 0 0 0.15 0.15 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INP dir=in}
T {INP} -95 14 0 0 0.15 0.15 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=INN dir=in}
T {INN} -95 34 0 0 0.15 0.15 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VREFP dir=in}
T {VREFP} -95 54 0 0 0.15 0.15 {}
L 4 -120 80 -100 80 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFN dir=in}
T {VREFN} -95 74 0 0 0.15 0.15 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VCM dir=in}
T {VCM} -95 94 0 0 0.15 0.15 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=IBIAS dir=in}
T {IBIAS} -95 114 0 0 0.15 0.15 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=CLK dir=in}
T {CLK} -95 134 0 0 0.15 0.15 {}
L 4 -120 180 -100 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=TRIM1_0 dir=in}
T {TRIM1_0} -95 174 0 0 0.15 0.15 {}
L 4 -120 200 -100 200 {}
B 5 -122.5 197.5 -117.5 202.5 {name=TRIM1_1 dir=in}
T {TRIM1_1} -95 194 0 0 0.15 0.15 {}
L 4 -120 220 -100 220 {}
B 5 -122.5 217.5 -117.5 222.5 {name=TRIM1_2 dir=in}
T {TRIM1_2} -95 214 0 0 0.15 0.15 {}
L 4 -120 240 -100 240 {}
B 5 -122.5 237.5 -117.5 242.5 {name=TRIM1_3 dir=in}
T {TRIM1_3} -95 234 0 0 0.15 0.15 {}
L 4 -120 260 -100 260 {}
B 5 -122.5 257.5 -117.5 262.5 {name=TRIM1_4 dir=in}
T {TRIM1_4} -95 254 0 0 0.15 0.15 {}
L 4 -120 300 -100 300 {}
B 5 -122.5 297.5 -117.5 302.5 {name=TRIM2_0 dir=in}
T {TRIM2_0} -95 294 0 0 0.15 0.15 {}
L 4 -120 320 -100 320 {}
B 5 -122.5 317.5 -117.5 322.5 {name=TRIM2_1 dir=in}
T {TRIM2_1} -95 314 0 0 0.15 0.15 {}
L 4 -120 340 -100 340 {}
B 5 -122.5 337.5 -117.5 342.5 {name=TRIM2_2 dir=in}
T {TRIM2_2} -95 334 0 0 0.15 0.15 {}
L 4 -120 360 -100 360 {}
B 5 -122.5 357.5 -117.5 362.5 {name=TRIM2_3 dir=in}
T {TRIM2_3} -95 354 0 0 0.15 0.15 {}
L 4 -120 380 -100 380 {}
B 5 -122.5 377.5 -117.5 382.5 {name=TRIM2_4 dir=in}
T {TRIM2_4} -95 374 0 0 0.15 0.15 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=OUT dir=out}
T {OUT} 95 34 0 1 0.15 0.15 {}
