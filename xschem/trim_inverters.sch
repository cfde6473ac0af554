v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim complements on DVDD, bit 4 the MSB} -160 -300 0 0 0.4 0.4 {}
N 20 -130 20 -200 {}
N 20 -100 50 -100 {}
N 50 -100 50 -200 {}
N 20 70 20 140 {}
N 20 40 50 40 {}
N 50 40 50 140 {}
N -20 -100 -40 -100 {}
N -40 -100 -40 -30 {}
N -40 -30 -40 40 {}
N -40 40 -20 40 {}
N -100 -30 -40 -30 {}
N 20 -70 20 -30 {}
N 20 -30 20 10 {}
N 20 -30 100 -30 {}
N 460 -130 460 -200 {}
N 460 -100 490 -100 {}
N 490 -100 490 -200 {}
N 460 70 460 140 {}
N 460 40 490 40 {}
N 490 40 490 140 {}
N 420 -100 400 -100 {}
N 400 -100 400 -30 {}
N 400 -30 400 40 {}
N 400 40 420 40 {}
N 340 -30 400 -30 {}
N 460 -70 460 -30 {}
N 460 -30 460 10 {}
N 460 -30 540 -30 {}
N 900 -130 900 -200 {}
N 900 -100 930 -100 {}
N 930 -100 930 -200 {}
N 900 70 900 140 {}
N 900 40 930 40 {}
N 930 40 930 140 {}
N 860 -100 840 -100 {}
N 840 -100 840 -30 {}
N 840 -30 840 40 {}
N 840 40 860 40 {}
N 780 -30 840 -30 {}
N 900 -70 900 -30 {}
N 900 -30 900 10 {}
N 900 -30 980 -30 {}
N 1340 -130 1340 -200 {}
N 1340 -100 1370 -100 {}
N 1370 -100 1370 -200 {}
N 1340 70 1340 140 {}
N 1340 40 1370 40 {}
N 1370 40 1370 140 {}
N 1300 -100 1280 -100 {}
N 1280 -100 1280 -30 {}
N 1280 -30 1280 40 {}
N 1280 40 1300 40 {}
N 1220 -30 1280 -30 {}
N 1340 -70 1340 -30 {}
N 1340 -30 1340 10 {}
N 1340 -30 1420 -30 {}
N 1780 -130 1780 -200 {}
N 1780 -100 1810 -100 {}
N 1810 -100 1810 -200 {}
N 1780 70 1780 140 {}
N 1780 40 1810 40 {}
N 1810 40 1810 140 {}
N 1740 -100 1720 -100 {}
N 1720 -100 1720 -30 {}
N 1720 -30 1720 40 {}
N 1720 40 1740 40 {}
N 1660 -30 1720 -30 {}
N 1780 -70 1780 -30 {}
N 1780 -30 1780 10 {}
N 1780 -30 1860 -30 {}
N -160 -200 20 -200 {}
N 20 -200 50 -200 {}
N 50 -200 460 -200 {}
N 460 -200 490 -200 {}
N 490 -200 900 -200 {}
N 900 -200 930 -200 {}
N 930 -200 1340 -200 {}
N 1340 -200 1370 -200 {}
N 1370 -200 1780 -200 {}
N 1780 -200 1810 -200 {}
N -160 140 20 140 {}
N 20 140 50 140 {}
N 50 140 460 140 {}
N 460 140 490 140 {}
N 490 140 900 140 {}
N 900 140 930 140 {}
N 930 140 1340 140 {}
N 1340 140 1370 140 {}
N 1370 140 1780 140 {}
N 1780 140 1810 140 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 40 0 0 {name=MN0
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} -100 -30 0 0 {name=p1 lab=TRIM0}
C {opin.sym} 100 -30 0 0 {name=p2 lab=TRIMB0}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -100 0 0 {name=MP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 40 0 0 {name=MN1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} 340 -30 0 0 {name=p3 lab=TRIM1}
C {opin.sym} 540 -30 0 0 {name=p4 lab=TRIMB1}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -100 0 0 {name=MP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 40 0 0 {name=MN2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} 780 -30 0 0 {name=p5 lab=TRIM2}
C {opin.sym} 980 -30 0 0 {name=p6 lab=TRIMB2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -100 0 0 {name=MP3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 40 0 0 {name=MN3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} 1220 -30 0 0 {name=p7 lab=TRIM3}
C {opin.sym} 1420 -30 0 0 {name=p8 lab=TRIMB3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -100 0 0 {name=MP4
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 40 0 0 {name=MN4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} 1660 -30 0 0 {name=p9 lab=TRIM4}
C {opin.sym} 1860 -30 0 0 {name=p10 lab=TRIMB4}
C {iopin.sym} -160 -200 0 1 {name=p11 lab=DVDD}
C {iopin.sym} -160 140 0 1 {name=p12 lab=VSS}
