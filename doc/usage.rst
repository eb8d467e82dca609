=====================================
Undac libraries in OpenSTA and Yosys
=====================================

An Undac library holds only the sequential cells that Undac characterises
(sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1,
sg13g2_sdfbbp_1 and sg13g2_slgcp_1), under the kit's cell names. A design
also uses kit cells that Undac does not age, so it is timed with the kit's
Liberty and the Undac Liberty of the same corner read together, and the
order of the reads decides which tables time each instance. The recipes
below are run by tests/test_usage.tcl on a small design of kit gates, an
aged flip-flop and an aged latch. The test takes the three code blocks
of this document as written, with the paths and design names replaced.

1. Reading order
================

When two libraries define the same cell, OpenSTA 3.1.0 links every
instance to the cell of the first library read, and times it in each
corner with the cell of the last library read into that corner. The
``Library:`` line of ``report_dcalc`` names the first library, whichever
tables were used. The Undac Liberty must therefore be read after the
kit's Liberty, in every corner.

The table below gives the GATE_N fall to Q rise delay of an
sg13g2_dllrq_1 at 0.0966 ns input slew and 0.0234 pF load, a grid point
of both libraries, in both orders. It was measured by tests/test_usage.tcl
at commit fc608fc with the kit's typ_1p20V_25C Liberty and the
undac_typ_1p20V_25C_aged10y library committed then, whose tables the
sessions of commit 893b045 reproduced to the last character for the
present file.

.. list-table::
   :header-rows: 1
   :widths: 34 38 28

   * - Read order
     - ``Library:`` line of report_dcalc
     - Delay (ns)
   * - kit, then Undac
     - sg13g2_stdcell_typ_1p20V_25C
     - 0.315030 (Undac aged10y table)
   * - Undac, then kit
     - undac_typ_1p20V_25C_aged10y
     - 0.316036 (kit table)

Both orders give warnings 1110 and 1111 while the libraries are read.
Warning 1110 is given for the VDD and VSS ``pg_pin`` groups of every
Undac cell, which the kit's Liberty does not have, and has no effect on
timing. Warning 1111 is given for every timing arc that one library has
and the other lacks. OpenSTA pairs arcs by pins, role and ``when``, and
an arc of the linked cell without a partner keeps its own table
(section 4).

2. One corner
=============

The recipe for a single corner reads the kit's Liberty first and the
Undac Liberty of the same corner and condition after it. The package is
loaded first, so that ``check_undac_reads`` (section 5) can be run once
the design is linked.

.. code-block:: tcl
   :name: recipe-one-corner

   lappend auto_path /path/to/undac
   package require undac

   read_liberty $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
   read_liberty liberty/typ_1p20V_25C/undac_typ_1p20V_25C_aged10y.lib
   read_verilog design.v
   link_design design
   read_sdc design.sdc
   read_spef design.spef
   check_undac_reads
   report_checks

3. Fresh and aged corners
=========================

Fresh and aged timing are compared in one run with two corners. The
kit's Liberty is read into both corners, and the Undac fresh and aged
libraries into their own corner after it. Reading the kit's file twice
gives warning 1140 (library already exists), which has no effect.

.. code-block:: tcl
   :name: recipe-two-corners

   lappend auto_path /path/to/undac
   package require undac

   set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
   define_corners fresh aged
   read_liberty -corner fresh $kit
   read_liberty -corner aged  $kit
   read_liberty -corner fresh liberty/typ_1p20V_25C/undac_typ_1p20V_25C_fresh.lib
   read_liberty -corner aged  liberty/typ_1p20V_25C/undac_typ_1p20V_25C_aged10y.lib
   read_verilog design.v
   link_design design
   read_sdc design.sdc
   read_spef -corner fresh design.spef
   read_spef -corner aged  design.spef
   check_undac_reads
   report_checks -corner fresh
   report_checks -corner aged

Each corner is given its own ``read_spef -corner``. A ``read_spef
-corner`` annotates only the corner that it names, so a corner without a
read of its own is timed without wires. OpenSTA gives no warning, and
``check_undac_reads`` fails on it (section 5). In this
OpenSTA 3.1.0 a plain ``read_spef`` after ``define_corners`` annotated
both corners of the test design, but the recipe does not depend on it.

