v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 100 -110 100 110 {}
L 4 100 110 -100 110 {}
L 4 -100 110 -100 -110 {}
L 4 -100 -90 -120 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=VINP dir=inout}
T {VINP} -95 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -120 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VINN dir=inout}
T {VINN} -95 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=BOTP dir=inout}
T {BOTP} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=BOTN dir=inout}
T {BOTN} -95 -36 0 0 0.15 0.15 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=SUMP dir=inout}
T {SUMP} 95 -96 0 1 0.15 0.15 {}
L 4 100 -70 120 -70 {}
B 5 117.5 -72.5 122.5 -67.5 {name=SUMN dir=inout}
T {SUMN} 95 -76 0 1 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=VCM dir=inout}
T {VCM} -95 -16 0 0 0.15 0.15 {}
L 4 0 110 0 130 {}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {VSS} -10 92 0 0 0.15 0.15 {}
L 4 0 -110 0 -130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=AVDD dir=inout}
T {AVDD} -10 -105 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=PS dir=inout}
T {PS} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=PSE dir=inout}
T {PSE} -95 24 0 0 0.15 0.15 {}
L 4 100 -50 120 -50 {}
B 5 117.5 -52.5 122.5 -47.5 {name=PT dir=inout}
T {PT} 95 -56 0 1 0.15 0.15 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=PSB dir=inout}
T {PSB} -95 44 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -150 0 0 0.2 0.2 {}
