* ------------------------------------------------------------------
* kit_cells.spice : small cells for the subcircuit reader tests
* ------------------------------------------------------------------

.subckt nokit_inv Y A
+ VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13
+ as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u ng=1 m=1
.ends

.subckt nokit_clash Y A VDD VSS
XN0 Y XP0_gate VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y XP0_gate VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XA0 XP0_gate A VDD VSS nokit_buf
.ends

.subckt nokit_badwidth Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12q l=130.00n ng=1 m=1
.ends

.subckt nokit_open Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1

.subckt nokit_after Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt nokit_source_clash Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
VAGE_XP0 A VSS DC 0
.ends
