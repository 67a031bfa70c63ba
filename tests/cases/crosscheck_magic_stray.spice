* Small Magic netlist for the cross-check tests
.subckt dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park
X0 memory_drain_a store_a vss vss sg13_lv_nmos w=0.59u l=1.7u
X1 memory_drain_b store_b vss vss sg13_lv_nmos w=0.59u l=1.7u
Cw0 samp_a__label0xt0 store_a__a_1t3 30e-18
Cw1 store_a__a_1t4 samp_a 30e-18
Cw2 samp_a_n__label1xt0 store_a__a_1t3 25e-18
Cw3 store_a__a_1t4 samp_a_n 25e-18
Cw4 in_a__label2xt0 store_a__a_1t3 4e-18
Cw5 store_a__a_1t4 in_a 4e-18
Cw6 read_a__label3xt0 store_a__a_1t3 4.5e-18
Cw7 store_a__a_1t4 read_a 4.5e-18
Cw8 samp_b__label4xt0 store_a__a_1t3 5e-18
Cw9 store_a__a_1t4 samp_b 5e-18
Cw10 samp_b_n__label5xt0 store_a__a_1t3 5e-18
Cw11 store_a__a_1t4 samp_b_n 5e-18
Cw12 in_b__label6xt0 store_a__a_1t3 3e-18
Cw13 store_a__a_1t4 in_b 3e-18
Cw14 read_b__label7xt0 store_a__a_1t3 1.5e-18
Cw15 store_a__a_1t4 read_b 1.5e-18
Cw16 park__label8xt0 store_a__a_1t3 3e-18
Cw17 store_a__a_1t4 park 3e-18
Cw18 samp_b__label9xt0 store_b__a_1t3 30e-18
Cw19 store_b__a_1t4 samp_b 30e-18
Cw20 samp_b_n__label10xt0 store_b__a_1t3 25e-18
Cw21 store_b__a_1t4 samp_b_n 25e-18
Cw22 in_b__label11xt0 store_b__a_1t3 4e-18
Cw23 store_b__a_1t4 in_b 4e-18
Cw24 read_b__label12xt0 store_b__a_1t3 4.5e-18
Cw25 store_b__a_1t4 read_b 4.5e-18
Cw26 samp_a__label13xt0 store_b__a_1t3 5e-18
Cw27 store_b__a_1t4 samp_a 5e-18
Cw28 samp_a_n__label14xt0 store_b__a_1t3 5e-18
Cw29 store_b__a_1t4 samp_a_n 5e-18
Cw30 in_a__label15xt0 store_b__a_1t3 3e-18
Cw31 store_b__a_1t4 in_a 3e-18
Cw32 read_a__label16xt0 store_b__a_1t3 1.5e-18
Cw33 store_b__a_1t4 read_a 1.5e-18
Cw34 park__label17xt0 store_b__a_1t3 3e-18
Cw35 store_b__a_1t4 park 3e-18
Vstray store_a 0 0.4
.ends dual_memory
