* pair in the form of a hierarchical Magic extraction, whose devices sit in a child subcircuit
.subckt half d g s vss
X0 d g s vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
C0 d vss 0.8f
C1 g vss 1.5f
.ends

.subckt pair da db ga gb s vss
X0 da ga s vss half
X1 db gb s vss half
C0 da db 0.5f
C1 ga gb 0.4f
.ends
