===============
Undac documents
===============

The documents of the doc folder are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Document
     - Contents
   * - design_review.rst
     - Review of the plan: each finding with its failing case, severity, fix
       and covering test or run, and the cases of the second review.
   * - characterisation.rst
     - Characterisation of the sequential cells: grids, stimulus and
       measurement of each arc, the step rule, failure handling and the
       results of the CI sample.
   * - usage.rst
     - Use of the written libraries beside the kit's Liberty: read order
       and recipes for OpenSTA with one and two corners and for Yosys,
       withheld arcs, the read check and what the aged tables hold for.
   * - model.rst
     - Device model: equations, parameters, entry checks, the initial
       threshold spread with the measured Vth0_min, the gate-series source
       and the drain-current study that chose it.
