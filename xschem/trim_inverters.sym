v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -20 {}
T {@symname} -50 105 0 0 0.2 0.2 {}
T {@name} 85 -45 0 0 0.2 0.2 {}
L 4 0 -20 0 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=DVDD dir=inout}
T {DVDD} -12 -15 0 0 0.15 0.15 {}
L 4 0 100 0 120 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {VSS} -10 83 0 0 0.15 0.15 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM0 dir=in}
T {TRIM0} -75 -6 0 0 0.15 0.15 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM1 dir=in}
T {TRIM1} -75 14 0 0 0.15 0.15 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM2 dir=in}
T {TRIM2} -75 34 0 0 0.15 0.15 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM3 dir=in}
T {TRIM3} -75 54 0 0 0.15 0.15 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM4 dir=in}
T {TRIM4} -75 74 0 0 0.15 0.15 {}
L 4 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=TRIMB0 dir=out}
T {TRIMB0} 75 -6 0 1 0.15 0.15 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=TRIMB1 dir=out}
T {TRIMB1} 75 14 0 1 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=TRIMB2 dir=out}
T {TRIMB2} 75 34 0 1 0.15 0.15 {}
L 4 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=TRIMB3 dir=out}
T {TRIMB3} 75 54 0 1 0.15 0.15 {}
L 4 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=TRIMB4 dir=out}
T {TRIMB4} 75 74 0 1 0.15 0.15 {}
