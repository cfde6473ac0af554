v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply and input} -400 -200 0 0 0.4 0.4 {}
T {loads at the OTA diode voltage} 160 -60 0 0 0.4 0.4 {}
N -360 -30 -360 0 {}
N -360 -90 -360 -120 {}
N -360 -120 0 -120 {}
N 0 -120 0 -20 {}
N 0 140 0 180 {}
N -240 90 -240 20 {}
N -240 20 -100 20 {}
N -240 150 -240 180 {}
N 100 20 400 20 {}
N 400 20 400 170 {}
N 400 230 400 260 {}
N 100 40 340 40 {}
N 340 40 340 170 {}
N 340 230 340 260 {}
N 100 60 280 60 {}
N 280 60 280 170 {}
N 280 230 280 260 {}
N 100 80 220 80 {}
N 220 80 220 170 {}
N 220 230 220 260 {}
N 220 260 280 260 {}
N 280 260 340 260 {}
N 340 260 400 260 {}
N 400 260 460 260 {}
N 460 320 460 350 {}
C {bias.sym} 0 0 0 0 {name=x1}
C {vsource.sym} -360 -60 0 0 {name=Vdd value=\{vdd\}}
C {gnd.sym} -360 0 0 0 {name=l1 lab=GND}
C {lab_wire.sym} 0 -120 0 0 {name=l1 sig_type=std_logic lab=AVDD}
C {gnd.sym} 0 180 0 0 {name=l2 lab=GND}
C {isource.sym} -240 120 2 0 {name=Iin value=\{iin\}}
C {lab_wire.sym} -240 20 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {gnd.sym} -240 180 0 0 {name=l3 lab=GND}
C {lab_wire.sym} 400 20 0 0 {name=l3 sig_type=std_logic lab=IBIASA1}
C {vsource.sym} 400 200 0 0 {name=Va1 value=0}
C {lab_wire.sym} 340 40 0 0 {name=l4 sig_type=std_logic lab=IBIASB1}
C {vsource.sym} 340 200 0 0 {name=Vb1 value=0}
C {lab_wire.sym} 280 60 0 0 {name=l5 sig_type=std_logic lab=IBIASA2}
C {vsource.sym} 280 200 0 0 {name=Va2 value=0}
C {lab_wire.sym} 220 80 0 0 {name=l6 sig_type=std_logic lab=IBIASB2}
C {vsource.sym} 220 200 0 0 {name=Vb2 value=0}
C {lab_wire.sym} 460 260 0 0 {name=l7 sig_type=std_logic lab=LOAD}
C {vsource.sym} 460 290 0 0 {name=Vload value=\{vload\}}
C {gnd.sym} 460 350 0 0 {name=l4 lab=GND}
C {title.sym} -400 560 0 0 {name=l5 author="KOHMA"}
C {code_shown.sym} -420 260 0 0 {name=MODEL only_toplevel=true
value=".lib cornerMOShv.lib mos_tt
.temp 27"}
C {code_shown.sym} 600 -120 0 0 {name=NGSPICE only_toplevel=true
value=".param vdd=3.3 iin=10u vload=1.05
.control
set num_threads=1
op
let ia1_ua = i(va1) * 1e6
let ib1_ua = i(vb1) * 1e6
let ia2_ua = i(va2) * 1e6
let ib2_ua = i(vb2) * 1e6
let avdd_ua = -i(vdd) * 1e6
print ia1_ua ib1_ua ia2_ua ib2_ua avdd_ua v(ibias) v(x1.pbias)
dc Vload 0.9 1.2 0.05
print i(va1) i(vb1) i(va2) i(vb2)
.endc"}
