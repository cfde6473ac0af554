v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -250 100 -250 {}
L 4 100 -250 100 250 {}
L 4 100 250 -100 250 {}
L 4 -100 250 -100 -250 {}
L 4 0 -250 0 -270 {}
B 5 -2.5 -272.5 2.5 -267.5 {name=AVDD dir=inout}
T {AVDD} -10 -245 0 0 0.15 0.15 {}
L 4 0 250 0 270 {}
B 5 -2.5 267.5 2.5 272.5 {name=VSS dir=inout}
T {VSS} -10 232 0 0 0.15 0.15 {}
L 4 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=VCM dir=inout}
T {VCM} 95 -136 0 1 0.15 0.15 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=IBIASA dir=inout}
T {IBIASA} 95 -116 0 1 0.15 0.15 {}
L 4 100 -90 120 -90 {}
B 5 117.5 -92.5 122.5 -87.5 {name=IBIASB dir=inout}
T {IBIASB} 95 -96 0 1 0.15 0.15 {}
L 4 -100 -230 -120 -230 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=VINP dir=inout}
T {VINP} -95 -236 0 0 0.15 0.15 {}
L 4 -100 -210 -120 -210 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=VINN dir=inout}
T {VINN} -95 -216 0 0 0.15 0.15 {}
L 4 -100 -190 -120 -190 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=DACP dir=inout}
T {DACP} -95 -196 0 0 0.15 0.15 {}
L 4 -100 -170 -120 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=DACN dir=inout}
T {DACN} -95 -176 0 0 0.15 0.15 {}
L 4 -100 -130 -120 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=PHI1 dir=inout}
T {PHI1} -95 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -120 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=PHI1E dir=inout}
T {PHI1E} -95 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -120 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=PHI1B dir=inout}
T {PHI1B} -95 -96 0 0 0.15 0.15 {}
L 4 -100 -70 -120 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=PHI2 dir=inout}
T {PHI2} -95 -76 0 0 0.15 0.15 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=PHI2E dir=inout}
T {PHI2E} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=PHI2B dir=inout}
T {PHI2B} -95 -36 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TRIM0 dir=inout}
T {TRIM0} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TRIM1 dir=inout}
T {TRIM1} -95 24 0 0 0.15 0.15 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=TRIM2 dir=inout}
T {TRIM2} -95 44 0 0 0.15 0.15 {}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TRIM3 dir=inout}
T {TRIM3} -95 64 0 0 0.15 0.15 {}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM4 dir=inout}
T {TRIM4} -95 84 0 0 0.15 0.15 {}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=TRIMB0 dir=inout}
T {TRIMB0} -95 104 0 0 0.15 0.15 {}
L 4 -100 130 -120 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=TRIMB1 dir=inout}
T {TRIMB1} -95 124 0 0 0.15 0.15 {}
L 4 -100 150 -120 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=TRIMB2 dir=inout}
T {TRIMB2} -95 144 0 0 0.15 0.15 {}
L 4 -100 170 -120 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=TRIMB3 dir=inout}
T {TRIMB3} -95 164 0 0 0.15 0.15 {}
L 4 -100 190 -120 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=TRIMB4 dir=inout}
T {TRIMB4} -95 184 0 0 0.15 0.15 {}
L 4 100 -230 120 -230 {}
B 5 117.5 -232.5 122.5 -227.5 {name=OUTAP dir=inout}
T {OUTAP} 95 -236 0 1 0.15 0.15 {}
L 4 100 -210 120 -210 {}
B 5 117.5 -212.5 122.5 -207.5 {name=OUTAN dir=inout}
T {OUTAN} 95 -216 0 1 0.15 0.15 {}
L 4 100 -190 120 -190 {}
B 5 117.5 -192.5 122.5 -187.5 {name=OUTBP dir=inout}
T {OUTBP} 95 -196 0 1 0.15 0.15 {}
L 4 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=OUTBN dir=inout}
T {OUTBN} 95 -176 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -290 0 0 0.2 0.2 {}
