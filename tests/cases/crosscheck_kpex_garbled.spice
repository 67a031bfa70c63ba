*** Small klayout-pex netlist for the cross-check tests

.SUBCKT dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park sub!
X$1 \$4 store_a vss sub! sg13_lv_nmos w=5.9e-07 l=1.7e-06 as=2.006e-13
+ ad=2.006e-13 ps=1.86e-06 pd=1.86e-06
X$2 \$6 store_b vss sub! sg13_lv_nmos w=5.9e-07 l=1.7e-06 as=2.006e-13
+ ad=2.006e-13 ps=1.86e-06 pd=1.86e-06
Cext_1 samp_a store_a 0.072f
Cext_2 store_a samp_a_n 0.06f
Cext_3 in_a store_a 0.0096ff
Cext_4 store_a read_a 0.0108f
Cext_5 samp_b store_a 0.012f
Cext_6 store_a samp_b_n 0.012f
Cext_7 in_b store_a 0.0072f
Cext_8 store_a read_b 0.0048f
Cext_9 park store_a 0.0072f
Cext_10 store_b samp_b 0.072f
Cext_11 samp_b_n store_b 0.06f
Cext_12 store_b in_b 0.0096f
Cext_13 read_b store_b 0.0108f
Cext_14 store_b samp_a 0.012f
Cext_15 samp_a_n store_b 0.012f
Cext_16 store_b in_a 0.0072f
Cext_17 read_a store_b 0.0036f
Cext_18 store_b park 0.0072f
Cext_90 \$4 store_a 0.105f
.ENDS dual_memory
