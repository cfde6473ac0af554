v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -580 -180 -580 -210 {lab=TAIL}
N -580 -120 -580 -90 {lab=FN}
N -620 -150 -650 -150 {lab=INP}
N -580 -150 -550 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -150 0 0 {name=M1
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -330 -180 -330 -210 {lab=TAIL}
N -330 -120 -330 -90 {lab=FP}
N -370 -150 -400 -150 {lab=INN}
N -330 -150 -300 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -350 -150 0 0 {name=M2
l=0.45u
w=48u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -480 -430 -480 -460 {lab=AVDD}
N -480 -370 -480 -340 {lab=TAIL}
N -520 -400 -550 -400 {lab=VBP}
N -480 -400 -450 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 -400 0 0 {name=M3
l=1u
w=200u
ng=20
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -80 -430 -80 -460 {lab=AVDD}
N -80 -370 -80 -340 {lab=UN}
N -120 -400 -150 -400 {lab=VBP}
N -80 -400 -50 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -400 0 0 {name=M4
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 270 -430 270 -460 {lab=AVDD}
N 270 -370 270 -340 {lab=UP}
N 230 -400 200 -400 {lab=VBP}
N 270 -400 300 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -400 0 0 {name=M5
l=1u
w=100u
ng=10
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -80 -180 -80 -210 {lab=UN}
N -80 -120 -80 -90 {lab=OUTN}
N -120 -150 -150 -150 {lab=VCM}
N -80 -150 -50 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -150 0 0 {name=M6
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 270 -180 270 -210 {lab=UP}
N 270 -120 270 -90 {lab=OUTP}
N 230 -150 200 -150 {lab=VCM}
N 270 -150 300 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -150 0 0 {name=M7
l=0.45u
w=30u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N -80 70 -80 40 {lab=OUTN}
N -80 130 -80 160 {lab=FN}
N -120 100 -150 100 {lab=VCM}
N -80 100 -50 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 100 0 0 {name=M8
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 270 70 270 40 {lab=OUTP}
N 270 130 270 160 {lab=FP}
N 230 100 200 100 {lab=VCM}
N 270 100 300 100 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 100 0 0 {name=M9
l=0.5u
w=30u
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -80 320 -80 290 {lab=FN}
N -80 380 -80 410 {lab=VSS}
N -120 350 -150 350 {lab=IBIAS}
N -80 350 -50 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 350 0 0 {name=M10
l=3u
w=33.12u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 270 320 270 290 {lab=FP}
N 270 380 270 410 {lab=VSS}
N 230 350 200 350 {lab=IBIAS}
N 270 350 300 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 350 0 0 {name=M11
l=3u
w=33.12u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 320 470 290 {lab=FN}
N 470 380 470 410 {lab=VSS}
N 430 350 400 350 {lab=CMB}
N 470 350 500 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 350 0 0 {name=M12
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 720 320 720 290 {lab=FP}
N 720 380 720 410 {lab=VSS}
N 680 350 650 350 {lab=CMB}
N 720 350 750 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=M13
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 670 -180 670 -210 {lab=CTA}
N 670 -120 670 -90 {lab=VSS}
N 630 -150 600 -150 {lab=OUTP}
N 670 -150 700 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -150 0 0 {name=MC1
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -180 920 -210 {lab=CTA}
N 920 -120 920 -90 {lab=CMB}
N 880 -150 850 -150 {lab=VCM}
N 920 -150 950 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -150 0 0 {name=MC2
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1170 -180 1170 -210 {lab=CTB}
N 1170 -120 1170 -90 {lab=VSS}
N 1130 -150 1100 -150 {lab=OUTN}
N 1170 -150 1200 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -150 0 0 {name=MC3
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1420 -180 1420 -210 {lab=CTB}
N 1420 -120 1420 -90 {lab=CMB}
N 1380 -150 1350 -150 {lab=VCM}
N 1420 -150 1450 -150 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -150 0 0 {name=MC4
l=1u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 770 -430 770 -460 {lab=AVDD}
N 770 -370 770 -340 {lab=CTA}
N 730 -400 700 -400 {lab=VBP}
N 770 -400 800 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -400 0 0 {name=MC5
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1270 -430 1270 -460 {lab=AVDD}
N 1270 -370 1270 -340 {lab=CTB}
N 1230 -400 1200 -400 {lab=VBP}
N 1270 -400 1300 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1250 -400 0 0 {name=MC6
l=1u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 320 920 290 {lab=CMB}
N 920 380 920 410 {lab=VSS}
N 880 350 850 350 {lab=CMB}
N 920 350 950 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 0 {name=MC7
l=1u
w=3u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -880 320 -880 290 {lab=IBIAS}
N -880 380 -880 410 {lab=VSS}
N -920 350 -950 350 {lab=IBIAS}
N -880 350 -850 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 350 0 0 {name=MB1
l=3u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -630 320 -630 290 {lab=VBP}
N -630 380 -630 410 {lab=VSS}
N -670 350 -700 350 {lab=IBIAS}
N -630 350 -600 350 {lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -650 350 0 0 {name=MB2
l=3u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N -880 -430 -880 -460 {lab=AVDD}
N -880 -370 -880 -340 {lab=VBP}
N -920 -400 -950 -400 {lab=VBP}
N -880 -400 -850 -400 {lab=AVDD}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -400 0 0 {name=MB3
l=1u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -580 -210 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -580 -90 0 1 {name=l2 sig_type=std_logic lab=FN}
C {lab_pin.sym} -650 -150 0 0 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} -550 -150 0 1 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -330 -210 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -330 -90 0 1 {name=l6 sig_type=std_logic lab=FP}
C {lab_pin.sym} -400 -150 0 0 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} -300 -150 0 1 {name=l8 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -480 -460 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -480 -340 0 1 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -550 -400 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -450 -400 0 1 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -80 -460 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -80 -340 0 1 {name=l14 sig_type=std_logic lab=UN}
C {lab_pin.sym} -150 -400 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -50 -400 0 1 {name=l16 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 270 -460 0 1 {name=l17 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 270 -340 0 1 {name=l18 sig_type=std_logic lab=UP}
C {lab_pin.sym} 200 -400 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 300 -400 0 1 {name=l20 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -80 -210 0 1 {name=l21 sig_type=std_logic lab=UN}
C {lab_pin.sym} -80 -90 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -150 -150 0 0 {name=l23 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -50 -150 0 1 {name=l24 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 270 -210 0 1 {name=l25 sig_type=std_logic lab=UP}
C {lab_pin.sym} 270 -90 0 1 {name=l26 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 200 -150 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 -150 0 1 {name=l28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -80 40 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -80 160 0 1 {name=l30 sig_type=std_logic lab=FN}
C {lab_pin.sym} -150 100 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -50 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 40 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 270 160 0 1 {name=l34 sig_type=std_logic lab=FP}
C {lab_pin.sym} 200 100 0 0 {name=l35 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 300 100 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 290 0 1 {name=l37 sig_type=std_logic lab=FN}
C {lab_pin.sym} -80 410 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -150 350 0 0 {name=l39 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -50 350 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 290 0 1 {name=l41 sig_type=std_logic lab=FP}
C {lab_pin.sym} 270 410 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 350 0 0 {name=l43 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 300 350 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -210 0 1 {name=l45 sig_type=std_logic lab=CTA}
C {lab_pin.sym} 670 -90 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -150 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 700 -150 0 1 {name=l48 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 920 -210 0 1 {name=l49 sig_type=std_logic lab=CTA}
C {lab_pin.sym} 920 -90 0 1 {name=l50 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 850 -150 0 0 {name=l51 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 950 -150 0 1 {name=l52 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1170 -210 0 1 {name=l53 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1170 -90 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 -150 0 0 {name=l55 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 -150 0 1 {name=l56 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1420 -210 0 1 {name=l57 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1420 -90 0 1 {name=l58 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 1350 -150 0 0 {name=l59 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1450 -150 0 1 {name=l60 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 770 -460 0 1 {name=l61 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 770 -340 0 1 {name=l62 sig_type=std_logic lab=CTA}
C {lab_pin.sym} 700 -400 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 800 -400 0 1 {name=l64 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1270 -460 0 1 {name=l65 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 1270 -340 0 1 {name=l66 sig_type=std_logic lab=CTB}
C {lab_pin.sym} 1200 -400 0 0 {name=l67 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1300 -400 0 1 {name=l68 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 920 290 0 1 {name=l69 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 920 410 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 350 0 0 {name=l71 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 950 350 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 290 0 1 {name=l73 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -880 410 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -950 350 0 0 {name=l75 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -850 350 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -630 290 0 1 {name=l77 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -630 410 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -700 350 0 0 {name=l79 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -600 350 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 -460 0 1 {name=l81 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -880 -340 0 1 {name=l82 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -950 -400 0 0 {name=l83 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -850 -400 0 1 {name=l84 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 470 290 0 1 {name=l85 sig_type=std_logic lab=FN}
C {lab_pin.sym} 470 410 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 350 0 0 {name=l87 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 500 350 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 290 0 1 {name=l89 sig_type=std_logic lab=FP}
C {lab_pin.sym} 720 410 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 350 0 0 {name=l91 sig_type=std_logic lab=CMB}
C {lab_pin.sym} 750 350 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {iopin.sym} -1300 -400 0 0 {name=p1 lab=AVDD}
C {iopin.sym} -1300 -350 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1300 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} -1300 -250 0 0 {name=p4 lab=INN}
C {opin.sym} -1300 -200 0 0 {name=p5 lab=OUTP}
C {opin.sym} -1300 -150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -1300 -100 0 0 {name=p7 lab=VCM}
C {ipin.sym} -1300 -50 0 0 {name=p8 lab=IBIAS}
T {bias} -960 -520 0 0 0.4 0.4 {}
T {input pair and folded cascode} -660 -520 0 0 0.4 0.4 {}
T {common-mode feedback} 630 -520 0 0 0.4 0.4 {}
