v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {branch_b.sym} 0 0 0 0 {name=x1}
N -100 -60 -130 -60 {lab=INP}
C {lab_pin.sym} -130 -60 0 0 {name=l1 sig_type=std_logic lab=INP}
N -100 -40 -130 -40 {lab=INN}
C {lab_pin.sym} -130 -40 0 0 {name=l2 sig_type=std_logic lab=INN}
N -100 0 -130 0 {lab=VCM}
C {lab_pin.sym} -130 0 0 0 {name=l3 sig_type=std_logic lab=VCM}
N -100 40 -130 40 {lab=PS}
C {lab_pin.sym} -130 40 0 0 {name=l4 sig_type=std_logic lab=PS}
N -100 60 -130 60 {lab=PSE}
C {lab_pin.sym} -130 60 0 0 {name=l5 sig_type=std_logic lab=PSE}
N -100 80 -130 80 {lab=PSB}
C {lab_pin.sym} -130 80 0 0 {name=l6 sig_type=std_logic lab=PSB}
N 100 -60 130 -60 {lab=SUMN}
C {lab_pin.sym} 130 -60 2 0 {name=l7 sig_type=std_logic lab=SUMN}
N 100 -40 130 -40 {lab=SUMP}
C {lab_pin.sym} 130 -40 2 0 {name=l8 sig_type=std_logic lab=SUMP}
N 100 40 130 40 {lab=PTE}
C {lab_pin.sym} 130 40 2 0 {name=l9 sig_type=std_logic lab=PTE}
N 0 -130 0 -160 {lab=AVDD}
C {lab_pin.sym} 0 -160 3 0 {name=l10 sig_type=std_logic lab=AVDD}
N 0 130 0 160 {lab=GND}
C {lab_pin.sym} 0 160 1 0 {name=l11 sig_type=std_logic lab=GND}
C {integrator_b.sym} 600 0 0 0 {name=x2}
N 600 -100 600 -130 {lab=AVDD}
C {lab_pin.sym} 600 -130 3 0 {name=l12 sig_type=std_logic lab=AVDD}
N 600 100 600 130 {lab=GND}
C {lab_pin.sym} 600 130 1 0 {name=l13 sig_type=std_logic lab=GND}
N 500 20 470 20 {lab=VCM}
C {lab_pin.sym} 470 20 0 0 {name=l14 sig_type=std_logic lab=VCM}
N 500 40 470 40 {lab=IBIAS}
C {lab_pin.sym} 470 40 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
N 500 -40 470 -40 {lab=SUMP}
C {lab_pin.sym} 470 -40 0 0 {name=l16 sig_type=std_logic lab=SUMP}
N 500 -20 470 -20 {lab=SUMN}
C {lab_pin.sym} 470 -20 0 0 {name=l17 sig_type=std_logic lab=SUMN}
N 700 -10 730 -10 {lab=OUTP}
C {lab_pin.sym} 730 -10 2 0 {name=l18 sig_type=std_logic lab=OUTP}
N 700 10 730 10 {lab=OUTN}
C {lab_pin.sym} 730 10 2 0 {name=l19 sig_type=std_logic lab=OUTN}
T {branch crossed onto the summing nodes, so OUTP follows INP} -120 -220 0 0 0.4 0.4 {}
T {supplies, bias, clocks and input} -760 -720 0 0 0.4 0.4 {}
T {The clocks stop after the third transfer starts at 250 ns, which is held to the end.
The output then settles fully, and its value at 490 ns (240 ns into the transfer)
is the reference for the error where the early phase PTE would end the transfer:
PTE spends 43 ns above 79 % of vdd, where the switches turn off (293.4 ns).} -760 -860 0 0 0.3 0.3 {}
C {vsource.sym} -700 -600 0 0 {name=Vdd value="\{vdd\}"}
N -700 -630 -700 -660 {lab=AVDD}
C {lab_pin.sym} -700 -660 3 0 {name=l20 sig_type=std_logic lab=AVDD}
N -700 -570 -700 -540 {lab=GND}
C {lab_pin.sym} -700 -540 1 0 {name=l21 sig_type=std_logic lab=GND}
C {vsource.sym} -600 -600 0 0 {name=Vcm value="\{vcm\}"}
N -600 -630 -600 -660 {lab=VCM}
C {lab_pin.sym} -600 -660 3 0 {name=l22 sig_type=std_logic lab=VCM}
N -600 -570 -600 -540 {lab=GND}
C {lab_pin.sym} -600 -540 1 0 {name=l23 sig_type=std_logic lab=GND}
C {isource.sym} -500 -600 0 0 {name=Ibias value="\{ibias\}"}
N -500 -630 -500 -660 {lab=GND}
C {lab_pin.sym} -500 -660 3 0 {name=l24 sig_type=std_logic lab=GND}
N -500 -570 -500 -540 {lab=IBIAS}
C {lab_pin.sym} -500 -540 1 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -400 -600 0 0 {name=Vps value="pwl(0n \{vdd\} 47.5n \{vdd\} 48n 0 97.5n 0 98n \{vdd\} 147.5n \{vdd\} 148n 0 197.5n 0 198n \{vdd\} 247.5n \{vdd\} 248n 0)"}
N -400 -630 -400 -660 {lab=PS}
C {lab_pin.sym} -400 -660 3 0 {name=l26 sig_type=std_logic lab=PS}
N -400 -570 -400 -540 {lab=GND}
C {lab_pin.sym} -400 -540 1 0 {name=l27 sig_type=std_logic lab=GND}
C {vsource.sym} -300 -600 0 0 {name=Vpse value="pwl(0n \{vdd\} 46.5n \{vdd\} 47n 0 97.5n 0 98n \{vdd\} 146.5n \{vdd\} 147n 0 197.5n 0 198n \{vdd\} 246.5n \{vdd\} 247n 0)"}
N -300 -630 -300 -660 {lab=PSE}
C {lab_pin.sym} -300 -660 3 0 {name=l28 sig_type=std_logic lab=PSE}
N -300 -570 -300 -540 {lab=GND}
C {lab_pin.sym} -300 -540 1 0 {name=l29 sig_type=std_logic lab=GND}
C {vsource.sym} -200 -600 0 0 {name=Vpsb value="pwl(0n 0 47.5n 0 48n \{vdd\} 97.5n \{vdd\} 98n 0 147.5n 0 148n \{vdd\} 197.5n \{vdd\} 198n 0 247.5n 0 248n \{vdd\})"}
N -200 -630 -200 -660 {lab=PSB}
C {lab_pin.sym} -200 -660 3 0 {name=l30 sig_type=std_logic lab=PSB}
N -200 -570 -200 -540 {lab=GND}
C {lab_pin.sym} -200 -540 1 0 {name=l31 sig_type=std_logic lab=GND}
C {vsource.sym} -100 -600 0 0 {name=Vpt value="pwl(0n 0 50n 0 50.5n \{vdd\} 95n \{vdd\} 95.5n 0 150n 0 150.5n \{vdd\} 195n \{vdd\} 195.5n 0 250n 0 250.5n \{vdd\})"}
N -100 -630 -100 -660 {lab=PT}
C {lab_pin.sym} -100 -660 3 0 {name=l32 sig_type=std_logic lab=PT}
N -100 -570 -100 -540 {lab=GND}
C {lab_pin.sym} -100 -540 1 0 {name=l33 sig_type=std_logic lab=GND}
C {vsource.sym} 400 -600 0 0 {name=Vpte value="pwl(0n 0 50n 0 50.5n \{vdd\} 93.29n \{vdd\} 93.79n 0 150n 0 150.5n \{vdd\} 193.29n \{vdd\} 193.79n 0 250n 0 250.5n \{vdd\})"}
N 400 -630 400 -660 {lab=PTE}
C {lab_pin.sym} 400 -660 3 0 {name=l80 sig_type=std_logic lab=PTE}
N 400 -570 400 -540 {lab=GND}
C {lab_pin.sym} 400 -540 1 0 {name=l81 sig_type=std_logic lab=GND}
C {vsource.sym} 0 -600 0 0 {name=Vptb value="pwl(0n \{vdd\} 50n \{vdd\} 50.5n 0 95n 0 95.5n \{vdd\} 150n \{vdd\} 150.5n 0 195n 0 195.5n \{vdd\} 250n \{vdd\} 250.5n 0)"}
N 0 -630 0 -660 {lab=PTB}
C {lab_pin.sym} 0 -660 3 0 {name=l34 sig_type=std_logic lab=PTB}
N 0 -570 0 -540 {lab=GND}
C {lab_pin.sym} 0 -540 1 0 {name=l35 sig_type=std_logic lab=GND}
C {vsource.sym} 100 -600 0 0 {name=Vinp value="pwl(0 \{vcm\} 96n \{vcm\} 96.5n \{vcm+vfirst/2\} 196n \{vcm+vfirst/2\} 196.5n \{vcm+vsecond/2\})"}
N 100 -630 100 -660 {lab=INP}
C {lab_pin.sym} 100 -660 3 0 {name=l36 sig_type=std_logic lab=INP}
N 100 -570 100 -540 {lab=GND}
C {lab_pin.sym} 100 -540 1 0 {name=l37 sig_type=std_logic lab=GND}
C {vsource.sym} 200 -600 0 0 {name=Vinn value="pwl(0 \{vcm\} 96n \{vcm\} 96.5n \{vcm-vfirst/2\} 196n \{vcm-vfirst/2\} 196.5n \{vcm-vsecond/2\})"}
N 200 -630 200 -660 {lab=INN}
C {lab_pin.sym} 200 -660 3 0 {name=l38 sig_type=std_logic lab=INN}
N 200 -570 200 -540 {lab=GND}
C {lab_pin.sym} 200 -540 1 0 {name=l39 sig_type=std_logic lab=GND}
T {summing-node wiring between cells} 400 300 0 0 0.4 0.4 {}
T {stands in for the routing and the other branches on each summing node
of the resonator; the wiring inside the cells is in their extraction} 380 230 0 0 0.25 0.25 {}
C {capa.sym} 450 420 0 0 {name=Cwp m=1 value=\{cwire\}}
N 450 390 450 360 {lab=SUMP}
C {lab_pin.sym} 450 360 3 0 {name=l40 sig_type=std_logic lab=SUMP}
N 450 450 450 480 {lab=GND}
C {lab_pin.sym} 450 480 1 0 {name=l41 sig_type=std_logic lab=GND}
C {capa.sym} 550 420 0 0 {name=Cwn m=1 value=\{cwire\}}
N 550 390 550 360 {lab=SUMN}
C {lab_pin.sym} 550 360 3 0 {name=l42 sig_type=std_logic lab=SUMN}
N 550 450 550 480 {lab=GND}
C {lab_pin.sym} 550 480 1 0 {name=l43 sig_type=std_logic lab=GND}
T {1 G from each summing node to VCM for the operating point} 380 520 0 0 0.25 0.25 {}
C {res.sym} 650 420 0 0 {name=Rsp m=1 value=1G}
N 650 390 650 360 {lab=SUMP}
C {lab_pin.sym} 650 360 3 0 {name=l44 sig_type=std_logic lab=SUMP}
N 650 450 650 480 {lab=VCM}
C {lab_pin.sym} 650 480 1 0 {name=l45 sig_type=std_logic lab=VCM}
C {res.sym} 720 420 0 0 {name=Rsn m=1 value=1G}
N 720 390 720 360 {lab=SUMN}
C {lab_pin.sym} 720 360 3 0 {name=l46 sig_type=std_logic lab=SUMN}
N 720 450 720 480 {lab=VCM}
C {lab_pin.sym} 720 480 1 0 {name=l47 sig_type=std_logic lab=VCM}
T {next stage, sampling on PT} 800 300 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 420 0 0 {name=MLNP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 390 920 370 {lab=OUTP}
C {lab_pin.sym} 920 370 3 0 {name=l48 sig_type=std_logic lab=OUTP}
N 920 450 920 470 {lab=LOADP}
C {lab_pin.sym} 920 470 1 0 {name=l49 sig_type=std_logic lab=LOADP}
N 880 420 860 420 {lab=PT}
C {lab_pin.sym} 860 420 0 0 {name=l50 sig_type=std_logic lab=PT}
N 920 420 940 420 {lab=GND}
C {lab_pin.sym} 940 420 2 0 {name=l51 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1030 420 0 0 {name=MLPP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1050 390 1050 370 {lab=LOADP}
C {lab_pin.sym} 1050 370 3 0 {name=l52 sig_type=std_logic lab=LOADP}
N 1050 450 1050 470 {lab=OUTP}
C {lab_pin.sym} 1050 470 1 0 {name=l53 sig_type=std_logic lab=OUTP}
N 1010 420 990 420 {lab=PTB}
C {lab_pin.sym} 990 420 0 0 {name=l54 sig_type=std_logic lab=PTB}
N 1050 420 1070 420 {lab=AVDD}
C {lab_pin.sym} 1070 420 2 0 {name=l55 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 420 0 0 {name=MLRP
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1180 390 1180 370 {lab=LOADP}
C {lab_pin.sym} 1180 370 3 0 {name=l56 sig_type=std_logic lab=LOADP}
N 1180 450 1180 470 {lab=VCM}
C {lab_pin.sym} 1180 470 1 0 {name=l57 sig_type=std_logic lab=VCM}
N 1140 420 1120 420 {lab=PS}
C {lab_pin.sym} 1120 420 0 0 {name=l58 sig_type=std_logic lab=PS}
N 1180 420 1200 420 {lab=GND}
C {lab_pin.sym} 1200 420 2 0 {name=l59 sig_type=std_logic lab=GND}
C {capa.sym} 1280 420 0 0 {name=CLP m=1 value=\{cload\}}
N 1280 390 1280 360 {lab=LOADP}
C {lab_pin.sym} 1280 360 3 0 {name=l60 sig_type=std_logic lab=LOADP}
N 1280 450 1280 480 {lab=VCM}
C {lab_pin.sym} 1280 480 1 0 {name=l61 sig_type=std_logic lab=VCM}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 420 0 0 {name=MLNN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1420 390 1420 370 {lab=OUTN}
C {lab_pin.sym} 1420 370 3 0 {name=l62 sig_type=std_logic lab=OUTN}
N 1420 450 1420 470 {lab=LOADN}
C {lab_pin.sym} 1420 470 1 0 {name=l63 sig_type=std_logic lab=LOADN}
N 1380 420 1360 420 {lab=PT}
C {lab_pin.sym} 1360 420 0 0 {name=l64 sig_type=std_logic lab=PT}
N 1420 420 1440 420 {lab=GND}
C {lab_pin.sym} 1440 420 2 0 {name=l65 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1530 420 0 0 {name=MLPN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1550 390 1550 370 {lab=LOADN}
C {lab_pin.sym} 1550 370 3 0 {name=l66 sig_type=std_logic lab=LOADN}
N 1550 450 1550 470 {lab=OUTN}
C {lab_pin.sym} 1550 470 1 0 {name=l67 sig_type=std_logic lab=OUTN}
N 1510 420 1490 420 {lab=PTB}
C {lab_pin.sym} 1490 420 0 0 {name=l68 sig_type=std_logic lab=PTB}
N 1550 420 1570 420 {lab=AVDD}
C {lab_pin.sym} 1570 420 2 0 {name=l69 sig_type=std_logic lab=AVDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 420 0 0 {name=MLRN
l=0.45u
w=8u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1680 390 1680 370 {lab=LOADN}
C {lab_pin.sym} 1680 370 3 0 {name=l70 sig_type=std_logic lab=LOADN}
N 1680 450 1680 470 {lab=VCM}
C {lab_pin.sym} 1680 470 1 0 {name=l71 sig_type=std_logic lab=VCM}
N 1640 420 1620 420 {lab=PS}
C {lab_pin.sym} 1620 420 0 0 {name=l72 sig_type=std_logic lab=PS}
N 1680 420 1700 420 {lab=GND}
C {lab_pin.sym} 1700 420 2 0 {name=l73 sig_type=std_logic lab=GND}
C {capa.sym} 1780 420 0 0 {name=CLN m=1 value=\{cload\}}
N 1780 390 1780 360 {lab=LOADN}
C {lab_pin.sym} 1780 360 3 0 {name=l74 sig_type=std_logic lab=LOADN}
N 1780 450 1780 480 {lab=VCM}
C {lab_pin.sym} 1780 480 1 0 {name=l75 sig_type=std_logic lab=VCM}
C {code_shown.sym} -760 60 0 0 {name=MODEL only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ"}
C {code_shown.sym} -760 200 0 0 {name=NGSPICE only_toplevel=true
value=".param vdd=3.3 vcm=1.65 ibias=13u vfirst=-1.14 vsecond=1.14 cload=0.5p cwire=40f
* The operating point at ff_cold finds no solution with the default gmin.
* A smaller gmin converges and leaves the ss_hot figure unchanged.
.option method=gear gmin=1e-15
.control
set num_threads=1
tran 0.02n 500n 0 0.05n
let vo = v(outp) - v(outn)
meas tran start find vo at=249n
meas tran window find vo at=293.4n
meas tran final find vo at=490n
let settling_error_pct = 100 * abs(window - final) / abs(final - start)
let output_start_v = start
let output_final_v = final
print output_start_v output_final_v settling_error_pct
.endc"}
C {title.sym} -760 820 0 0 {name=l76 author="KOHMA"}
