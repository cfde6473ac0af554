v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
C {sg13g2_pr/cap_cmim.sym} 0 260 3 0 {name=CFP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=10
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 0 -260 3 0 {name=CFN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=10
spiceprefix=X
}
C {iopin.sym} 40 -130 0 0 {name=p1 lab=AVDD}
C {iopin.sym} 40 130 0 0 {name=p2 lab=VSS}
C {iopin.sym} -140 20 0 1 {name=p3 lab=VCM}
C {iopin.sym} -140 40 0 1 {name=p4 lab=IBIAS}
C {iopin.sym} -340 -40 0 1 {name=p5 lab=SUMP}
C {iopin.sym} -340 -20 0 1 {name=p6 lab=SUMN}
C {iopin.sym} 340 -10 0 0 {name=p7 lab=OUTP}
C {iopin.sym} 340 10 0 0 {name=p8 lab=OUTN}
N 0 -130 0 -100 {}
N 0 -130 40 -130 {}
N 0 100 0 130 {}
N 0 130 40 130 {}
N -140 20 -100 20 {}
N -140 40 -100 40 {}
N -340 -40 -220 -40 {}
N -220 -40 -100 -40 {}
N -340 -20 -260 -20 {}
N -260 -20 -100 -20 {}
N 100 -10 260 -10 {}
N 260 -10 340 -10 {}
N 100 10 220 10 {}
N 220 10 340 10 {}
N -220 -260 -220 -40 {}
N -220 -260 -30 -260 {}
N 30 -260 220 -260 {}
N 220 -260 220 10 {}
N -260 -20 -260 260 {}
N -260 260 -30 260 {}
N 30 260 260 260 {}
N 260 -10 260 260 {}
T {feedback, top plate on the summing node} -260 -400 0 0 0.4 0.4 {}
