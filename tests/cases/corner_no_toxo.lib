* ------------------------------------------------------------------
* corner_no_toxo.lib : model corners without the typical toxo factor
* ------------------------------------------------------------------
.LIB mos_tt
  .param sg13g2_lv_pmos_vfbo   = 1.0
.ENDL mos_tt

.LIB mos_ss
  .param sg13g2_lv_pmos_toxo   = 1.0400
.ENDL mos_ss
