v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ota.sym} 0 0 0 0 {name=x1}
N -60 -200 -60 -220 {lab=AVDD}
N -60 -220 0 -220 {lab=AVDD}
N 0 -220 0 -100 {lab=AVDD}
C {lab_wire.sym} 0 -220 0 0 {name=l1 sig_type=std_logic lab=AVDD}
N 0 100 0 130 {lab=GND}
C {gnd.sym} 0 130 0 0 {name=l2 lab=GND}
C {vsource.sym} -60 -170 0 0 {name=Vdd value=\{vdd\}}
N -60 -140 -60 -120 {lab=GND}
C {gnd.sym} -60 -120 0 0 {name=l3 lab=GND}
C {vsource.sym} -400 100 0 0 {name=Vcm value=1.65}
N -400 70 -400 20 {lab=VCM}
N -400 20 -100 20 {lab=VCM}
C {lab_wire.sym} -250 20 0 0 {name=l4 sig_type=std_logic lab=VCM}
N -400 130 -400 160 {lab=GND}
C {gnd.sym} -400 160 0 0 {name=l5 lab=GND}
C {isource.sym} -300 100 2 0 {name=Ibias value=\{ibias\}}
N -300 70 -300 40 {lab=IBIAS}
N -300 40 -100 40 {lab=IBIAS}
C {lab_wire.sym} -200 40 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
N -300 130 -300 160 {lab=GND}
C {gnd.sym} -300 160 0 0 {name=l7 lab=GND}
C {ind.sym} 80 -280 1 0 {name=Lfbp value=1G}
N 110 -280 160 -280 {lab=OUTN}
N 160 -280 160 10 {lab=OUTN}
N 100 10 160 10 {lab=OUTN}
C {vsource.sym} -60 -280 3 0 {name=Vdiffp value=\{vdiff/2\}}
N -30 -280 10 -280 {lab=FBP}
N 10 -280 50 -280 {lab=FBP}
C {lab_wire.sym} 10 -280 0 0 {name=l8 sig_type=std_logic lab=FBP}
N -140 -280 -90 -280 {lab=INP}
N -140 -280 -140 -200 {lab=INP}
C {ind.sym} 80 -420 1 0 {name=Lfbn value=1G}
N 110 -420 200 -420 {lab=OUTP}
N 200 -420 200 -200 {lab=OUTP}
N 200 -200 200 -10 {lab=OUTP}
N 100 -10 200 -10 {lab=OUTP}
C {vsource.sym} -60 -420 3 0 {name=Vdiffn value=\{-vdiff/2\}}
N -30 -420 10 -420 {lab=FBN}
N 10 -420 50 -420 {lab=FBN}
C {lab_wire.sym} 10 -420 0 0 {name=l9 sig_type=std_logic lab=FBN}
N -180 -420 -90 -420 {lab=INN}
N -180 -420 -180 -100 {lab=INN}
C {vsource.sym} -520 -200 1 0 {name=Vacp value="dc 0 ac 0.5"}
N -600 -200 -550 -200 {lab=VCM}
C {lab_pin.sym} -600 -200 0 0 {name=l10 sig_type=std_logic lab=VCM}
N -490 -200 -460 -200 {lab=ACP}
N -460 -200 -430 -200 {lab=ACP}
C {lab_wire.sym} -460 -200 0 0 {name=l11 sig_type=std_logic lab=ACP}
C {capa.sym} -400 -200 3 0 {name=Cacp m=1 value=1}
N -370 -200 -250 -200 {lab=INP}
N -250 -200 -140 -200 {lab=INP}
C {lab_wire.sym} -250 -200 0 0 {name=l12 sig_type=std_logic lab=INP}
N -140 -200 -140 -40 {lab=INP}
N -140 -40 -100 -40 {lab=INP}
C {vsource.sym} -520 -100 1 0 {name=Vacn value="dc 0 ac -0.5"}
N -600 -100 -550 -100 {lab=VCM}
C {lab_pin.sym} -600 -100 0 0 {name=l13 sig_type=std_logic lab=VCM}
N -490 -100 -460 -100 {lab=ACN}
N -460 -100 -430 -100 {lab=ACN}
C {lab_wire.sym} -460 -100 0 0 {name=l14 sig_type=std_logic lab=ACN}
C {capa.sym} -400 -100 3 0 {name=Cacn m=1 value=1}
N -370 -100 -250 -100 {lab=INN}
N -250 -100 -180 -100 {lab=INN}
C {lab_wire.sym} -250 -100 0 0 {name=l15 sig_type=std_logic lab=INN}
N -180 -100 -180 -20 {lab=INN}
N -180 -20 -100 -20 {lab=INN}
N 200 -200 270 -200 {lab=OUTP}
N 270 -200 340 -200 {lab=OUTP}
C {lab_wire.sym} 270 -200 0 0 {name=l16 sig_type=std_logic lab=OUTP}
C {capa.sym} 340 -170 0 0 {name=Cnextp m=1 value=\{cnext\}}
N 340 -200 410 -200 {lab=OUTP}
C {capa.sym} 440 -200 3 0 {name=Cfbp m=1 value=\{cfb\}}
N 470 -200 520 -200 {lab=SUMP}
N 520 -200 560 -200 {lab=SUMP}
N 560 -200 640 -200 {lab=SUMP}
C {lab_wire.sym} 520 -200 0 0 {name=l17 sig_type=std_logic lab=SUMP}
C {capa.sym} 560 -170 0 0 {name=Csump m=1 value=\{csum\}}
C {res.sym} 640 -170 0 0 {name=Rsump m=1 value=1T}
N 340 -140 340 -120 {lab=VCM}
N 560 -140 560 -120 {lab=VCM}
N 640 -140 640 -120 {lab=VCM}
N 340 -120 560 -120 {lab=VCM}
N 560 -120 640 -120 {lab=VCM}
C {lab_pin.sym} 640 -120 0 1 {name=l18 sig_type=std_logic lab=VCM}
N 160 10 160 160 {lab=OUTN}
N 160 160 250 160 {lab=OUTN}
N 250 160 340 160 {lab=OUTN}
C {lab_wire.sym} 250 160 0 0 {name=l19 sig_type=std_logic lab=OUTN}
C {capa.sym} 340 190 0 0 {name=Cnextn m=1 value=\{cnext\}}
N 340 160 410 160 {lab=OUTN}
C {capa.sym} 440 160 3 0 {name=Cfbn m=1 value=\{cfb\}}
N 470 160 520 160 {lab=SUMN}
N 520 160 560 160 {lab=SUMN}
N 560 160 640 160 {lab=SUMN}
C {lab_wire.sym} 520 160 0 0 {name=l20 sig_type=std_logic lab=SUMN}
C {capa.sym} 560 190 0 0 {name=Csumn m=1 value=\{csum\}}
C {res.sym} 640 190 0 0 {name=Rsumn m=1 value=1T}
N 340 220 340 240 {lab=VCM}
N 560 220 560 240 {lab=VCM}
N 640 220 640 240 {lab=VCM}
N 340 240 560 240 {lab=VCM}
N 560 240 640 240 {lab=VCM}
C {lab_pin.sym} 640 240 0 1 {name=l21 sig_type=std_logic lab=VCM}
C {title.sym} -600 500 0 0 {name=l22 author="KOHMA"}
C {code_shown.sym} -620 260 0 0 {name=MODEL only_toplevel=true
value=".lib cornerMOShv.lib mos_tt"}
C {code_shown.sym} 760 -420 0 0 {name=NGSPICE only_toplevel=true
value=".param vdd=3.3 vdiff=0 ibias=13u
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
T {supplies and bias} -620 -20 0 0 0.4 0.4 {}
T {AC drive} -620 -280 0 0 0.4 0.4 {}
T {DC feedback} -180 -500 0 0 0.4 0.4 {}
T {integrator load} 320 -300 0 0 0.4 0.4 {}
