v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {master latch, open in phi2} 0 -1000 0 0 0.4 0.4 {}
T {slave latch, loaded as phi2 ends} 560 -1000 0 0 0.4 0.4 {}
T {reference drivers} 1000 -1000 0 0 0.4 0.4 {}
T {plate switches} 1380 -1480 0 0 0.4 0.4 {}
N -80 -840 400 -840 {}
N 400 -840 420 -840 {}
N 420 -840 840 -840 {}
N 840 -840 860 -840 {}
N 860 -840 1040 -840 {}
N 1040 -840 1060 -840 {}
N -80 -40 380 -40 {}
N 380 -40 400 -40 {}
N 400 -40 820 -40 {}
N 820 -40 840 -40 {}
N 840 -40 880 -40 {}
N 90 -740 90 -640 {}
N 90 -640 90 -540 {}
N 150 -740 150 -640 {}
N 150 -640 150 -540 {}
N 120 -740 120 -690 {}
N 120 -590 120 -540 {}
N 120 -780 160 -780 {}
N 120 -500 160 -500 {}
N 0 -640 90 -640 {}
N 150 -640 240 -640 {}
N 400 -700 420 -700 {}
N 400 -580 420 -580 {}
N 360 -700 360 -640 {}
N 360 -640 360 -580 {}
N 400 -670 400 -640 {}
N 400 -640 400 -610 {}
N 400 -840 400 -730 {}
N 420 -840 420 -700 {}
N 400 -550 400 -530 {}
N 400 -530 420 -530 {}
N 420 -580 420 -530 {}
N 240 -640 360 -640 {}
N 400 -640 480 -640 {}
N 480 -640 550 -640 {}
N 480 -640 480 -240 {}
N 380 -300 400 -300 {}
N 380 -180 400 -180 {}
N 440 -300 440 -240 {}
N 440 -240 440 -180 {}
N 400 -270 400 -240 {}
N 400 -240 400 -210 {}
N 380 -350 400 -350 {}
N 400 -350 420 -350 {}
N 400 -350 400 -330 {}
N 380 -350 380 -300 {}
N 400 -150 400 -40 {}
N 380 -180 380 -40 {}
N 440 -240 480 -240 {}
N 300 -340 300 -240 {}
N 300 -240 300 -140 {}
N 270 -340 270 -290 {}
N 270 -190 270 -140 {}
N 270 -380 310 -380 {}
N 270 -100 310 -100 {}
N 300 -240 400 -240 {}
N 240 -640 240 -140 {}
N 550 -740 550 -640 {}
N 550 -640 550 -540 {}
N 610 -740 610 -640 {}
N 610 -640 610 -540 {}
N 580 -740 580 -690 {}
N 580 -590 580 -540 {}
N 580 -780 620 -780 {}
N 580 -500 620 -500 {}
N 610 -640 690 -640 {}
N 840 -700 860 -700 {}
N 840 -580 860 -580 {}
N 800 -700 800 -640 {}
N 800 -640 800 -580 {}
N 840 -670 840 -640 {}
N 840 -640 840 -610 {}
N 840 -840 840 -730 {}
N 860 -840 860 -700 {}
N 840 -550 840 -530 {}
N 840 -530 860 -530 {}
N 860 -580 860 -530 {}
N 690 -640 800 -640 {}
N 840 -640 920 -640 {}
N 820 -300 840 -300 {}
N 820 -180 840 -180 {}
N 880 -300 880 -240 {}
N 880 -240 880 -180 {}
N 840 -270 840 -240 {}
N 840 -240 840 -210 {}
N 820 -350 840 -350 {}
N 840 -350 860 -350 {}
N 840 -350 840 -330 {}
N 820 -350 820 -300 {}
N 840 -150 840 -40 {}
N 820 -180 820 -40 {}
N 920 -640 920 -240 {}
N 880 -240 920 -240 {}
N 750 -340 750 -240 {}
N 750 -240 750 -140 {}
N 720 -340 720 -290 {}
N 720 -190 720 -140 {}
N 720 -380 760 -380 {}
N 720 -100 760 -100 {}
N 750 -240 840 -240 {}
N 690 -640 690 -140 {}
N 1040 -700 1060 -700 {}
N 1040 -580 1060 -580 {}
N 1000 -700 1000 -640 {}
N 1000 -640 1000 -580 {}
N 1040 -670 1040 -640 {}
N 1040 -640 1040 -610 {}
N 1040 -840 1040 -730 {}
N 1060 -840 1060 -700 {}
N 1040 -550 1040 -530 {}
N 1040 -530 1060 -530 {}
N 1060 -580 1060 -530 {}
N 920 -640 1000 -640 {}
N 1180 -700 1220 -700 {}
N 1180 -580 1220 -580 {}
N 1140 -700 1140 -640 {}
N 1140 -640 1140 -580 {}
N 1180 -670 1180 -640 {}
N 1180 -640 1180 -610 {}
N 1180 -900 1180 -730 {}
N 1100 -900 1180 -900 {}
N 1180 -550 1180 -530 {}
N 1040 -640 1140 -640 {}
N 1180 -300 1220 -300 {}
N 1180 -180 1220 -180 {}
N 1140 -300 1140 -240 {}
N 1140 -240 1140 -180 {}
N 1180 -270 1180 -240 {}
N 1180 -240 1180 -210 {}
N 1180 -350 1180 -330 {}
N 1180 -150 1180 -110 {}
N 1120 -110 1180 -110 {}
N 920 -240 1140 -240 {}
N 1180 -640 1330 -640 {}
N 1330 -920 1330 -640 {}
N 1330 -1240 1330 -920 {}
N 1180 -240 1330 -240 {}
N 1330 -240 1330 40 {}
N 1330 40 1330 360 {}
N 1270 -440 1330 -440 {}
N 1330 -600 1330 -440 {}
N 1330 -440 1330 -280 {}
N 1400 -1340 1400 -1240 {}
N 1400 -1240 1400 -1140 {}
N 1460 -1340 1460 -1240 {}
N 1460 -1240 1460 -1140 {}
N 1430 -1340 1430 -1290 {}
N 1430 -1190 1430 -1140 {}
N 1430 -1380 1470 -1380 {}
N 1430 -1100 1470 -1100 {}
N 1330 -1240 1400 -1240 {}
N 1400 -1020 1400 -920 {}
N 1400 -920 1400 -820 {}
N 1460 -1020 1460 -920 {}
N 1460 -920 1460 -820 {}
N 1430 -1020 1430 -970 {}
N 1430 -870 1430 -820 {}
N 1430 -1060 1470 -1060 {}
N 1430 -780 1470 -780 {}
N 1330 -920 1400 -920 {}
N 1400 -700 1400 -600 {}
N 1400 -600 1400 -500 {}
N 1460 -700 1460 -600 {}
N 1460 -600 1460 -500 {}
N 1430 -700 1430 -650 {}
N 1430 -550 1430 -500 {}
N 1430 -740 1470 -740 {}
N 1430 -460 1470 -460 {}
N 1330 -600 1400 -600 {}
N 1400 -380 1400 -280 {}
N 1400 -280 1400 -180 {}
N 1460 -380 1460 -280 {}
N 1460 -280 1460 -180 {}
N 1430 -380 1430 -330 {}
N 1430 -230 1430 -180 {}
N 1430 -420 1470 -420 {}
N 1430 -140 1470 -140 {}
N 1330 -280 1400 -280 {}
N 1400 -60 1400 40 {}
N 1400 40 1400 140 {}
N 1460 -60 1460 40 {}
N 1460 40 1460 140 {}
N 1430 -60 1430 -10 {}
N 1430 90 1430 140 {}
N 1430 -100 1470 -100 {}
N 1430 180 1470 180 {}
N 1330 40 1400 40 {}
N 1400 260 1400 360 {}
N 1400 360 1400 460 {}
N 1460 260 1460 360 {}
N 1460 360 1460 460 {}
N 1430 260 1430 310 {}
N 1430 410 1430 460 {}
N 1430 220 1470 220 {}
N 1430 500 1470 500 {}
N 1330 360 1400 360 {}
N 1460 -920 1560 -920 {}
N 1560 -920 1560 -760 {}
N 1560 -760 1560 -600 {}
N 1460 -600 1560 -600 {}
N 1460 -280 1560 -280 {}
N 1560 -280 1560 -120 {}
N 1560 -120 1560 40 {}
N 1460 40 1560 40 {}
N 1460 -1240 1680 -1240 {}
N 1460 360 1680 360 {}
N 1560 -760 1680 -760 {}
N 1560 -120 1680 -120 {}
N 920 -240 920 -80 {}
N 920 -80 1280 -80 {}
N 1280 -80 1280 560 {}
N 1280 560 1680 560 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -520 1 1 {name=MT1P
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -760 3 1 {name=MT1N
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 380 -700 0 0 {name=MIP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -580 0 0 {name=MIN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -300 0 1 {name=MFP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -180 0 1 {name=MFN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 270 -120 3 0 {name=MT2P
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 -360 1 0 {name=MT2N
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -520 1 1 {name=MT3P
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 -760 3 1 {name=MT3N
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -700 0 0 {name=MOP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -580 0 0 {name=MON
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 -300 0 1 {name=MGP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 -180 0 1 {name=MGN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -120 3 0 {name=MT4P
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -360 1 0 {name=MT4N
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -700 0 0 {name=MBP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 -580 0 0 {name=MBN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -700 0 0 {name=MRPP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -580 0 0 {name=MRPN
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 -300 0 0 {name=MRNP
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 -180 0 0 {name=MRNN
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -1120 1 1 {name=MAP1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -1360 3 1 {name=MAN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 480 1 1 {name=MBP1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 240 3 1 {name=MBN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 160 1 1 {name=MAP2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -80 3 1 {name=MAN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -800 1 1 {name=MBP2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -1040 3 1 {name=MBN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -160 1 1 {name=MVAP
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -400 3 1 {name=MVAN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1430 -480 1 1 {name=MVBP
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 -720 3 1 {name=MVBN
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {iopin.sym} -80 -840 0 1 {name=p1 lab=DVDD}
C {iopin.sym} -80 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -40 -1060 0 0 {name=p3 lab=P1}
C {ipin.sym} 60 -1060 0 0 {name=p4 lab=P1B}
C {ipin.sym} 160 -1060 0 0 {name=p5 lab=P2}
C {ipin.sym} 260 -1060 0 0 {name=p6 lab=P2B}
C {ipin.sym} 0 -640 0 0 {name=p7 lab=Q}
C {lab_pin.sym} 120 -690 3 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -590 1 0 {name=l2 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 160 -780 0 1 {name=l3 sig_type=std_logic lab=P2}
C {lab_pin.sym} 160 -500 0 1 {name=l4 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 420 -530 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -640 0 0 {name=l6 sig_type=std_logic lab=M}
C {lab_wire.sym} 460 -640 0 0 {name=l7 sig_type=std_logic lab=MB}
C {lab_pin.sym} 420 -350 0 1 {name=l8 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 270 -290 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -190 1 0 {name=l10 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 310 -380 0 1 {name=l11 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 310 -100 0 1 {name=l12 sig_type=std_logic lab=P2}
C {lab_wire.sym} 360 -240 0 0 {name=l13 sig_type=std_logic lab=MF}
C {lab_pin.sym} 580 -690 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 -590 1 0 {name=l15 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 620 -780 0 1 {name=l16 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 620 -500 0 1 {name=l17 sig_type=std_logic lab=P2}
C {lab_pin.sym} 860 -530 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 750 -640 0 0 {name=l19 sig_type=std_logic lab=S}
C {lab_pin.sym} 860 -350 0 1 {name=l20 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 720 -290 3 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -190 1 0 {name=l22 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 760 -380 0 1 {name=l23 sig_type=std_logic lab=P2}
C {lab_pin.sym} 760 -100 0 1 {name=l24 sig_type=std_logic lab=P2B}
C {lab_wire.sym} 800 -240 0 0 {name=l25 sig_type=std_logic lab=SF}
C {lab_pin.sym} 1060 -530 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 960 -640 0 0 {name=l27 sig_type=std_logic lab=D}
C {lab_pin.sym} 1220 -700 0 1 {name=l28 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1220 -580 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {ipin.sym} 1100 -900 0 0 {name=p8 lab=VREFP}
C {lab_pin.sym} 1180 -530 3 0 {name=l30 sig_type=std_logic lab=VREFN}
C {lab_wire.sym} 1100 -640 0 0 {name=l31 sig_type=std_logic lab=DB}
C {lab_pin.sym} 1220 -300 0 1 {name=l32 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1220 -180 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -350 1 0 {name=l34 sig_type=std_logic lab=VREFP}
C {ipin.sym} 1120 -110 0 0 {name=p9 lab=VREFN}
C {lab_wire.sym} 1260 -640 0 0 {name=l35 sig_type=std_logic lab=DP}
C {lab_wire.sym} 1260 -240 0 0 {name=l36 sig_type=std_logic lab=DN}
C {ipin.sym} 1270 -440 0 0 {name=p10 lab=VCM}
C {lab_pin.sym} 1430 -1290 3 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -1190 1 0 {name=l38 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 -1380 0 1 {name=l39 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1470 -1100 0 1 {name=l40 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1430 -970 3 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -870 1 0 {name=l42 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 -1060 0 1 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1470 -780 0 1 {name=l44 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1430 -650 3 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -550 1 0 {name=l46 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 -740 0 1 {name=l47 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1470 -460 0 1 {name=l48 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1430 -330 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 -230 1 0 {name=l50 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 -420 0 1 {name=l51 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1470 -140 0 1 {name=l52 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1430 -10 3 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 90 1 0 {name=l54 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 -100 0 1 {name=l55 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1470 180 0 1 {name=l56 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1430 310 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1430 410 1 0 {name=l58 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1470 220 0 1 {name=l59 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1470 500 0 1 {name=l60 sig_type=std_logic lab=P2B}
C {iopin.sym} 1680 -1240 0 0 {name=p11 lab=BIN1P}
C {iopin.sym} 1680 360 0 0 {name=p12 lab=BIN1N}
C {iopin.sym} 1680 -120 0 0 {name=p13 lab=BD2P}
C {iopin.sym} 1680 -760 0 0 {name=p14 lab=BD2N}
C {opin.sym} 1680 560 0 0 {name=p15 lab=D}
