* pMOS threshold bench: @TITLE@
* ------------------------------------------------------------------
* threshold.sp : constant-current pMOS threshold sweep
* ------------------------------------------------------------------
@MODEL_LINES@
@INCLUDES@

* gate sweep, shared by every bench
VG g 0 0

* benches: source and bulk at 0 V, drain at -|Vds|
@BENCHES@

.dc VG 0 @STOP@ @STEP@

.control
set num_threads=1
run
@MEASURES@
.endc

.end
