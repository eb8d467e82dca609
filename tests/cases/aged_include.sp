* aged_include.sp : cell file that includes the aged subckt, as sign-off writes it
.include "aged_dfrbp_1.sp"