4. Withheld arcs
================

An arc whose table missed the sign-off bound is left out of the written
library, and the ``withheld`` entry of its cell description gives the arc
and the error. What OpenSTA does with such an arc depends on the read, as
the table below gives. It was measured by tests/test_usage.tcl at
commit fc608fc on the RESET_B recovery check of sg13g2_dllrq_1, which the
typ_1p20V_25C libraries withhold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Read
     - Withheld arc
   * - Undac Liberty alone
     - The arc does not exist, so its check is gone and no check is
       reported as violated. ``report_checks -to latch/RESET_B`` prints
       "No paths found.", and ``report_checks -to latch/RESET_B
       -unconstrained`` reports the path to the pin as "(Path is
       unconstrained)".
   * - kit's Liberty, then Undac
     - Warning 1111 names the arc ("timing group recovery not found"),
       and the check is timed with the kit's fresh table (0.020103 ns
       recovery time, the same as with the kit's Liberty alone).

In the recipes every Undac library is read after the kit's, so a 1111
warning of a kit cell against an Undac cell marks an arc that is timed
with the kit's fresh table in an aged corner. With the committed
typ_1p20V_25C libraries these are the withheld arcs and the CLK pulse
width of sg13g2_slgcp_1. The Undac file gives that width as a rise
constraint only and the kit's as both, so OpenSTA does not pair them and
also warns the other way (design review finding DR16).

5. Read check
=============

``check_undac_reads`` takes no arguments. After the libraries are read
and the design is linked, it fails for every instance of a cell that an
Undac library (name starting with ``undac_``) defines and whose tables
would come from another library, for an Undac library of another corner
than the kit's Liberty beside it, for an instance without a Liberty
cell, and for parasitics read into one corner and not another.

The Tcl commands of OpenSTA 3.1.0 give no list of the libraries read
into a corner (a corner is only a name in Tcl), so the check cannot see
which library was read into which corner. It works from the read order
of all libraries (``sta::liberty_library_iterator``) and from the input
pin capacitances that OpenSTA gives for the linked cell in each corner,
which come from the cell that times the corner. OpenSTA keeps a library
object for every read of a file, with the same library name and file
name, so a file read into several corners is taken as one library, the
first read standing for the others. The rules are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Error
     - Rule
   * - 9120
     - A design must be linked.
   * - 9121
     - The first library read that defines a cell of the design must not
       be an Undac library when another library defines the cell too. With
       two or more corners, only a later library that is not an Undac
       library counts.
   * - 9122
     - Every other Undac library that defines the cell must time it in at
       least one corner, for max or min. It does where the capacitance of
       every input pin in that corner equals its own.
   * - 9123
     - Where they do, no other library that defines the cell may have the
       same capacitances, because the check could not tell the two apart.
       Two such libraries are reported once for each instance.
   * - 9124
     - With two or more corners, ``report_parasitic_annotation`` must
       report the same drivers without parasitics in every corner.
   * - 9125
     - The report of ``report_parasitic_annotation`` must be read in full.
   * - 9126
     - Every Undac library that defines a cell of the design must have
       default operating conditions that match the corner in its name, and
       the corner of every kit library read beside it (section 5.1).
   * - 9127
     - Every instance must have a Liberty cell. A cell that no library
       defines is linked as a black box, which OpenSTA times as nothing.

The problems of 9121 to 9123 are given once for each instance, those of
9126 once for each pair of libraries with the corners where they meet,
and those of 9127 once for each cell with its first three instances.
The error number is that of the first problem.

5.1 Corner rule
---------------

The corner of a library is taken from two places. The first is its
default ``operating_conditions`` as OpenSTA gives them (process, voltage
and temperature). The second is the name of one of the six corners of
the kit (typ_1p20V_25C, for example) where the library name holds one.
An Undac library must hold a corner in its name, and its voltage and
temperature must match that corner. A kit library read beside it must
have the same process, voltage and temperature, and the same corner in
its name where the name holds one. Values agree within the limits of the
table below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Largest difference
   * - process
     - 0.001
   * - voltage
     - 0.001 V
   * - temperature
     - 0.01 C

