* hand case: three fingers of one device, one turned round, one with as=0
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 S G D B sg13_hv_nmos ad=3p pd=8u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 D G S B sg13_hv_nmos ad=1.5p pd=5u as=0 ps=0 w=2u l=0.5u pre_layout=0
X3 D G S B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X4 B B B B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 D D D B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X6 D D D B sg13_hv_nmos ad=2p pd=6u as=2p ps=6u w=2u l=0.5u pre_layout=0
X7 D S cap_cmim l=4.03u w=4.03u
X8 B B cap_cmim l=4.03u w=4.03u
C0 D B 1.5f
C1 G S 0.25f
.ends cell
