* nokit lv MOS corners, made up for the tests

.LIB mos_tt
  .param nokit_lv_nmos_vfbo = 1.0
  .include nokit_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param nokit_lv_nmos_vfbo = 1.0
  .include nokit_mismatch.lib
  .include nokit_mod_mismatch.lib
.ENDL mos_tt_mismatch
