v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch on AVDD} 0 -960 0 0 0.4 0.4 {}
T {output inverters and NOR latch on DVDD} 1040 -960 0 0 0.4 0.4 {}
N -280 -800 -140 -800 {lab=AVDD}
N -140 -800 -120 -800 {lab=AVDD}
N -120 -800 80 -800 {lab=AVDD}
N 80 -800 100 -800 {lab=AVDD}
N 100 -800 260 -800 {lab=AVDD}
N 260 -800 280 -800 {lab=AVDD}
N 280 -800 480 -800 {lab=AVDD}
N 480 -800 500 -800 {lab=AVDD}
N 500 -800 660 -800 {lab=AVDD}
N 660 -800 680 -800 {lab=AVDD}
N 680 -800 860 -800 {lab=AVDD}
N 860 -800 880 -800 {lab=AVDD}
N 880 -800 920 -800 {lab=AVDD}
N -280 -840 1120 -840 {lab=DVDD}
N 1120 -840 1140 -840 {lab=DVDD}
N 1140 -840 1380 -840 {lab=DVDD}
N 1380 -840 1400 -840 {lab=DVDD}
N 1400 -840 1460 -840 {lab=DVDD}
N -280 80 380 80 {lab=VSS}
N 380 80 420 80 {lab=VSS}
N 420 80 1120 80 {lab=VSS}
N 1120 80 1140 80 {lab=VSS}
N 1140 80 1280 80 {lab=VSS}
N 1280 80 1300 80 {lab=VSS}
N 1300 80 1420 80 {lab=VSS}
N 1420 80 1440 80 {lab=VSS}
N 1440 80 1460 80 {lab=VSS}
N 260 -680 280 -680 {lab=AVDD}
N 260 -500 280 -500 {lab=VSS}
N 280 -300 300 -300 {lab=VSS}
N 480 -680 500 -680 {lab=AVDD}
N 480 -500 500 -500 {lab=VSS}
N 460 -300 480 -300 {lab=VSS}
N 380 -60 400 -60 {lab=VSS}
N -140 -680 -120 -680 {lab=AVDD}
N 80 -680 100 -680 {lab=AVDD}
N 660 -680 680 -680 {lab=AVDD}
N 860 -680 880 -680 {lab=AVDD}
N -140 -800 -140 -710 {lab=AVDD}
N 80 -800 80 -710 {lab=AVDD}
N 280 -800 280 -710 {lab=AVDD}
N 480 -800 480 -710 {lab=AVDD}
N 680 -800 680 -710 {lab=AVDD}
N 880 -800 880 -710 {lab=AVDD}
N -120 -800 -120 -680 {lab=AVDD}
N 100 -800 100 -680 {lab=AVDD}
N 260 -800 260 -680 {lab=AVDD}
N 500 -800 500 -680 {lab=AVDD}
N 660 -800 660 -680 {lab=AVDD}
N 860 -800 860 -680 {lab=AVDD}
N 280 -650 280 -610 {lab=OUTN}
N 280 -610 280 -590 {lab=OUTN}
N 280 -590 280 -530 {lab=OUTN}
N 480 -650 480 -610 {lab=OUTP}
N 480 -610 480 -570 {lab=OUTP}
N 480 -570 480 -530 {lab=OUTP}
N 280 -470 280 -400 {lab=XP}
N 280 -400 280 -330 {lab=XP}
N 480 -470 480 -400 {lab=XN}
N 480 -400 480 -330 {lab=XN}
N 280 -270 280 -180 {lab=TAIL}
N 280 -180 340 -180 {lab=TAIL}
N 340 -180 380 -180 {lab=TAIL}
N 380 -180 480 -180 {lab=TAIL}
N 480 -270 480 -180 {lab=TAIL}
N 380 -180 380 -90 {lab=TAIL}
N 380 -30 380 80 {lab=VSS}
N 400 -60 420 -60 {lab=VSS}
N 420 -60 420 80 {lab=VSS}
N 80 -650 80 -610 {lab=OUTN}
N 80 -610 200 -610 {lab=OUTN}
N 200 -610 280 -610 {lab=OUTN}
N 680 -650 680 -610 {lab=OUTP}
N 580 -610 680 -610 {lab=OUTP}
N 480 -610 580 -610 {lab=OUTP}
N -140 -650 -140 -400 {lab=XP}
N -140 -400 200 -400 {lab=XP}
N 200 -400 280 -400 {lab=XP}
N 880 -650 880 -400 {lab=XN}
N 560 -400 880 -400 {lab=XN}
N 480 -400 560 -400 {lab=XN}
N -200 -680 -180 -680 {lab=CLK}
N 20 -680 40 -680 {lab=CLK}
N 720 -680 740 -680 {lab=CLK}
N 920 -680 940 -680 {lab=CLK}
N 320 -680 320 -570 {lab=OUTP}
N 320 -570 320 -500 {lab=OUTP}
N 440 -680 440 -590 {lab=OUTN}
N 440 -590 440 -500 {lab=OUTN}
N 320 -570 480 -570 {lab=OUTP}
N 280 -590 440 -590 {lab=OUTN}
N 140 -300 240 -300 {lab=INP}
N 520 -300 620 -300 {lab=INN}
N -280 -60 340 -60 {lab=CLK}
N 240 -500 260 -500 {lab=VSS}
N 300 -300 320 -300 {lab=VSS}
N 500 -500 520 -500 {lab=VSS}
N 440 -300 460 -300 {lab=VSS}
N 1120 -640 1140 -640 {lab=DVDD}
N 1120 -520 1140 -520 {lab=VSS}
N 1120 -240 1140 -240 {lab=DVDD}
N 1120 -120 1140 -120 {lab=VSS}
N 1080 -640 1080 -580 {lab=OUTP}
N 1080 -580 1080 -520 {lab=OUTP}
N 1040 -580 1080 -580 {lab=OUTP}
N 1120 -610 1120 -580 {lab=SR}
N 1120 -580 1120 -550 {lab=SR}
N 1120 -490 1120 -420 {lab=VSS}
N 1140 -520 1140 -420 {lab=VSS}
N 1080 -240 1080 -180 {lab=OUTN}
N 1080 -180 1080 -120 {lab=OUTN}
N 1040 -180 1080 -180 {lab=OUTN}
N 1120 -210 1120 -180 {lab=SN}
N 1120 -180 1120 -150 {lab=SN}
N 1120 -90 1120 80 {lab=VSS}
N 1140 -120 1140 80 {lab=VSS}
N 1120 -840 1120 -670 {lab=DVDD}
N 1140 -840 1140 -640 {lab=DVDD}
N 1120 -360 1120 -270 {lab=DVDD}
N 1140 -360 1140 -240 {lab=DVDD}
N 1380 -720 1400 -720 {lab=DVDD}
N 1360 -620 1380 -620 {lab=DVDD}
N 1280 -480 1300 -480 {lab=VSS}
N 1420 -480 1440 -480 {lab=VSS}
N 1380 -840 1380 -750 {lab=DVDD}
N 1400 -840 1400 -720 {lab=DVDD}
N 1380 -690 1380 -670 {lab=MA}
N 1380 -670 1380 -650 {lab=MA}
N 1380 -590 1380 -540 {lab=Q}
N 1280 -540 1280 -510 {lab=Q}
N 1280 -540 1380 -540 {lab=Q}
N 1380 -540 1440 -540 {lab=Q}
N 1440 -540 1440 -510 {lab=Q}
N 1280 -450 1280 -420 {lab=VSS}
N 1440 -450 1440 -420 {lab=VSS}
N 1300 -480 1300 -420 {lab=VSS}
N 1420 -480 1420 -420 {lab=VSS}
N 1000 -420 1120 -420 {lab=VSS}
N 1120 -420 1140 -420 {lab=VSS}
N 1140 -420 1280 -420 {lab=VSS}
N 1280 -420 1300 -420 {lab=VSS}
N 1300 -420 1420 -420 {lab=VSS}
N 1420 -420 1440 -420 {lab=VSS}
N 1310 -620 1360 -620 {lab=DVDD}
N 1240 -720 1240 -580 {lab=SR}
N 1240 -580 1240 -480 {lab=SR}
N 1240 -720 1340 -720 {lab=SR}
N 1120 -580 1180 -580 {lab=SR}
N 1180 -580 1240 -580 {lab=SR}
N 1420 -620 1480 -620 {lab=QB}
N 1480 -620 1480 -480 {lab=QB}
N 1480 -480 1480 -440 {lab=QB}
N 1380 -300 1400 -300 {lab=DVDD}
N 1360 -200 1380 -200 {lab=DVDD}
N 1280 -60 1300 -60 {lab=VSS}
N 1420 -60 1440 -60 {lab=VSS}
N 1380 -360 1380 -330 {lab=DVDD}
N 1400 -360 1400 -300 {lab=DVDD}
N 1000 -360 1120 -360 {lab=DVDD}
N 1120 -360 1140 -360 {lab=DVDD}
N 1140 -360 1380 -360 {lab=DVDD}
N 1380 -360 1400 -360 {lab=DVDD}
N 1380 -270 1380 -250 {lab=MB}
N 1380 -250 1380 -230 {lab=MB}
N 1380 -170 1380 -120 {lab=QB}
N 1280 -120 1280 -90 {lab=QB}
N 1280 -120 1380 -120 {lab=QB}
N 1380 -120 1440 -120 {lab=QB}
N 1440 -120 1440 -90 {lab=QB}
N 1280 -30 1280 80 {lab=VSS}
N 1440 -30 1440 80 {lab=VSS}
N 1300 -60 1300 80 {lab=VSS}
N 1420 -60 1420 80 {lab=VSS}
N 1310 -200 1360 -200 {lab=DVDD}
N 1240 -300 1240 -180 {lab=SN}
N 1240 -180 1240 -60 {lab=SN}
N 1240 -300 1340 -300 {lab=SN}
N 1120 -180 1180 -180 {lab=SN}
N 1180 -180 1240 -180 {lab=SN}
N 1420 -200 1480 -200 {lab=Q}
N 1480 -200 1480 -60 {lab=Q}
N 1440 -540 1540 -540 {lab=Q}
N 1540 -540 1800 -540 {lab=Q}
N 1540 -540 1540 -240 {lab=Q}
N 1480 -240 1540 -240 {lab=Q}
N 1480 -240 1480 -200 {lab=Q}
N 1440 -120 1580 -120 {lab=QB}
N 1580 -120 1800 -120 {lab=QB}
N 1580 -440 1580 -120 {lab=QB}
N 1480 -440 1580 -440 {lab=QB}
C {sg13g2_pr/sg13_hv_pmos.sym} -160 -680 0 0 {name=MR3
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -680 0 0 {name=MR1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -680 0 1 {name=MLP
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -680 0 0 {name=MLN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -680 0 1 {name=MR2
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -680 0 1 {name=MR4
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 1 {name=MXP
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -500 0 0 {name=MXN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 -300 0 0 {name=MIP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -300 0 1 {name=MIN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 -60 0 0 {name=MT
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -240 0 0 {name=MJS
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -120 0 0 {name=MIS
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -640 0 0 {name=MJR
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -520 0 0 {name=MIR
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -720 0 0 {name=MA1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -620 0 1 {name=MA2
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -480 0 0 {name=MA3
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -480 0 1 {name=MA4
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1360 -300 0 0 {name=MB1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -200 0 1 {name=MB2
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 -60 0 0 {name=MB3
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1460 -60 0 1 {name=MB4
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -280 -800 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -280 -840 0 1 {name=p2 lab=DVDD}
C {iopin.sym} -280 80 0 1 {name=p3 lab=VSS}
C {ipin.sym} 140 -300 0 0 {name=p4 lab=INP}
C {ipin.sym} 620 -300 0 1 {name=p5 lab=INN}
C {ipin.sym} -280 -60 0 0 {name=p6 lab=CLK}
C {opin.sym} 1800 -540 0 0 {name=p7 lab=Q}
C {opin.sym} 1800 -120 0 0 {name=p8 lab=QB}
C {lab_wire.sym} 340 -180 0 0 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 200 -610 0 0 {name=l2 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 580 -610 0 0 {name=l3 sig_type=std_logic lab=OUTP}
C {lab_wire.sym} 200 -400 0 0 {name=l4 sig_type=std_logic lab=XP}
C {lab_wire.sym} 560 -400 0 0 {name=l5 sig_type=std_logic lab=XN}
C {lab_pin.sym} -200 -680 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -680 0 0 {name=l7 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 740 -680 0 1 {name=l8 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 940 -680 0 1 {name=l9 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 240 -500 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -300 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -500 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -300 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 -580 0 0 {name=l14 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1040 -180 0 0 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_wire.sym} 1380 -670 0 0 {name=l16 sig_type=std_logic lab=MA}
C {lab_pin.sym} 1000 -420 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1310 -620 0 0 {name=l18 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 1180 -580 0 0 {name=l19 sig_type=std_logic lab=SR}
C {lab_pin.sym} 1000 -360 0 0 {name=l20 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 1380 -250 0 0 {name=l21 sig_type=std_logic lab=MB}
C {lab_pin.sym} 1310 -200 0 0 {name=l22 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 1180 -180 0 0 {name=l23 sig_type=std_logic lab=SN}
