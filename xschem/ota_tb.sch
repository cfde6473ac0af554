v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
N 0 -100 0 -130 {lab=AVDD}
C {lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=AVDD}
N -100 -40 -140 -40 {lab=INP}
C {lab_pin.sym} -140 -40 0 0 {name=l2 sig_type=std_logic lab=INP}
N -100 -20 -140 -20 {lab=INN}
C {lab_pin.sym} -140 -20 0 0 {name=l3 sig_type=std_logic lab=INN}
N -100 20 -140 20 {lab=VCM}
C {lab_pin.sym} -140 20 0 0 {name=l4 sig_type=std_logic lab=VCM}
N -100 40 -140 40 {lab=IBIAS}
C {lab_pin.sym} -140 40 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
N 100 -10 140 -10 {lab=OUTP}
C {lab_pin.sym} 140 -10 0 1 {name=l6 sig_type=std_logic lab=OUTP}
N 100 10 140 10 {lab=OUTN}
C {lab_pin.sym} 140 10 0 1 {name=l7 sig_type=std_logic lab=OUTN}
N 0 100 0 130 {lab=GND}
C {gnd.sym} 0 130 0 0 {name=l8 lab=GND}
C {vsource.sym} -700 -300 0 0 {name=Vdd value=\{vdd\}}
N -700 -330 -700 -360 {lab=AVDD}
N -700 -270 -700 -240 {lab=GND}
C {lab_pin.sym} -700 -360 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {gnd.sym} -700 -240 0 0 {name=l10 lab=GND}
C {vsource.sym} -550 -300 0 0 {name=Vcm value=1.65}
N -550 -330 -550 -360 {lab=VCM}
N -550 -270 -550 -240 {lab=GND}
C {lab_pin.sym} -550 -360 0 1 {name=l11 sig_type=std_logic lab=VCM}
C {gnd.sym} -550 -240 0 0 {name=l12 lab=GND}
C {isource.sym} -400 -300 0 0 {name=Ibias value=\{ibias\}}
N -400 -330 -400 -360 {lab=GND}
N -400 -270 -400 -240 {lab=IBIAS}
C {gnd.sym} -400 -360 0 0 {name=l13 lab=GND}
C {lab_pin.sym} -400 -240 0 1 {name=l14 sig_type=std_logic lab=IBIAS}
C {ind.sym} -700 250 0 0 {name=Lfbp value=1G}
N -700 220 -700 190 {lab=OUTN}
N -700 280 -700 310 {lab=FBP}
C {lab_pin.sym} -700 190 0 1 {name=l15 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -700 310 0 1 {name=l16 sig_type=std_logic lab=FBP}
C {vsource.sym} -700 400 0 0 {name=Vdiffp value=\{vdiff/2\}}
N -700 370 -700 340 {lab=INP}
N -700 430 -700 460 {lab=FBP}
C {lab_pin.sym} -700 340 0 1 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} -700 460 0 1 {name=l18 sig_type=std_logic lab=FBP}
C {ind.sym} -550 250 0 0 {name=Lfbn value=1G}
N -550 220 -550 190 {lab=OUTP}
N -550 280 -550 310 {lab=FBN}
C {lab_pin.sym} -550 190 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -550 310 0 1 {name=l20 sig_type=std_logic lab=FBN}
C {vsource.sym} -550 400 0 0 {name=Vdiffn value=\{-vdiff/2\}}
N -550 370 -550 340 {lab=INN}
N -550 430 -550 460 {lab=FBN}
C {lab_pin.sym} -550 340 0 1 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} -550 460 0 1 {name=l22 sig_type=std_logic lab=FBN}
C {vsource.sym} -400 250 0 0 {name=Vacp value="dc 0 ac 0.5"}
N -400 220 -400 190 {lab=ACP}
N -400 280 -400 310 {lab=VCM}
C {lab_pin.sym} -400 190 0 1 {name=l23 sig_type=std_logic lab=ACP}
C {lab_pin.sym} -400 310 0 1 {name=l24 sig_type=std_logic lab=VCM}
C {capa.sym} -400 400 0 0 {name=Cacp m=1 value=1}
N -400 370 -400 340 {lab=ACP}
N -400 430 -400 460 {lab=INP}
C {lab_pin.sym} -400 340 0 1 {name=l25 sig_type=std_logic lab=ACP}
C {lab_pin.sym} -400 460 0 1 {name=l26 sig_type=std_logic lab=INP}
C {vsource.sym} -250 250 0 0 {name=Vacn value="dc 0 ac -0.5"}
N -250 220 -250 190 {lab=ACN}
N -250 280 -250 310 {lab=VCM}
C {lab_pin.sym} -250 190 0 1 {name=l27 sig_type=std_logic lab=ACN}
C {lab_pin.sym} -250 310 0 1 {name=l28 sig_type=std_logic lab=VCM}
C {capa.sym} -250 400 0 0 {name=Cacn m=1 value=1}
N -250 370 -250 340 {lab=ACN}
N -250 430 -250 460 {lab=INN}
C {lab_pin.sym} -250 340 0 1 {name=l29 sig_type=std_logic lab=ACN}
C {lab_pin.sym} -250 460 0 1 {name=l30 sig_type=std_logic lab=INN}
C {capa.sym} 350 -250 0 0 {name=Cnextp m=1 value=\{cnext\}}
N 350 -280 350 -310 {lab=OUTP}
N 350 -220 350 -190 {lab=VCM}
C {lab_pin.sym} 350 -310 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 350 -190 0 1 {name=l32 sig_type=std_logic lab=VCM}
C {capa.sym} 500 -250 0 0 {name=Cfbp m=1 value=\{cfb\}}
N 500 -280 500 -310 {lab=OUTP}
N 500 -220 500 -190 {lab=SUMP}
C {lab_pin.sym} 500 -310 0 1 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 500 -190 0 1 {name=l34 sig_type=std_logic lab=SUMP}
C {capa.sym} 650 -250 0 0 {name=Csump m=1 value=\{csum\}}
N 650 -280 650 -310 {lab=SUMP}
N 650 -220 650 -190 {lab=VCM}
C {lab_pin.sym} 650 -310 0 1 {name=l35 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 650 -190 0 1 {name=l36 sig_type=std_logic lab=VCM}
C {res.sym} 800 -250 0 0 {name=Rsump m=1 value=1T}
N 800 -280 800 -310 {lab=SUMP}
N 800 -220 800 -190 {lab=VCM}
C {lab_pin.sym} 800 -310 0 1 {name=l37 sig_type=std_logic lab=SUMP}
C {lab_pin.sym} 800 -190 0 1 {name=l38 sig_type=std_logic lab=VCM}
C {capa.sym} 1050 -250 0 0 {name=Cnextn m=1 value=\{cnext\}}
N 1050 -280 1050 -310 {lab=OUTN}
N 1050 -220 1050 -190 {lab=VCM}
C {lab_pin.sym} 1050 -310 0 1 {name=l39 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1050 -190 0 1 {name=l40 sig_type=std_logic lab=VCM}
C {capa.sym} 1200 -250 0 0 {name=Cfbn m=1 value=\{cfb\}}
N 1200 -280 1200 -310 {lab=OUTN}
N 1200 -220 1200 -190 {lab=SUMN}
C {lab_pin.sym} 1200 -310 0 1 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1200 -190 0 1 {name=l42 sig_type=std_logic lab=SUMN}
C {capa.sym} 1350 -250 0 0 {name=Csumn m=1 value=\{csum\}}
N 1350 -280 1350 -310 {lab=SUMN}
N 1350 -220 1350 -190 {lab=VCM}
C {lab_pin.sym} 1350 -310 0 1 {name=l43 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1350 -190 0 1 {name=l44 sig_type=std_logic lab=VCM}
C {res.sym} 1500 -250 0 0 {name=Rsumn m=1 value=1T}
N 1500 -280 1500 -310 {lab=SUMN}
N 1500 -220 1500 -190 {lab=VCM}
C {lab_pin.sym} 1500 -310 0 1 {name=l45 sig_type=std_logic lab=SUMN}
C {lab_pin.sym} 1500 -190 0 1 {name=l46 sig_type=std_logic lab=VCM}
C {code_shown.sym} 350 100 0 0 {name=bench only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.param vdd=3.3 vdiff=0 ibias=13u
.param cnext=0.5p cfb=0.25p csum=0.61p
.control
ac dec 40 1 10G
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let margin = 180 + cph(gain) * 180 / pi
let f_mhz = frequency / 1e6
meas ac dc_gain_db find gain_db at=1
meas ac gbw_mhz find f_mhz when gain_db=0
meas ac phase_margin_deg find margin when gain_db=0
.endc"}
T {supplies and bias} -760 -420 0 0 0.4 0.4 {}
T {DC feedback, AC drive} -760 130 0 0 0.4 0.4 {}
T {integrator load} 330 -370 0 0 0.4 0.4 {}
