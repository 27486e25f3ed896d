* pair in the form of a Magic extraction, db and gb 2.1 % above da and ga
.subckt pair da db ga gb s vss
X0 da__label0xt0 ga__label3xt0 s__label2xt0 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 db__label1xt0 gb__label4xt0 s__label2xt1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X2 db__label1xt1 gb__label4xt1 s__label2xt2 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 da__label0xt1 ga__label3xt1 s__label2xt3 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
Rw0 da da__label0xt0 13.8202
Rw1 da da__label0xt1 13.9739
Rw2 db db__label1xt0 14.2423
Rw3 db db__label1xt1 14.0886
Rw4 ga ga__label3xt0 24.7
Rw5 ga ga__label3xt1 24.7
Rw6 gb gb__label4xt0 24.7569
Rw7 gb gb__label4xt1 24.7569
Rw8 s s__label2xn0 0.21874
Rw9 s__label2xn0 s__label2xt0 13.2069
Rw10 s__label2xn0 s__label2xt1 12.9241
Rw11 s__label2xn0 s__label2xt2 12.9241
Rw12 s__label2xn0 s__label2xt3 13.2057
Cw0 da__label0xt0 db__label1xt0 5e-16
Cw1 da__label0xt0 ga__label3xt0 5e-17
Cw2 da__label0xt0 s__label2xn0 6e-16
Cw3 da__label0xt1 vss 8.5e-16
Cw4 da__label0xt0 da__label0xt1 1e-15
Cw5 db__label1xt0 gb__label4xt0 5e-17
Cw6 db__label1xt0 s__label2xn0 6e-16
Cw7 db__label1xt1 vss 8.92e-16
Cw8 db db__label1xt1 1e-15
Cw9 ga__label3xt0 gb__label4xt0 4e-16
Cw10 ga__label3xt1 vss 1.55e-15
Cw11 gb__label4xt1 vss 1.592e-15
Cw12 s__label2xn0 vss 3e-16
.ends pair
