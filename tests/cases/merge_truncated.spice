* extraction without its .ends
.subckt cell D G S B
X0 D G S B sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u
