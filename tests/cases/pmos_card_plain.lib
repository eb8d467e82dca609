* ------------------------------------------------------------------
* pmos_card_plain.lib : pMOS model card with a plain toxo
* ------------------------------------------------------------------
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ toxo          =  '2.2404e-09*sg13g2_lv_nmos_toxo'                 epsroxo       =  3.9

.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60
+ toxo          =  2.0e-09                     epsroxo       =  4.1
