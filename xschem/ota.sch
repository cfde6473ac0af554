v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} -180 -390 0 0 {name=M1
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -390 0 1 {name=M2
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -520 0 0 {name=M3
l=1u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -520 0 1 {name=M4
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -520 0 0 {name=M5
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -300 0 0 {name=M6
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -300 0 1 {name=M7
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 -160 0 0 {name=M8
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -160 0 1 {name=M9
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -420 0 0 1 {name=M10
l=3u
w=33.12u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M11
l=3u
w=33.12u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -660 0 0 0 {name=M12
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 0 0 1 {name=M13
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -390 0 0 {name=MC1
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -390 0 1 {name=MC2
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -390 0 1 {name=MC3
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -390 0 0 {name=MC4
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -520 0 1 {name=MC5
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -520 0 0 {name=MC6
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 0 0 0 {name=MC7
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 1 {name=MB1
l=3u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 0 0 0 {name=MB2
l=3u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -820 -520 0 0 {name=MB3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -760 -470 0 1 {name=l1 sig_type=std_logic lab=VBP}
C {lab_wire.sym} -80 -440 0 0 {name=l2 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 0 -320 3 0 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -220 -500 1 0 {name=l4 sig_type=std_logic lab=VBP}
C {lab_wire.sym} -440 -400 0 0 {name=l5 sig_type=std_logic lab=UN}
C {lab_pin.sym} -380 -300 0 1 {name=l6 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -380 -160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -300 -80 0 0 {name=l8 sig_type=std_logic lab=FN}
C {lab_pin.sym} -710 0 0 0 {name=l9 sig_type=std_logic lab=CMB}
C {lab_wire.sym} 440 -400 0 0 {name=l10 sig_type=std_logic lab=UP}
C {lab_pin.sym} 380 -300 0 0 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 -230 0 1 {name=l12 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 -160 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 300 -80 0 0 {name=l14 sig_type=std_logic lab=FP}
C {lab_pin.sym} 710 0 0 1 {name=l15 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 0 40 3 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1000 -500 1 0 {name=l17 sig_type=std_logic lab=VBP}
C {lab_wire.sym} 785 -440 0 0 {name=l18 sig_type=std_logic lab=CTA}
C {lab_wire.sym} 1215 -440 0 0 {name=l19 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 830 -300 3 0 {name=l20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1170 -300 3 0 {name=l21 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 670 -390 0 0 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1330 -390 0 1 {name=l23 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1000 -340 3 0 {name=l24 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1000 -130 1 0 {name=l25 sig_type=std_logic lab=CMB}
C {iopin.sym} -1000 -600 0 1 {name=p1 lab=AVDD}
C {iopin.sym} -1000 100 0 1 {name=p2 lab=VSS}
C {ipin.sym} -280 -390 0 0 {name=p3 lab=INP}
C {ipin.sym} 280 -390 0 1 {name=p4 lab=INN}
C {opin.sym} 340 -230 0 1 {name=p5 lab=OUTP}
C {opin.sym} -340 -230 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -520 -230 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1000 -120 0 0 {name=p8 lab=IBIAS}
N -1000 -600 -800 -600 {}
N -800 -600 -770 -600 {}
N -770 -600 -470 -600 {}
N -470 -600 -440 -600 {}
N -440 -600 0 -600 {}
N 0 -600 30 -600 {}
N 30 -600 440 -600 {}
N 440 -600 470 -600 {}
N 470 -600 800 -600 {}
N 800 -600 830 -600 {}
N 830 -600 1170 -600 {}
N 1170 -600 1200 -600 {}
N 1200 -600 1360 -600 {}
N -1000 100 -950 100 {}
N -950 100 -920 100 {}
N -920 100 -800 100 {}
N -800 100 -770 100 {}
N -770 100 -640 100 {}
N -640 100 -610 100 {}
N -610 100 -470 100 {}
N -470 100 -440 100 {}
N -440 100 440 100 {}
N 440 100 470 100 {}
N 470 100 610 100 {}
N 610 100 640 100 {}
N 640 100 740 100 {}
N 740 100 1000 100 {}
N 1000 100 1030 100 {}
N 1030 100 1260 100 {}
N 1260 100 1360 100 {}
N -1000 -120 -920 -120 {}
N -920 -120 -920 -60 {}
N -920 -60 -920 -30 {}
N -880 0 -860 0 {}
N -860 0 -840 0 {}
N -860 -60 -860 0 {}
N -920 -60 -860 -60 {}
N -920 30 -920 100 {}
N -950 0 -920 0 {}
N -950 0 -950 100 {}
N -800 30 -800 100 {}
N -800 0 -770 0 {}
N -770 0 -770 100 {}
N -800 -490 -800 -470 {}
N -800 -470 -800 -30 {}
N -840 -520 -840 -470 {}
N -840 -470 -800 -470 {}
N -800 -470 -760 -470 {}
N -800 -600 -800 -550 {}
N -800 -520 -770 -520 {}
N -770 -600 -770 -520 {}
N 0 -600 0 -550 {}
N 0 -520 30 -520 {}
N 30 -600 30 -520 {}
N 0 -490 0 -440 {}
N -160 -440 -160 -420 {}
N -160 -440 -80 -440 {}
N -80 -440 0 -440 {}
N 0 -440 160 -440 {}
N 160 -440 160 -420 {}
N -160 -390 0 -390 {}
N 0 -390 160 -390 {}
N 0 -390 0 -320 {}
N -280 -390 -200 -390 {}
N 200 -390 280 -390 {}
N -440 -600 -440 -550 {}
N -470 -520 -440 -520 {}
N -470 -600 -470 -520 {}
N 440 -600 440 -550 {}
N 440 -520 470 -520 {}
N 470 -600 470 -520 {}
N -400 -520 -400 -470 {}
N -400 -470 -220 -470 {}
N -220 -470 -40 -470 {}
N -40 -470 400 -470 {}
N 400 -520 400 -470 {}
N -40 -520 -40 -470 {}
N -220 -500 -220 -470 {}
N -440 -490 -440 -400 {}
N -440 -400 -440 -330 {}
N -440 -300 -380 -300 {}
N -440 -270 -440 -230 {}
N -440 -230 -440 -190 {}
N -440 -230 -340 -230 {}
N -480 -300 -480 -230 {}
N -480 -230 -480 -160 {}
N -520 -230 -480 -230 {}
N -440 -160 -380 -160 {}
N -440 -130 -440 -80 {}
N -440 -80 -440 -30 {}
N -160 -360 -160 -80 {}
N -440 -80 -300 -80 {}
N -300 -80 -160 -80 {}
N -640 -80 -640 -30 {}
N -640 -80 -440 -80 {}
N -440 30 -440 100 {}
N -470 0 -440 0 {}
N -470 0 -470 100 {}
N -640 30 -640 100 {}
N -640 0 -610 0 {}
N -610 0 -610 100 {}
N -710 0 -680 0 {}
N 440 -490 440 -400 {}
N 440 -400 440 -330 {}
N 380 -300 440 -300 {}
N 440 -270 440 -230 {}
N 440 -230 440 -190 {}
N 340 -230 440 -230 {}
N 480 -300 480 -230 {}
N 480 -230 480 -160 {}
N 480 -230 520 -230 {}
N 380 -160 440 -160 {}
N 440 -130 440 -80 {}
N 440 -80 440 -30 {}
N 160 -360 160 -80 {}
N 160 -80 300 -80 {}
N 300 -80 440 -80 {}
N 640 -80 640 -30 {}
N 440 -80 640 -80 {}
N 440 30 440 100 {}
N 440 0 470 0 {}
N 470 0 470 100 {}
N 640 30 640 100 {}
N 610 0 640 0 {}
N 610 0 610 100 {}
N 680 0 710 0 {}
N -400 0 0 0 {}
N 0 0 400 0 {}
N 0 0 0 40 {}
N 830 -600 830 -550 {}
N 800 -520 830 -520 {}
N 800 -600 800 -520 {}
N 1170 -600 1170 -550 {}
N 1170 -520 1200 -520 {}
N 1200 -600 1200 -520 {}
N 870 -520 870 -470 {}
N 870 -470 1000 -470 {}
N 1000 -470 1130 -470 {}
N 1130 -520 1130 -470 {}
N 1000 -500 1000 -470 {}
N 830 -490 830 -440 {}
N 740 -440 740 -420 {}
N 740 -440 785 -440 {}
N 785 -440 830 -440 {}
N 830 -440 920 -440 {}
N 920 -440 920 -420 {}
N 1170 -490 1170 -440 {}
N 1080 -440 1080 -420 {}
N 1080 -440 1170 -440 {}
N 1170 -440 1215 -440 {}
N 1215 -440 1260 -440 {}
N 1260 -440 1260 -420 {}
N 740 -390 830 -390 {}
N 830 -390 920 -390 {}
N 830 -390 830 -300 {}
N 1080 -390 1170 -390 {}
N 1170 -390 1260 -390 {}
N 1170 -390 1170 -300 {}
N 670 -390 700 -390 {}
N 1300 -390 1330 -390 {}
N 960 -390 1000 -390 {}
N 1000 -390 1040 -390 {}
N 1000 -390 1000 -340 {}
N 740 -360 740 100 {}
N 1260 -360 1260 100 {}
N 920 -360 920 -80 {}
N 920 -80 1000 -80 {}
N 1000 -80 1080 -80 {}
N 1080 -360 1080 -80 {}
N 1000 -80 1000 -50 {}
N 1000 -50 1000 -30 {}
N 960 -50 960 0 {}
N 960 -50 1000 -50 {}
N 1000 -130 1000 -80 {}
N 1000 30 1000 100 {}
N 1000 0 1030 0 {}
N 1030 0 1030 100 {}
T {bias} -960 -680 0 0 0.4 0.4 {}
T {input pair and folded cascode} -300 -680 0 0 0.4 0.4 {}
T {common-mode feedback} 800 -680 0 0 0.4 0.4 {}
