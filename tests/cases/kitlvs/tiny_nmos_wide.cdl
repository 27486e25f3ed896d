* Deliberate test bug: tiny_nmos with the transistor 3u wide, the layout has 2u
.SUBCKT tiny_nmos D G S
M1 D G S sub sg13_lv_nmos w=3u l=0.5u ng=1 m=1
.ENDS
