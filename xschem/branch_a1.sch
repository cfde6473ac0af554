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
C {iopin.sym} -1000 -490 0 0 {name=p8 lab=CODE0}
C {iopin.sym} -1000 -460 0 0 {name=p9 lab=CODE1}
C {iopin.sym} -1000 -430 0 0 {name=p10 lab=CODE2}
C {iopin.sym} -1000 -400 0 0 {name=p11 lab=CODE3}
C {iopin.sym} -1000 -370 0 0 {name=p12 lab=CODE4}
C {iopin.sym} -1000 -340 0 0 {name=p13 lab=CODEB0}
C {iopin.sym} -1000 -310 0 0 {name=p14 lab=CODEB1}
C {iopin.sym} -1000 -280 0 0 {name=p15 lab=CODEB2}
C {iopin.sym} -1000 -250 0 0 {name=p16 lab=CODEB3}
C {iopin.sym} -1000 -220 0 0 {name=p17 lab=CODEB4}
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
C {iopin.sym} -600 -320 0 0 {name=p18 lab=VINP}
N -400 -280 -400 -320 {lab=VINP}
N -280 -280 -280 -320 {lab=VINP}
N -400 -220 -400 -180 {lab=BOTP}
N -280 -220 -280 -180 {lab=BOTP}
N -440 -250 -460 -250 {lab=PS}
C {lab_pin.sym} -460 -250 0 0 {name=l19 sig_type=std_logic lab=PS}
N -320 -250 -340 -250 {lab=PSB}
C {lab_pin.sym} -340 -250 0 0 {name=l20 sig_type=std_logic lab=PSB}
N -400 -250 -380 -250 {lab=VSS}
C {lab_pin.sym} -380 -250 2 0 {name=l21 sig_type=std_logic lab=VSS}
N -280 -250 -260 -250 {lab=AVDD}
C {lab_pin.sym} -260 -250 2 0 {name=l22 sig_type=std_logic lab=AVDD}
N -400 -180 440 -180 {lab=BOTP}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 -100 0 0 {name=MBVP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -140 -130 -140 -180 {lab=BOTP}
N -140 -70 -140 -50 {lab=VCM}
C {lab_pin.sym} -140 -50 1 0 {name=l23 sig_type=std_logic lab=VCM}
N -180 -100 -200 -100 {lab=PT}
C {lab_pin.sym} -200 -100 0 0 {name=l24 sig_type=std_logic lab=PT}
N -140 -100 -120 -100 {lab=VSS}
C {lab_pin.sym} -120 -100 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CSP
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=19
spiceprefix=X
}
N 0 -280 0 -320 {lab=TOPP}
N 0 -220 0 -180 {lab=BOTP}
C {sg13g2_pr/cap_cmim.sym} 100 -250 0 0 {name=CQP
model=cap_cmim
w=2.81e-6
l=2.81e-6
m=1
spiceprefix=X
}
N 100 -280 100 -320 {lab=TOPP}
N 100 -220 100 -180 {lab=BOTP}
C {trim_array.sym} 250 -560 0 0 {name=XTP}
N 350 -590 400 -590 {lab=TOPP}
N 400 -590 400 -320 {lab=TOPP}
N 350 -650 440 -650 {lab=BOTP}
N 440 -650 440 -180 {lab=BOTP}
N 350 -530 370 -530 {lab=VCM}
C {lab_pin.sym} 370 -530 2 0 {name=l26 sig_type=std_logic lab=VCM}
N 350 -470 370 -470 {lab=VSS}
C {lab_pin.sym} 370 -470 2 0 {name=l27 sig_type=std_logic lab=VSS}
N 150 -690 130 -690 {lab=CODE0}
C {lab_pin.sym} 130 -690 0 0 {name=l28 sig_type=std_logic lab=CODE0}
N 150 -570 130 -570 {lab=CODEB0}
C {lab_pin.sym} 130 -570 0 0 {name=l29 sig_type=std_logic lab=CODEB0}
N 150 -670 130 -670 {lab=CODE1}
C {lab_pin.sym} 130 -670 0 0 {name=l30 sig_type=std_logic lab=CODE1}
N 150 -550 130 -550 {lab=CODEB1}
C {lab_pin.sym} 130 -550 0 0 {name=l31 sig_type=std_logic lab=CODEB1}
N 150 -650 130 -650 {lab=CODE2}
C {lab_pin.sym} 130 -650 0 0 {name=l32 sig_type=std_logic lab=CODE2}
N 150 -530 130 -530 {lab=CODEB2}
C {lab_pin.sym} 130 -530 0 0 {name=l33 sig_type=std_logic lab=CODEB2}
N 150 -630 130 -630 {lab=CODE3}
C {lab_pin.sym} 130 -630 0 0 {name=l34 sig_type=std_logic lab=CODE3}
N 150 -510 130 -510 {lab=CODEB3}
C {lab_pin.sym} 130 -510 0 0 {name=l35 sig_type=std_logic lab=CODEB3}
N 150 -610 130 -610 {lab=CODE4}
C {lab_pin.sym} 130 -610 0 0 {name=l36 sig_type=std_logic lab=CODE4}
N 150 -490 130 -490 {lab=CODEB4}
C {lab_pin.sym} 130 -490 0 0 {name=l37 sig_type=std_logic lab=CODEB4}
N 0 -320 680 -320 {lab=TOPP}
C {lab_pin.sym} 680 -320 2 0 {name=l38 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} -400 -180 0 0 {name=l39 sig_type=std_logic lab=BOTP}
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
C {lab_pin.sym} 540 -200 1 0 {name=l40 sig_type=std_logic lab=VCM}
N 500 -250 480 -250 {lab=PSE}
C {lab_pin.sym} 480 -250 0 0 {name=l41 sig_type=std_logic lab=PSE}
N 540 -250 560 -250 {lab=VSS}
C {lab_pin.sym} 560 -250 2 0 {name=l42 sig_type=std_logic lab=VSS}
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
C {iopin.sym} 800 -180 0 0 {name=p43 lab=SUMP}
N 640 -250 620 -250 {lab=PT}
C {lab_pin.sym} 620 -250 0 0 {name=l44 sig_type=std_logic lab=PT}
N 680 -250 700 -250 {lab=VSS}
C {lab_pin.sym} 700 -250 2 0 {name=l45 sig_type=std_logic lab=VSS}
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
C {iopin.sym} -600 320 0 0 {name=p46 lab=VINN}
N -400 280 -400 320 {lab=VINN}
N -280 280 -280 320 {lab=VINN}
N -400 220 -400 180 {lab=BOTN}
N -280 220 -280 180 {lab=BOTN}
N -440 250 -460 250 {lab=PS}
C {lab_pin.sym} -460 250 0 0 {name=l47 sig_type=std_logic lab=PS}
N -320 250 -340 250 {lab=PSB}
C {lab_pin.sym} -340 250 0 0 {name=l48 sig_type=std_logic lab=PSB}
N -400 250 -380 250 {lab=VSS}
C {lab_pin.sym} -380 250 2 0 {name=l49 sig_type=std_logic lab=VSS}
N -280 250 -260 250 {lab=AVDD}
C {lab_pin.sym} -260 250 2 0 {name=l50 sig_type=std_logic lab=AVDD}
N -400 180 440 180 {lab=BOTN}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 100 2 1 {name=MBVN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -140 130 -140 180 {lab=BOTN}
N -140 70 -140 50 {lab=VCM}
C {lab_pin.sym} -140 50 3 0 {name=l51 sig_type=std_logic lab=VCM}
N -180 100 -200 100 {lab=PT}
C {lab_pin.sym} -200 100 0 0 {name=l52 sig_type=std_logic lab=PT}
N -140 100 -120 100 {lab=VSS}
C {lab_pin.sym} -120 100 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 250 2 1 {name=CSN
model=cap_cmim
w=4.03e-6
l=4.03e-6
m=19
spiceprefix=X
}
N 0 280 0 320 {lab=TOPN}
N 0 220 0 180 {lab=BOTN}
C {sg13g2_pr/cap_cmim.sym} 100 250 2 1 {name=CQN
model=cap_cmim
w=2.81e-6
l=2.81e-6
m=1
spiceprefix=X
}
N 100 280 100 320 {lab=TOPN}
N 100 220 100 180 {lab=BOTN}
C {trim_array.sym} 250 560 2 1 {name=XTN}
N 350 590 400 590 {lab=TOPN}
N 400 590 400 320 {lab=TOPN}
N 350 650 440 650 {lab=BOTN}
N 440 650 440 180 {lab=BOTN}
N 350 530 370 530 {lab=VCM}
C {lab_pin.sym} 370 530 2 0 {name=l54 sig_type=std_logic lab=VCM}
N 350 470 370 470 {lab=VSS}
C {lab_pin.sym} 370 470 2 0 {name=l55 sig_type=std_logic lab=VSS}
N 150 690 130 690 {lab=CODE0}
C {lab_pin.sym} 130 690 0 0 {name=l56 sig_type=std_logic lab=CODE0}
N 150 570 130 570 {lab=CODEB0}
C {lab_pin.sym} 130 570 0 0 {name=l57 sig_type=std_logic lab=CODEB0}
N 150 670 130 670 {lab=CODE1}
C {lab_pin.sym} 130 670 0 0 {name=l58 sig_type=std_logic lab=CODE1}
N 150 550 130 550 {lab=CODEB1}
C {lab_pin.sym} 130 550 0 0 {name=l59 sig_type=std_logic lab=CODEB1}
N 150 650 130 650 {lab=CODE2}
C {lab_pin.sym} 130 650 0 0 {name=l60 sig_type=std_logic lab=CODE2}
N 150 530 130 530 {lab=CODEB2}
C {lab_pin.sym} 130 530 0 0 {name=l61 sig_type=std_logic lab=CODEB2}
N 150 630 130 630 {lab=CODE3}
C {lab_pin.sym} 130 630 0 0 {name=l62 sig_type=std_logic lab=CODE3}
N 150 510 130 510 {lab=CODEB3}
C {lab_pin.sym} 130 510 0 0 {name=l63 sig_type=std_logic lab=CODEB3}
N 150 610 130 610 {lab=CODE4}
C {lab_pin.sym} 130 610 0 0 {name=l64 sig_type=std_logic lab=CODE4}
N 150 490 130 490 {lab=CODEB4}
C {lab_pin.sym} 130 490 0 0 {name=l65 sig_type=std_logic lab=CODEB4}
N 0 320 680 320 {lab=TOPN}
C {lab_pin.sym} 680 320 2 0 {name=l66 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} -400 180 0 0 {name=l67 sig_type=std_logic lab=BOTN}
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
C {lab_pin.sym} 540 200 3 0 {name=l68 sig_type=std_logic lab=VCM}
N 500 250 480 250 {lab=PSE}
C {lab_pin.sym} 480 250 0 0 {name=l69 sig_type=std_logic lab=PSE}
N 540 250 560 250 {lab=VSS}
C {lab_pin.sym} 560 250 2 0 {name=l70 sig_type=std_logic lab=VSS}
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
C {iopin.sym} 800 180 0 0 {name=p71 lab=SUMN}
N 640 250 620 250 {lab=PT}
C {lab_pin.sym} 620 250 0 0 {name=l72 sig_type=std_logic lab=PT}
N 680 250 700 250 {lab=VSS}
C {lab_pin.sym} 700 250 2 0 {name=l73 sig_type=std_logic lab=VSS}
T {Ca of resonator 1: 19 units, the odd square and the trim on each side} -600 -420 0 0 0.4 0.4 {}
