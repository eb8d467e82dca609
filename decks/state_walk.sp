* state walk of @CELL@, corner @CORNER@, VDD @VDD@ V
* ------------------------------------------------------------------
* state_walk.sp : stress-state transient of one cell
* ------------------------------------------------------------------
@CORNER_LINES@
.include "@KIT_SPICE@"

* supplies
@SUPPLIES@

* inputs
@STIMULUS@

* cell under walk
X1 @PORTS@ @CELL@

.tran @STEP@ @STOP@ 0 @STEP@

* samples at the end of every hold
@SAMPLES@

.control
set num_threads=1
.endc

.end