A kit library is read beside an Undac library when it defines the same
cell and is read into the corner where the Undac library times the
cell. With one corner every library is read into it, so every kit
library that defines the cell is compared, in either read order. With
two or more corners, the kit library of a corner is the one whose
capacitances OpenSTA gives in that corner for the instances of kit cells
that no Undac library defines. When the design has no such instance, or
their libraries have equal capacitances, every kit library that defines
the cell is taken, and the check fails where one of them is of another
corner, because it cannot tell which is read into the corner.

5.2 Report
----------

When it passes, the check prints the Undac libraries, the number of
instances of their cells and the corners. For every corner it then names
the library that times the Undac cells of the design, and the kit
libraries beside it. The example below is the report of the recipe of
section 3 without its read of the fresh library.

.. code-block:: text

   Corner fresh: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with sg13g2_stdcell_typ_1p20V_25C, no Undac library
   Corner aged: sg13g2_dfrbp_1, sg13g2_dllrq_1 timed with undac_typ_1p20V_25C_aged10y beside sg13g2_stdcell_typ_1p20V_25C

An Undac library read into one corner of two passes and is named this
way, because a fresh corner timed with the kit's Liberty against an aged
corner is a read that the user can mean. The check passes a design
without Undac cells and a run without an Undac library, and says so.

5.3 Limits
----------

The limits of the check follow from the signals it has:

- An Undac library read into several corners passes when it times the
  cell in one of them.
- Capacitances are compared exactly, except against the first library
  read, whose own values OpenSTA gives only at report precision
  (``get_property``). Equal values fail with 9123, so a pair of libraries
  that differ in their tables only is not passed.
- With two or more corners and without the kit's Liberty, an Undac
  library read first is not checked against the other Undac libraries
  that define its cells.
- The corner rule reads no ``nom_process``, ``nom_voltage`` or
  ``nom_temperature`` and no header comment, because OpenSTA gives them
  no Tcl access. The kit's process is 1 in every corner, so the process
  corner is told by the voltage, the temperature and the name.
- OpenSTA reads a missing or unparsed operating condition as 0 without a
  message. Such a value fails only where it differs from the corner of
  the name or from the other library.
- With two or more corners, a kit library read into a corner but hidden
  there by a later kit library of the same cells is not compared.
- A black box fails whatever its cell, also a macro whose Liberty is not
  read.
- Withheld arcs are not checked. Warning 1111 is the sign of them.
- Parasitics are compared by which drivers are annotated, not by value.

6. Yosys
========

Yosys maps a design with both libraries read as cell definitions. The
flip-flops and latches are mapped by ``dfflibmap`` on the Undac file, and
the logic by ``abc`` on the kit's file, because the Undac file holds no
combinational cell. The recipe below is a Yosys Tcl script
(``yosys -c``).

.. code-block:: tcl
   :name: recipe-yosys

   yosys -import
   set kit  $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
   set aged liberty/typ_1p20V_25C/undac_typ_1p20V_25C_aged10y.lib

   read_liberty -lib $kit
   read_liberty -lib $aged
   read_verilog design_rtl.v
   synth -top design
   dfflibmap -liberty $aged
   abc -liberty $kit
   opt_clean
   write_verilog -noattr design.v

The second ``read_liberty -lib`` replaces the kit's cell definitions of
the six cells, which Yosys reports once per cell. ``dfflibmap`` skips
cells marked ``dont_use``. The written libraries carry the kit's
``dont_use`` on sg13g2_sdfbbp_1 and sg13g2_slgcp_1, so neither is chosen
by synthesis, as with the kit's Liberty.

7. Validity of aged tables
==========================

The aged tables hold for the mission, model parameters and signal
probabilities given in the header comment of the file. They are not a
bound, because an instance whose inputs are held at other levels can age
more or less than the library says, as the document "Undac
characterisation of sequentials" shows with measured cases. A design
whose probabilities differ is characterised under a condition label of
its own, with the probabilities given to ``characterize_cells
-probabilities``, and its library is written by ``write_aged_liberty
-condition`` under the same label. The ``agedNy`` labels are kept for the
default probabilities of the cell descriptions.
