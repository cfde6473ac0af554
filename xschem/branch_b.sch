v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -170 3 1 {name=MINP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 170 1 1 {name=MIPP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 280 0 0 {name=MBVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 0 0 1 0 {name=CSP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 280 0 0 {name=MTVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -20 3 1 {name=MTSP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -170 0 0 0 {name=l1 sig_type=std_logic lab=BOTP}
C {lab_wire.sym} 180 0 0 0 {name=l2 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -240 -220 1 0 {name=l3 sig_type=std_logic lab=PS}
C {lab_pin.sym} -240 220 3 0 {name=l4 sig_type=std_logic lab=PSB}
C {lab_pin.sym} -240 -55 3 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 55 1 0 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 -90 1 0 {name=l7 sig_type=std_logic lab=PT}
C {lab_pin.sym} 260 100 3 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -190 280 0 0 {name=l9 sig_type=std_logic lab=PT}
C {lab_pin.sym} 50 280 0 0 {name=l10 sig_type=std_logic lab=PSE}
C {lab_pin.sym} -60 280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 550 3 1 {name=MINN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 890 1 1 {name=MIPN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -140 1000 0 0 {name=MBVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 0 720 1 0 {name=CSN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MTVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 700 3 1 {name=MTSN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -170 720 0 0 {name=l13 sig_type=std_logic lab=BOTN}
C {lab_wire.sym} 180 720 0 0 {name=l14 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -240 500 1 0 {name=l15 sig_type=std_logic lab=PS}
C {lab_pin.sym} -240 940 3 0 {name=l16 sig_type=std_logic lab=PSB}
C {lab_pin.sym} -240 665 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -240 775 1 0 {name=l18 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 260 630 1 0 {name=l19 sig_type=std_logic lab=PT}
C {lab_pin.sym} 260 820 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -190 1000 0 0 {name=l21 sig_type=std_logic lab=PT}
C {lab_pin.sym} 50 1000 0 0 {name=l22 sig_type=std_logic lab=PSE}
C {lab_pin.sym} -60 1000 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1000 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 1080 0 0 {name=l25 sig_type=std_logic lab=VCM}
C {iopin.sym} -400 0 0 1 {name=p1 lab=VINP}
C {iopin.sym} -400 720 0 1 {name=p2 lab=VINN}
C {iopin.sym} 400 0 0 0 {name=p3 lab=SUMP}
C {iopin.sym} 400 720 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -200 360 0 1 {name=p5 lab=VCM}
C {iopin.sym} -640 -240 0 1 {name=p6 lab=VSS}
C {iopin.sym} -640 -210 0 1 {name=p7 lab=AVDD}
C {iopin.sym} -640 -180 0 1 {name=p8 lab=PS}
C {iopin.sym} -640 -150 0 1 {name=p9 lab=PSE}
C {iopin.sym} -640 -120 0 1 {name=p10 lab=PT}
C {iopin.sym} -640 -90 0 1 {name=p11 lab=PSB}
N -400 0 -270 0 {}
N -270 -150 -270 0 {}
N -270 0 -270 150 {}
N -210 -150 -210 0 {}
N -210 0 -210 150 {}
N -210 0 -170 0 {}
N -170 0 -120 0 {}
N -120 0 -30 0 {}
N 30 0 120 0 {}
N 120 0 180 0 {}
N 180 0 230 0 {}
N 290 0 400 0 {}
N -240 -220 -240 -190 {}
N -240 190 -240 220 {}
N -240 -150 -240 -55 {}
N -240 55 -240 150 {}
N 260 -90 260 -40 {}
N 260 0 260 100 {}
N -120 0 -120 250 {}
N 120 0 120 250 {}
N -190 280 -160 280 {}
N 50 280 80 280 {}
N -120 280 -60 280 {}
N 120 280 180 280 {}
N -120 310 -120 360 {}
N -120 360 120 360 {}
N 120 310 120 360 {}
N -200 360 -120 360 {}
N -400 720 -270 720 {}
N -270 570 -270 720 {}
N -270 720 -270 870 {}
N -210 570 -210 720 {}
N -210 720 -210 870 {}
N -210 720 -170 720 {}
N -170 720 -120 720 {}
N -120 720 -30 720 {}
N 30 720 120 720 {}
N 120 720 180 720 {}
N 180 720 230 720 {}
N 290 720 400 720 {}
N -240 500 -240 530 {}
N -240 910 -240 940 {}
N -240 570 -240 665 {}
N -240 775 -240 870 {}
N 260 630 260 680 {}
N 260 720 260 820 {}
N -120 720 -120 970 {}
N 120 720 120 970 {}
N -190 1000 -160 1000 {}
N 50 1000 80 1000 {}
N -120 1000 -60 1000 {}
N 120 1000 180 1000 {}
N -120 1030 -120 1080 {}
N -120 1080 120 1080 {}
N 120 1030 120 1080 {}
N -200 1080 -120 1080 {}
T {input switch, sampling capacitor, transfer to the summing node} -420 -360 0 0 0.4 0.4 {}
