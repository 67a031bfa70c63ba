* Corner file whose area term is not a number
.LIB cap_typ
.param cap_carea = 1.5F-15
.ENDL cap_typ
