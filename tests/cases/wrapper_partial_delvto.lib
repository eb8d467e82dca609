* pMOS wrapper with delvto=0 on one of its two PSP instance lines
.subckt sg13_lv_pmos d g s b
+ w=1u l=1u ng=1 m=1
Npmos_a d g s b psp_card
  + w=w
  + l=l
  + delvto=0
Npmos_b d g s b psp_card
  + w=w
  + l=l
.ends
