* Case: typical HBT section with mismatch
.LIB hbt_typ_mismatch
.param vbic_is = 1.0
.include sg13g2_hbt_mod_mismatch.lib
.ENDL hbt_typ_mismatch
