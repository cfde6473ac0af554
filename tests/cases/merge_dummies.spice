* hand case: shorted dummies beside a real device
.subckt cell D G S N P Q VSS AVDD
X0 D G S VSS sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.45u pre_layout=0
X1 N N N VSS sg13_hv_nmos ad=0.68p pd=4.68u as=1.2p ps=8u w=2u l=0.45u pre_layout=0
X2 N N N VSS sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=2u l=0.45u pre_layout=0
X3 P P P AVDD sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.45u pre_layout=0
X4 Q Q Q VSS sg13_hv_nmos ad=0.51p pd=3.68u as=0.51p ps=3.68u w=1.5u l=1u pre_layout=0
X5 Q Q Q VSS sg13_hv_nmos ad=2p pd=10u as=2p ps=10u w=5u l=0.5u pre_layout=0
X6 S S S S sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
X7 AVDD AVDD AVDD AVDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.45u pre_layout=0
C0 N VSS 1f
.ends cell
