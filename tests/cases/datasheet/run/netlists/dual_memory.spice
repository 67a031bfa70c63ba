* dual_memory, extracted by Magic
.subckt dual_memory vss iin col vcas samp_a samp_a_n samp_b samp_b_n in_a in_b read_a read_b park
.ends dual_memory
