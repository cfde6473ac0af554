v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -700 0 0 {name=p1 lab=VCM}
C {iopin.sym} -1000 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -1000 -640 0 0 {name=p3 lab=AVDD}
C {iopin.sym} -1000 -610 0 0 {name=p4 lab=PS}
C {iopin.sym} -1000 -580 0 0 {name=p5 lab=PSE}
C {iopin.sym} -1000 -550 0 0 {name=p6 lab=PT}
C {iopin.sym} -1000 -520 0 0 {name=p7 lab=PSB}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 -250 0 0 {name=MINP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -250 0 0 {name=MIPP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -600 -320 -280 -320 {lab=VINP}
C {iopin.sym} -600 -320 0 0 {name=p8 lab=VINP}
N -400 -280 -400 -320 {lab=VINP}
N -280 -280 -280 -320 {lab=VINP}
N -400 -220 -400 -180 {lab=BOTP}
N -280 -220 -280 -180 {lab=BOTP}
N -440 -250 -460 -250 {lab=PS}
C {lab_pin.sym} -460 -250 0 0 {name=l9 sig_type=std_logic lab=PS}
N -320 -250 -340 -250 {lab=PSB}
C {lab_pin.sym} -340 -250 0 0 {name=l10 sig_type=std_logic lab=PSB}
N -400 -250 -380 -250 {lab=VSS}
C {lab_pin.sym} -380 -250 2 0 {name=l11 sig_type=std_logic lab=VSS}
N -280 -250 -260 -250 {lab=AVDD}
C {lab_pin.sym} -260 -250 2 0 {name=l12 sig_type=std_logic lab=AVDD}
N -400 -180 100 -180 {lab=BOTP}
N -140 -180 -140 -100 {lab=BOTP}
C {iopin.sym} -140 -100 0 0 {name=p13 lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CSP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=3
spiceprefix=X
}
N 0 -280 0 -320 {lab=TOPP}
N 0 -220 0 -180 {lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 100 -250 0 0 {name=CQP
model=cap_cmim
w=3.915e-6
l=3.915e-6
m=1
spiceprefix=X
}
N 100 -280 100 -320 {lab=TOPP}
N 100 -220 100 -180 {lab=BOTP}
N 0 -320 680 -320 {lab=TOPP}
C {lab_pin.sym} 680 -320 2 0 {name=l14 sig_type=std_logic lab=TOPP}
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
C {lab_pin.sym} 540 -200 1 0 {name=l15 sig_type=std_logic lab=VCM}
N 500 -250 480 -250 {lab=PSE}
C {lab_pin.sym} 480 -250 0 0 {name=l16 sig_type=std_logic lab=PSE}
N 540 -250 560 -250 {lab=VSS}
C {lab_pin.sym} 560 -250 2 0 {name=l17 sig_type=std_logic lab=VSS}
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
C {iopin.sym} 800 -180 0 0 {name=p18 lab=SUMP}
N 640 -250 620 -250 {lab=PT}
C {lab_pin.sym} 620 -250 0 0 {name=l19 sig_type=std_logic lab=PT}
N 680 -250 700 -250 {lab=VSS}
C {lab_pin.sym} 700 -250 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 250 2 1 {name=MINN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 250 2 1 {name=MIPN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -600 320 -280 320 {lab=VINN}
C {iopin.sym} -600 320 0 0 {name=p21 lab=VINN}
N -400 280 -400 320 {lab=VINN}
N -280 280 -280 320 {lab=VINN}
N -400 220 -400 180 {lab=BOTN}
N -280 220 -280 180 {lab=BOTN}
N -440 250 -460 250 {lab=PS}
C {lab_pin.sym} -460 250 0 0 {name=l22 sig_type=std_logic lab=PS}
N -320 250 -340 250 {lab=PSB}
C {lab_pin.sym} -340 250 0 0 {name=l23 sig_type=std_logic lab=PSB}
N -400 250 -380 250 {lab=VSS}
C {lab_pin.sym} -380 250 2 0 {name=l24 sig_type=std_logic lab=VSS}
N -280 250 -260 250 {lab=AVDD}
C {lab_pin.sym} -260 250 2 0 {name=l25 sig_type=std_logic lab=AVDD}
N -400 180 100 180 {lab=BOTN}
N -140 180 -140 100 {lab=BOTN}
C {iopin.sym} -140 100 0 0 {name=p26 lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 0 250 2 1 {name=CSN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=3
spiceprefix=X
}
N 0 280 0 320 {lab=TOPN}
N 0 220 0 180 {lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 100 250 2 1 {name=CQN
model=cap_cmim
w=3.915e-6
l=3.915e-6
m=1
spiceprefix=X
}
N 100 280 100 320 {lab=TOPN}
N 100 220 100 180 {lab=BOTN}
N 0 320 680 320 {lab=TOPN}
C {lab_pin.sym} 680 320 2 0 {name=l27 sig_type=std_logic lab=TOPN}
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
C {lab_pin.sym} 540 200 3 0 {name=l28 sig_type=std_logic lab=VCM}
N 500 250 480 250 {lab=PSE}
C {lab_pin.sym} 480 250 0 0 {name=l29 sig_type=std_logic lab=PSE}
N 540 250 560 250 {lab=VSS}
C {lab_pin.sym} 560 250 2 0 {name=l30 sig_type=std_logic lab=VSS}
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
C {iopin.sym} 800 180 0 0 {name=p31 lab=SUMN}
N 640 250 620 250 {lab=PT}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=PT}
N 680 250 700 250 {lab=VSS}
C {lab_pin.sym} 700 250 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {Cin1: input on PS, the DAC drives the bottom plates on PT} -600 -420 0 0 0.4 0.4 {}
