* Netlist of tiny_nmos for the kit LVS tests
.SUBCKT tiny_nmos D G S
M1 D G S sub sg13_lv_nmos w=2u l=0.5u ng=1 m=1
.ENDS
