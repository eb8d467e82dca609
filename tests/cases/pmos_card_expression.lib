* ------------------------------------------------------------------
* pmos_card_expression.lib : pMOS model card with a toxo expression
* ------------------------------------------------------------------
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ level         =  103.60
+ toxo          =  '1.9704e-09*sg13g2_lv_pmos_toxo+1e-10'           epsroxo       =  3.9
