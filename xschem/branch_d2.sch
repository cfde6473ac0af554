v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -700 0 0 {name=p1 lab=VCM}
C {iopin.sym} -1000 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -640 0 0 {name=p3 lab=PSE}
C {iopin.sym} -1000 -610 0 0 {name=p4 lab=PT}
N -400 -180 0 -180 {lab=BOTP}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CSP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=3
spiceprefix=X
}
N 0 -280 0 -320 {lab=TOPP}
N 0 -220 0 -180 {lab=BOTP}
N 0 -320 680 -320 {lab=TOPP}
C {lab_pin.sym} 680 -320 2 0 {name=l6 sig_type=std_logic lab=TOPP}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -250 0 0 {name=MTVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 -280 540 -320 {lab=TOPP}
N 540 -220 540 -200 {lab=VCM}
C {lab_pin.sym} 540 -200 1 0 {name=l7 sig_type=std_logic lab=VCM}
N 500 -250 480 -250 {lab=PSE}
C {lab_pin.sym} 480 -250 0 0 {name=l8 sig_type=std_logic lab=PSE}
N 540 -250 560 -250 {lab=VSS}
C {lab_pin.sym} 560 -250 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -250 0 0 {name=MTSP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 680 -280 680 -320 {lab=TOPP}
N 680 -220 680 -180 {lab=SUMP}
N 680 -180 800 -180 {lab=SUMP}
C {iopin.sym} 800 -180 0 0 {name=p10 lab=SUMP}
N 640 -250 620 -250 {lab=PT}
C {lab_pin.sym} 620 -250 0 0 {name=l11 sig_type=std_logic lab=PT}
N 680 -250 700 -250 {lab=VSS}
C {lab_pin.sym} 700 -250 2 0 {name=l12 sig_type=std_logic lab=VSS}
N -400 180 0 180 {lab=BOTN}
C {iopin.sym} -400 180 0 0 {name=p13 lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 0 250 2 1 {name=CSN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=3
spiceprefix=X
}
N 0 280 0 320 {lab=TOPN}
N 0 220 0 180 {lab=BOTN}
N 0 320 680 320 {lab=TOPN}
C {lab_pin.sym} 680 320 2 0 {name=l14 sig_type=std_logic lab=TOPN}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 250 2 1 {name=MTVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 280 540 320 {lab=TOPN}
N 540 220 540 200 {lab=VCM}
C {lab_pin.sym} 540 200 3 0 {name=l15 sig_type=std_logic lab=VCM}
N 500 250 480 250 {lab=PSE}
C {lab_pin.sym} 480 250 0 0 {name=l16 sig_type=std_logic lab=PSE}
N 540 250 560 250 {lab=VSS}
C {lab_pin.sym} 560 250 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 250 2 1 {name=MTSN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 680 280 680 320 {lab=TOPN}
N 680 220 680 180 {lab=SUMN}
N 680 180 800 180 {lab=SUMN}
C {iopin.sym} 800 180 0 0 {name=p18 lab=SUMN}
N 640 250 620 250 {lab=PT}
C {lab_pin.sym} 620 250 0 0 {name=l19 sig_type=std_logic lab=PT}
N 680 250 700 250 {lab=VSS}
C {lab_pin.sym} 700 250 2 0 {name=l20 sig_type=std_logic lab=VSS}
T {Cd2: the DAC drives the bottom plates} -600 -420 0 0 0.4 0.4 {}
