# ------------------------------------------------------------------
# nbti_example.tcl : example NBTI trap densities
# ------------------------------------------------------------------
# Illustrative values only, not fitted to SG13G2 silicon. With the
# default constants they give about 79 mV after ten years of DC stress
# at 125 C and 1.2 V, and about 34 mV at duty 0.5.

A   800    ;# um^-2, traps charged at the start of stress
B   300    ;# um^-2 per e-fold of capture time
