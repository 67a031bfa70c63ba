* Case: typical MOS section with mismatch
.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

