v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=VCM}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=IBIAS}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=SUMP}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=SUMN}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=OUTP}
C {iopin.sym} -700 -190 0 0 {name=p8 lab=OUTN}
C {ota.sym} 0 0 0 0 {name=x1}
N 0 -100 0 -130 {lab=AVDD}
C {lab_pin.sym} 0 -130 3 0 {name=l9 sig_type=std_logic lab=AVDD}
N 0 100 0 130 {lab=VSS}
C {lab_pin.sym} 0 130 1 0 {name=l10 sig_type=std_logic lab=VSS}
N -100 -40 -140 -40 {lab=SUMP}
C {lab_pin.sym} -140 -40 0 0 {name=l11 sig_type=std_logic lab=SUMP}
N -100 -20 -140 -20 {lab=SUMN}
C {lab_pin.sym} -140 -20 0 0 {name=l12 sig_type=std_logic lab=SUMN}
N -100 20 -140 20 {lab=VCM}
C {lab_pin.sym} -140 20 0 0 {name=l13 sig_type=std_logic lab=VCM}
N -100 40 -140 40 {lab=IBIAS}
C {lab_pin.sym} -140 40 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
N 100 -10 140 -10 {lab=OUTP}
C {lab_pin.sym} 140 -10 2 0 {name=l15 sig_type=std_logic lab=OUTP}
N 100 10 140 10 {lab=OUTN}
C {lab_pin.sym} 140 10 2 0 {name=l16 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=CFP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=10
spiceprefix=X
}
N 300 -180 300 -200 {lab=SUMN}
C {lab_pin.sym} 300 -200 3 0 {name=l17 sig_type=std_logic lab=SUMN}
N 300 -120 300 -100 {lab=OUTP}
C {lab_pin.sym} 300 -100 1 0 {name=l18 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 450 -150 0 0 {name=CFN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=10
spiceprefix=X
}
N 450 -180 450 -200 {lab=SUMP}
C {lab_pin.sym} 450 -200 3 0 {name=l19 sig_type=std_logic lab=SUMP}
N 450 -120 450 -100 {lab=OUTN}
C {lab_pin.sym} 450 -100 1 0 {name=l20 sig_type=std_logic lab=OUTN}
T {feedback, top plate on the summing node} 250 -260 0 0 0.4 0.4 {}
