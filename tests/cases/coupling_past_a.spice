* Small extracted netlist for the coupling table tests
.subckt dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park
X0 memory_drain_a store_a vss vss sg13_lv_nmos w=0.59u l=1.7u
X1 memory_drain_b store_b__p1 vss vss sg13_lv_nmos w=0.59u l=1.7u
X2 vhold samp_a store_a vss sg13_lv_nmos
+ w=0.15u l=0.13u
X3 vhold samp_b store_b__p2 vss sg13_lv_nmos w=0.15u l=0.13u
Rw0 store_b__p1 store_b__p2 12.5
Cw0 samp_a__label2xn0 store_a__a_256_197t3 70.5e-18
Cw1 samp_a__label2xt0 store_a__a_256_197t3 10e-18
Cw2 store_a samp_a_n__label0xt0 50e-18
Cw3 in_a store_a 8a
Cw4 read_a__label7xt0 store_a 9e-18
Cw5 samp_b__label3xn0 store_b__p1 50e-18
Cw6 store_b__p2 samp_b__label3xt0 0.01f
Cw7 samp_b_n store_b__p1 50e-18
Cw8 in_b store_b__p2 8e-18
Cw9 store_b__p1 read_b 9e-18
Cw10 samp_a store_b__p1 11e-18
Cw11 samp_b store_a 12e-18
Cw12 park store_a 6e-18
Cw13 park store_b__p2 6.5e-18
Cw14 samp_a_n samp_a 0.15f
Cw15 store_a vss 4.56f
Cw16 store_b__p1 vss 4.56f
Cw17 in_a vss 1f
Cw18 in_b vss 1f
Cw19 read_a vss 1f
Cw20 read_b vss 1f
Cw21 samp_b_n vss 1f
.ends dual_memory
