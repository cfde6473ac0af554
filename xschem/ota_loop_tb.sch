v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -300 0 0 {name=Vdd value=\{vdd\}}
N -700 -330 -700 -360 {lab=AVDD}
N -700 -270 -700 -240 {lab=GND}
C {lab_pin.sym} -700 -360 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {gnd.sym} -700 -240 0 0 {name=l2 lab=GND}
C {vsource.sym} -500 -300 0 0 {name=Vcm value=1.65}
N -500 -330 -500 -360 {lab=VCM}
N -500 -270 -500 -240 {lab=GND}
C {lab_pin.sym} -500 -360 0 1 {name=l3 sig_type=std_logic lab=VCM}
C {gnd.sym} -500 -240 0 0 {name=l4 lab=GND}
C {vsource.sym} -300 -300 0 0 {name=Vacp value="dc 0 ac 0.5"}
N -300 -330 -300 -360 {lab=ACP}
N -300 -270 -300 -240 {lab=VCM}
C {lab_pin.sym} -300 -360 0 1 {name=l5 sig_type=std_logic lab=ACP}
C {lab_pin.sym} -300 -240 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {vsource.sym} -100 -300 0 0 {name=Vacn value="dc 0 ac -0.5"}
N -100 -330 -100 -360 {lab=ACN}
N -100 -270 -100 -240 {lab=VCM}
C {lab_pin.sym} -100 -360 0 1 {name=l7 sig_type=std_logic lab=ACN}
C {lab_pin.sym} -100 -240 0 1 {name=l8 sig_type=std_logic lab=VCM}
T {supplies and AC drive} -760 -420 0 0 0.4 0.4 {}
C {ota.sym} 100 0 0 0 {name=xol_int_next}
N 100 -100 100 -130 {lab=AVDD}
C {lab_pin.sym} 100 -130 0 1 {name=l9 sig_type=std_logic lab=AVDD}
N 100 100 100 130 {lab=GND}
C {gnd.sym} 100 130 0 0 {name=l10 lab=GND}
N 0 -40 -40 -40 {lab=INP_INT_NEXT}
C {lab_pin.sym} -40 -40 0 0 {name=l11 sig_type=std_logic lab=INP_INT_NEXT}
N 0 -20 -40 -20 {lab=INN_INT_NEXT}
C {lab_pin.sym} -40 -20 0 0 {name=l12 sig_type=std_logic lab=INN_INT_NEXT}
N 0 20 -40 20 {lab=VCM}
C {lab_pin.sym} -40 20 0 0 {name=l13 sig_type=std_logic lab=VCM}
N 0 40 -40 40 {lab=IBIAS_INT_NEXT}
C {lab_pin.sym} -40 40 0 0 {name=l14 sig_type=std_logic lab=IBIAS_INT_NEXT}
N 200 -10 240 -10 {lab=OUTP_INT_NEXT}
C {lab_pin.sym} 240 -10 0 1 {name=l15 sig_type=std_logic lab=OUTP_INT_NEXT}
N 200 10 240 10 {lab=OUTN_INT_NEXT}
C {lab_pin.sym} 240 10 0 1 {name=l16 sig_type=std_logic lab=OUTN_INT_NEXT}
T {open loop, int_next} -20 -200 0 0 0.4 0.4 {}
C {isource.sym} 0 300 0 0 {name=Ibias_ol_int_next value=\{ibias\}}
N 0 270 0 240 {lab=GND}
N 0 330 0 360 {lab=IBIAS_INT_NEXT}
C {gnd.sym} 0 240 0 0 {name=l17 lab=GND}
C {lab_pin.sym} 0 360 0 1 {name=l18 sig_type=std_logic lab=IBIAS_INT_NEXT}
C {res.sym} 250 300 0 0 {name=Rfbp_ol_int_next m=1 value=1G}
N 250 270 250 240 {lab=OUTN_INT_NEXT}
N 250 330 250 360 {lab=INP_INT_NEXT}
C {lab_pin.sym} 250 240 0 1 {name=l19 sig_type=std_logic lab=OUTN_INT_NEXT}
C {lab_pin.sym} 250 360 0 1 {name=l20 sig_type=std_logic lab=INP_INT_NEXT}
C {res.sym} 500 300 0 0 {name=Rfbn_ol_int_next m=1 value=1G}
N 500 270 500 240 {lab=OUTP_INT_NEXT}
N 500 330 500 360 {lab=INN_INT_NEXT}
C {lab_pin.sym} 500 240 0 1 {name=l21 sig_type=std_logic lab=OUTP_INT_NEXT}
C {lab_pin.sym} 500 360 0 1 {name=l22 sig_type=std_logic lab=INN_INT_NEXT}
C {capa.sym} 750 300 0 0 {name=Cacp_ol_int_next m=1 value=1}
N 750 270 750 240 {lab=ACP}
N 750 330 750 360 {lab=INP_INT_NEXT}
C {lab_pin.sym} 750 240 0 1 {name=l23 sig_type=std_logic lab=ACP}
C {lab_pin.sym} 750 360 0 1 {name=l24 sig_type=std_logic lab=INP_INT_NEXT}
C {capa.sym} 1000 300 0 0 {name=Cacn_ol_int_next m=1 value=1}
N 1000 270 1000 240 {lab=ACN}
N 1000 330 1000 360 {lab=INN_INT_NEXT}
C {lab_pin.sym} 1000 240 0 1 {name=l25 sig_type=std_logic lab=ACN}
C {lab_pin.sym} 1000 360 0 1 {name=l26 sig_type=std_logic lab=INN_INT_NEXT}
C {capa.sym} 0 500 0 0 {name=Cnextp_ol_int_next m=1 value=\{cnext\}}
N 0 470 0 440 {lab=OUTP_INT_NEXT}
N 0 530 0 560 {lab=VCM}
C {lab_pin.sym} 0 440 0 1 {name=l27 sig_type=std_logic lab=OUTP_INT_NEXT}
C {lab_pin.sym} 0 560 0 1 {name=l28 sig_type=std_logic lab=VCM}
C {capa.sym} 250 500 0 0 {name=Cfbp_ol_int_next m=1 value=\{cfb\}}
N 250 470 250 440 {lab=OUTP_INT_NEXT}
N 250 530 250 560 {lab=SUMP_INT_NEXT}
C {lab_pin.sym} 250 440 0 1 {name=l29 sig_type=std_logic lab=OUTP_INT_NEXT}
C {lab_pin.sym} 250 560 0 1 {name=l30 sig_type=std_logic lab=SUMP_INT_NEXT}
C {capa.sym} 500 500 0 0 {name=Csump_ol_int_next m=1 value=\{csum_int\}}
N 500 470 500 440 {lab=SUMP_INT_NEXT}
N 500 530 500 560 {lab=VCM}
C {lab_pin.sym} 500 440 0 1 {name=l31 sig_type=std_logic lab=SUMP_INT_NEXT}
C {lab_pin.sym} 500 560 0 1 {name=l32 sig_type=std_logic lab=VCM}
C {res.sym} 750 500 0 0 {name=Rsump_ol_int_next m=1 value=1T}
N 750 470 750 440 {lab=SUMP_INT_NEXT}
N 750 530 750 560 {lab=VCM}
C {lab_pin.sym} 750 440 0 1 {name=l33 sig_type=std_logic lab=SUMP_INT_NEXT}
C {lab_pin.sym} 750 560 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {capa.sym} 1000 500 0 0 {name=Cnextn_ol_int_next m=1 value=\{cnext\}}
N 1000 470 1000 440 {lab=OUTN_INT_NEXT}
N 1000 530 1000 560 {lab=VCM}
C {lab_pin.sym} 1000 440 0 1 {name=l35 sig_type=std_logic lab=OUTN_INT_NEXT}
C {lab_pin.sym} 1000 560 0 1 {name=l36 sig_type=std_logic lab=VCM}
C {capa.sym} 1250 500 0 0 {name=Cfbn_ol_int_next m=1 value=\{cfb\}}
N 1250 470 1250 440 {lab=OUTN_INT_NEXT}
N 1250 530 1250 560 {lab=SUMN_INT_NEXT}
C {lab_pin.sym} 1250 440 0 1 {name=l37 sig_type=std_logic lab=OUTN_INT_NEXT}
C {lab_pin.sym} 1250 560 0 1 {name=l38 sig_type=std_logic lab=SUMN_INT_NEXT}
C {capa.sym} 1500 500 0 0 {name=Csumn_ol_int_next m=1 value=\{csum_int\}}
N 1500 470 1500 440 {lab=SUMN_INT_NEXT}
N 1500 530 1500 560 {lab=VCM}
C {lab_pin.sym} 1500 440 0 1 {name=l39 sig_type=std_logic lab=SUMN_INT_NEXT}
C {lab_pin.sym} 1500 560 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {res.sym} 1750 500 0 0 {name=Rsumn_ol_int_next m=1 value=1T}
N 1750 470 1750 440 {lab=SUMN_INT_NEXT}
N 1750 530 1750 560 {lab=VCM}
C {lab_pin.sym} 1750 440 0 1 {name=l41 sig_type=std_logic lab=SUMN_INT_NEXT}
C {lab_pin.sym} 1750 560 0 1 {name=l42 sig_type=std_logic lab=VCM}
C {ota.sym} 2500 0 0 0 {name=xol_int_nonext}
N 2500 -100 2500 -130 {lab=AVDD}
C {lab_pin.sym} 2500 -130 0 1 {name=l43 sig_type=std_logic lab=AVDD}
N 2500 100 2500 130 {lab=GND}
C {gnd.sym} 2500 130 0 0 {name=l44 lab=GND}
N 2400 -40 2360 -40 {lab=INP_INT_NONEXT}
C {lab_pin.sym} 2360 -40 0 0 {name=l45 sig_type=std_logic lab=INP_INT_NONEXT}
N 2400 -20 2360 -20 {lab=INN_INT_NONEXT}
C {lab_pin.sym} 2360 -20 0 0 {name=l46 sig_type=std_logic lab=INN_INT_NONEXT}
N 2400 20 2360 20 {lab=VCM}
C {lab_pin.sym} 2360 20 0 0 {name=l47 sig_type=std_logic lab=VCM}
N 2400 40 2360 40 {lab=IBIAS_INT_NONEXT}
C {lab_pin.sym} 2360 40 0 0 {name=l48 sig_type=std_logic lab=IBIAS_INT_NONEXT}
N 2600 -10 2640 -10 {lab=OUTP_INT_NONEXT}
C {lab_pin.sym} 2640 -10 0 1 {name=l49 sig_type=std_logic lab=OUTP_INT_NONEXT}
N 2600 10 2640 10 {lab=OUTN_INT_NONEXT}
C {lab_pin.sym} 2640 10 0 1 {name=l50 sig_type=std_logic lab=OUTN_INT_NONEXT}
T {open loop, int_nonext} 2380 -200 0 0 0.4 0.4 {}
C {isource.sym} 2400 300 0 0 {name=Ibias_ol_int_nonext value=\{ibias\}}
N 2400 270 2400 240 {lab=GND}
N 2400 330 2400 360 {lab=IBIAS_INT_NONEXT}
C {gnd.sym} 2400 240 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 2400 360 0 1 {name=l52 sig_type=std_logic lab=IBIAS_INT_NONEXT}
C {res.sym} 2650 300 0 0 {name=Rfbp_ol_int_nonext m=1 value=1G}
N 2650 270 2650 240 {lab=OUTN_INT_NONEXT}
N 2650 330 2650 360 {lab=INP_INT_NONEXT}
C {lab_pin.sym} 2650 240 0 1 {name=l53 sig_type=std_logic lab=OUTN_INT_NONEXT}
C {lab_pin.sym} 2650 360 0 1 {name=l54 sig_type=std_logic lab=INP_INT_NONEXT}
C {res.sym} 2900 300 0 0 {name=Rfbn_ol_int_nonext m=1 value=1G}
N 2900 270 2900 240 {lab=OUTP_INT_NONEXT}
N 2900 330 2900 360 {lab=INN_INT_NONEXT}
C {lab_pin.sym} 2900 240 0 1 {name=l55 sig_type=std_logic lab=OUTP_INT_NONEXT}
C {lab_pin.sym} 2900 360 0 1 {name=l56 sig_type=std_logic lab=INN_INT_NONEXT}
C {capa.sym} 3150 300 0 0 {name=Cacp_ol_int_nonext m=1 value=1}
N 3150 270 3150 240 {lab=ACP}
N 3150 330 3150 360 {lab=INP_INT_NONEXT}
C {lab_pin.sym} 3150 240 0 1 {name=l57 sig_type=std_logic lab=ACP}
C {lab_pin.sym} 3150 360 0 1 {name=l58 sig_type=std_logic lab=INP_INT_NONEXT}
C {capa.sym} 3400 300 0 0 {name=Cacn_ol_int_nonext m=1 value=1}
N 3400 270 3400 240 {lab=ACN}
N 3400 330 3400 360 {lab=INN_INT_NONEXT}
C {lab_pin.sym} 3400 240 0 1 {name=l59 sig_type=std_logic lab=ACN}
C {lab_pin.sym} 3400 360 0 1 {name=l60 sig_type=std_logic lab=INN_INT_NONEXT}
C {capa.sym} 2400 500 0 0 {name=Cfbp_ol_int_nonext m=1 value=\{cfb\}}
N 2400 470 2400 440 {lab=OUTP_INT_NONEXT}
N 2400 530 2400 560 {lab=SUMP_INT_NONEXT}
C {lab_pin.sym} 2400 440 0 1 {name=l61 sig_type=std_logic lab=OUTP_INT_NONEXT}
C {lab_pin.sym} 2400 560 0 1 {name=l62 sig_type=std_logic lab=SUMP_INT_NONEXT}
C {capa.sym} 2650 500 0 0 {name=Csump_ol_int_nonext m=1 value=\{csum_int\}}
N 2650 470 2650 440 {lab=SUMP_INT_NONEXT}
N 2650 530 2650 560 {lab=VCM}
C {lab_pin.sym} 2650 440 0 1 {name=l63 sig_type=std_logic lab=SUMP_INT_NONEXT}
C {lab_pin.sym} 2650 560 0 1 {name=l64 sig_type=std_logic lab=VCM}
C {res.sym} 2900 500 0 0 {name=Rsump_ol_int_nonext m=1 value=1T}
N 2900 470 2900 440 {lab=SUMP_INT_NONEXT}
N 2900 530 2900 560 {lab=VCM}
C {lab_pin.sym} 2900 440 0 1 {name=l65 sig_type=std_logic lab=SUMP_INT_NONEXT}
C {lab_pin.sym} 2900 560 0 1 {name=l66 sig_type=std_logic lab=VCM}
C {capa.sym} 3150 500 0 0 {name=Cfbn_ol_int_nonext m=1 value=\{cfb\}}
N 3150 470 3150 440 {lab=OUTN_INT_NONEXT}
N 3150 530 3150 560 {lab=SUMN_INT_NONEXT}
C {lab_pin.sym} 3150 440 0 1 {name=l67 sig_type=std_logic lab=OUTN_INT_NONEXT}
C {lab_pin.sym} 3150 560 0 1 {name=l68 sig_type=std_logic lab=SUMN_INT_NONEXT}
C {capa.sym} 3400 500 0 0 {name=Csumn_ol_int_nonext m=1 value=\{csum_int\}}
N 3400 470 3400 440 {lab=SUMN_INT_NONEXT}
N 3400 530 3400 560 {lab=VCM}
C {lab_pin.sym} 3400 440 0 1 {name=l69 sig_type=std_logic lab=SUMN_INT_NONEXT}
C {lab_pin.sym} 3400 560 0 1 {name=l70 sig_type=std_logic lab=VCM}
C {res.sym} 3650 500 0 0 {name=Rsumn_ol_int_nonext m=1 value=1T}
N 3650 470 3650 440 {lab=SUMN_INT_NONEXT}
N 3650 530 3650 560 {lab=VCM}
C {lab_pin.sym} 3650 440 0 1 {name=l71 sig_type=std_logic lab=SUMN_INT_NONEXT}
C {lab_pin.sym} 3650 560 0 1 {name=l72 sig_type=std_logic lab=VCM}
C {ota.sym} 4900 0 0 0 {name=xol_hold_next}
N 4900 -100 4900 -130 {lab=AVDD}
C {lab_pin.sym} 4900 -130 0 1 {name=l73 sig_type=std_logic lab=AVDD}
N 4900 100 4900 130 {lab=GND}
C {gnd.sym} 4900 130 0 0 {name=l74 lab=GND}
N 4800 -40 4760 -40 {lab=INP_HOLD_NEXT}
C {lab_pin.sym} 4760 -40 0 0 {name=l75 sig_type=std_logic lab=INP_HOLD_NEXT}
N 4800 -20 4760 -20 {lab=INN_HOLD_NEXT}
C {lab_pin.sym} 4760 -20 0 0 {name=l76 sig_type=std_logic lab=INN_HOLD_NEXT}
N 4800 20 4760 20 {lab=VCM}
C {lab_pin.sym} 4760 20 0 0 {name=l77 sig_type=std_logic lab=VCM}
N 4800 40 4760 40 {lab=IBIAS_HOLD_NEXT}
C {lab_pin.sym} 4760 40 0 0 {name=l78 sig_type=std_logic lab=IBIAS_HOLD_NEXT}
N 5000 -10 5040 -10 {lab=OUTP_HOLD_NEXT}
C {lab_pin.sym} 5040 -10 0 1 {name=l79 sig_type=std_logic lab=OUTP_HOLD_NEXT}
N 5000 10 5040 10 {lab=OUTN_HOLD_NEXT}
C {lab_pin.sym} 5040 10 0 1 {name=l80 sig_type=std_logic lab=OUTN_HOLD_NEXT}
T {open loop, hold_next} 4780 -200 0 0 0.4 0.4 {}
C {isource.sym} 4800 300 0 0 {name=Ibias_ol_hold_next value=\{ibias\}}
N 4800 270 4800 240 {lab=GND}
N 4800 330 4800 360 {lab=IBIAS_HOLD_NEXT}
C {gnd.sym} 4800 240 0 0 {name=l81 lab=GND}
C {lab_pin.sym} 4800 360 0 1 {name=l82 sig_type=std_logic lab=IBIAS_HOLD_NEXT}
C {res.sym} 5050 300 0 0 {name=Rfbp_ol_hold_next m=1 value=1G}
N 5050 270 5050 240 {lab=OUTN_HOLD_NEXT}
N 5050 330 5050 360 {lab=INP_HOLD_NEXT}
C {lab_pin.sym} 5050 240 0 1 {name=l83 sig_type=std_logic lab=OUTN_HOLD_NEXT}
C {lab_pin.sym} 5050 360 0 1 {name=l84 sig_type=std_logic lab=INP_HOLD_NEXT}
C {res.sym} 5300 300 0 0 {name=Rfbn_ol_hold_next m=1 value=1G}
N 5300 270 5300 240 {lab=OUTP_HOLD_NEXT}
N 5300 330 5300 360 {lab=INN_HOLD_NEXT}
C {lab_pin.sym} 5300 240 0 1 {name=l85 sig_type=std_logic lab=OUTP_HOLD_NEXT}
C {lab_pin.sym} 5300 360 0 1 {name=l86 sig_type=std_logic lab=INN_HOLD_NEXT}
C {capa.sym} 5550 300 0 0 {name=Cacp_ol_hold_next m=1 value=1}
N 5550 270 5550 240 {lab=ACP}
N 5550 330 5550 360 {lab=INP_HOLD_NEXT}
C {lab_pin.sym} 5550 240 0 1 {name=l87 sig_type=std_logic lab=ACP}
C {lab_pin.sym} 5550 360 0 1 {name=l88 sig_type=std_logic lab=INP_HOLD_NEXT}
C {capa.sym} 5800 300 0 0 {name=Cacn_ol_hold_next m=1 value=1}
N 5800 270 5800 240 {lab=ACN}
N 5800 330 5800 360 {lab=INN_HOLD_NEXT}
C {lab_pin.sym} 5800 240 0 1 {name=l89 sig_type=std_logic lab=ACN}
C {lab_pin.sym} 5800 360 0 1 {name=l90 sig_type=std_logic lab=INN_HOLD_NEXT}
C {capa.sym} 4800 500 0 0 {name=Cnextp_ol_hold_next m=1 value=\{cnext\}}
N 4800 470 4800 440 {lab=OUTP_HOLD_NEXT}
N 4800 530 4800 560 {lab=VCM}
C {lab_pin.sym} 4800 440 0 1 {name=l91 sig_type=std_logic lab=OUTP_HOLD_NEXT}
C {lab_pin.sym} 4800 560 0 1 {name=l92 sig_type=std_logic lab=VCM}
C {capa.sym} 5050 500 0 0 {name=Cfbp_ol_hold_next m=1 value=\{cfb\}}
N 5050 470 5050 440 {lab=OUTP_HOLD_NEXT}
N 5050 530 5050 560 {lab=SUMP_HOLD_NEXT}
C {lab_pin.sym} 5050 440 0 1 {name=l93 sig_type=std_logic lab=OUTP_HOLD_NEXT}
C {lab_pin.sym} 5050 560 0 1 {name=l94 sig_type=std_logic lab=SUMP_HOLD_NEXT}
C {capa.sym} 5300 500 0 0 {name=Csump_ol_hold_next m=1 value=\{csum_hold\}}
N 5300 470 5300 440 {lab=SUMP_HOLD_NEXT}
N 5300 530 5300 560 {lab=VCM}
C {lab_pin.sym} 5300 440 0 1 {name=l95 sig_type=std_logic lab=SUMP_HOLD_NEXT}
C {lab_pin.sym} 5300 560 0 1 {name=l96 sig_type=std_logic lab=VCM}
C {res.sym} 5550 500 0 0 {name=Rsump_ol_hold_next m=1 value=1T}
N 5550 470 5550 440 {lab=SUMP_HOLD_NEXT}
N 5550 530 5550 560 {lab=VCM}
C {lab_pin.sym} 5550 440 0 1 {name=l97 sig_type=std_logic lab=SUMP_HOLD_NEXT}
C {lab_pin.sym} 5550 560 0 1 {name=l98 sig_type=std_logic lab=VCM}
C {capa.sym} 5800 500 0 0 {name=Cnextn_ol_hold_next m=1 value=\{cnext\}}
N 5800 470 5800 440 {lab=OUTN_HOLD_NEXT}
N 5800 530 5800 560 {lab=VCM}
C {lab_pin.sym} 5800 440 0 1 {name=l99 sig_type=std_logic lab=OUTN_HOLD_NEXT}
C {lab_pin.sym} 5800 560 0 1 {name=l100 sig_type=std_logic lab=VCM}
C {capa.sym} 6050 500 0 0 {name=Cfbn_ol_hold_next m=1 value=\{cfb\}}
N 6050 470 6050 440 {lab=OUTN_HOLD_NEXT}
N 6050 530 6050 560 {lab=SUMN_HOLD_NEXT}
C {lab_pin.sym} 6050 440 0 1 {name=l101 sig_type=std_logic lab=OUTN_HOLD_NEXT}
C {lab_pin.sym} 6050 560 0 1 {name=l102 sig_type=std_logic lab=SUMN_HOLD_NEXT}
C {capa.sym} 6300 500 0 0 {name=Csumn_ol_hold_next m=1 value=\{csum_hold\}}
N 6300 470 6300 440 {lab=SUMN_HOLD_NEXT}
N 6300 530 6300 560 {lab=VCM}
C {lab_pin.sym} 6300 440 0 1 {name=l103 sig_type=std_logic lab=SUMN_HOLD_NEXT}
C {lab_pin.sym} 6300 560 0 1 {name=l104 sig_type=std_logic lab=VCM}
C {res.sym} 6550 500 0 0 {name=Rsumn_ol_hold_next m=1 value=1T}
N 6550 470 6550 440 {lab=SUMN_HOLD_NEXT}
N 6550 530 6550 560 {lab=VCM}
C {lab_pin.sym} 6550 440 0 1 {name=l105 sig_type=std_logic lab=SUMN_HOLD_NEXT}
C {lab_pin.sym} 6550 560 0 1 {name=l106 sig_type=std_logic lab=VCM}
C {ota.sym} 7300 0 0 0 {name=xol_hold_nonext}
N 7300 -100 7300 -130 {lab=AVDD}
C {lab_pin.sym} 7300 -130 0 1 {name=l107 sig_type=std_logic lab=AVDD}
N 7300 100 7300 130 {lab=GND}
C {gnd.sym} 7300 130 0 0 {name=l108 lab=GND}
N 7200 -40 7160 -40 {lab=INP_HOLD_NONEXT}
C {lab_pin.sym} 7160 -40 0 0 {name=l109 sig_type=std_logic lab=INP_HOLD_NONEXT}
N 7200 -20 7160 -20 {lab=INN_HOLD_NONEXT}
C {lab_pin.sym} 7160 -20 0 0 {name=l110 sig_type=std_logic lab=INN_HOLD_NONEXT}
N 7200 20 7160 20 {lab=VCM}
C {lab_pin.sym} 7160 20 0 0 {name=l111 sig_type=std_logic lab=VCM}
N 7200 40 7160 40 {lab=IBIAS_HOLD_NONEXT}
C {lab_pin.sym} 7160 40 0 0 {name=l112 sig_type=std_logic lab=IBIAS_HOLD_NONEXT}
N 7400 -10 7440 -10 {lab=OUTP_HOLD_NONEXT}
C {lab_pin.sym} 7440 -10 0 1 {name=l113 sig_type=std_logic lab=OUTP_HOLD_NONEXT}
N 7400 10 7440 10 {lab=OUTN_HOLD_NONEXT}
C {lab_pin.sym} 7440 10 0 1 {name=l114 sig_type=std_logic lab=OUTN_HOLD_NONEXT}
T {open loop, hold_nonext} 7180 -200 0 0 0.4 0.4 {}
C {isource.sym} 7200 300 0 0 {name=Ibias_ol_hold_nonext value=\{ibias\}}
N 7200 270 7200 240 {lab=GND}
N 7200 330 7200 360 {lab=IBIAS_HOLD_NONEXT}
C {gnd.sym} 7200 240 0 0 {name=l115 lab=GND}
C {lab_pin.sym} 7200 360 0 1 {name=l116 sig_type=std_logic lab=IBIAS_HOLD_NONEXT}
C {res.sym} 7450 300 0 0 {name=Rfbp_ol_hold_nonext m=1 value=1G}
N 7450 270 7450 240 {lab=OUTN_HOLD_NONEXT}
N 7450 330 7450 360 {lab=INP_HOLD_NONEXT}
C {lab_pin.sym} 7450 240 0 1 {name=l117 sig_type=std_logic lab=OUTN_HOLD_NONEXT}
C {lab_pin.sym} 7450 360 0 1 {name=l118 sig_type=std_logic lab=INP_HOLD_NONEXT}
C {res.sym} 7700 300 0 0 {name=Rfbn_ol_hold_nonext m=1 value=1G}
N 7700 270 7700 240 {lab=OUTP_HOLD_NONEXT}
N 7700 330 7700 360 {lab=INN_HOLD_NONEXT}
C {lab_pin.sym} 7700 240 0 1 {name=l119 sig_type=std_logic lab=OUTP_HOLD_NONEXT}
C {lab_pin.sym} 7700 360 0 1 {name=l120 sig_type=std_logic lab=INN_HOLD_NONEXT}
C {capa.sym} 7950 300 0 0 {name=Cacp_ol_hold_nonext m=1 value=1}
N 7950 270 7950 240 {lab=ACP}
N 7950 330 7950 360 {lab=INP_HOLD_NONEXT}
C {lab_pin.sym} 7950 240 0 1 {name=l121 sig_type=std_logic lab=ACP}
C {lab_pin.sym} 7950 360 0 1 {name=l122 sig_type=std_logic lab=INP_HOLD_NONEXT}
C {capa.sym} 8200 300 0 0 {name=Cacn_ol_hold_nonext m=1 value=1}
N 8200 270 8200 240 {lab=ACN}
N 8200 330 8200 360 {lab=INN_HOLD_NONEXT}
C {lab_pin.sym} 8200 240 0 1 {name=l123 sig_type=std_logic lab=ACN}
C {lab_pin.sym} 8200 360 0 1 {name=l124 sig_type=std_logic lab=INN_HOLD_NONEXT}
C {capa.sym} 7200 500 0 0 {name=Cfbp_ol_hold_nonext m=1 value=\{cfb\}}
N 7200 470 7200 440 {lab=OUTP_HOLD_NONEXT}
N 7200 530 7200 560 {lab=SUMP_HOLD_NONEXT}
C {lab_pin.sym} 7200 440 0 1 {name=l125 sig_type=std_logic lab=OUTP_HOLD_NONEXT}
C {lab_pin.sym} 7200 560 0 1 {name=l126 sig_type=std_logic lab=SUMP_HOLD_NONEXT}
C {capa.sym} 7450 500 0 0 {name=Csump_ol_hold_nonext m=1 value=\{csum_hold\}}
N 7450 470 7450 440 {lab=SUMP_HOLD_NONEXT}
N 7450 530 7450 560 {lab=VCM}
C {lab_pin.sym} 7450 440 0 1 {name=l127 sig_type=std_logic lab=SUMP_HOLD_NONEXT}
C {lab_pin.sym} 7450 560 0 1 {name=l128 sig_type=std_logic lab=VCM}
C {res.sym} 7700 500 0 0 {name=Rsump_ol_hold_nonext m=1 value=1T}
N 7700 470 7700 440 {lab=SUMP_HOLD_NONEXT}
N 7700 530 7700 560 {lab=VCM}
C {lab_pin.sym} 7700 440 0 1 {name=l129 sig_type=std_logic lab=SUMP_HOLD_NONEXT}
C {lab_pin.sym} 7700 560 0 1 {name=l130 sig_type=std_logic lab=VCM}
C {capa.sym} 7950 500 0 0 {name=Cfbn_ol_hold_nonext m=1 value=\{cfb\}}
N 7950 470 7950 440 {lab=OUTN_HOLD_NONEXT}
N 7950 530 7950 560 {lab=SUMN_HOLD_NONEXT}
C {lab_pin.sym} 7950 440 0 1 {name=l131 sig_type=std_logic lab=OUTN_HOLD_NONEXT}
C {lab_pin.sym} 7950 560 0 1 {name=l132 sig_type=std_logic lab=SUMN_HOLD_NONEXT}
C {capa.sym} 8200 500 0 0 {name=Csumn_ol_hold_nonext m=1 value=\{csum_hold\}}
N 8200 470 8200 440 {lab=SUMN_HOLD_NONEXT}
N 8200 530 8200 560 {lab=VCM}
C {lab_pin.sym} 8200 440 0 1 {name=l133 sig_type=std_logic lab=SUMN_HOLD_NONEXT}
C {lab_pin.sym} 8200 560 0 1 {name=l134 sig_type=std_logic lab=VCM}
C {res.sym} 8450 500 0 0 {name=Rsumn_ol_hold_nonext m=1 value=1T}
N 8450 470 8450 440 {lab=SUMN_HOLD_NONEXT}
N 8450 530 8450 560 {lab=VCM}
C {lab_pin.sym} 8450 440 0 1 {name=l135 sig_type=std_logic lab=SUMN_HOLD_NONEXT}
C {lab_pin.sym} 8450 560 0 1 {name=l136 sig_type=std_logic lab=VCM}
C {ota.sym} 100 1200 0 0 {name=xcl_int_next}
N 100 1100 100 1070 {lab=AVDD}
C {lab_pin.sym} 100 1070 0 1 {name=l137 sig_type=std_logic lab=AVDD}
N 100 1300 100 1330 {lab=GND}
C {gnd.sym} 100 1330 0 0 {name=l138 lab=GND}
N 0 1160 -40 1160 {lab=KINP_INT_NEXT}
C {lab_pin.sym} -40 1160 0 0 {name=l139 sig_type=std_logic lab=KINP_INT_NEXT}
N 0 1180 -40 1180 {lab=KINN_INT_NEXT}
C {lab_pin.sym} -40 1180 0 0 {name=l140 sig_type=std_logic lab=KINN_INT_NEXT}
N 0 1220 -40 1220 {lab=VCM}
C {lab_pin.sym} -40 1220 0 0 {name=l141 sig_type=std_logic lab=VCM}
N 0 1240 -40 1240 {lab=KIBIAS_INT_NEXT}
C {lab_pin.sym} -40 1240 0 0 {name=l142 sig_type=std_logic lab=KIBIAS_INT_NEXT}
N 200 1190 240 1190 {lab=KOUTP_INT_NEXT}
C {lab_pin.sym} 240 1190 0 1 {name=l143 sig_type=std_logic lab=KOUTP_INT_NEXT}
N 200 1210 240 1210 {lab=KOUTN_INT_NEXT}
C {lab_pin.sym} 240 1210 0 1 {name=l144 sig_type=std_logic lab=KOUTN_INT_NEXT}
T {closed loop with kick, int_next} -20 1000 0 0 0.4 0.4 {}
C {isource.sym} 0 1500 0 0 {name=Ibias_cl_int_next value=\{ibias\}}
N 0 1470 0 1440 {lab=GND}
N 0 1530 0 1560 {lab=KIBIAS_INT_NEXT}
C {gnd.sym} 0 1440 0 0 {name=l145 lab=GND}
C {lab_pin.sym} 0 1560 0 1 {name=l146 sig_type=std_logic lab=KIBIAS_INT_NEXT}
C {res.sym} 250 1500 0 0 {name=Rfbp_cl_int_next m=1 value=1G}
N 250 1470 250 1440 {lab=KOUTN_INT_NEXT}
N 250 1530 250 1560 {lab=KINP_INT_NEXT}
C {lab_pin.sym} 250 1440 0 1 {name=l147 sig_type=std_logic lab=KOUTN_INT_NEXT}
C {lab_pin.sym} 250 1560 0 1 {name=l148 sig_type=std_logic lab=KINP_INT_NEXT}
C {res.sym} 500 1500 0 0 {name=Rfbn_cl_int_next m=1 value=1G}
N 500 1470 500 1440 {lab=KOUTP_INT_NEXT}
N 500 1530 500 1560 {lab=KINN_INT_NEXT}
C {lab_pin.sym} 500 1440 0 1 {name=l149 sig_type=std_logic lab=KOUTP_INT_NEXT}
C {lab_pin.sym} 500 1560 0 1 {name=l150 sig_type=std_logic lab=KINN_INT_NEXT}
C {isource.sym} 750 1500 0 0 {name=Ikickp_int_next value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 750 1470 750 1440 {lab=GND}
N 750 1530 750 1560 {lab=KOUTP_INT_NEXT}
C {gnd.sym} 750 1440 0 0 {name=l151 lab=GND}
C {lab_pin.sym} 750 1560 0 1 {name=l152 sig_type=std_logic lab=KOUTP_INT_NEXT}
C {isource.sym} 1000 1500 0 0 {name=Ikickn_int_next value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 1000 1470 1000 1440 {lab=GND}
N 1000 1530 1000 1560 {lab=KOUTN_INT_NEXT}
C {gnd.sym} 1000 1440 0 0 {name=l153 lab=GND}
C {lab_pin.sym} 1000 1560 0 1 {name=l154 sig_type=std_logic lab=KOUTN_INT_NEXT}
C {capa.sym} 0 1700 0 0 {name=Cnextp_cl_int_next m=1 value=\{cnext\}}
N 0 1670 0 1640 {lab=KOUTP_INT_NEXT}
N 0 1730 0 1760 {lab=VCM}
C {lab_pin.sym} 0 1640 0 1 {name=l155 sig_type=std_logic lab=KOUTP_INT_NEXT}
C {lab_pin.sym} 0 1760 0 1 {name=l156 sig_type=std_logic lab=VCM}
C {capa.sym} 250 1700 0 0 {name=Cfbp_cl_int_next m=1 value=\{cfb\}}
N 250 1670 250 1640 {lab=KOUTP_INT_NEXT}
N 250 1730 250 1760 {lab=KINN_INT_NEXT}
C {lab_pin.sym} 250 1640 0 1 {name=l157 sig_type=std_logic lab=KOUTP_INT_NEXT}
C {lab_pin.sym} 250 1760 0 1 {name=l158 sig_type=std_logic lab=KINN_INT_NEXT}
C {capa.sym} 500 1700 0 0 {name=Csump_cl_int_next m=1 value=\{csum_int-cin\}}
N 500 1670 500 1640 {lab=KINN_INT_NEXT}
N 500 1730 500 1760 {lab=VCM}
C {lab_pin.sym} 500 1640 0 1 {name=l159 sig_type=std_logic lab=KINN_INT_NEXT}
C {lab_pin.sym} 500 1760 0 1 {name=l160 sig_type=std_logic lab=VCM}
C {capa.sym} 750 1700 0 0 {name=Cnextn_cl_int_next m=1 value=\{cnext\}}
N 750 1670 750 1640 {lab=KOUTN_INT_NEXT}
N 750 1730 750 1760 {lab=VCM}
C {lab_pin.sym} 750 1640 0 1 {name=l161 sig_type=std_logic lab=KOUTN_INT_NEXT}
C {lab_pin.sym} 750 1760 0 1 {name=l162 sig_type=std_logic lab=VCM}
C {capa.sym} 1000 1700 0 0 {name=Cfbn_cl_int_next m=1 value=\{cfb\}}
N 1000 1670 1000 1640 {lab=KOUTN_INT_NEXT}
N 1000 1730 1000 1760 {lab=KINP_INT_NEXT}
C {lab_pin.sym} 1000 1640 0 1 {name=l163 sig_type=std_logic lab=KOUTN_INT_NEXT}
C {lab_pin.sym} 1000 1760 0 1 {name=l164 sig_type=std_logic lab=KINP_INT_NEXT}
C {capa.sym} 1250 1700 0 0 {name=Csumn_cl_int_next m=1 value=\{csum_int-cin\}}
N 1250 1670 1250 1640 {lab=KINP_INT_NEXT}
N 1250 1730 1250 1760 {lab=VCM}
C {lab_pin.sym} 1250 1640 0 1 {name=l165 sig_type=std_logic lab=KINP_INT_NEXT}
C {lab_pin.sym} 1250 1760 0 1 {name=l166 sig_type=std_logic lab=VCM}
C {ota.sym} 2500 1200 0 0 {name=xcl_int_nonext}
N 2500 1100 2500 1070 {lab=AVDD}
C {lab_pin.sym} 2500 1070 0 1 {name=l167 sig_type=std_logic lab=AVDD}
N 2500 1300 2500 1330 {lab=GND}
C {gnd.sym} 2500 1330 0 0 {name=l168 lab=GND}
N 2400 1160 2360 1160 {lab=KINP_INT_NONEXT}
C {lab_pin.sym} 2360 1160 0 0 {name=l169 sig_type=std_logic lab=KINP_INT_NONEXT}
N 2400 1180 2360 1180 {lab=KINN_INT_NONEXT}
C {lab_pin.sym} 2360 1180 0 0 {name=l170 sig_type=std_logic lab=KINN_INT_NONEXT}
N 2400 1220 2360 1220 {lab=VCM}
C {lab_pin.sym} 2360 1220 0 0 {name=l171 sig_type=std_logic lab=VCM}
N 2400 1240 2360 1240 {lab=KIBIAS_INT_NONEXT}
C {lab_pin.sym} 2360 1240 0 0 {name=l172 sig_type=std_logic lab=KIBIAS_INT_NONEXT}
N 2600 1190 2640 1190 {lab=KOUTP_INT_NONEXT}
C {lab_pin.sym} 2640 1190 0 1 {name=l173 sig_type=std_logic lab=KOUTP_INT_NONEXT}
N 2600 1210 2640 1210 {lab=KOUTN_INT_NONEXT}
C {lab_pin.sym} 2640 1210 0 1 {name=l174 sig_type=std_logic lab=KOUTN_INT_NONEXT}
T {closed loop with kick, int_nonext} 2380 1000 0 0 0.4 0.4 {}
C {isource.sym} 2400 1500 0 0 {name=Ibias_cl_int_nonext value=\{ibias\}}
N 2400 1470 2400 1440 {lab=GND}
N 2400 1530 2400 1560 {lab=KIBIAS_INT_NONEXT}
C {gnd.sym} 2400 1440 0 0 {name=l175 lab=GND}
C {lab_pin.sym} 2400 1560 0 1 {name=l176 sig_type=std_logic lab=KIBIAS_INT_NONEXT}
C {res.sym} 2650 1500 0 0 {name=Rfbp_cl_int_nonext m=1 value=1G}
N 2650 1470 2650 1440 {lab=KOUTN_INT_NONEXT}
N 2650 1530 2650 1560 {lab=KINP_INT_NONEXT}
C {lab_pin.sym} 2650 1440 0 1 {name=l177 sig_type=std_logic lab=KOUTN_INT_NONEXT}
C {lab_pin.sym} 2650 1560 0 1 {name=l178 sig_type=std_logic lab=KINP_INT_NONEXT}
C {res.sym} 2900 1500 0 0 {name=Rfbn_cl_int_nonext m=1 value=1G}
N 2900 1470 2900 1440 {lab=KOUTP_INT_NONEXT}
N 2900 1530 2900 1560 {lab=KINN_INT_NONEXT}
C {lab_pin.sym} 2900 1440 0 1 {name=l179 sig_type=std_logic lab=KOUTP_INT_NONEXT}
C {lab_pin.sym} 2900 1560 0 1 {name=l180 sig_type=std_logic lab=KINN_INT_NONEXT}
C {isource.sym} 3150 1500 0 0 {name=Ikickp_int_nonext value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 3150 1470 3150 1440 {lab=GND}
N 3150 1530 3150 1560 {lab=KOUTP_INT_NONEXT}
C {gnd.sym} 3150 1440 0 0 {name=l181 lab=GND}
C {lab_pin.sym} 3150 1560 0 1 {name=l182 sig_type=std_logic lab=KOUTP_INT_NONEXT}
C {isource.sym} 3400 1500 0 0 {name=Ikickn_int_nonext value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 3400 1470 3400 1440 {lab=GND}
N 3400 1530 3400 1560 {lab=KOUTN_INT_NONEXT}
C {gnd.sym} 3400 1440 0 0 {name=l183 lab=GND}
C {lab_pin.sym} 3400 1560 0 1 {name=l184 sig_type=std_logic lab=KOUTN_INT_NONEXT}
C {capa.sym} 2400 1700 0 0 {name=Cfbp_cl_int_nonext m=1 value=\{cfb\}}
N 2400 1670 2400 1640 {lab=KOUTP_INT_NONEXT}
N 2400 1730 2400 1760 {lab=KINN_INT_NONEXT}
C {lab_pin.sym} 2400 1640 0 1 {name=l185 sig_type=std_logic lab=KOUTP_INT_NONEXT}
C {lab_pin.sym} 2400 1760 0 1 {name=l186 sig_type=std_logic lab=KINN_INT_NONEXT}
C {capa.sym} 2650 1700 0 0 {name=Csump_cl_int_nonext m=1 value=\{csum_int-cin\}}
N 2650 1670 2650 1640 {lab=KINN_INT_NONEXT}
N 2650 1730 2650 1760 {lab=VCM}
C {lab_pin.sym} 2650 1640 0 1 {name=l187 sig_type=std_logic lab=KINN_INT_NONEXT}
C {lab_pin.sym} 2650 1760 0 1 {name=l188 sig_type=std_logic lab=VCM}
C {capa.sym} 2900 1700 0 0 {name=Cfbn_cl_int_nonext m=1 value=\{cfb\}}
N 2900 1670 2900 1640 {lab=KOUTN_INT_NONEXT}
N 2900 1730 2900 1760 {lab=KINP_INT_NONEXT}
C {lab_pin.sym} 2900 1640 0 1 {name=l189 sig_type=std_logic lab=KOUTN_INT_NONEXT}
C {lab_pin.sym} 2900 1760 0 1 {name=l190 sig_type=std_logic lab=KINP_INT_NONEXT}
C {capa.sym} 3150 1700 0 0 {name=Csumn_cl_int_nonext m=1 value=\{csum_int-cin\}}
N 3150 1670 3150 1640 {lab=KINP_INT_NONEXT}
N 3150 1730 3150 1760 {lab=VCM}
C {lab_pin.sym} 3150 1640 0 1 {name=l191 sig_type=std_logic lab=KINP_INT_NONEXT}
C {lab_pin.sym} 3150 1760 0 1 {name=l192 sig_type=std_logic lab=VCM}
C {ota.sym} 4900 1200 0 0 {name=xcl_hold_next}
N 4900 1100 4900 1070 {lab=AVDD}
C {lab_pin.sym} 4900 1070 0 1 {name=l193 sig_type=std_logic lab=AVDD}
N 4900 1300 4900 1330 {lab=GND}
C {gnd.sym} 4900 1330 0 0 {name=l194 lab=GND}
N 4800 1160 4760 1160 {lab=KINP_HOLD_NEXT}
C {lab_pin.sym} 4760 1160 0 0 {name=l195 sig_type=std_logic lab=KINP_HOLD_NEXT}
N 4800 1180 4760 1180 {lab=KINN_HOLD_NEXT}
C {lab_pin.sym} 4760 1180 0 0 {name=l196 sig_type=std_logic lab=KINN_HOLD_NEXT}
N 4800 1220 4760 1220 {lab=VCM}
C {lab_pin.sym} 4760 1220 0 0 {name=l197 sig_type=std_logic lab=VCM}
N 4800 1240 4760 1240 {lab=KIBIAS_HOLD_NEXT}
C {lab_pin.sym} 4760 1240 0 0 {name=l198 sig_type=std_logic lab=KIBIAS_HOLD_NEXT}
N 5000 1190 5040 1190 {lab=KOUTP_HOLD_NEXT}
C {lab_pin.sym} 5040 1190 0 1 {name=l199 sig_type=std_logic lab=KOUTP_HOLD_NEXT}
N 5000 1210 5040 1210 {lab=KOUTN_HOLD_NEXT}
C {lab_pin.sym} 5040 1210 0 1 {name=l200 sig_type=std_logic lab=KOUTN_HOLD_NEXT}
T {closed loop with kick, hold_next} 4780 1000 0 0 0.4 0.4 {}
C {isource.sym} 4800 1500 0 0 {name=Ibias_cl_hold_next value=\{ibias\}}
N 4800 1470 4800 1440 {lab=GND}
N 4800 1530 4800 1560 {lab=KIBIAS_HOLD_NEXT}
C {gnd.sym} 4800 1440 0 0 {name=l201 lab=GND}
C {lab_pin.sym} 4800 1560 0 1 {name=l202 sig_type=std_logic lab=KIBIAS_HOLD_NEXT}
C {res.sym} 5050 1500 0 0 {name=Rfbp_cl_hold_next m=1 value=1G}
N 5050 1470 5050 1440 {lab=KOUTN_HOLD_NEXT}
N 5050 1530 5050 1560 {lab=KINP_HOLD_NEXT}
C {lab_pin.sym} 5050 1440 0 1 {name=l203 sig_type=std_logic lab=KOUTN_HOLD_NEXT}
C {lab_pin.sym} 5050 1560 0 1 {name=l204 sig_type=std_logic lab=KINP_HOLD_NEXT}
C {res.sym} 5300 1500 0 0 {name=Rfbn_cl_hold_next m=1 value=1G}
N 5300 1470 5300 1440 {lab=KOUTP_HOLD_NEXT}
N 5300 1530 5300 1560 {lab=KINN_HOLD_NEXT}
C {lab_pin.sym} 5300 1440 0 1 {name=l205 sig_type=std_logic lab=KOUTP_HOLD_NEXT}
C {lab_pin.sym} 5300 1560 0 1 {name=l206 sig_type=std_logic lab=KINN_HOLD_NEXT}
C {isource.sym} 5550 1500 0 0 {name=Ikickp_hold_next value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 5550 1470 5550 1440 {lab=GND}
N 5550 1530 5550 1560 {lab=KOUTP_HOLD_NEXT}
C {gnd.sym} 5550 1440 0 0 {name=l207 lab=GND}
C {lab_pin.sym} 5550 1560 0 1 {name=l208 sig_type=std_logic lab=KOUTP_HOLD_NEXT}
C {isource.sym} 5800 1500 0 0 {name=Ikickn_hold_next value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 5800 1470 5800 1440 {lab=GND}
N 5800 1530 5800 1560 {lab=KOUTN_HOLD_NEXT}
C {gnd.sym} 5800 1440 0 0 {name=l209 lab=GND}
C {lab_pin.sym} 5800 1560 0 1 {name=l210 sig_type=std_logic lab=KOUTN_HOLD_NEXT}
C {capa.sym} 4800 1700 0 0 {name=Cnextp_cl_hold_next m=1 value=\{cnext\}}
N 4800 1670 4800 1640 {lab=KOUTP_HOLD_NEXT}
N 4800 1730 4800 1760 {lab=VCM}
C {lab_pin.sym} 4800 1640 0 1 {name=l211 sig_type=std_logic lab=KOUTP_HOLD_NEXT}
C {lab_pin.sym} 4800 1760 0 1 {name=l212 sig_type=std_logic lab=VCM}
C {capa.sym} 5050 1700 0 0 {name=Cfbp_cl_hold_next m=1 value=\{cfb\}}
N 5050 1670 5050 1640 {lab=KOUTP_HOLD_NEXT}
N 5050 1730 5050 1760 {lab=KINN_HOLD_NEXT}
C {lab_pin.sym} 5050 1640 0 1 {name=l213 sig_type=std_logic lab=KOUTP_HOLD_NEXT}
C {lab_pin.sym} 5050 1760 0 1 {name=l214 sig_type=std_logic lab=KINN_HOLD_NEXT}
C {capa.sym} 5300 1700 0 0 {name=Csump_cl_hold_next m=1 value=\{csum_hold-cin\}}
N 5300 1670 5300 1640 {lab=KINN_HOLD_NEXT}
N 5300 1730 5300 1760 {lab=VCM}
C {lab_pin.sym} 5300 1640 0 1 {name=l215 sig_type=std_logic lab=KINN_HOLD_NEXT}
C {lab_pin.sym} 5300 1760 0 1 {name=l216 sig_type=std_logic lab=VCM}
C {capa.sym} 5550 1700 0 0 {name=Cnextn_cl_hold_next m=1 value=\{cnext\}}
N 5550 1670 5550 1640 {lab=KOUTN_HOLD_NEXT}
N 5550 1730 5550 1760 {lab=VCM}
C {lab_pin.sym} 5550 1640 0 1 {name=l217 sig_type=std_logic lab=KOUTN_HOLD_NEXT}
C {lab_pin.sym} 5550 1760 0 1 {name=l218 sig_type=std_logic lab=VCM}
C {capa.sym} 5800 1700 0 0 {name=Cfbn_cl_hold_next m=1 value=\{cfb\}}
N 5800 1670 5800 1640 {lab=KOUTN_HOLD_NEXT}
N 5800 1730 5800 1760 {lab=KINP_HOLD_NEXT}
C {lab_pin.sym} 5800 1640 0 1 {name=l219 sig_type=std_logic lab=KOUTN_HOLD_NEXT}
C {lab_pin.sym} 5800 1760 0 1 {name=l220 sig_type=std_logic lab=KINP_HOLD_NEXT}
C {capa.sym} 6050 1700 0 0 {name=Csumn_cl_hold_next m=1 value=\{csum_hold-cin\}}
N 6050 1670 6050 1640 {lab=KINP_HOLD_NEXT}
N 6050 1730 6050 1760 {lab=VCM}
C {lab_pin.sym} 6050 1640 0 1 {name=l221 sig_type=std_logic lab=KINP_HOLD_NEXT}
C {lab_pin.sym} 6050 1760 0 1 {name=l222 sig_type=std_logic lab=VCM}
C {ota.sym} 7300 1200 0 0 {name=xcl_hold_nonext}
N 7300 1100 7300 1070 {lab=AVDD}
C {lab_pin.sym} 7300 1070 0 1 {name=l223 sig_type=std_logic lab=AVDD}
N 7300 1300 7300 1330 {lab=GND}
C {gnd.sym} 7300 1330 0 0 {name=l224 lab=GND}
N 7200 1160 7160 1160 {lab=KINP_HOLD_NONEXT}
C {lab_pin.sym} 7160 1160 0 0 {name=l225 sig_type=std_logic lab=KINP_HOLD_NONEXT}
N 7200 1180 7160 1180 {lab=KINN_HOLD_NONEXT}
C {lab_pin.sym} 7160 1180 0 0 {name=l226 sig_type=std_logic lab=KINN_HOLD_NONEXT}
N 7200 1220 7160 1220 {lab=VCM}
C {lab_pin.sym} 7160 1220 0 0 {name=l227 sig_type=std_logic lab=VCM}
N 7200 1240 7160 1240 {lab=KIBIAS_HOLD_NONEXT}
C {lab_pin.sym} 7160 1240 0 0 {name=l228 sig_type=std_logic lab=KIBIAS_HOLD_NONEXT}
N 7400 1190 7440 1190 {lab=KOUTP_HOLD_NONEXT}
C {lab_pin.sym} 7440 1190 0 1 {name=l229 sig_type=std_logic lab=KOUTP_HOLD_NONEXT}
N 7400 1210 7440 1210 {lab=KOUTN_HOLD_NONEXT}
C {lab_pin.sym} 7440 1210 0 1 {name=l230 sig_type=std_logic lab=KOUTN_HOLD_NONEXT}
T {closed loop with kick, hold_nonext} 7180 1000 0 0 0.4 0.4 {}
C {isource.sym} 7200 1500 0 0 {name=Ibias_cl_hold_nonext value=\{ibias\}}
N 7200 1470 7200 1440 {lab=GND}
N 7200 1530 7200 1560 {lab=KIBIAS_HOLD_NONEXT}
C {gnd.sym} 7200 1440 0 0 {name=l231 lab=GND}
C {lab_pin.sym} 7200 1560 0 1 {name=l232 sig_type=std_logic lab=KIBIAS_HOLD_NONEXT}
C {res.sym} 7450 1500 0 0 {name=Rfbp_cl_hold_nonext m=1 value=1G}
N 7450 1470 7450 1440 {lab=KOUTN_HOLD_NONEXT}
N 7450 1530 7450 1560 {lab=KINP_HOLD_NONEXT}
C {lab_pin.sym} 7450 1440 0 1 {name=l233 sig_type=std_logic lab=KOUTN_HOLD_NONEXT}
C {lab_pin.sym} 7450 1560 0 1 {name=l234 sig_type=std_logic lab=KINP_HOLD_NONEXT}
C {res.sym} 7700 1500 0 0 {name=Rfbn_cl_hold_nonext m=1 value=1G}
N 7700 1470 7700 1440 {lab=KOUTP_HOLD_NONEXT}
N 7700 1530 7700 1560 {lab=KINN_HOLD_NONEXT}
C {lab_pin.sym} 7700 1440 0 1 {name=l235 sig_type=std_logic lab=KOUTP_HOLD_NONEXT}
C {lab_pin.sym} 7700 1560 0 1 {name=l236 sig_type=std_logic lab=KINN_HOLD_NONEXT}
C {isource.sym} 7950 1500 0 0 {name=Ikickp_hold_nonext value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 7950 1470 7950 1440 {lab=GND}
N 7950 1530 7950 1560 {lab=KOUTP_HOLD_NONEXT}
C {gnd.sym} 7950 1440 0 0 {name=l237 lab=GND}
C {lab_pin.sym} 7950 1560 0 1 {name=l238 sig_type=std_logic lab=KOUTP_HOLD_NONEXT}
C {isource.sym} 8200 1500 0 0 {name=Ikickn_hold_nonext value="pulse(0 \{ikick\} 2n 0.2n 0.2n 1n 1)"}
N 8200 1470 8200 1440 {lab=GND}
N 8200 1530 8200 1560 {lab=KOUTN_HOLD_NONEXT}
C {gnd.sym} 8200 1440 0 0 {name=l239 lab=GND}
C {lab_pin.sym} 8200 1560 0 1 {name=l240 sig_type=std_logic lab=KOUTN_HOLD_NONEXT}
C {capa.sym} 7200 1700 0 0 {name=Cfbp_cl_hold_nonext m=1 value=\{cfb\}}
N 7200 1670 7200 1640 {lab=KOUTP_HOLD_NONEXT}
N 7200 1730 7200 1760 {lab=KINN_HOLD_NONEXT}
C {lab_pin.sym} 7200 1640 0 1 {name=l241 sig_type=std_logic lab=KOUTP_HOLD_NONEXT}
C {lab_pin.sym} 7200 1760 0 1 {name=l242 sig_type=std_logic lab=KINN_HOLD_NONEXT}
C {capa.sym} 7450 1700 0 0 {name=Csump_cl_hold_nonext m=1 value=\{csum_hold-cin\}}
N 7450 1670 7450 1640 {lab=KINN_HOLD_NONEXT}
N 7450 1730 7450 1760 {lab=VCM}
C {lab_pin.sym} 7450 1640 0 1 {name=l243 sig_type=std_logic lab=KINN_HOLD_NONEXT}
C {lab_pin.sym} 7450 1760 0 1 {name=l244 sig_type=std_logic lab=VCM}
C {capa.sym} 7700 1700 0 0 {name=Cfbn_cl_hold_nonext m=1 value=\{cfb\}}
N 7700 1670 7700 1640 {lab=KOUTN_HOLD_NONEXT}
N 7700 1730 7700 1760 {lab=KINP_HOLD_NONEXT}
C {lab_pin.sym} 7700 1640 0 1 {name=l245 sig_type=std_logic lab=KOUTN_HOLD_NONEXT}
C {lab_pin.sym} 7700 1760 0 1 {name=l246 sig_type=std_logic lab=KINP_HOLD_NONEXT}
C {capa.sym} 7950 1700 0 0 {name=Csumn_cl_hold_nonext m=1 value=\{csum_hold-cin\}}
N 7950 1670 7950 1640 {lab=KINP_HOLD_NONEXT}
N 7950 1730 7950 1760 {lab=VCM}
C {lab_pin.sym} 7950 1640 0 1 {name=l247 sig_type=std_logic lab=KINP_HOLD_NONEXT}
C {lab_pin.sym} 7950 1760 0 1 {name=l248 sig_type=std_logic lab=VCM}
C {code_shown.sym} -760 -100 0 0 {name=MODEL only_toplevel=true
value=".lib cornerMOShv.lib mos_tt"}
C {code_shown.sym} 9800 -400 0 0 {name=NGSPICE only_toplevel=true
value=".param vdd=3.3 ibias=13u
.param cnext=0.5p cfb=0.25p csum_int=0.61p csum_hold=0.11p cin=0.07p ikick=10u
.control
ac dec 40 1k 10G
let phase_margin_min_deg = 1000
foreach case int_next int_nonext hold_next hold_nonext
  let loop_$case = (v(sump_$case) - v(sumn_$case)) / (v(inp_$case) - v(inn_$case))
  let loop_db_$case = db(loop_$case)
  let margin_$case = 180 + cph(loop_$case) * 180 / pi
  let pm_deg_$case = -1000
  meas ac pm_deg_$case find margin_$case when loop_db_$case=0
  if pm_deg_$case < -999
    echo ERROR: loop gain never crosses 0 dB in load case $case
    quit 1
  end
  if pm_deg_$case < phase_margin_min_deg
    let phase_margin_min_deg = pm_deg_$case
  end
end
print phase_margin_min_deg

* The 1 F drive capacitors stall the transient on extracted netlists, so they
* are shrunk first. The open-loop copies only sit at their operating point here.
foreach case int_next int_nonext hold_next hold_nonext
  alter cacp_ol_$case = 1f
  alter cacn_ol_$case = 1f
end

* kick at 2 ns, 28 ns left to ring out
tran 20p 30n
if time[length(time) - 1] < 29.9n
  echo ERROR: transient stopped early
  quit 1
end
let cm_overshoot_pct = 0
foreach case int_next int_nonext hold_next hold_nonext
  let cm = 0
  let rest = 0
  let cm_pct_$case = -1
  let cm = (v(koutp_$case) + v(koutn_$case)) / 2
  let rest = cm[0]
  * 0.01 % steps, because a damped response leaves only solver noise below rest
  let cm_pct_$case = floor(1e4 * (rest - vecmin(cm)) / (vecmax(cm) - rest) + 0.5) / 100
  if cm_pct_$case < 0
    echo ERROR: no common-mode response in load case $case
    quit 1
  end
  print cm_pct_$case
  if cm_pct_$case > cm_overshoot_pct
    let cm_overshoot_pct = cm_pct_$case
  end
end
print cm_overshoot_pct
.endc"}
C {title.sym} -600 2100 0 0 {name=l249 author="KOHMA"}
