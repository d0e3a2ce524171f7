* Model file shaped like the kit's cornerMOSlv.lib, with other file and parameter names.
.LIB mos_tt
  .param small_nmos_muew = 0.85
  .include small_mod.lib
.ENDL mos_tt

* mismatch, upper case
.LIB MOS_TT_MISMATCH
  .param small_nmos_muew = 0.85
  .include small_mismatch.lib
  .INCLUDE 'small_mod_mismatch.lib'
.ENDL MOS_TT_MISMATCH

* statistical, mixed case, one parameter continued
.Lib Mos_Tt_Stat
  .param small_nmos_muew_norm = 0.85
  .param small_pmos_muew_norm =
  + 1.052
  .param small_varicap_toxo = 1
  .include "small_stat.lib"
  .include small_mod.lib
.EndL Mos_Tt_Stat
