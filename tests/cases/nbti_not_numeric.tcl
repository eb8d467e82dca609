# ------------------------------------------------------------------
# nbti_not_numeric.tcl : parameter file with a word for a value
# ------------------------------------------------------------------
A   800
B   three_hundred
