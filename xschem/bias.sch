v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 uA in} -400 -160 0 0 0.3 0.3 {}
T {13 uA out of each} 560 -200 0 0 0.3 0.3 {}
N -400 -100 -220 -100 {}
N -220 -100 -220 -30 {}
N -220 -100 -150 -100 {}
N -150 -100 -150 0 {}
N -180 0 -150 0 {}
N -150 0 -120 0 {}
N -220 0 -250 0 {}
N -250 0 -250 100 {}
N -220 30 -220 100 {}
N -80 30 -80 100 {}
N -80 0 -50 0 {}
N -50 0 -50 100 {}
N -80 -330 -80 -400 {}
N -80 -300 -110 -300 {}
N -110 -300 -110 -400 {}
N -80 -270 -80 -230 {}
N -80 -230 -80 -30 {}
N -80 -230 -40 -230 {}
N -40 -300 -40 -230 {}
N 120 -330 120 -400 {}
N 120 -300 150 -300 {}
N 150 -300 150 -400 {}
N 80 -300 60 -300 {}
N 60 -300 60 -230 {}
N 120 -270 120 -60 {}
N 120 -60 700 -60 {}
N 270 -330 270 -400 {}
N 270 -300 300 -300 {}
N 300 -300 300 -400 {}
N 230 -300 210 -300 {}
N 210 -300 210 -230 {}
N 270 -270 270 -90 {}
N 270 -90 700 -90 {}
N 420 -330 420 -400 {}
N 420 -300 450 -300 {}
N 450 -300 450 -400 {}
N 380 -300 360 -300 {}
N 360 -300 360 -230 {}
N 420 -270 420 -120 {}
N 420 -120 700 -120 {}
N 570 -330 570 -400 {}
N 570 -300 600 -300 {}
N 600 -300 600 -400 {}
N 530 -300 510 -300 {}
N 510 -300 510 -230 {}
N 570 -270 570 -150 {}
N 570 -150 700 -150 {}
N -40 -230 60 -230 {}
N 60 -230 210 -230 {}
N 210 -230 360 -230 {}
N 360 -230 510 -230 {}
N -400 -400 -110 -400 {}
N -110 -400 -80 -400 {}
N -80 -400 120 -400 {}
N 120 -400 150 -400 {}
N 150 -400 270 -400 {}
N 270 -400 300 -400 {}
N 300 -400 420 -400 {}
N 420 -400 450 -400 {}
N 450 -400 570 -400 {}
N 570 -400 600 -400 {}
N -400 100 -250 100 {}
N -250 100 -220 100 {}
N -220 100 -80 100 {}
N -80 100 -50 100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 1 {name=MN1
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 0 0 0 {name=MN2
l=6u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -400 -100 0 0 {name=p1 lab=IBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -300 0 1 {name=MP0
l=6u
w=1u
ng=1
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_wire.sym} -80 -230 0 0 {name=l2 sig_type=std_logic lab=PBIAS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MPA1
l=6u
w=1u
ng=1
m=13
model=sg13_hv_pmos
spiceprefix=X
}
C {opin.sym} 700 -60 0 0 {name=p3 lab=IBIASA1}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -300 0 0 {name=MPB1
l=6u
w=1u
ng=1
m=13
model=sg13_hv_pmos
spiceprefix=X
}
C {opin.sym} 700 -90 0 0 {name=p4 lab=IBIASB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MPA2
l=6u
w=1u
ng=1
m=13
model=sg13_hv_pmos
spiceprefix=X
}
C {opin.sym} 700 -120 0 0 {name=p5 lab=IBIASA2}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -300 0 0 {name=MPB2
l=6u
w=1u
ng=1
m=13
model=sg13_hv_pmos
spiceprefix=X
}
C {opin.sym} 700 -150 0 0 {name=p6 lab=IBIASB2}
C {iopin.sym} -400 -400 0 1 {name=p7 lab=AVDD}
C {iopin.sym} -400 100 0 1 {name=p8 lab=VSS}
