v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {branch_c2.sym} -600 -150 0 0 {name=XC}
C {branch_d2.sym} -600 300 0 0 {name=XD}
C {integrator_a.sym} 0 0 0 0 {name=XA}
C {branch_b.sym} 500 0 0 0 {name=XBR}
C {integrator_b.sym} 1000 0 0 0 {name=XB}
C {branch_a2.sym} 500 600 0 1 {name=XCA}
N 100 -10 200 -10 {lab=OUTAP}
N 200 -10 200 -60 {lab=OUTAP}
N 200 -60 400 -60 {lab=OUTAP}
N 100 10 240 10 {lab=OUTAN}
N 240 10 240 -40 {lab=OUTAN}
N 240 -40 400 -40 {lab=OUTAN}
N 600 -60 800 -60 {lab=SBN}
N 800 -60 800 -20 {lab=SBN}
N 800 -20 900 -20 {lab=SBN}
N 600 -40 840 -40 {lab=SBP}
N 840 -40 900 -40 {lab=SBP}
N 1100 -10 1300 -10 {lab=OUTBP}
N 1100 10 1300 10 {lab=OUTBN}
C {iopin.sym} 1300 -10 0 0 {name=p1 lab=OUTBP}
C {iopin.sym} 1300 10 0 0 {name=p2 lab=OUTBN}
N 1200 -10 1200 430 {lab=OUTBP}
N 1200 430 620 430 {lab=OUTBP}
N 1240 10 1240 450 {lab=OUTBN}
N 1240 450 620 450 {lab=OUTBN}
N 380 430 -240 430 {lab=SAP}
N -240 430 -240 -40 {lab=SAP}
N -240 -40 -100 -40 {lab=SAP}
N 380 450 -200 450 {lab=SAN}
N -200 450 -200 -20 {lab=SAN}
N -200 -20 -100 -20 {lab=SAN}
C {lab_pin.sym} -240 -40 0 0 {name=l3 sig_type=std_logic lab=SAP}
C {lab_pin.sym} -200 -20 0 0 {name=l4 sig_type=std_logic lab=SAN}
C {lab_pin.sym} 800 -20 0 0 {name=l5 sig_type=std_logic lab=SBN}
C {lab_pin.sym} 840 -40 0 0 {name=l6 sig_type=std_logic lab=SBP}
N 200 -10 200 -200 {lab=OUTAP}
N 240 10 240 -220 {lab=OUTAN}
C {iopin.sym} 200 -200 0 0 {name=p7 lab=OUTAP}
C {iopin.sym} 240 -220 0 0 {name=p8 lab=OUTAN}
N -480 -220 -400 -220 {lab=SAN}
N -480 -200 -380 -200 {lab=SAP}
N -480 240 -400 240 {lab=SAN}
N -480 260 -380 260 {lab=SAP}
N -720 -220 -740 -220 {lab=VINP}
C {lab_pin.sym} -740 -220 0 0 {name=l9 sig_type=std_logic lab=VINP}
N -720 -200 -740 -200 {lab=VINN}
C {lab_pin.sym} -740 -200 0 0 {name=l10 sig_type=std_logic lab=VINN}
C {lab_pin.sym} -400 -220 2 0 {name=l11 sig_type=std_logic lab=SAN}
C {lab_pin.sym} -380 -200 2 0 {name=l12 sig_type=std_logic lab=SAP}
N -720 -180 -740 -180 {lab=VCM}
C {lab_pin.sym} -740 -180 0 0 {name=l13 sig_type=std_logic lab=VCM}
N -600 -40 -600 -20 {lab=VSS}
C {lab_pin.sym} -600 -20 1 0 {name=l14 sig_type=std_logic lab=VSS}
N -600 -260 -600 -280 {lab=AVDD}
C {lab_pin.sym} -600 -280 3 0 {name=l15 sig_type=std_logic lab=AVDD}
N -720 -160 -740 -160 {lab=PHI2}
C {lab_pin.sym} -740 -160 0 0 {name=l16 sig_type=std_logic lab=PHI2}
N -720 -140 -740 -140 {lab=PHI2E}
C {lab_pin.sym} -740 -140 0 0 {name=l17 sig_type=std_logic lab=PHI2E}
N -720 -120 -740 -120 {lab=PHI2B}
C {lab_pin.sym} -740 -120 0 0 {name=l18 sig_type=std_logic lab=PHI2B}
N -480 -180 -460 -180 {lab=PHI1E}
C {lab_pin.sym} -460 -180 2 0 {name=l19 sig_type=std_logic lab=PHI1E}
N -720 240 -740 240 {lab=DACP}
C {lab_pin.sym} -740 240 0 0 {name=l20 sig_type=std_logic lab=DACP}
N -720 260 -740 260 {lab=DACN}
C {lab_pin.sym} -740 260 0 0 {name=l21 sig_type=std_logic lab=DACN}
C {lab_pin.sym} -400 240 2 0 {name=l22 sig_type=std_logic lab=SAN}
C {lab_pin.sym} -380 260 2 0 {name=l23 sig_type=std_logic lab=SAP}
N -720 280 -740 280 {lab=VCM}
C {lab_pin.sym} -740 280 0 0 {name=l24 sig_type=std_logic lab=VCM}
N -600 400 -600 420 {lab=VSS}
C {lab_pin.sym} -600 420 1 0 {name=l25 sig_type=std_logic lab=VSS}
N -720 300 -740 300 {lab=PHI2E}
C {lab_pin.sym} -740 300 0 0 {name=l26 sig_type=std_logic lab=PHI2E}
N -480 280 -460 280 {lab=PHI1E}
C {lab_pin.sym} -460 280 2 0 {name=l27 sig_type=std_logic lab=PHI1E}
N 0 -100 0 -120 {lab=AVDD}
C {lab_pin.sym} 0 -120 3 0 {name=l28 sig_type=std_logic lab=AVDD}
N 0 100 0 120 {lab=VSS}
C {lab_pin.sym} 0 120 1 0 {name=l29 sig_type=std_logic lab=VSS}
N -100 20 -120 20 {lab=VCM}
C {lab_pin.sym} -120 20 0 0 {name=l30 sig_type=std_logic lab=VCM}
N -100 40 -120 40 {lab=IBIASA}
C {lab_pin.sym} -120 40 0 0 {name=l31 sig_type=std_logic lab=IBIASA}
N 1000 -100 1000 -120 {lab=AVDD}
C {lab_pin.sym} 1000 -120 3 0 {name=l32 sig_type=std_logic lab=AVDD}
N 1000 100 1000 120 {lab=VSS}
C {lab_pin.sym} 1000 120 1 0 {name=l33 sig_type=std_logic lab=VSS}
N 900 20 880 20 {lab=VCM}
C {lab_pin.sym} 880 20 0 0 {name=l34 sig_type=std_logic lab=VCM}
N 900 40 880 40 {lab=IBIASB}
C {lab_pin.sym} 880 40 0 0 {name=l35 sig_type=std_logic lab=IBIASB}
N 400 0 380 0 {lab=VCM}
C {lab_pin.sym} 380 0 0 0 {name=l36 sig_type=std_logic lab=VCM}
N 500 130 500 150 {lab=VSS}
C {lab_pin.sym} 500 150 1 0 {name=l37 sig_type=std_logic lab=VSS}
N 500 -130 500 -150 {lab=AVDD}
C {lab_pin.sym} 500 -150 3 0 {name=l38 sig_type=std_logic lab=AVDD}
N 400 40 380 40 {lab=PHI1}
C {lab_pin.sym} 380 40 0 0 {name=l39 sig_type=std_logic lab=PHI1}
N 400 60 380 60 {lab=PHI1E}
C {lab_pin.sym} 380 60 0 0 {name=l40 sig_type=std_logic lab=PHI1E}
N 400 80 380 80 {lab=PHI1B}
C {lab_pin.sym} 380 80 0 0 {name=l41 sig_type=std_logic lab=PHI1B}
N 600 40 620 40 {lab=PHI2E}
C {lab_pin.sym} 620 40 2 0 {name=l42 sig_type=std_logic lab=PHI2E}
N 620 470 640 470 {lab=VCM}
C {lab_pin.sym} 640 470 2 0 {name=l43 sig_type=std_logic lab=VCM}
N 500 810 500 830 {lab=VSS}
C {lab_pin.sym} 500 830 1 0 {name=l44 sig_type=std_logic lab=VSS}
N 500 390 500 370 {lab=AVDD}
C {lab_pin.sym} 500 370 3 0 {name=l45 sig_type=std_logic lab=AVDD}
N 620 490 640 490 {lab=PHI2}
C {lab_pin.sym} 640 490 2 0 {name=l46 sig_type=std_logic lab=PHI2}
N 620 510 640 510 {lab=PHI2E}
C {lab_pin.sym} 640 510 2 0 {name=l47 sig_type=std_logic lab=PHI2E}
N 620 530 640 530 {lab=PHI2B}
C {lab_pin.sym} 640 530 2 0 {name=l48 sig_type=std_logic lab=PHI2B}
N 380 470 360 470 {lab=PHI1E}
C {lab_pin.sym} 360 470 0 0 {name=l49 sig_type=std_logic lab=PHI1E}
N 620 550 640 550 {lab=TRIM0}
C {lab_pin.sym} 640 550 2 0 {name=l50 sig_type=std_logic lab=TRIM0}
N 620 570 640 570 {lab=TRIM1}
C {lab_pin.sym} 640 570 2 0 {name=l51 sig_type=std_logic lab=TRIM1}
N 620 590 640 590 {lab=TRIM2}
C {lab_pin.sym} 640 590 2 0 {name=l52 sig_type=std_logic lab=TRIM2}
N 620 610 640 610 {lab=TRIM3}
C {lab_pin.sym} 640 610 2 0 {name=l53 sig_type=std_logic lab=TRIM3}
N 620 630 640 630 {lab=TRIM4}
C {lab_pin.sym} 640 630 2 0 {name=l54 sig_type=std_logic lab=TRIM4}
N 620 650 640 650 {lab=TRIMB0}
C {lab_pin.sym} 640 650 2 0 {name=l55 sig_type=std_logic lab=TRIMB0}
N 620 670 640 670 {lab=TRIMB1}
C {lab_pin.sym} 640 670 2 0 {name=l56 sig_type=std_logic lab=TRIMB1}
N 620 690 640 690 {lab=TRIMB2}
C {lab_pin.sym} 640 690 2 0 {name=l57 sig_type=std_logic lab=TRIMB2}
N 620 710 640 710 {lab=TRIMB3}
C {lab_pin.sym} 640 710 2 0 {name=l58 sig_type=std_logic lab=TRIMB3}
N 620 730 640 730 {lab=TRIMB4}
C {lab_pin.sym} 640 730 2 0 {name=l59 sig_type=std_logic lab=TRIMB4}
C {iopin.sym} -1200 -600 0 0 {name=p60 lab=AVDD}
C {iopin.sym} -1200 -570 0 0 {name=p61 lab=VSS}
C {iopin.sym} -1200 -540 0 0 {name=p62 lab=VCM}
C {iopin.sym} -1200 -510 0 0 {name=p63 lab=IBIASA}
C {iopin.sym} -1200 -480 0 0 {name=p64 lab=IBIASB}
C {iopin.sym} -1200 -450 0 0 {name=p65 lab=VINP}
C {iopin.sym} -1200 -420 0 0 {name=p66 lab=VINN}
C {iopin.sym} -1200 -390 0 0 {name=p67 lab=DACP}
C {iopin.sym} -1200 -360 0 0 {name=p68 lab=DACN}
C {iopin.sym} -1200 -330 0 0 {name=p69 lab=PHI1}
C {iopin.sym} -1200 -300 0 0 {name=p70 lab=PHI1E}
C {iopin.sym} -1200 -270 0 0 {name=p71 lab=PHI1B}
C {iopin.sym} -1200 -240 0 0 {name=p72 lab=PHI2}
C {iopin.sym} -1200 -210 0 0 {name=p73 lab=PHI2E}
C {iopin.sym} -1200 -180 0 0 {name=p74 lab=PHI2B}
C {iopin.sym} -1200 -150 0 0 {name=p75 lab=TRIM0}
C {iopin.sym} -1200 -120 0 0 {name=p76 lab=TRIM1}
C {iopin.sym} -1200 -90 0 0 {name=p77 lab=TRIM2}
C {iopin.sym} -1200 -60 0 0 {name=p78 lab=TRIM3}
C {iopin.sym} -1200 -30 0 0 {name=p79 lab=TRIM4}
C {iopin.sym} -1200 0 0 0 {name=p80 lab=TRIMB0}
C {iopin.sym} -1200 30 0 0 {name=p81 lab=TRIMB1}
C {iopin.sym} -1200 60 0 0 {name=p82 lab=TRIMB2}
C {iopin.sym} -1200 90 0 0 {name=p83 lab=TRIMB3}
C {iopin.sym} -1200 120 0 0 {name=p84 lab=TRIMB4}
T {resonator 2: A and B outputs on the right of each integrator} -600 -400 0 0 0.4 0.4 {}
