* undac characterisation session: @CELL@ @CORNER@ @CONDITION@
@CORNER_LINES@
.include "@NETLIST@"

* supplies
VVDD @POWER@ 0 @VDD@
VVSS @GROUND@ 0 0

* inputs, set by alter before each run
@SOURCES@

* cell and loads
X1 @PORTS@ @CELL@
@LOADS@
.end
