v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} -300 -300 0 0 {name=C0
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 20 -300 0 0 {name=C1
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=2
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 340 -300 0 0 {name=C2
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=4
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 660 -300 0 0 {name=C3
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=8
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 980 -300 0 0 {name=C4
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=16
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1200 -380 3 0 {name=CS
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=31
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 -170 0 0 {name=MB0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -20 0 0 {name=MV0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} -240 -230 0 0 {name=l1 sig_type=std_logic lab=P0}
C {lab_pin.sym} -240 -170 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -170 0 0 {name=MB1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -20 0 0 {name=MV1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 80 -230 0 0 {name=l4 sig_type=std_logic lab=P1}
C {lab_pin.sym} 80 -170 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -20 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -170 0 0 {name=MB2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -20 0 0 {name=MV2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 400 -230 0 0 {name=l7 sig_type=std_logic lab=P2}
C {lab_pin.sym} 400 -170 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -20 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -170 0 0 {name=MB3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -20 0 0 {name=MV3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 720 -230 0 0 {name=l10 sig_type=std_logic lab=P3}
C {lab_pin.sym} 720 -170 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 -20 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 -170 0 0 {name=MB4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 -20 0 0 {name=MV4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 1040 -230 0 0 {name=l13 sig_type=std_logic lab=P4}
C {lab_pin.sym} 1040 -170 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -20 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -160 -380 0 0 {name=l16 sig_type=std_logic lab=MID}
C {iopin.sym} -460 -100 0 1 {name=p1 lab=BP}
C {iopin.sym} 1320 -380 0 0 {name=p2 lab=TOP}
C {iopin.sym} -460 60 0 1 {name=p3 lab=VCM}
C {iopin.sym} -460 160 0 1 {name=p4 lab=VSS}
C {ipin.sym} -360 -170 0 0 {name=p5 lab=CODE0}
C {ipin.sym} -40 -170 0 0 {name=p6 lab=CODE1}
C {ipin.sym} 280 -170 0 0 {name=p7 lab=CODE2}
C {ipin.sym} 600 -170 0 0 {name=p8 lab=CODE3}
C {ipin.sym} 920 -170 0 0 {name=p9 lab=CODE4}
C {ipin.sym} -260 -20 0 0 {name=p10 lab=CODEB0}
C {ipin.sym} 60 -20 0 0 {name=p11 lab=CODEB1}
C {ipin.sym} 380 -20 0 0 {name=p12 lab=CODEB2}
C {ipin.sym} 700 -20 0 0 {name=p13 lab=CODEB3}
C {ipin.sym} 1020 -20 0 0 {name=p14 lab=CODEB4}
N -300 -380 -300 -330 {}
N -300 -270 -300 -230 {}
N -300 -230 -300 -200 {}
N -300 -230 -240 -230 {}
N -240 -230 -180 -230 {}
N -180 -230 -180 -50 {}
N -300 -140 -300 -100 {}
N -180 10 -180 60 {}
N -360 -170 -340 -170 {}
N -260 -20 -220 -20 {}
N -300 -170 -240 -170 {}
N -180 -20 -120 -20 {}
N 20 -380 20 -330 {}
N 20 -270 20 -230 {}
N 20 -230 20 -200 {}
N 20 -230 80 -230 {}
N 80 -230 140 -230 {}
N 140 -230 140 -50 {}
N 20 -140 20 -100 {}
N 140 10 140 60 {}
N -40 -170 -20 -170 {}
N 60 -20 100 -20 {}
N 20 -170 80 -170 {}
N 140 -20 200 -20 {}
N 340 -380 340 -330 {}
N 340 -270 340 -230 {}
N 340 -230 340 -200 {}
N 340 -230 400 -230 {}
N 400 -230 460 -230 {}
N 460 -230 460 -50 {}
N 340 -140 340 -100 {}
N 460 10 460 60 {}
N 280 -170 300 -170 {}
N 380 -20 420 -20 {}
N 340 -170 400 -170 {}
N 460 -20 520 -20 {}
N 660 -380 660 -330 {}
N 660 -270 660 -230 {}
N 660 -230 660 -200 {}
N 660 -230 720 -230 {}
N 720 -230 780 -230 {}
N 780 -230 780 -50 {}
N 660 -140 660 -100 {}
N 780 10 780 60 {}
N 600 -170 620 -170 {}
N 700 -20 740 -20 {}
N 660 -170 720 -170 {}
N 780 -20 840 -20 {}
N 980 -380 980 -330 {}
N 980 -270 980 -230 {}
N 980 -230 980 -200 {}
N 980 -230 1040 -230 {}
N 1040 -230 1100 -230 {}
N 1100 -230 1100 -50 {}
N 980 -140 980 -100 {}
N 1100 10 1100 60 {}
N 920 -170 940 -170 {}
N 1020 -20 1060 -20 {}
N 980 -170 1040 -170 {}
N 1100 -20 1160 -20 {}
N -300 -380 -160 -380 {}
N -160 -380 20 -380 {}
N 20 -380 340 -380 {}
N 340 -380 660 -380 {}
N 660 -380 980 -380 {}
N 980 -380 1170 -380 {}
N 1230 -380 1320 -380 {}
N -460 -100 -300 -100 {}
N -300 -100 20 -100 {}
N 20 -100 340 -100 {}
N 340 -100 660 -100 {}
N 660 -100 980 -100 {}
N -460 60 -180 60 {}
N -180 60 140 60 {}
N 140 60 460 60 {}
N 460 60 780 60 {}
N 780 60 1100 60 {}
T {trim array, top plates on MID} -300 -500 0 0 0.4 0.4 {}
T {BP side (CODEn)} -460 -215 0 0 0.3 0.3 {}
T {VCM side (CODEBn)} -460 -70 0 0 0.3 0.3 {}
