* mirror in the form of a Magic extraction, db twice da for twice the units
.subckt mirror da db g s
+ vss
X0 da__label0xt0 g__label2xt0 s__label3xt0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 db__label1xt0 g__label2xt1 s__label3xt1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 db__label1xt1 g__label2xt2 s__label3xt2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
Rw0 da da__label0xt0 13.8
Rw1 db db__label1xt0 14.1
Rw2 db db__label1xt1 14.1
Rw3 g g__label2xn0 1.2
Rw4 g__label2xn0 g__label2xt0 24.7
Rw5 g__label2xn0 g__label2xt1 24.7
Rw6 g__label2xn0 g__label2xt2 24.7
Rw7 s s__label3xt0 13.2
Rw8 s s__label3xt1 13.2
Rw9 s s__label3xt2 13.2
Cw0 da__label0xt0 g__label2xn0 5e-17
Cw1 da__label0xt0 s__label3xt0 4e-16
Cw2 da__label0xt0 vss 5.5e-16
Cw3 db__label1xt0 g__label2xn0 5e-17
Cw4 db__label1xt0 s__label3xt1 4e-16
Cw5 db__label1xt0 vss 5.5e-16
Cw6 db__label1xt1 g__label2xn0 5e-17
Cw7 db__label1xt1 s__label3xt2 4e-16
Cw8 db__label1xt1 vss 5.5e-16
Cw9 g__label2xn0 vss 1.2e-15
Cw10 s__label3xt0 vss 3e-16
.ends mirror
