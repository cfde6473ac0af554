v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 80 0 {}
L 4 80 0 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 0 {}
T {@symname} -30 125 0 0 0.2 0.2 {}
T {@name} 85 -25 0 0 0.2 0.2 {}
L 4 0 0 0 -20 {}
B 5 -2.5 -22.5 2.5 -17.5 {name=AVDD dir=inout}
T {AVDD} -12 5 0 0 0.15 0.15 {}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} -10 103 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=in}
T {IBIAS} -75 14 0 0 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IBIASA1 dir=out}
T {IBIASA1} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IBIASB1 dir=out}
T {IBIASB1} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=IBIASA2 dir=out}
T {IBIASA2} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IBIASB2 dir=out}
T {IBIASB2} 75 74 0 1 0.15 0.15 {}
