v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resonator 1} -680 -340 0 0 0.4 0.4 {}
T {resonator 2} 520 -340 0 0 0.4 0.4 {}
T {quantizer and DAC} 920 -340 0 0 0.4 0.4 {}
T {trim complements} -1080 10 0 0 0.3 0.3 {}
T {trim complements} 120 10 0 0 0.3 0.3 {}
T {clock phases} -1080 280 0 0 0.3 0.3 {}
T {OTA bias} -700 340 0 0 0.3 0.3 {}
N -1200 -230 -720 -230 {}
N -1200 -210 -720 -210 {}
N -480 -230 -460 -230 {}
N -480 -210 -460 -210 {}
N -480 -130 -460 -130 {}
N -600 -270 -600 -290 {}
N 600 -270 600 -290 {}
N -600 270 -600 290 {}
N 600 270 600 290 {}
N -720 -130 -740 -130 {}
N 480 -130 460 -130 {}
N -720 -110 -740 -110 {}
N 480 -110 460 -110 {}
N -720 -90 -740 -90 {}
N 480 -90 460 -90 {}
N -720 -70 -740 -70 {}
N 480 -70 460 -70 {}
N -720 -50 -740 -50 {}
N 480 -50 460 -50 {}
N -720 -30 -740 -30 {}
N 480 -30 460 -30 {}
N -480 -190 -360 -190 {}
N -360 -190 -360 -230 {}
N -360 -230 480 -230 {}
N -480 -170 -340 -170 {}
N -340 -170 -340 -210 {}
N -340 -210 480 -210 {}
N -780 10 -720 10 {}
N -1100 110 -1120 110 {}
N -900 110 -810 110 {}
N -810 110 -720 110 {}
N -780 30 -720 30 {}
N -1100 130 -1120 130 {}
N -900 130 -810 130 {}
N -810 130 -720 130 {}
N -780 50 -720 50 {}
N -1100 150 -1120 150 {}
N -900 150 -810 150 {}
N -810 150 -720 150 {}
N -780 70 -720 70 {}
N -1100 170 -1120 170 {}
N -900 170 -810 170 {}
N -810 170 -720 170 {}
N -780 90 -720 90 {}
N -1100 190 -1120 190 {}
N -900 190 -810 190 {}
N -810 190 -720 190 {}
N -1000 70 -1000 50 {}
N -1000 230 -1000 250 {}
N 420 10 480 10 {}
N 100 110 80 110 {}
N 300 110 390 110 {}
N 390 110 480 110 {}
N 420 30 480 30 {}
N 100 130 80 130 {}
N 300 130 390 130 {}
N 390 130 480 130 {}
N 420 50 480 50 {}
N 100 150 80 150 {}
N 300 150 390 150 {}
N 390 150 480 150 {}
N 420 70 480 70 {}
N 100 170 80 170 {}
N 300 170 390 170 {}
N 390 170 480 170 {}
N 420 90 480 90 {}
N 100 190 80 190 {}
N 300 190 390 190 {}
N 390 190 480 190 {}
N 200 70 200 50 {}
N 200 230 200 250 {}
N 720 -230 740 -230 {}
N 720 -210 740 -210 {}
N 720 -130 740 -130 {}
N 720 -190 820 -190 {}
N 820 -190 900 -190 {}
N 720 -170 840 -170 {}
N 840 -170 900 -170 {}
N 900 -250 880 -250 {}
N 900 -230 880 -230 {}
N 900 -210 880 -210 {}
N 900 -150 880 -150 {}
N 900 -130 800 -130 {}
N 800 -130 800 220 {}
N 800 220 900 220 {}
N 900 120 880 120 {}
N 900 140 880 140 {}
N 900 160 880 160 {}
N 900 180 880 180 {}
N 900 200 880 200 {}
N 900 240 880 240 {}
N 900 260 880 260 {}
N 900 280 880 280 {}
N 900 300 880 300 {}
N 900 400 880 400 {}
N 880 400 880 460 {}
N 880 460 1200 460 {}
N 900 320 800 320 {}
N 800 320 800 700 {}
N 800 700 -1250 700 {}
N -1250 700 -1250 -190 {}
N -1250 -190 -720 -190 {}
N 900 340 820 340 {}
N 820 340 820 720 {}
N 820 720 -1270 720 {}
N -1270 720 -1270 -170 {}
N -1270 -170 -720 -170 {}
N 900 360 840 360 {}
N 840 360 840 740 {}
N 840 740 -330 740 {}
N -330 740 -330 -190 {}
N -330 -190 480 -190 {}
N 900 380 860 380 {}
N 860 380 860 760 {}
N 860 760 -310 760 {}
N -310 760 -310 -170 {}
N -310 -170 480 -170 {}
N -1160 340 -1100 340 {}
N -1100 360 -1120 360 {}
N -1100 380 -1120 380 {}
N -1100 400 -1120 400 {}
N -1100 420 -1120 420 {}
N -1100 440 -1120 440 {}
N -1100 460 -1120 460 {}
N -1100 480 -1120 480 {}
N -1100 500 -1120 500 {}
N -800 440 -740 440 {}
N -640 400 -640 380 {}
N -640 560 -640 580 {}
N -540 440 -440 440 {}
N -440 440 -440 -110 {}
N -440 -110 -480 -110 {}
N -540 460 -420 460 {}
N -420 460 -420 -90 {}
N -420 -90 -480 -90 {}
N -540 480 760 480 {}
N 760 480 760 -110 {}
N 760 -110 720 -110 {}
N -540 500 780 500 {}
N 780 500 780 -90 {}
N 780 -90 720 -90 {}
C {resonator1.sym} -600 0 0 0 {name=XR1}
C {resonator2.sym} 600 0 0 0 {name=XR2}
C {comparator.sym} 1000 -270 0 0 {name=XCMP}
C {dac.sym} 1000 100 0 0 {name=XDAC}
C {clock_gen.sym} -1000 320 0 0 {name=XCLK}
C {trim_inverters.sym} -1000 110 0 0 {name=XT1}
C {trim_inverters.sym} 200 110 0 0 {name=XT2}
C {bias.sym} -640 420 0 0 {name=XBIAS}
C {ipin.sym} -1200 -230 0 0 {name=p1 lab=INP}
C {ipin.sym} -1200 -210 0 0 {name=p2 lab=INN}
C {iopin.sym} -1160 -480 0 1 {name=p3 lab=AVDD}
C {iopin.sym} -1160 -450 0 1 {name=p4 lab=DVDD}
C {iopin.sym} -1160 -420 0 1 {name=p5 lab=VSS}
C {ipin.sym} -980 -480 0 0 {name=p6 lab=VREFP}
C {ipin.sym} -980 -450 0 0 {name=p7 lab=VREFN}
C {ipin.sym} -980 -420 0 0 {name=p8 lab=VCM}
C {lab_pin.sym} -460 -230 0 1 {name=l9 sig_type=std_logic lab=A1P}
C {lab_pin.sym} -460 -210 0 1 {name=l10 sig_type=std_logic lab=A1N}
C {lab_pin.sym} -460 -130 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -600 -290 3 0 {name=l12 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 600 -290 3 0 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -600 290 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 290 1 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -740 -130 0 0 {name=l16 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 460 -130 0 0 {name=l17 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -740 -110 0 0 {name=l18 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} 460 -110 0 0 {name=l19 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} -740 -90 0 0 {name=l20 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 460 -90 0 0 {name=l21 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -740 -70 0 0 {name=l22 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 460 -70 0 0 {name=l23 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -740 -50 0 0 {name=l24 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} 460 -50 0 0 {name=l25 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} -740 -30 0 0 {name=l26 sig_type=std_logic lab=PHI2B}
C {lab_pin.sym} 460 -30 0 0 {name=l27 sig_type=std_logic lab=PHI2B}
C {lab_wire.sym} -360 -230 0 0 {name=l28 sig_type=std_logic lab=B1P}
C {lab_wire.sym} -340 -210 0 0 {name=l29 sig_type=std_logic lab=B1N}
C {ipin.sym} -780 10 0 0 {name=p30 lab=TRIM1_0}
C {lab_pin.sym} -1120 110 0 0 {name=l31 sig_type=std_logic lab=TRIM1_0}
C {lab_wire.sym} -810 110 0 0 {name=l32 sig_type=std_logic lab=TRIM1B_0}
C {ipin.sym} -780 30 0 0 {name=p33 lab=TRIM1_1}
C {lab_pin.sym} -1120 130 0 0 {name=l34 sig_type=std_logic lab=TRIM1_1}
C {lab_wire.sym} -810 130 0 0 {name=l35 sig_type=std_logic lab=TRIM1B_1}
C {ipin.sym} -780 50 0 0 {name=p36 lab=TRIM1_2}
C {lab_pin.sym} -1120 150 0 0 {name=l37 sig_type=std_logic lab=TRIM1_2}
C {lab_wire.sym} -810 150 0 0 {name=l38 sig_type=std_logic lab=TRIM1B_2}
C {ipin.sym} -780 70 0 0 {name=p39 lab=TRIM1_3}
C {lab_pin.sym} -1120 170 0 0 {name=l40 sig_type=std_logic lab=TRIM1_3}
C {lab_wire.sym} -810 170 0 0 {name=l41 sig_type=std_logic lab=TRIM1B_3}
C {ipin.sym} -780 90 0 0 {name=p42 lab=TRIM1_4}
C {lab_pin.sym} -1120 190 0 0 {name=l43 sig_type=std_logic lab=TRIM1_4}
C {lab_wire.sym} -810 190 0 0 {name=l44 sig_type=std_logic lab=TRIM1B_4}
C {lab_pin.sym} -1000 50 3 0 {name=l45 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -1000 250 1 0 {name=l46 sig_type=std_logic lab=VSS}
C {ipin.sym} 420 10 0 0 {name=p47 lab=TRIM2_0}
C {lab_pin.sym} 80 110 0 0 {name=l48 sig_type=std_logic lab=TRIM2_0}
C {lab_wire.sym} 390 110 0 0 {name=l49 sig_type=std_logic lab=TRIM2B_0}
C {ipin.sym} 420 30 0 0 {name=p50 lab=TRIM2_1}
C {lab_pin.sym} 80 130 0 0 {name=l51 sig_type=std_logic lab=TRIM2_1}
C {lab_wire.sym} 390 130 0 0 {name=l52 sig_type=std_logic lab=TRIM2B_1}
C {ipin.sym} 420 50 0 0 {name=p53 lab=TRIM2_2}
C {lab_pin.sym} 80 150 0 0 {name=l54 sig_type=std_logic lab=TRIM2_2}
C {lab_wire.sym} 390 150 0 0 {name=l55 sig_type=std_logic lab=TRIM2B_2}
C {ipin.sym} 420 70 0 0 {name=p56 lab=TRIM2_3}
C {lab_pin.sym} 80 170 0 0 {name=l57 sig_type=std_logic lab=TRIM2_3}
C {lab_wire.sym} 390 170 0 0 {name=l58 sig_type=std_logic lab=TRIM2B_3}
C {ipin.sym} 420 90 0 0 {name=p59 lab=TRIM2_4}
C {lab_pin.sym} 80 190 0 0 {name=l60 sig_type=std_logic lab=TRIM2_4}
C {lab_wire.sym} 390 190 0 0 {name=l61 sig_type=std_logic lab=TRIM2B_4}
C {lab_pin.sym} 200 50 3 0 {name=l62 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 200 250 1 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 -230 0 1 {name=l64 sig_type=std_logic lab=A2P}
C {lab_pin.sym} 740 -210 0 1 {name=l65 sig_type=std_logic lab=A2N}
C {lab_pin.sym} 740 -130 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {lab_wire.sym} 820 -190 0 0 {name=l67 sig_type=std_logic lab=B2P}
C {lab_wire.sym} 840 -170 0 0 {name=l68 sig_type=std_logic lab=B2N}
C {lab_pin.sym} 880 -250 0 0 {name=l69 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 880 -230 0 0 {name=l70 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 880 -210 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -150 0 0 {name=l72 sig_type=std_logic lab=PHI1}
C {noconn.sym} 900 -110 0 1 {name=l0}
C {lab_wire.sym} 800 220 0 0 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 880 120 0 0 {name=l74 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 880 140 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l76 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 880 180 0 0 {name=l77 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 880 200 0 0 {name=l78 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 240 0 0 {name=l79 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} 880 260 0 0 {name=l80 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} 880 280 0 0 {name=l81 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} 880 300 0 0 {name=l82 sig_type=std_logic lab=PHI2B}
C {opin.sym} 1200 460 0 0 {name=p83 lab=OUT}
C {lab_wire.sym} -1250 -190 0 0 {name=l84 sig_type=std_logic lab=DAC1P}
C {lab_wire.sym} -1270 -170 0 0 {name=l85 sig_type=std_logic lab=DAC1N}
C {lab_wire.sym} -330 -190 0 0 {name=l86 sig_type=std_logic lab=DAC2P}
C {lab_wire.sym} -310 -170 0 0 {name=l87 sig_type=std_logic lab=DAC2N}
C {ipin.sym} -1160 340 0 0 {name=p88 lab=CLK}
C {lab_pin.sym} -1120 360 0 0 {name=l89 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} -1120 380 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1120 400 0 0 {name=l91 sig_type=std_logic lab=PHI1}
C {lab_pin.sym} -1120 420 0 0 {name=l92 sig_type=std_logic lab=PHI1E}
C {lab_pin.sym} -1120 440 0 0 {name=l93 sig_type=std_logic lab=PHI1B}
C {lab_pin.sym} -1120 460 0 0 {name=l94 sig_type=std_logic lab=PHI2}
C {lab_pin.sym} -1120 480 0 0 {name=l95 sig_type=std_logic lab=PHI2E}
C {lab_pin.sym} -1120 500 0 0 {name=l96 sig_type=std_logic lab=PHI2B}
C {ipin.sym} -800 440 0 0 {name=p97 lab=IBIAS}
C {lab_pin.sym} -640 380 3 0 {name=l98 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -640 580 1 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -440 440 0 0 {name=l100 sig_type=std_logic lab=IBIASA1}
C {lab_wire.sym} -420 460 0 0 {name=l101 sig_type=std_logic lab=IBIASB1}
C {lab_wire.sym} 760 480 0 0 {name=l102 sig_type=std_logic lab=IBIASA2}
C {lab_wire.sym} 780 500 0 0 {name=l103 sig_type=std_logic lab=IBIASB2}
