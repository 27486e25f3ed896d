* Deliberate test bug: tiny_nmos with the gate and source nets swapped
.SUBCKT tiny_nmos D G S
M1 D S G sub sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ENDS
