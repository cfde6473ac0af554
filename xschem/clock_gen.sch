v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverters} 40 -1240 0 0 0.4 0.4 {}
T {NOR of the clock and the other late phase, then the early buffer and the late NAND} 340 -1240 0 0 0.4 0.4 {}
T {phase 1} 1500 -1180 0 0 0.4 0.4 {}
T {phase 2} 1500 300 0 0 0.4 0.4 {}
N -80 -1080 160 -1080 {lab=DVDD}
N 160 -1080 180 -1080 {lab=DVDD}
N 180 -1080 440 -1080 {lab=DVDD}
N 440 -1080 460 -1080 {lab=DVDD}
N 460 -1080 680 -1080 {lab=DVDD}
N 680 -1080 700 -1080 {lab=DVDD}
N 700 -1080 840 -1080 {lab=DVDD}
N 840 -1080 860 -1080 {lab=DVDD}
N 860 -1080 1000 -1080 {lab=DVDD}
N 1000 -1080 1020 -1080 {lab=DVDD}
N 1020 -1080 1140 -1080 {lab=DVDD}
N 1140 -1080 1160 -1080 {lab=DVDD}
N 1160 -1080 1280 -1080 {lab=DVDD}
N 1280 -1080 1300 -1080 {lab=DVDD}
N 1300 -1080 1500 -1080 {lab=DVDD}
N 1500 -1080 1520 -1080 {lab=DVDD}
N 1520 -1080 1540 -1080 {lab=DVDD}
N -80 240 160 240 {lab=VSS}
N 160 240 180 240 {lab=VSS}
N 180 240 420 240 {lab=VSS}
N 420 240 440 240 {lab=VSS}
N 440 240 560 240 {lab=VSS}
N 560 240 580 240 {lab=VSS}
N 580 240 760 240 {lab=VSS}
N 760 240 780 240 {lab=VSS}
N 780 240 920 240 {lab=VSS}
N 920 240 940 240 {lab=VSS}
N 940 240 1080 240 {lab=VSS}
N 1080 240 1100 240 {lab=VSS}
N 1100 240 1280 240 {lab=VSS}
N 1280 240 1300 240 {lab=VSS}
N 1300 240 1580 240 {lab=VSS}
N 1580 240 1600 240 {lab=VSS}
N 1600 240 1620 240 {lab=VSS}
N 160 -60 180 -60 {lab=DVDD}
N 160 60 180 60 {lab=VSS}
N 120 -60 120 0 {lab=CLK}
N 120 0 120 60 {lab=CLK}
N 160 -30 160 0 {lab=CLKB}
N 160 0 160 30 {lab=CLKB}
N 160 -110 160 -90 {lab=DVDD}
N 160 -110 180 -110 {lab=DVDD}
N 180 -110 180 -60 {lab=DVDD}
N 160 90 160 240 {lab=VSS}
N 180 60 180 240 {lab=VSS}
N 0 0 120 0 {lab=CLK}
N 160 -900 180 -900 {lab=DVDD}
N 160 -780 180 -780 {lab=VSS}
N 120 -900 120 -780 {lab=CLKB}
N 160 -870 160 -840 {lab=CLKD}
N 160 -840 160 -810 {lab=CLKD}
N 160 -1080 160 -930 {lab=DVDD}
N 180 -1080 180 -900 {lab=DVDD}
N 160 -750 160 -730 {lab=VSS}
N 160 -730 180 -730 {lab=VSS}
N 180 -780 180 -730 {lab=VSS}
N 160 0 220 0 {lab=CLKB}
N 220 0 240 0 {lab=CLKB}
N 240 -700 240 0 {lab=CLKB}
N 120 -700 240 -700 {lab=CLKB}
N 120 -780 120 -700 {lab=CLKB}
N 440 -1020 460 -1020 {lab=DVDD}
N 420 -920 440 -920 {lab=DVDD}
N 340 -780 360 -780 {lab=VSS}
N 480 -780 500 -780 {lab=VSS}
N 440 -1080 440 -1050 {lab=DVDD}
N 460 -1080 460 -1020 {lab=DVDD}
N 370 -920 420 -920 {lab=DVDD}
N 440 -990 440 -970 {lab=M1}
N 440 -970 440 -950 {lab=M1}
N 440 -890 440 -840 {lab=N1}
N 340 -840 340 -810 {lab=N1}
N 340 -840 440 -840 {lab=N1}
N 440 -840 500 -840 {lab=N1}
N 500 -840 500 -810 {lab=N1}
N 340 -750 340 -720 {lab=VSS}
N 340 -720 360 -720 {lab=VSS}
N 360 -720 480 -720 {lab=VSS}
N 480 -720 500 -720 {lab=VSS}
N 500 -750 500 -720 {lab=VSS}
N 360 -780 360 -720 {lab=VSS}
N 480 -780 480 -720 {lab=VSS}
N 300 -1020 300 -840 {lab=CLKD}
N 300 -840 300 -780 {lab=CLKD}
N 300 -1020 400 -1020 {lab=CLKD}
N 480 -920 540 -920 {lab=P2}
N 540 -920 540 -780 {lab=P2}
N 160 -840 220 -840 {lab=CLKD}
N 220 -840 300 -840 {lab=CLKD}
N 680 -900 700 -900 {lab=DVDD}
N 680 -780 700 -780 {lab=VSS}
N 640 -900 640 -840 {lab=N1}
N 640 -840 640 -780 {lab=N1}
N 680 -870 680 -840 {lab=X1}
N 680 -840 680 -810 {lab=X1}
N 680 -1080 680 -930 {lab=DVDD}
N 700 -1080 700 -900 {lab=DVDD}
N 680 -750 680 -730 {lab=VSS}
N 680 -730 700 -730 {lab=VSS}
N 700 -780 700 -730 {lab=VSS}
N 500 -840 600 -840 {lab=N1}
N 600 -840 640 -840 {lab=N1}
N 840 -900 860 -900 {lab=DVDD}
N 840 -780 860 -780 {lab=VSS}
N 800 -900 800 -840 {lab=X1}
N 800 -840 800 -780 {lab=X1}
N 840 -870 840 -840 {lab=P1E}
N 840 -840 840 -810 {lab=P1E}
N 840 -1080 840 -930 {lab=DVDD}
N 860 -1080 860 -900 {lab=DVDD}
N 840 -750 840 -730 {lab=VSS}
N 840 -730 860 -730 {lab=VSS}
N 860 -780 860 -730 {lab=VSS}
N 680 -840 720 -840 {lab=X1}
N 720 -840 750 -840 {lab=X1}
N 750 -840 800 -840 {lab=X1}
N 1000 -900 1020 -900 {lab=DVDD}
N 1000 -780 1020 -780 {lab=VSS}
N 960 -900 960 -840 {lab=P1E}
N 960 -840 960 -780 {lab=P1E}
N 1000 -870 1000 -840 {lab=Y1}
N 1000 -840 1000 -810 {lab=Y1}
N 1000 -1080 1000 -930 {lab=DVDD}
N 1020 -1080 1020 -900 {lab=DVDD}
N 1000 -750 1000 -730 {lab=VSS}
N 1000 -730 1020 -730 {lab=VSS}
N 1020 -780 1020 -730 {lab=VSS}
N 840 -840 910 -840 {lab=P1E}
N 910 -840 960 -840 {lab=P1E}
N 1140 -900 1160 -900 {lab=DVDD}
N 1280 -900 1300 -900 {lab=DVDD}
N 1220 -780 1240 -780 {lab=VSS}
N 1200 -680 1220 -680 {lab=VSS}
N 1140 -1080 1140 -930 {lab=DVDD}
N 1160 -1080 1160 -900 {lab=DVDD}
N 1300 -1080 1300 -930 {lab=DVDD}
N 1280 -1080 1280 -900 {lab=DVDD}
N 1140 -870 1140 -840 {lab=P1}
N 1140 -840 1220 -840 {lab=P1}
N 1220 -840 1300 -840 {lab=P1}
N 1300 -870 1300 -840 {lab=P1}
N 1220 -840 1220 -810 {lab=P1}
N 1220 -750 1220 -730 {lab=L1}
N 1220 -730 1220 -710 {lab=L1}
N 1240 -780 1260 -780 {lab=VSS}
N 1220 -650 1220 -630 {lab=VSS}
N 1200 -630 1220 -630 {lab=VSS}
N 1200 -680 1200 -630 {lab=VSS}
N 1100 -900 1100 -840 {lab=Y1}
N 1100 -840 1100 -780 {lab=Y1}
N 1100 -780 1180 -780 {lab=Y1}
N 1340 -900 1340 -680 {lab=X1}
N 1260 -680 1340 -680 {lab=X1}
N 1000 -840 1040 -840 {lab=Y1}
N 1040 -840 1100 -840 {lab=Y1}
N 1500 -900 1520 -900 {lab=DVDD}
N 1500 -780 1520 -780 {lab=VSS}
N 1460 -900 1460 -840 {lab=P1}
N 1460 -840 1460 -780 {lab=P1}
N 1500 -870 1500 -840 {lab=P1B}
N 1500 -840 1500 -810 {lab=P1B}
N 1500 -1080 1500 -930 {lab=DVDD}
N 1520 -1080 1520 -900 {lab=DVDD}
N 1500 -750 1500 -730 {lab=VSS}
N 1500 -730 1520 -730 {lab=VSS}
N 1520 -780 1520 -730 {lab=VSS}
N 1300 -840 1420 -840 {lab=P1}
N 1420 -840 1460 -840 {lab=P1}
N 750 -840 750 -500 {lab=X1}
N 750 -500 1340 -500 {lab=X1}
N 1340 -680 1340 -500 {lab=X1}
N 910 -840 910 -540 {lab=P1E}
N 910 -540 1740 -540 {lab=P1E}
N 1420 -840 1420 -580 {lab=P1}
N 1420 -580 1420 -460 {lab=P1}
N 1420 -580 1740 -580 {lab=P1}
N 1500 -840 1740 -840 {lab=P1B}
N 520 -180 540 -180 {lab=DVDD}
N 500 -80 520 -80 {lab=DVDD}
N 420 60 440 60 {lab=VSS}
N 560 60 580 60 {lab=VSS}
N 520 -230 520 -210 {lab=DVDD}
N 520 -230 540 -230 {lab=DVDD}
N 540 -230 540 -180 {lab=DVDD}
N 450 -80 500 -80 {lab=DVDD}
N 520 -150 520 -130 {lab=M2}
N 520 -130 520 -110 {lab=M2}
N 520 -50 520 0 {lab=N2}
N 420 0 420 30 {lab=N2}
N 420 0 520 0 {lab=N2}
N 520 0 580 0 {lab=N2}
N 580 0 580 30 {lab=N2}
N 420 90 420 240 {lab=VSS}
N 580 90 580 240 {lab=VSS}
N 440 60 440 240 {lab=VSS}
N 560 60 560 240 {lab=VSS}
N 380 -180 380 0 {lab=CLKB}
N 380 0 380 60 {lab=CLKB}
N 380 -180 480 -180 {lab=CLKB}
N 560 -80 620 -80 {lab=P1}
N 620 -80 620 60 {lab=P1}
N 240 0 380 0 {lab=CLKB}
N 760 -60 780 -60 {lab=DVDD}
N 760 60 780 60 {lab=VSS}
N 720 -60 720 0 {lab=N2}
N 720 0 720 60 {lab=N2}
N 760 -30 760 0 {lab=X2}
N 760 0 760 30 {lab=X2}
N 760 -110 760 -90 {lab=DVDD}
N 760 -110 780 -110 {lab=DVDD}
N 780 -110 780 -60 {lab=DVDD}
N 760 90 760 240 {lab=VSS}
N 780 60 780 240 {lab=VSS}
N 580 0 680 0 {lab=N2}
N 680 0 720 0 {lab=N2}
N 920 -60 940 -60 {lab=DVDD}
N 920 60 940 60 {lab=VSS}
N 880 -60 880 0 {lab=X2}
N 880 0 880 60 {lab=X2}
N 920 -30 920 0 {lab=P2E}
N 920 0 920 30 {lab=P2E}
N 920 -110 920 -90 {lab=DVDD}
N 920 -110 940 -110 {lab=DVDD}
N 940 -110 940 -60 {lab=DVDD}
N 920 90 920 240 {lab=VSS}
N 940 60 940 240 {lab=VSS}
N 760 0 800 0 {lab=X2}
N 800 0 830 0 {lab=X2}
N 830 0 880 0 {lab=X2}
N 1080 -60 1100 -60 {lab=DVDD}
N 1080 60 1100 60 {lab=VSS}
N 1040 -60 1040 0 {lab=P2E}
N 1040 0 1040 60 {lab=P2E}
N 1080 -30 1080 0 {lab=Y2}
N 1080 0 1080 30 {lab=Y2}
N 1080 -110 1080 -90 {lab=DVDD}
N 1080 -110 1100 -110 {lab=DVDD}
N 1100 -110 1100 -60 {lab=DVDD}
N 1080 90 1080 240 {lab=VSS}
N 1100 60 1100 240 {lab=VSS}
N 920 0 990 0 {lab=P2E}
N 990 0 1040 0 {lab=P2E}
N 1220 -60 1240 -60 {lab=DVDD}
N 1360 -60 1380 -60 {lab=DVDD}
N 1300 60 1320 60 {lab=VSS}
N 1280 160 1300 160 {lab=VSS}
N 1220 -110 1220 -90 {lab=DVDD}
N 1220 -110 1240 -110 {lab=DVDD}
N 1240 -110 1360 -110 {lab=DVDD}
N 1360 -110 1380 -110 {lab=DVDD}
N 1380 -110 1380 -90 {lab=DVDD}
N 1240 -110 1240 -60 {lab=DVDD}
N 1360 -110 1360 -60 {lab=DVDD}
N 1220 -30 1220 0 {lab=P2}
N 1220 0 1300 0 {lab=P2}
N 1300 0 1380 0 {lab=P2}
N 1380 -30 1380 0 {lab=P2}
N 1300 0 1300 30 {lab=P2}
N 1300 90 1300 110 {lab=L2}
N 1300 110 1300 130 {lab=L2}
N 1320 60 1340 60 {lab=VSS}
N 1300 190 1300 240 {lab=VSS}
N 1280 160 1280 240 {lab=VSS}
N 1180 -60 1180 0 {lab=Y2}
N 1180 0 1180 60 {lab=Y2}
N 1180 60 1260 60 {lab=Y2}
N 1420 -60 1420 160 {lab=X2}
N 1340 160 1420 160 {lab=X2}
N 1080 0 1120 0 {lab=Y2}
N 1120 0 1180 0 {lab=Y2}
N 1580 -60 1600 -60 {lab=DVDD}
N 1580 60 1600 60 {lab=VSS}
N 1540 -60 1540 0 {lab=P2}
N 1540 0 1540 60 {lab=P2}
N 1580 -30 1580 0 {lab=P2B}
N 1580 0 1580 30 {lab=P2B}
N 1580 -110 1580 -90 {lab=DVDD}
N 1580 -110 1600 -110 {lab=DVDD}
N 1600 -110 1600 -60 {lab=DVDD}
N 1580 90 1580 240 {lab=VSS}
N 1600 60 1600 240 {lab=VSS}
N 1380 0 1500 0 {lab=P2}
N 1500 0 1540 0 {lab=P2}
N 830 -340 830 0 {lab=X2}
N 830 -340 1420 -340 {lab=X2}
N 1420 -340 1420 -60 {lab=X2}
N 990 -300 990 0 {lab=P2E}
N 990 -300 1740 -300 {lab=P2E}
N 1500 -260 1500 0 {lab=P2}
N 1500 -380 1500 -260 {lab=P2}
N 1500 -260 1740 -260 {lab=P2}
N 1580 0 1740 0 {lab=P2B}
N 620 -460 1420 -460 {lab=P1}
N 620 -460 620 -80 {lab=P1}
N 540 -380 1500 -380 {lab=P2}
N 540 -780 540 -380 {lab=P2}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -60 0 0 {name=MCP
l=0.45u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 60 0 0 {name=MCN
l=0.45u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 140 -900 0 0 {name=MDP
l=0.45u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 140 -780 0 0 {name=MDN
l=0.45u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -1020 0 0 {name=MPA1
l=2.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -920 0 1 {name=MPB1
l=2.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -780 0 0 {name=MNA1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -780 0 1 {name=MNB1
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -900 0 0 {name=MXP1
l=0.45u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -780 0 0 {name=MXN1
l=0.45u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -900 0 0 {name=MEP1
l=0.45u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -780 0 0 {name=MEN1
l=0.45u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -900 0 0 {name=MYP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -780 0 0 {name=MYN1
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 -900 0 0 {name=MLP1
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -780 0 0 {name=MLN1
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 -900 0 1 {name=MLQ1
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -680 0 1 {name=MLM1
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -900 0 0 {name=MBP1
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 -780 0 0 {name=MBN1
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -180 0 0 {name=MPA2
l=2.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -80 0 1 {name=MPB2
l=2.4u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 60 0 0 {name=MNA2
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 1 {name=MNB2
l=0.45u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -60 0 0 {name=MXP2
l=0.45u
w=16u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 60 0 0 {name=MXN2
l=0.45u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -60 0 0 {name=MEP2
l=0.45u
w=32u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 60 0 0 {name=MEN2
l=0.45u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1060 -60 0 0 {name=MYP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 60 0 0 {name=MYN2
l=0.45u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -60 0 0 {name=MLP2
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 60 0 0 {name=MLN2
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -60 0 1 {name=MLQ2
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 160 0 1 {name=MLM2
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -60 0 0 {name=MBP2
l=0.45u
w=24u
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 60 0 0 {name=MBN2
l=0.45u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {iopin.sym} -80 -1080 0 1 {name=p2 lab=DVDD}
C {iopin.sym} -80 240 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 180 -110 0 1 {name=l1 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 180 -730 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 220 0 0 0 {name=l3 sig_type=std_logic lab=CLKB}
C {lab_wire.sym} 220 -840 0 0 {name=l4 sig_type=std_logic lab=CLKD}
C {lab_pin.sym} 370 -920 0 0 {name=l5 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 440 -970 0 0 {name=l6 sig_type=std_logic lab=M1}
C {lab_pin.sym} 340 -720 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 -730 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -840 0 0 {name=l9 sig_type=std_logic lab=N1}
C {lab_pin.sym} 860 -730 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 720 -840 0 0 {name=l11 sig_type=std_logic lab=X1}
C {lab_pin.sym} 1020 -730 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1220 -730 0 0 {name=l13 sig_type=std_logic lab=L1}
C {lab_pin.sym} 1260 -780 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -630 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1040 -840 0 0 {name=l16 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1520 -730 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {opin.sym} 1740 -580 0 0 {name=p4 lab=P1}
C {opin.sym} 1740 -540 0 0 {name=p5 lab=P1E}
C {opin.sym} 1740 -840 0 0 {name=p6 lab=P1B}
C {lab_pin.sym} 540 -230 0 1 {name=l18 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 450 -80 0 0 {name=l19 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 520 -130 0 0 {name=l20 sig_type=std_logic lab=M2}
C {lab_pin.sym} 780 -110 0 1 {name=l21 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=N2}
C {lab_pin.sym} 940 -110 0 1 {name=l23 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 800 0 0 0 {name=l24 sig_type=std_logic lab=X2}
C {lab_pin.sym} 1100 -110 0 1 {name=l25 sig_type=std_logic lab=DVDD}
C {lab_pin.sym} 1220 -110 0 0 {name=l26 sig_type=std_logic lab=DVDD}
C {lab_wire.sym} 1300 110 0 0 {name=l27 sig_type=std_logic lab=L2}
C {lab_pin.sym} 1340 60 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1120 0 0 0 {name=l29 sig_type=std_logic lab=Y2}
C {lab_pin.sym} 1600 -110 0 1 {name=l30 sig_type=std_logic lab=DVDD}
C {opin.sym} 1740 -260 0 0 {name=p7 lab=P2}
C {opin.sym} 1740 -300 0 0 {name=p8 lab=P2E}
C {opin.sym} 1740 0 0 0 {name=p9 lab=P2B}
