v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 80 -110 80 110 {}
L 4 80 110 -80 110 {}
L 4 -80 110 -80 -110 {}
L 4 -80 -60 -100 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VINP dir=inout}
T {VINP} -75 -66 0 0 0.15 0.15 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VINN dir=inout}
T {VINN} -75 -46 0 0 0.15 0.15 {}
L 4 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=SUMP dir=inout}
T {SUMP} 75 -66 0 1 0.15 0.15 {}
L 4 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=SUMN dir=inout}
T {SUMN} 75 -46 0 1 0.15 0.15 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=inout}
T {VCM} -75 -6 0 0 0.15 0.15 {}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSS} -10 92 0 0 0.15 0.15 {}
L 4 0 -110 0 -130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=AVDD dir=inout}
T {AVDD} -10 -105 0 0 0.15 0.15 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=PS dir=inout}
T {PS} -75 34 0 0 0.15 0.15 {}
L 4 -80 60 -100 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=PSE dir=inout}
T {PSE} -75 54 0 0 0.15 0.15 {}
L 4 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=PT dir=inout}
T {PT} 75 34 0 1 0.15 0.15 {}
L 4 -80 80 -100 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=PSB dir=inout}
T {PSB} -75 74 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -140 0 0 0.2 0.2 {}
