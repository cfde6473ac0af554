v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -390 100 -390 {}
L 4 100 -390 100 390 {}
L 4 100 390 -100 390 {}
L 4 -100 390 -100 -390 {}
L 4 0 -390 0 -410 {}
B 5 -2.5 -412.5 2.5 -407.5 {name=AVDD dir=inout}
T {AVDD} -10 -385 0 0 0.15 0.15 {}
L 4 0 390 0 410 {}
B 5 -2.5 407.5 2.5 412.5 {name=VSS dir=inout}
T {VSS} -10 372 0 0 0.15 0.15 {}
L 4 100 -190 120 -190 {}
B 5 117.5 -192.5 122.5 -187.5 {name=VCM dir=inout}
T {VCM} 95 -196 0 1 0.15 0.15 {}
L 4 100 -170 120 -170 {}
B 5 117.5 -172.5 122.5 -167.5 {name=IBIASA1 dir=inout}
T {IBIASA1} 95 -176 0 1 0.15 0.15 {}
L 4 100 -150 120 -150 {}
B 5 117.5 -152.5 122.5 -147.5 {name=IBIASB1 dir=inout}
T {IBIASB1} 95 -156 0 1 0.15 0.15 {}
L 4 100 -130 120 -130 {}
B 5 117.5 -132.5 122.5 -127.5 {name=IBIASA2 dir=inout}
T {IBIASA2} 95 -136 0 1 0.15 0.15 {}
L 4 100 -110 120 -110 {}
B 5 117.5 -112.5 122.5 -107.5 {name=IBIASB2 dir=inout}
T {IBIASB2} 95 -116 0 1 0.15 0.15 {}
L 4 -100 -370 -120 -370 {}
B 5 -122.5 -372.5 -117.5 -367.5 {name=VIN1P dir=inout}
T {VIN1P} -95 -376 0 0 0.15 0.15 {}
L 4 -100 -350 -120 -350 {}
B 5 -122.5 -352.5 -117.5 -347.5 {name=VIN1N dir=inout}
T {VIN1N} -95 -356 0 0 0.15 0.15 {}
L 4 -100 -330 -120 -330 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=DAC1P dir=inout}
T {DAC1P} -95 -336 0 0 0.15 0.15 {}
L 4 -100 -310 -120 -310 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=DAC1N dir=inout}
T {DAC1N} -95 -316 0 0 0.15 0.15 {}
L 4 -100 -290 -120 -290 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=VIN2P dir=inout}
T {VIN2P} -95 -296 0 0 0.15 0.15 {}
L 4 -100 -270 -120 -270 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=VIN2N dir=inout}
T {VIN2N} -95 -276 0 0 0.15 0.15 {}
L 4 -100 -250 -120 -250 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=DAC2P dir=inout}
T {DAC2P} -95 -256 0 0 0.15 0.15 {}
L 4 -100 -230 -120 -230 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=DAC2N dir=inout}
T {DAC2N} -95 -236 0 0 0.15 0.15 {}
L 4 -100 -190 -120 -190 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=PHI1 dir=inout}
T {PHI1} -95 -196 0 0 0.15 0.15 {}
L 4 -100 -170 -120 -170 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=PHI1E dir=inout}
T {PHI1E} -95 -176 0 0 0.15 0.15 {}
L 4 -100 -150 -120 -150 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=PHI1B dir=inout}
T {PHI1B} -95 -156 0 0 0.15 0.15 {}
L 4 -100 -130 -120 -130 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=PHI2 dir=inout}
T {PHI2} -95 -136 0 0 0.15 0.15 {}
L 4 -100 -110 -120 -110 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=PHI2E dir=inout}
T {PHI2E} -95 -116 0 0 0.15 0.15 {}
L 4 -100 -90 -120 -90 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=PHI2B dir=inout}
T {PHI2B} -95 -96 0 0 0.15 0.15 {}
L 4 -100 -50 -120 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=TRIM1_0 dir=inout}
T {TRIM1_0} -95 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -120 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=TRIM1_1 dir=inout}
T {TRIM1_1} -95 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -120 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=TRIM1_2 dir=inout}
T {TRIM1_2} -95 -16 0 0 0.15 0.15 {}
L 4 -100 10 -120 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=TRIM1_3 dir=inout}
T {TRIM1_3} -95 4 0 0 0.15 0.15 {}
L 4 -100 30 -120 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=TRIM1_4 dir=inout}
T {TRIM1_4} -95 24 0 0 0.15 0.15 {}
L 4 -100 50 -120 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=TRIM1B_0 dir=inout}
T {TRIM1B_0} -95 44 0 0 0.15 0.15 {}
L 4 -100 70 -120 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=TRIM1B_1 dir=inout}
T {TRIM1B_1} -95 64 0 0 0.15 0.15 {}
L 4 -100 90 -120 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=TRIM1B_2 dir=inout}
T {TRIM1B_2} -95 84 0 0 0.15 0.15 {}
L 4 -100 110 -120 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=TRIM1B_3 dir=inout}
T {TRIM1B_3} -95 104 0 0 0.15 0.15 {}
L 4 -100 130 -120 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=TRIM1B_4 dir=inout}
T {TRIM1B_4} -95 124 0 0 0.15 0.15 {}
L 4 -100 150 -120 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=TRIM2_0 dir=inout}
T {TRIM2_0} -95 144 0 0 0.15 0.15 {}
L 4 -100 170 -120 170 {}
B 5 -122.5 167.5 -117.5 172.5 {name=TRIM2_1 dir=inout}
T {TRIM2_1} -95 164 0 0 0.15 0.15 {}
L 4 -100 190 -120 190 {}
B 5 -122.5 187.5 -117.5 192.5 {name=TRIM2_2 dir=inout}
T {TRIM2_2} -95 184 0 0 0.15 0.15 {}
L 4 -100 210 -120 210 {}
B 5 -122.5 207.5 -117.5 212.5 {name=TRIM2_3 dir=inout}
T {TRIM2_3} -95 204 0 0 0.15 0.15 {}
L 4 -100 230 -120 230 {}
B 5 -122.5 227.5 -117.5 232.5 {name=TRIM2_4 dir=inout}
T {TRIM2_4} -95 224 0 0 0.15 0.15 {}
L 4 -100 250 -120 250 {}
B 5 -122.5 247.5 -117.5 252.5 {name=TRIM2B_0 dir=inout}
T {TRIM2B_0} -95 244 0 0 0.15 0.15 {}
L 4 -100 270 -120 270 {}
B 5 -122.5 267.5 -117.5 272.5 {name=TRIM2B_1 dir=inout}
T {TRIM2B_1} -95 264 0 0 0.15 0.15 {}
L 4 -100 290 -120 290 {}
B 5 -122.5 287.5 -117.5 292.5 {name=TRIM2B_2 dir=inout}
T {TRIM2B_2} -95 284 0 0 0.15 0.15 {}
L 4 -100 310 -120 310 {}
B 5 -122.5 307.5 -117.5 312.5 {name=TRIM2B_3 dir=inout}
T {TRIM2B_3} -95 304 0 0 0.15 0.15 {}
L 4 -100 330 -120 330 {}
B 5 -122.5 327.5 -117.5 332.5 {name=TRIM2B_4 dir=inout}
T {TRIM2B_4} -95 324 0 0 0.15 0.15 {}
L 4 100 -370 120 -370 {}
B 5 117.5 -372.5 122.5 -367.5 {name=A1P dir=inout}
T {A1P} 95 -376 0 1 0.15 0.15 {}
L 4 100 -350 120 -350 {}
B 5 117.5 -352.5 122.5 -347.5 {name=A1N dir=inout}
T {A1N} 95 -356 0 1 0.15 0.15 {}
L 4 100 -330 120 -330 {}
B 5 117.5 -332.5 122.5 -327.5 {name=B1P dir=inout}
T {B1P} 95 -336 0 1 0.15 0.15 {}
L 4 100 -310 120 -310 {}
B 5 117.5 -312.5 122.5 -307.5 {name=B1N dir=inout}
T {B1N} 95 -316 0 1 0.15 0.15 {}
L 4 100 -290 120 -290 {}
B 5 117.5 -292.5 122.5 -287.5 {name=A2P dir=inout}
T {A2P} 95 -296 0 1 0.15 0.15 {}
L 4 100 -270 120 -270 {}
B 5 117.5 -272.5 122.5 -267.5 {name=A2N dir=inout}
T {A2N} 95 -276 0 1 0.15 0.15 {}
L 4 100 -250 120 -250 {}
B 5 117.5 -252.5 122.5 -247.5 {name=B2P dir=inout}
T {B2P} 95 -256 0 1 0.15 0.15 {}
L 4 100 -230 120 -230 {}
B 5 117.5 -232.5 122.5 -227.5 {name=B2N dir=inout}
T {B2N} 95 -236 0 1 0.15 0.15 {}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 20 -430 0 0 0.2 0.2 {}
