* pMOS wrapper whose PSP instance lines carry no constant delvto
.subckt sg13_lv_pmos d g s b
+ w=1u l=1u ng=1 m=1
Npmos_a d g s b psp_card
  + w=w
  + l=l
Npmos_b d g s b psp_card
  + w=w
  + l=l
.ends
