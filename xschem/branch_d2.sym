v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=BOTP dir=inout}
T {BOTP} -95 -66 0 0 0.15 0.15 {}
L 4 -100 -40 -120 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=BOTN dir=inout}
T {BOTN} -95 -46 0 0 0.15 0.15 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=SUMP dir=inout}
T {SUMP} 95 -66 0 1 0.15 0.15 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=SUMN dir=inout}
T {SUMN} 95 -46 0 1 0.15 0.15 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VCM dir=inout}
T {VCM} -95 -26 0 0 0.15 0.15 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VSS} -10 62 0 0 0.15 0.15 {}
L 4 -100 0 -120 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=PSE dir=inout}
T {PSE} -95 -6 0 0 0.15 0.15 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=PT dir=inout}
T {PT} 95 -26 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -120 0 0 0.2 0.2 {}
