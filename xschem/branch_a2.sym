v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -190 100 -190 {}
L 4 100 -190 100 190 {}
L 4 100 190 -100 190 {}
L 4 -100 190 -100 -190 {}
L 4 -100 -170 -120 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=VINP dir=inout}
T {VINP} -95 -176 0 0 0.15 0.15 {}
L 4 -100 -150 -120 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=VINN dir=inout}
T {VINN} -95 -156 0 0 0.15 0.15 {}
L 4 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=SUMP dir=inout}
T {SUMP} 95 -176 0 1 0.15 0.15 {}
L 4 100 -150 120 -150 {}
B 5 117.5 -152.5 122.5 -147.5 {name=SUMN dir=inout}
T {SUMN} 95 -156 0 1 0.15 0.15 {}
L 4 -100 -130 -120 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=VCM dir=inout}
T {VCM} -95 -136 0 0 0.15 0.15 {}
L 4 0 190 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=VSS dir=inout}
T {VSS} -10 172 0 0 0.15 0.15 {}
L 4 0 -190 0 -210 {}
B 5 -2.5 -212.5 2.5 -207.5 {name=AVDD dir=inout}
T {AVDD} -10 -185 0 0 0.15 0.15 {}
L 4 -100 -110 -120 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=PS dir=inout}
T {PS} -95 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -120 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=PSE dir=inout}
T {PSE} -95 -96 0 0 0.15 0.15 {}
L 4 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=PT dir=inout}
T {PT} 95 -136 0 1 0.15 0.15 {}
L 4 -100 -70 -120 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=PSB dir=inout}
T {PSB} -95 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=CODE0 dir=inout}
T {CODE0} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=CODE1 dir=inout}
T {CODE1} -95 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=CODE2 dir=inout}
T {CODE2} -95 -16 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=CODE3 dir=inout}
T {CODE3} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=CODE4 dir=inout}
T {CODE4} -95 24 0 0 0.15 0.15 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=CODEB0 dir=inout}
T {CODEB0} -95 44 0 0 0.15 0.15 {}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=CODEB1 dir=inout}
T {CODEB1} -95 64 0 0 0.15 0.15 {}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=CODEB2 dir=inout}
T {CODEB2} -95 84 0 0 0.15 0.15 {}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=CODEB3 dir=inout}
T {CODEB3} -95 104 0 0 0.15 0.15 {}
L 4 -100 130 -120 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=CODEB4 dir=inout}
T {CODEB4} -95 124 0 0 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -230 0 0 0.2 0.2 {}
