* Case: typical capacitor sections
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_typ_mismatch
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ_mismatch
