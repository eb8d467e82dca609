* ------------------------------------------------------------------
* pmos_card_no_toxo.lib : pMOS model card without toxo
* ------------------------------------------------------------------
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60                      epsroxo       =  3.9
+ toxovo        =  '1.9704e-09*sg13g2_lv_pmos_toxovo'
