v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
T {AVDD} -10 -75 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} -10 62 0 0 0.15 0.15 {}
L 4 -80 20 -100 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCM dir=inout}
T {VCM} -75 14 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IBIAS dir=inout}
T {IBIAS} -75 34 0 0 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SUMP dir=inout}
T {SUMP} -75 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -100 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=SUMN dir=inout}
T {SUMN} -75 -26 0 0 0.15 0.15 {}
L 4 80 -10 100 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=inout}
T {OUTP} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=inout}
T {OUTN} 75 4 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -110 0 0 0.2 0.2 {}
