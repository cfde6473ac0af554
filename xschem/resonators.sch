v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {resonator1.sym} 0 0 0 0 {name=XR1}
N 0 -270 0 -290 {lab=AVDD}
C {lab_pin.sym} 0 -290 3 0 {name=l1 sig_type=std_logic lab=AVDD}
N 0 270 0 290 {lab=VSS}
C {lab_pin.sym} 0 290 1 0 {name=l2 sig_type=std_logic lab=VSS}
N 120 -130 140 -130 {lab=VCM}
C {lab_pin.sym} 140 -130 2 0 {name=l3 sig_type=std_logic lab=VCM}
N 120 -110 140 -110 {lab=IBIASA1}
C {lab_pin.sym} 140 -110 2 0 {name=l4 sig_type=std_logic lab=IBIASA1}
N 120 -90 140 -90 {lab=IBIASB1}
C {lab_pin.sym} 140 -90 2 0 {name=l5 sig_type=std_logic lab=IBIASB1}
N -120 -230 -140 -230 {lab=VIN1P}
C {lab_pin.sym} -140 -230 0 0 {name=l6 sig_type=std_logic lab=VIN1P}
N -120 -210 -140 -210 {lab=VIN1N}
C {lab_pin.sym} -140 -210 0 0 {name=l7 sig_type=std_logic lab=VIN1N}
N -120 -190 -140 -190 {lab=DAC1P}
C {lab_pin.sym} -140 -190 0 0 {name=l8 sig_type=std_logic lab=DAC1P}
N -120 -170 -140 -170 {lab=DAC1N}
C {lab_pin.sym} -140 -170 0 0 {name=l9 sig_type=std_logic lab=DAC1N}
N 120 -230 180 -230 {lab=A1P}
C {iopin.sym} 180 -230 0 0 {name=p10 lab=A1P}
N 120 -210 180 -210 {lab=A1N}
C {iopin.sym} 180 -210 0 0 {name=p11 lab=A1N}
N 120 -190 180 -190 {lab=B1P}
C {iopin.sym} 180 -190 0 0 {name=p12 lab=B1P}
N 120 -170 180 -170 {lab=B1N}
C {iopin.sym} 180 -170 0 0 {name=p13 lab=B1N}
N -120 -130 -140 -130 {lab=PHI1}
C {lab_pin.sym} -140 -130 0 0 {name=l14 sig_type=std_logic lab=PHI1}
N -120 -110 -140 -110 {lab=PHI1E}
C {lab_pin.sym} -140 -110 0 0 {name=l15 sig_type=std_logic lab=PHI1E}
N -120 -90 -140 -90 {lab=PHI1B}
C {lab_pin.sym} -140 -90 0 0 {name=l16 sig_type=std_logic lab=PHI1B}
N -120 -70 -140 -70 {lab=PHI2}
C {lab_pin.sym} -140 -70 0 0 {name=l17 sig_type=std_logic lab=PHI2}
N -120 -50 -140 -50 {lab=PHI2E}
C {lab_pin.sym} -140 -50 0 0 {name=l18 sig_type=std_logic lab=PHI2E}
N -120 -30 -140 -30 {lab=PHI2B}
C {lab_pin.sym} -140 -30 0 0 {name=l19 sig_type=std_logic lab=PHI2B}
N -120 10 -140 10 {lab=TRIM1_0}
C {lab_pin.sym} -140 10 0 0 {name=l20 sig_type=std_logic lab=TRIM1_0}
N -120 30 -140 30 {lab=TRIM1_1}
C {lab_pin.sym} -140 30 0 0 {name=l21 sig_type=std_logic lab=TRIM1_1}
N -120 50 -140 50 {lab=TRIM1_2}
C {lab_pin.sym} -140 50 0 0 {name=l22 sig_type=std_logic lab=TRIM1_2}
N -120 70 -140 70 {lab=TRIM1_3}
C {lab_pin.sym} -140 70 0 0 {name=l23 sig_type=std_logic lab=TRIM1_3}
N -120 90 -140 90 {lab=TRIM1_4}
C {lab_pin.sym} -140 90 0 0 {name=l24 sig_type=std_logic lab=TRIM1_4}
N -120 110 -140 110 {lab=TRIM1B_0}
C {lab_pin.sym} -140 110 0 0 {name=l25 sig_type=std_logic lab=TRIM1B_0}
N -120 130 -140 130 {lab=TRIM1B_1}
C {lab_pin.sym} -140 130 0 0 {name=l26 sig_type=std_logic lab=TRIM1B_1}
N -120 150 -140 150 {lab=TRIM1B_2}
C {lab_pin.sym} -140 150 0 0 {name=l27 sig_type=std_logic lab=TRIM1B_2}
N -120 170 -140 170 {lab=TRIM1B_3}
C {lab_pin.sym} -140 170 0 0 {name=l28 sig_type=std_logic lab=TRIM1B_3}
N -120 190 -140 190 {lab=TRIM1B_4}
C {lab_pin.sym} -140 190 0 0 {name=l29 sig_type=std_logic lab=TRIM1B_4}
C {resonator2.sym} 700 0 0 0 {name=XR2}
N 700 -270 700 -290 {lab=AVDD}
C {lab_pin.sym} 700 -290 3 0 {name=l30 sig_type=std_logic lab=AVDD}
N 700 270 700 290 {lab=VSS}
C {lab_pin.sym} 700 290 1 0 {name=l31 sig_type=std_logic lab=VSS}
N 820 -130 840 -130 {lab=VCM}
C {lab_pin.sym} 840 -130 2 0 {name=l32 sig_type=std_logic lab=VCM}
N 820 -110 840 -110 {lab=IBIASA2}
C {lab_pin.sym} 840 -110 2 0 {name=l33 sig_type=std_logic lab=IBIASA2}
N 820 -90 840 -90 {lab=IBIASB2}
C {lab_pin.sym} 840 -90 2 0 {name=l34 sig_type=std_logic lab=IBIASB2}
N 580 -230 560 -230 {lab=VIN2P}
C {lab_pin.sym} 560 -230 0 0 {name=l35 sig_type=std_logic lab=VIN2P}
N 580 -210 560 -210 {lab=VIN2N}
C {lab_pin.sym} 560 -210 0 0 {name=l36 sig_type=std_logic lab=VIN2N}
N 580 -190 560 -190 {lab=DAC2P}
C {lab_pin.sym} 560 -190 0 0 {name=l37 sig_type=std_logic lab=DAC2P}
N 580 -170 560 -170 {lab=DAC2N}
C {lab_pin.sym} 560 -170 0 0 {name=l38 sig_type=std_logic lab=DAC2N}
N 820 -230 880 -230 {lab=A2P}
C {iopin.sym} 880 -230 0 0 {name=p39 lab=A2P}
N 820 -210 880 -210 {lab=A2N}
C {iopin.sym} 880 -210 0 0 {name=p40 lab=A2N}
N 820 -190 880 -190 {lab=B2P}
C {iopin.sym} 880 -190 0 0 {name=p41 lab=B2P}
N 820 -170 880 -170 {lab=B2N}
C {iopin.sym} 880 -170 0 0 {name=p42 lab=B2N}
N 580 -130 560 -130 {lab=PHI1}
C {lab_pin.sym} 560 -130 0 0 {name=l43 sig_type=std_logic lab=PHI1}
N 580 -110 560 -110 {lab=PHI1E}
C {lab_pin.sym} 560 -110 0 0 {name=l44 sig_type=std_logic lab=PHI1E}
N 580 -90 560 -90 {lab=PHI1B}
C {lab_pin.sym} 560 -90 0 0 {name=l45 sig_type=std_logic lab=PHI1B}
N 580 -70 560 -70 {lab=PHI2}
C {lab_pin.sym} 560 -70 0 0 {name=l46 sig_type=std_logic lab=PHI2}
N 580 -50 560 -50 {lab=PHI2E}
C {lab_pin.sym} 560 -50 0 0 {name=l47 sig_type=std_logic lab=PHI2E}
N 580 -30 560 -30 {lab=PHI2B}
C {lab_pin.sym} 560 -30 0 0 {name=l48 sig_type=std_logic lab=PHI2B}
N 580 10 560 10 {lab=TRIM2_0}
C {lab_pin.sym} 560 10 0 0 {name=l49 sig_type=std_logic lab=TRIM2_0}
N 580 30 560 30 {lab=TRIM2_1}
C {lab_pin.sym} 560 30 0 0 {name=l50 sig_type=std_logic lab=TRIM2_1}
N 580 50 560 50 {lab=TRIM2_2}
C {lab_pin.sym} 560 50 0 0 {name=l51 sig_type=std_logic lab=TRIM2_2}
N 580 70 560 70 {lab=TRIM2_3}
C {lab_pin.sym} 560 70 0 0 {name=l52 sig_type=std_logic lab=TRIM2_3}
N 580 90 560 90 {lab=TRIM2_4}
C {lab_pin.sym} 560 90 0 0 {name=l53 sig_type=std_logic lab=TRIM2_4}
N 580 110 560 110 {lab=TRIM2B_0}
C {lab_pin.sym} 560 110 0 0 {name=l54 sig_type=std_logic lab=TRIM2B_0}
N 580 130 560 130 {lab=TRIM2B_1}
C {lab_pin.sym} 560 130 0 0 {name=l55 sig_type=std_logic lab=TRIM2B_1}
N 580 150 560 150 {lab=TRIM2B_2}
C {lab_pin.sym} 560 150 0 0 {name=l56 sig_type=std_logic lab=TRIM2B_2}
N 580 170 560 170 {lab=TRIM2B_3}
C {lab_pin.sym} 560 170 0 0 {name=l57 sig_type=std_logic lab=TRIM2B_3}
N 580 190 560 190 {lab=TRIM2B_4}
C {lab_pin.sym} 560 190 0 0 {name=l58 sig_type=std_logic lab=TRIM2B_4}
C {iopin.sym} -700 -500 0 0 {name=p59 lab=AVDD}
C {iopin.sym} -700 -470 0 0 {name=p60 lab=VSS}
C {iopin.sym} -700 -440 0 0 {name=p61 lab=VCM}
C {iopin.sym} -700 -410 0 0 {name=p62 lab=IBIASA1}
C {iopin.sym} -700 -380 0 0 {name=p63 lab=IBIASB1}
C {iopin.sym} -700 -350 0 0 {name=p64 lab=IBIASA2}
C {iopin.sym} -700 -320 0 0 {name=p65 lab=IBIASB2}
C {iopin.sym} -700 -290 0 0 {name=p66 lab=VIN1P}
C {iopin.sym} -700 -260 0 0 {name=p67 lab=VIN1N}
C {iopin.sym} -700 -230 0 0 {name=p68 lab=DAC1P}
C {iopin.sym} -700 -200 0 0 {name=p69 lab=DAC1N}
C {iopin.sym} -700 -170 0 0 {name=p70 lab=VIN2P}
C {iopin.sym} -700 -140 0 0 {name=p71 lab=VIN2N}
C {iopin.sym} -700 -110 0 0 {name=p72 lab=DAC2P}
C {iopin.sym} -700 -80 0 0 {name=p73 lab=DAC2N}
C {iopin.sym} -700 -50 0 0 {name=p74 lab=PHI1}
C {iopin.sym} -700 -20 0 0 {name=p75 lab=PHI1E}
C {iopin.sym} -700 10 0 0 {name=p76 lab=PHI1B}
C {iopin.sym} -700 40 0 0 {name=p77 lab=PHI2}
C {iopin.sym} -700 70 0 0 {name=p78 lab=PHI2E}
C {iopin.sym} -700 100 0 0 {name=p79 lab=PHI2B}
C {iopin.sym} -700 130 0 0 {name=p80 lab=TRIM1_0}
C {iopin.sym} -700 160 0 0 {name=p81 lab=TRIM1_1}
C {iopin.sym} -700 190 0 0 {name=p82 lab=TRIM1_2}
C {iopin.sym} -700 220 0 0 {name=p83 lab=TRIM1_3}
C {iopin.sym} -700 250 0 0 {name=p84 lab=TRIM1_4}
C {iopin.sym} -700 280 0 0 {name=p85 lab=TRIM1B_0}
C {iopin.sym} -700 310 0 0 {name=p86 lab=TRIM1B_1}
C {iopin.sym} -700 340 0 0 {name=p87 lab=TRIM1B_2}
C {iopin.sym} -700 370 0 0 {name=p88 lab=TRIM1B_3}
C {iopin.sym} -700 400 0 0 {name=p89 lab=TRIM1B_4}
C {iopin.sym} -700 430 0 0 {name=p90 lab=TRIM2_0}
C {iopin.sym} -700 460 0 0 {name=p91 lab=TRIM2_1}
C {iopin.sym} -700 490 0 0 {name=p92 lab=TRIM2_2}
C {iopin.sym} -700 520 0 0 {name=p93 lab=TRIM2_3}
C {iopin.sym} -700 550 0 0 {name=p94 lab=TRIM2_4}
C {iopin.sym} -700 580 0 0 {name=p95 lab=TRIM2B_0}
C {iopin.sym} -700 610 0 0 {name=p96 lab=TRIM2B_1}
C {iopin.sym} -700 640 0 0 {name=p97 lab=TRIM2B_2}
C {iopin.sym} -700 670 0 0 {name=p98 lab=TRIM2B_3}
C {iopin.sym} -700 700 0 0 {name=p99 lab=TRIM2B_4}
T {resonator 1 and resonator 2 side by side, each ringing on its own in the trim bench} -300 -300 0 0 0.4 0.4 {}
