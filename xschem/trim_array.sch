v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=BP}
C {iopin.sym} -700 -370 0 0 {name=p2 lab=TOP}
C {iopin.sym} -700 -340 0 0 {name=p3 lab=VCM}
C {iopin.sym} -700 -310 0 0 {name=p4 lab=VSS}
C {ipin.sym} -700 -280 0 0 {name=p5 lab=CODE0}
C {ipin.sym} -700 -250 0 0 {name=p6 lab=CODE1}
C {ipin.sym} -700 -220 0 0 {name=p7 lab=CODE2}
C {ipin.sym} -700 -190 0 0 {name=p8 lab=CODE3}
C {ipin.sym} -700 -160 0 0 {name=p9 lab=CODE4}
C {ipin.sym} -700 -130 0 0 {name=p10 lab=CODEB0}
C {ipin.sym} -700 -100 0 0 {name=p11 lab=CODEB1}
C {ipin.sym} -700 -70 0 0 {name=p12 lab=CODEB2}
C {ipin.sym} -700 -40 0 0 {name=p13 lab=CODEB3}
C {ipin.sym} -700 -10 0 0 {name=p14 lab=CODEB4}
C {sg13g2_pr/cap_cmim.sym} -300 -250 0 0 {name=C0
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=1
spiceprefix=X
}
N -300 -280 -300 -310 {lab=MID}
N -300 -220 -300 -190 {lab=P0}
C {lab_pin.sym} -300 -310 3 0 {name=l23 sig_type=std_logic lab=MID}
C {lab_pin.sym} -300 -190 1 0 {name=l24 sig_type=std_logic lab=P0}
C {sg13g2_pr/cap_cmim.sym} -180 -250 0 0 {name=C1
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=2
spiceprefix=X
}
N -180 -280 -180 -310 {lab=MID}
N -180 -220 -180 -190 {lab=P1}
C {lab_pin.sym} -180 -310 3 0 {name=l28 sig_type=std_logic lab=MID}
C {lab_pin.sym} -180 -190 1 0 {name=l29 sig_type=std_logic lab=P1}
C {sg13g2_pr/cap_cmim.sym} -60 -250 0 0 {name=C2
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=4
spiceprefix=X
}
N -60 -280 -60 -310 {lab=MID}
N -60 -220 -60 -190 {lab=P2}
C {lab_pin.sym} -60 -310 3 0 {name=l33 sig_type=std_logic lab=MID}
C {lab_pin.sym} -60 -190 1 0 {name=l34 sig_type=std_logic lab=P2}
C {sg13g2_pr/cap_cmim.sym} 60 -250 0 0 {name=C3
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=8
spiceprefix=X
}
N 60 -280 60 -310 {lab=MID}
N 60 -220 60 -190 {lab=P3}
C {lab_pin.sym} 60 -310 3 0 {name=l38 sig_type=std_logic lab=MID}
C {lab_pin.sym} 60 -190 1 0 {name=l39 sig_type=std_logic lab=P3}
C {sg13g2_pr/cap_cmim.sym} 180 -250 0 0 {name=C4
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=16
spiceprefix=X
}
N 180 -280 180 -310 {lab=MID}
N 180 -220 180 -190 {lab=P4}
C {lab_pin.sym} 180 -310 3 0 {name=l43 sig_type=std_logic lab=MID}
C {lab_pin.sym} 180 -190 1 0 {name=l44 sig_type=std_logic lab=P4}
C {sg13g2_pr/cap_cmim.sym} 300 -250 0 0 {name=CS
model=cap_cmim
w=1.145e-6
l=1.145e-6
m=31
spiceprefix=X
}
N 300 -280 300 -310 {lab=MID}
N 300 -220 300 -190 {lab=TOP}
C {lab_pin.sym} 300 -310 3 0 {name=l48 sig_type=std_logic lab=MID}
C {lab_pin.sym} 300 -190 1 0 {name=l49 sig_type=std_logic lab=TOP}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 0 0 0 {name=MB0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 -30 -280 -50 {lab=P0}
C {lab_pin.sym} -280 -50 3 0 {name=l52 sig_type=std_logic lab=P0}
N -320 0 -340 0 {lab=CODE0}
C {lab_pin.sym} -340 0 0 0 {name=l54 sig_type=std_logic lab=CODE0}
N -280 30 -280 50 {lab=BP}
C {lab_pin.sym} -280 50 1 0 {name=l56 sig_type=std_logic lab=BP}
N -280 0 -260 0 {lab=VSS}
C {lab_pin.sym} -260 0 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 170 0 0 {name=MV0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -280 140 -280 120 {lab=P0}
C {lab_pin.sym} -280 120 3 0 {name=l61 sig_type=std_logic lab=P0}
N -320 170 -340 170 {lab=CODEB0}
C {lab_pin.sym} -340 170 0 0 {name=l63 sig_type=std_logic lab=CODEB0}
N -280 200 -280 220 {lab=VCM}
C {lab_pin.sym} -280 220 1 0 {name=l65 sig_type=std_logic lab=VCM}
N -280 170 -260 170 {lab=VSS}
C {lab_pin.sym} -260 170 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 0 0 0 {name=MB1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -130 -30 -130 -50 {lab=P1}
C {lab_pin.sym} -130 -50 3 0 {name=l70 sig_type=std_logic lab=P1}
N -170 0 -190 0 {lab=CODE1}
C {lab_pin.sym} -190 0 0 0 {name=l72 sig_type=std_logic lab=CODE1}
N -130 30 -130 50 {lab=BP}
C {lab_pin.sym} -130 50 1 0 {name=l74 sig_type=std_logic lab=BP}
N -130 0 -110 0 {lab=VSS}
C {lab_pin.sym} -110 0 2 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 170 0 0 {name=MV1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -130 140 -130 120 {lab=P1}
C {lab_pin.sym} -130 120 3 0 {name=l79 sig_type=std_logic lab=P1}
N -170 170 -190 170 {lab=CODEB1}
C {lab_pin.sym} -190 170 0 0 {name=l81 sig_type=std_logic lab=CODEB1}
N -130 200 -130 220 {lab=VCM}
C {lab_pin.sym} -130 220 1 0 {name=l83 sig_type=std_logic lab=VCM}
N -130 170 -110 170 {lab=VSS}
C {lab_pin.sym} -110 170 2 0 {name=l85 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 -30 20 -50 {lab=P2}
C {lab_pin.sym} 20 -50 3 0 {name=l88 sig_type=std_logic lab=P2}
N -20 0 -40 0 {lab=CODE2}
C {lab_pin.sym} -40 0 0 0 {name=l90 sig_type=std_logic lab=CODE2}
N 20 30 20 50 {lab=BP}
C {lab_pin.sym} 20 50 1 0 {name=l92 sig_type=std_logic lab=BP}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 170 0 0 {name=MV2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 140 20 120 {lab=P2}
C {lab_pin.sym} 20 120 3 0 {name=l97 sig_type=std_logic lab=P2}
N -20 170 -40 170 {lab=CODEB2}
C {lab_pin.sym} -40 170 0 0 {name=l99 sig_type=std_logic lab=CODEB2}
N 20 200 20 220 {lab=VCM}
C {lab_pin.sym} 20 220 1 0 {name=l101 sig_type=std_logic lab=VCM}
N 20 170 40 170 {lab=VSS}
C {lab_pin.sym} 40 170 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=MB3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 170 -30 170 -50 {lab=P3}
C {lab_pin.sym} 170 -50 3 0 {name=l106 sig_type=std_logic lab=P3}
N 130 0 110 0 {lab=CODE3}
C {lab_pin.sym} 110 0 0 0 {name=l108 sig_type=std_logic lab=CODE3}
N 170 30 170 50 {lab=BP}
C {lab_pin.sym} 170 50 1 0 {name=l110 sig_type=std_logic lab=BP}
N 170 0 190 0 {lab=VSS}
C {lab_pin.sym} 190 0 2 0 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 170 0 0 {name=MV3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 170 140 170 120 {lab=P3}
C {lab_pin.sym} 170 120 3 0 {name=l115 sig_type=std_logic lab=P3}
N 130 170 110 170 {lab=CODEB3}
C {lab_pin.sym} 110 170 0 0 {name=l117 sig_type=std_logic lab=CODEB3}
N 170 200 170 220 {lab=VCM}
C {lab_pin.sym} 170 220 1 0 {name=l119 sig_type=std_logic lab=VCM}
N 170 170 190 170 {lab=VSS}
C {lab_pin.sym} 190 170 2 0 {name=l121 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MB4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 -30 320 -50 {lab=P4}
C {lab_pin.sym} 320 -50 3 0 {name=l124 sig_type=std_logic lab=P4}
N 280 0 260 0 {lab=CODE4}
C {lab_pin.sym} 260 0 0 0 {name=l126 sig_type=std_logic lab=CODE4}
N 320 30 320 50 {lab=BP}
C {lab_pin.sym} 320 50 1 0 {name=l128 sig_type=std_logic lab=BP}
N 320 0 340 0 {lab=VSS}
C {lab_pin.sym} 340 0 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 170 0 0 {name=MV4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 320 140 320 120 {lab=P4}
C {lab_pin.sym} 320 120 3 0 {name=l133 sig_type=std_logic lab=P4}
N 280 170 260 170 {lab=CODEB4}
C {lab_pin.sym} 260 170 0 0 {name=l135 sig_type=std_logic lab=CODEB4}
N 320 200 320 220 {lab=VCM}
C {lab_pin.sym} 320 220 1 0 {name=l137 sig_type=std_logic lab=VCM}
N 320 170 340 170 {lab=VSS}
C {lab_pin.sym} 340 170 2 0 {name=l139 sig_type=std_logic lab=VSS}
T {trim array, top plates on MID} -300 -380 0 0 0.4 0.4 {}
T {BP side (CODEn)} -340 -80 0 0 0.3 0.3 {}
T {VCM side (CODEBn)} -340 90 0 0 0.3 0.3 {}
