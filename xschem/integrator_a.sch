v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
N -400 -40 -100 -40 {lab=SUMP}
N -400 -20 -100 -20 {lab=SUMN}
N 100 -10 400 -10 {lab=OUTP}
N 100 10 400 10 {lab=OUTN}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=SUMP}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=SUMN}
C {iopin.sym} 400 -10 0 0 {name=p3 lab=OUTP}
C {iopin.sym} 400 10 0 0 {name=p4 lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 -200 3 0 {name=CFN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
N -30 -200 -250 -200 {lab=SUMP}
N -250 -200 -250 -40 {lab=SUMP}
N 30 -200 250 -200 {lab=OUTN}
N 250 -200 250 10 {lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 0 200 3 0 {name=CFP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
N -30 200 -200 200 {lab=SUMN}
N -200 200 -200 -20 {lab=SUMN}
N 30 200 300 200 {lab=OUTP}
N 300 200 300 -10 {lab=OUTP}
N 0 -100 0 -120 {lab=AVDD}
C {lab_pin.sym} 0 -120 3 0 {name=l5 sig_type=std_logic lab=AVDD}
N 0 100 0 120 {lab=VSS}
C {lab_pin.sym} 0 120 1 0 {name=l6 sig_type=std_logic lab=VSS}
N -100 20 -120 20 {lab=VCM}
C {lab_pin.sym} -120 20 0 0 {name=l7 sig_type=std_logic lab=VCM}
N -100 40 -120 40 {lab=IBIAS}
C {lab_pin.sym} -120 40 0 0 {name=l8 sig_type=std_logic lab=IBIAS}
C {iopin.sym} -700 -400 0 0 {name=p9 lab=AVDD}
C {iopin.sym} -700 -370 0 0 {name=p10 lab=VSS}
C {iopin.sym} -700 -340 0 0 {name=p11 lab=VCM}
C {iopin.sym} -700 -310 0 0 {name=p12 lab=IBIAS}
T {A integrator: Cfa, top plate on the summing node} -300 -300 0 0 0.4 0.4 {}
