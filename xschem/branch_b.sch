v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VINP}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=VINN}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=SUMP}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=SUMN}
C {iopin.sym} -700 -280 0 0 {name=p5 lab=VCM}
C {iopin.sym} -700 -250 0 0 {name=p6 lab=VSS}
C {iopin.sym} -700 -220 0 0 {name=p7 lab=AVDD}
C {iopin.sym} -700 -190 0 0 {name=p8 lab=PS}
C {iopin.sym} -700 -160 0 0 {name=p9 lab=PSE}
C {iopin.sym} -700 -130 0 0 {name=p10 lab=PT}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=PSB}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -250 0 0 {name=MINP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 -280 -280 -300 {lab=VINP}
C {lab_pin.sym} -280 -300 3 0 {name=l32 sig_type=std_logic lab=VINP}
N -280 -220 -280 -200 {lab=BOTP}
C {lab_pin.sym} -280 -200 1 0 {name=l33 sig_type=std_logic lab=BOTP}
N -320 -250 -340 -250 {lab=PS}
C {lab_pin.sym} -340 -250 0 0 {name=l34 sig_type=std_logic lab=PS}
N -280 -250 -260 -250 {lab=VSS}
C {lab_pin.sym} -260 -250 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -250 0 0 {name=MIPP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -130 -280 -130 -300 {lab=BOTP}
C {lab_pin.sym} -130 -300 3 0 {name=l36 sig_type=std_logic lab=BOTP}
N -130 -220 -130 -200 {lab=VINP}
C {lab_pin.sym} -130 -200 1 0 {name=l37 sig_type=std_logic lab=VINP}
N -170 -250 -190 -250 {lab=PSB}
C {lab_pin.sym} -190 -250 0 0 {name=l38 sig_type=std_logic lab=PSB}
N -130 -250 -110 -250 {lab=AVDD}
C {lab_pin.sym} -110 -250 2 0 {name=l39 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -250 0 0 {name=MBVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -280 20 -300 {lab=BOTP}
C {lab_pin.sym} 20 -300 3 0 {name=l40 sig_type=std_logic lab=BOTP}
N 20 -220 20 -200 {lab=VCM}
C {lab_pin.sym} 20 -200 1 0 {name=l41 sig_type=std_logic lab=VCM}
N -20 -250 -40 -250 {lab=PT}
C {lab_pin.sym} -40 -250 0 0 {name=l42 sig_type=std_logic lab=PT}
N 20 -250 40 -250 {lab=VSS}
C {lab_pin.sym} 40 -250 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 -250 0 0 {name=CSP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
N 150 -280 150 -300 {lab=TOPP}
C {lab_pin.sym} 150 -300 3 0 {name=l44 sig_type=std_logic lab=TOPP}
N 150 -220 150 -200 {lab=BOTP}
C {lab_pin.sym} 150 -200 1 0 {name=l45 sig_type=std_logic lab=BOTP}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MTVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -280 320 -300 {lab=TOPP}
C {lab_pin.sym} 320 -300 3 0 {name=l46 sig_type=std_logic lab=TOPP}
N 320 -220 320 -200 {lab=VCM}
C {lab_pin.sym} 320 -200 1 0 {name=l47 sig_type=std_logic lab=VCM}
N 280 -250 260 -250 {lab=PSE}
C {lab_pin.sym} 260 -250 0 0 {name=l48 sig_type=std_logic lab=PSE}
N 320 -250 340 -250 {lab=VSS}
C {lab_pin.sym} 340 -250 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -250 0 0 {name=MTSP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 -280 470 -300 {lab=TOPP}
C {lab_pin.sym} 470 -300 3 0 {name=l50 sig_type=std_logic lab=TOPP}
N 470 -220 470 -200 {lab=SUMP}
C {lab_pin.sym} 470 -200 1 0 {name=l51 sig_type=std_logic lab=SUMP}
N 430 -250 410 -250 {lab=PT}
C {lab_pin.sym} 410 -250 0 0 {name=l52 sig_type=std_logic lab=PT}
N 470 -250 490 -250 {lab=VSS}
C {lab_pin.sym} 490 -250 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 150 0 0 {name=MINN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 120 -280 100 {lab=VINN}
C {lab_pin.sym} -280 100 3 0 {name=l54 sig_type=std_logic lab=VINN}
N -280 180 -280 200 {lab=BOTN}
C {lab_pin.sym} -280 200 1 0 {name=l55 sig_type=std_logic lab=BOTN}
N -320 150 -340 150 {lab=PS}
C {lab_pin.sym} -340 150 0 0 {name=l56 sig_type=std_logic lab=PS}
N -280 150 -260 150 {lab=VSS}
C {lab_pin.sym} -260 150 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 150 0 0 {name=MIPN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -130 120 -130 100 {lab=BOTN}
C {lab_pin.sym} -130 100 3 0 {name=l58 sig_type=std_logic lab=BOTN}
N -130 180 -130 200 {lab=VINN}
C {lab_pin.sym} -130 200 1 0 {name=l59 sig_type=std_logic lab=VINN}
N -170 150 -190 150 {lab=PSB}
C {lab_pin.sym} -190 150 0 0 {name=l60 sig_type=std_logic lab=PSB}
N -130 150 -110 150 {lab=AVDD}
C {lab_pin.sym} -110 150 2 0 {name=l61 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MBVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 120 20 100 {lab=BOTN}
C {lab_pin.sym} 20 100 3 0 {name=l62 sig_type=std_logic lab=BOTN}
N 20 180 20 200 {lab=VCM}
C {lab_pin.sym} 20 200 1 0 {name=l63 sig_type=std_logic lab=VCM}
N -20 150 -40 150 {lab=PT}
C {lab_pin.sym} -40 150 0 0 {name=l64 sig_type=std_logic lab=PT}
N 20 150 40 150 {lab=VSS}
C {lab_pin.sym} 40 150 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=CSN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=16
spiceprefix=X
}
N 150 120 150 100 {lab=TOPN}
C {lab_pin.sym} 150 100 3 0 {name=l66 sig_type=std_logic lab=TOPN}
N 150 180 150 200 {lab=BOTN}
C {lab_pin.sym} 150 200 1 0 {name=l67 sig_type=std_logic lab=BOTN}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MTVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 120 320 100 {lab=TOPN}
C {lab_pin.sym} 320 100 3 0 {name=l68 sig_type=std_logic lab=TOPN}
N 320 180 320 200 {lab=VCM}
C {lab_pin.sym} 320 200 1 0 {name=l69 sig_type=std_logic lab=VCM}
N 280 150 260 150 {lab=PSE}
C {lab_pin.sym} 260 150 0 0 {name=l70 sig_type=std_logic lab=PSE}
N 320 150 340 150 {lab=VSS}
C {lab_pin.sym} 340 150 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 150 0 0 {name=MTSN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 120 470 100 {lab=TOPN}
C {lab_pin.sym} 470 100 3 0 {name=l72 sig_type=std_logic lab=TOPN}
N 470 180 470 200 {lab=SUMN}
C {lab_pin.sym} 470 200 1 0 {name=l73 sig_type=std_logic lab=SUMN}
N 430 150 410 150 {lab=PT}
C {lab_pin.sym} 410 150 0 0 {name=l74 sig_type=std_logic lab=PT}
N 470 150 490 150 {lab=VSS}
C {lab_pin.sym} 490 150 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {input side: transmission gates on PS} -320 -380 0 0 0.4 0.4 {}
