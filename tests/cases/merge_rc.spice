* hand case: an RC netlist whose two fingers sit on their own resistor nodes
.subckt cell D G S B
X0 D__t1 G__t1 S__t1 B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u pre_layout=0
X1 D__t2 G__t2 S__t2 B sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u pre_layout=0
Rw0 D D__t1 2.5
Rw1 D__t1 D__t2 3.0
Rw2 G G__t1 40
Rw3 G__t1 G__t2 60
Rw4 S S__t1 1
Rw5 S__t1 S__t2 1
Cw0 D__t1 D__t2 1f
Cw1 G__t2 B 2f
.ends cell
