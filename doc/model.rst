==================
Undac device model
==================

Each pMOS of a cell is aged by the trapping and detrapping description of
the paper "Extracting NBTI model parameters from the ground signature at a
chip's I/Os" (section II). Its stress duty, size and mission give a mean
trap count, and the count gives the mean threshold shift and its spread
through the charge of one trap over the gate oxide. The model is evaluated
in Tcl (undac/model.tcl) with no simulator work. The mean shift of each
pMOS is then placed in the cell netlist as a DC source in series with the
device gate, and the cell is characterised by ngspice like the fresh one.
The paper's equations are not in the text available to the project, so the
forms below are Undac's own (Undac architecture, section 3).

1. Equations
============

The equations below are the text that ``::undac::model::equations``
returns, with the constants in use filled in. ``report_nbti_model`` prints
the same text.

::

   (M1) I(t,T) = (1/Le) * Int[ln te_min .. ln te_max] Int[ln tc_min(T) .. ln tc_max(T)]
                 te/(tc+te) * (1 - exp(-t*(1/tc + 1/te))) d(ln tc) d(ln te)
        Le     = ln(te_max/te_min)
   (M2) tc_x(T) = tc_x(T0) * exp((Ea/k) * (1/T - 1/T0)),  T0 = 298.15 K,  T = temp + 273.15 K
   (M3) EF_eff = a*EF_s(V) + (1-a)*EF_r,  EF_s(V) = EF_s0 - beta*(V - V0)
   (M4) D(E) = exp(-E/Ew) + exp((E-Eg)/Ew)
        G(x) = Int[x .. Eg] D(E) dE = Ew*(exp(-x/Ew) - exp(-Eg/Ew)) + Ew*(1 - exp((x-Eg)/Ew))
        f(a,V) = (G(EF_eff) - G(EF_r)) / (G(EF_s0) - G(EF_r))
   (M5) Nmean = W*L * f * (A + B*I(t,T)),  W and L in um
   (M6) eta = q / (Cox*W*L),  Cox = eps0*epsroxo/toxo  (pMOS model card of the corner)
   (M7) dVth = eta*Nmean,  sigma_dVth = eta*sqrt(Nmean)
   (M8) sigma_Vth0 = 0.10 * |Vth0_min| * sqrt(W_min*L_min / (W*L)),  W_min = 0.15 um, L_min = 0.13 um

Here ``t`` is the stress time of the mission, ``temp`` its stress
temperature in C, ``a`` the stress duty of the device and ``V`` the stress
supply. ``toxo`` and ``epsroxo`` are read from the kit's pMOS model card
(``sg13g2_lv_pmos_psp``), with any factor that the card takes from the
model corner section. A positive ``dVth`` is a growth of the threshold
magnitude. Shifts are carried in volts inside the package, and any file
column in millivolts says so in its header.

The double integral (M1) is taken in the logarithms of the two time
constants by Gauss-Legendre panels of order 6, one e-fold wide, with a
panel edge at ``ln t`` on both axes, because the integrand steps within
about one e-fold of ``tc = t``, ``te = t`` and ``tc = te``.

2. Parameters
=============

The parameters are given in the table below. A and B describe the traps
of a process and must be fitted to it. Until ``set_nbti_model`` is given,
the flow uses the example values of undac/nbti_example.tcl (A = 800 um^-2
and B = 300 um^-2), which are illustrative and are not fitted to SG13G2
silicon, and ``report_nbti_model`` marks them as the example. A, B and
every other parameter are set with ``set_nbti_model``, either as values or
from a parameter file of key and value pairs.

