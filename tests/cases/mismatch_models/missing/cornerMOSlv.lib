* Case: typical MOS section with mismatch
.LIB mos_tt
  .include sg13g2_moslv_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .include sg13g2_moslv_mismatch.lib
  .include sg13g2_moslv_mod_mismatch.lib
.ENDL mos_tt_mismatch
