v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 -80 80 {}
L 4 -80 -80 80 -20 {}
L 4 -80 80 80 20 {}
L 4 80 -20 80 20 {}
L 4 0 -100 0 -50 {}
L 4 0 50 0 100 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=out}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VCM dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=in}
T {AVDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 62 0 0 0.15 0.15 {}
T {INP} -75 -46 0 0 0.15 0.15 {}
T {INN} -75 -26 0 0 0.15 0.15 {}
T {VCM} -75 14 0 0 0.15 0.15 {}
T {IBIAS} -75 34 0 0 0.15 0.15 {}
T {OUTP} 75 -16 0 1 0.15 0.15 {}
T {OUTN} 75 4 0 1 0.15 0.15 {}
T {+} -70 -47 0 0 0.2 0.2 {}
T {@symname} -30 -6 0 0 0.2 0.2 {}
T {@name} 20 -80 0 0 0.2 0.2 {}