.. list-table::
   :header-rows: 1
   :widths: 18 52 12 18

   * - Symbol
     - Meaning
     - Unit
     - Default
   * - A
     - density of traps charged at the start of stress
     - um^-2
     - 800, example only
   * - B
     - trap density per e-fold of capture time
     - um^-2
     - 300, example only
   * - tc_min, tc_max
     - capture time window at T0
     - s
     - 1e-6, 1e12
   * - te_min, te_max
     - emission time window
     - s
     - 1e-3, 1e15
   * - Ea
     - capture activation energy
     - eV
     - 0.10
   * - Ew
     - width of the U-shaped density
     - eV
     - 0.20
   * - Eg
     - band gap
     - eV
     - 1.12
   * - EF_s0
     - Fermi level in stress at V0, above the valence band edge
     - eV
     - 0.15
   * - EF_r
     - Fermi level in relaxation
     - eV
     - 0.90
   * - beta
     - Fermi level shift per volt of stress supply
     - eV/V
     - 0.20
   * - V0
     - reference stress supply
     - V
     - 1.20

3. Entry checks
===============

Every input is checked on entry, and a value that fails raises an error
that names the parameter and the value before any integral is taken or
any deck is written. The rules are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Input
     - Rejected when
   * - any parameter, duty, time or size
     - not a decimal number, with or without an exponent (0.5 and 5e-1 are
       taken, while NaN, Inf, 0x1 and a leading zero such as 010 are
       refused), or an unknown parameter name
   * - A, B
     - missing, below zero, or above 1e5 um^-2 (a density per cm^2, such
       as 8e10, is 1e8 times the one per um^2)
   * - stress duty ``a``
     - outside 0 to 1
   * - stress time
     - zero or less
   * - mission years, and N of a condition ``agedNy``
     - zero or less, or above 100 years, the lifetime of a chip
   * - signal probabilities of a request
     - not a decimal number, outside 0 to 1, a pin named twice or one
       that is no input of every cell, or given where every condition is
       fresh
   * - W, L
     - outside the kit's range, W 0.15 to 10 um and L 0.13 to 10 um
   * - tc_min, tc_max, te_min, te_max
     - outside 1e-12 to 1e20 s, or the lower end not below the upper end
   * - temperature
     - outside -40 C to 125 C
   * - Ea
     - outside 0 to 1.5 eV
   * - Ew
     - outside 0.01 to 1.0 eV
   * - Eg
     - outside 0.5 to 2.0 eV
   * - beta
     - outside 0 to 2.0 eV/V
   * - V0
     - outside 0.5 to 2.0 V (a value in mV, such as 1200, is refused)
   * - stress supply
     - outside 1.08 to 1.65 V, the span of the kit's corner supplies
   * - EF_s0, EF_r
     - outside 0 to Eg, or EF_s0 not below EF_r
   * - model and mission of a request
     - the shift under DC stress (duty 1) not below the supply of the
       corner, which bounds every shift of the condition because the trap
       share grows with the duty and (M5) times (M6) does not depend on W
       and L
   * - oxide of (M6)
     - ``toxo`` or ``epsroxo`` missing, zero or less, or ``toxo`` of 1e-6
       or more (not in metres)
   * - Vth0_min of (M8)
     - not a number, or zero

A parameter file is rejected as a whole, with its path and line, when a
line is not key and value pairs, sets an unknown parameter, sets one twice
or gives a value that is not a number.

4. Initial threshold spread
===========================

The initial spread (M8) scales with the threshold of the minimum pMOS,
``Vth0_min`` (W 0.15 um, L 0.13 um), at the corner in use. It is measured
by the constant-current bench of section 6 at \|Vds\| 0.05 V, and a bench
that fails is an error, never a default. At typ_1p20V_25C it measured
442.7185 mV, in the run ``make study STUDY_CORNER=typ_1p20V_25C`` of
2026-12-20 on commit 3ff5611 (report "Drain-current study,
typ_1p20V_25C" in reports/).

The initial sigma that (M8) gives from that value is listed below for the
minimum pMOS and the sizes of section 6.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - W (um)
     - L (um)
     - sigma_Vth0 (mV)
   * - 0.15
     - 0.13
     - 44.27
   * - 0.42
     - 0.13
     - 26.46
   * - 0.64
     - 0.13
     - 21.43
   * - 0.84
     - 0.13
     - 18.71
   * - 1.00
     - 0.13
     - 17.15
   * - 1.12
     - 0.13
     - 16.20
   * - 2.24
     - 0.13
     - 11.46

5. Gate-series source
=====================

The kit wrapper ``sg13_lv_pmos`` passes ``delvto=0`` to its PSP instance
as a constant, so no instance shift can be given through it. The shift of
each aged pMOS is therefore applied by a DC source in series with its gate
(Undac architecture, section 5.1). The netlist writer reads the cell from
the kit netlist and moves the gate of device ``XPn`` to a new node
``XPn_gate``, and a source ``VAGE_XPn`` with the shift as its DC value is
placed from that node (positive) to the original gate net. The device gate
then sits the shift above the net, so a pMOS needs that much more gate
drive and its threshold magnitude grows by the shift.

nMOS devices, port names and port order are left as they are. The fresh
netlist is written by the same writer with no sources, so fresh and aged
decks differ only in the shifts. The written file names its generator and
lists every shift in its header. A comment line naming the device
subcircuit follows every ``X`` line, because OpenSTA's
``write_path_spice`` takes the last word of that line as a subcircuit it
must find and stops with error 1605 on the kit's ``m=1``.

6. Drain-current study
======================

The study measures, with an Id-Vg sweep, the threshold shift that the
gate-series source and a PSP ``delvto`` each give for an applied value
(Undac architecture, section 5.2). ``delvto`` reaches the PSP instance
through a copy of the kit wrapper that passes the parameter through. The
copy is written into the run folder at run time, and the repository holds
no copy of the wrapper. The bench is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - devices
     - every pMOS size of sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_sdfbbp_1,
       sg13g2_dlhq_1, sg13g2_dllrq_1 and sg13g2_slgcp_1, read from the
       kit netlist: W 0.42, 0.64, 0.84, 1.00, 1.12 and 2.24 um, all
       L 0.13 um
   * - bias
     - source and bulk at 0 V, drain at -0.05 V and at -VDD
   * - sweep
     - one gate sweep from 0 V to -VDD in 1 mV steps drives every bench
   * - threshold
     - gate voltage magnitude at a drain current of 100 nA times W/L,
       interpolated linearly between sweep points by ngspice
   * - variants
     - no shift, gate-series source of 10, 30 and 100 mV, ``delvto`` of
       10, 30 and 100 mV
   * - measured shift
     - threshold of the variant less that of the unshifted device of the
       same size and \|Vds\|
   * - bound
     - the gate-series source must return every applied shift within
       0.1 mV
   * - runs
     - all 84 benches of a corner in one ngspice deck

The measured shifts at typ_1p20V_25C are listed below, in mV, from the run
``make study STUDY_CORNER=typ_1p20V_25C`` of 2026-12-20 on commit 3ff5611
(report "Drain-current study, typ_1p20V_25C" in reports/). The figures
equal those of an earlier run on the same code.

.. list-table::
   :header-rows: 1
   :widths: 10 10 13 13 13 13 14 14

   * - W (um)
     - \|Vds\| (V)
     - source 10
     - source 30
     - source 100
     - delvto 10
     - delvto 30
     - delvto 100
   * - 0.42
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0042
     - 10.0429
     - 30.1290
     - 100.4374
   * - 0.64
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0442
     - 30.1328
     - 100.4429
   * - 0.84
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0447
     - 30.1343
     - 100.4491
   * - 1.00
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0449
     - 30.1350
     - 100.4517
   * - 1.12
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0448
     - 30.1347
     - 100.4522
   * - 2.24
     - 0.05
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0457
     - 30.1374
     - 100.4603
   * - 0.42
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0410
     - 30.1234
     - 100.4153
   * - 0.64
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0421
     - 30.1267
     - 100.4267
   * - 0.84
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0429
     - 30.1291
     - 100.4332
   * - 1.00
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0430
     - 30.1293
     - 100.4356
   * - 1.12
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0433
     - 30.1305
     - 100.4359
   * - 2.24
     - 1.20
     - 10.0000
     - 30.0000
     - 100.0000
     - 10.0438
     - 30.1318
     - 100.4442

The worst gate-series error is +0.0042 mV (W 0.42 um, \|Vds\| 0.05 V,
100 mV applied), against the 0.1 mV bound. The applied shifts are whole
multiples of the 1 mV sweep step, so a shifted bench is solved at the same
device voltages as the unshifted one and the interpolation error cancels.
The remaining error is that of the solver. ``delvto`` returns 1.0041 to
1.0046 times the applied value, an error of +0.0410 to +0.4603 mV. At each
size and applied value the error is larger at \|Vds\| 0.05 V than at VDD,
and it is largest at W 2.24 um. No bound applies to ``delvto``, and these
figures are reported as measured.

The gate-series source is therefore used for every aged netlist. It
returns the applied shift to the bound at every size and bias in the
cells, and it works with the kit wrapper as shipped, so fresh and aged
netlists use the same device subcircuit and differ only in the sources.
``delvto`` would need a modified copy of the kit wrapper in every run and
gives a shift 0.41% to 0.46% larger than the value applied.

The study runs with ``make study`` (``STUDY_CORNER`` selects the corner),
which writes its report to reports/ and fails when the gate-series source
misses the bound at any point. tests/test_study.tcl runs it at
typ_1p20V_25C and holds the cases of its check.

7. Stress duty
==============

A pMOS is under stress while its gate is low and its higher channel
terminal is high, that is while the higher of its drain and source lies
more than VDD/2 above its gate. Its stress duty is the probability of that
condition over the input and stored states of the cell, with every input
taken as independent and at the probability of its high level. The node
levels of each state are found by ngspice, not by a logic model, so a
device in a series stack or a transmission gate is judged by the levels
that its own terminals settle at.

One transient per cell and supply visits every state. Each state is
reached from the one before by a fixed order of input moves, 0.5 ns apart:
the storage element is closed, every other input goes to its level, the
stored value is written through the data inputs (the fewest that make the
data expression equal the value, in the order of the cell's inputs), a
flip-flop takes a capture edge or a latch opens and closes, the written
inputs return to their levels, and the clock or enable goes to its own
level last. Each state is then held for 20 ns and every node is sampled
0.2 ns before the end of the hold and at its end. A state whose stored
node is more than 10% of VDD from its value, a port or gate-driving node
more than 10% of VDD from a rail, a node that moves by more than 1 mV
between the two samples, or a pMOS whose stress decision lies within 10%
of VDD of VDD/2 stops the walk with an error that names the state. The
node samples of every state are written to the run folder.

The storage element of each cell and its default probabilities are given
in the table below. A clear, a preset or an open latch forces the stored
value, so such a combination of inputs is one state. Any other combination
is two states, weighted by the probability that the data expression is
high. Where clear and preset are both asserted, the stored value is that
of ``clear_preset_var1``, and the walk checks it.

.. list-table::
   :header-rows: 1
   :widths: 17 10 16 20 14 23

   * - Cell
     - Storage
     - Clock or enable
     - Data
     - States
     - Default probabilities
   * - sg13g2_dfrbp_1, sg13g2_dfrbp_2
     - ff
     - CLK rising
     - D, clear !RESET_B
     - 12
     - CLK 0.5, D 0.5, RESET_B 1
   * - sg13g2_sdfbbp_1
     - ff
     - CLK rising
     - (SCE*SCD)+(!SCE*D), clear !RESET_B, preset !SET_B
     - 80
     - CLK 0.5, D 0.5, SCD 0.5, SCE 0, RESET_B 1, SET_B 1
   * - sg13g2_dlhq_1
     - latch
     - GATE high
     - D
     - 6
     - D 0.5, GATE 0.5
   * - sg13g2_dllrq_1
     - latch
     - GATE_N low
     - D, clear !RESET_B
     - 10
     - D 0.5, GATE_N 0.5, RESET_B 1
   * - sg13g2_slgcp_1
     - latch on int_GATE
     - CLK low
     - GATE+SCE
     - 12
     - CLK 0.5, GATE 0.5, SCE 0

The clock gate has no ``ff`` or ``latch`` group in Liberty. Its enable
latch is open while CLK is low and drives the internal node ``int_GATE``,
so the walk treats it as a latch on that node. The probabilities can be
given per cell (``report_stress_duty -probabilities``), or taken inside
OpenSTA from the propagated activity of an instance, whose duty is the
probability of the high level (three decimals, as OpenSTA gives it). A
clock must then reach the cell's clock pin, directly, through buffers or
through a clock gate. Behind a clock gate the pin's activity is
propagated, not of a clock, and its duty is the product of the clock's
duty and the enable's, as OpenSTA 3.1.0 gives it (0.400 for a clock of
duty 0.5 and an enable of 0.8, measured by tests/test_sta.tcl on the
design tests/cases/clock_gate.v at commit 78004ed). The test enable SCE does not enter that
product, so a gate whose SCE is active needs the clock pin's probability
given in ``-probabilities``. A pin named in ``-probabilities`` takes the
given value, and its activity is not read, so a clock pin named there
needs no clock. The given probabilities are checked against the
instance's cell before any activity is read. OpenSTA 3.1.0 leaves case
analysis and tied inputs out of the activity, so a pin held at a logic
level takes that level as its probability, the clock pin of a clock gate
held off included.

The duty of every pMOS of the six cells at their default probabilities is
listed in the report "Stress duty of the described cells, typ_1p20V_25C
aged10y" in reports/, made by
``make duty``.

8. Monte Carlo check of the spread
==================================

The spread of the model is checked by sampling, as a sign-off bench
(``montecarlo`` in signoff/undac.toml) on the aged view
typ_1p20V_25C_aged10y of sg13g2_dfrbp_1. The bench takes the rows of
``report_stress_duty`` for the cell and reads the aged netlist under
sign-off, whose VAGE sources must carry the reported mean shifts. It then
draws 100 samples with the fixed seeds 1 to 100. In each sample every pMOS
draws an initial offset from a normal law with the sigma of (M8) and a
trap count from a Poisson law with mean Nmean (tcllib's ``random-normal``
and ``random-poisson``). One deck per sample holds a fresh copy (offset
only) and an aged copy (offset plus eta times the count) of every pMOS as
threshold benches of section 6 at \|Vds\| 0.05 V. A further deck measures
the minimum pMOS, from which the bench computes (M8) with its own
arithmetic, apart from the model code that drew the offsets.

The figures are those of the worst device, and each has the bound given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 28 52 20

   * - Row
     - Figure
     - Bound
   * - monte_carlo_sigma
     - sample sigma of aged less fresh threshold against the sigma of (M7)
       that the model reports
     - 1 mV
   * - monte_carlo_mean
     - sample mean of aged less fresh threshold against the reported mean
       shift, in standard errors of the sample mean
     - 3
   * - monte_carlo_fresh_sigma
     - sample sigma of the fresh threshold against (M8) from the measured
       Vth0_min, in standard errors of a sample sigma (sigma/sqrt(2(n-1)))
     - 3

In the ``.ci/run`` of a clean clone of commit 3dce672 (2026-12-20, under
``taskset -c 0,1``) the bench measured a worst sigma error of 0.308 mV
(XP10, 2.709 mV against 2.401 mV), a worst mean error of 1.77 standard
errors (XP4, 21.734 mV against 22.045 mV) and a worst fresh error of
2.01 standard errors (XP10, 22.672 mV against 26.458 mV). Vth0_min
measured 442.727 mV with sign-off's model header. The devices of duty 0
(XP0, XP7, XP13) showed no shift in any sample. The bench took 70 s of one
core.

Two planted faults write a variance where a sigma belongs, once in (M7)
and once in (M8). In the same run they made the sigma error 2.70 mV and
the fresh error 13.9 standard errors, and both rows failed.
