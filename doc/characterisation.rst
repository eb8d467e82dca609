=====================================
Undac characterisation of sequentials
=====================================

Each cell is characterised at one corner and one condition (fresh or aged)
by a single ngspice process, driven through a pipe by the Tcl package. The
session loads the corner's models (``.lib cornerMOSlv.lib mos_tt`` and its
peers) through a copy of the kit's ``.spiceinit`` in its own run folder,
includes the fresh or aged netlist of the cell, and runs every point as a
transient after ``alter`` has set the input waveforms and output loads.
Fresh and aged sessions share every deck, grid and measurement, so the only
difference between them is the gate-series sources of the aged netlist.
Two sessions of sg13g2_dfrbp_1 run side by side under the worker pool
(``-jobs 2``), each on one thread.

1. Grids
========

The grids start from the indexes of the kit's Liberty and gain points where
the bound between points needs them. The table below gives the indexes in
use.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Table
     - Index
     - Added to the kit's index
   * - delay, slew, internal energy
     - input slew 0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074 ns;
       load 0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18,
       0.3 pF
     - loads 0.0066 and 0.0122 pF
   * - setup, hold, recovery, removal
     - constrained pin slew 0.0186, 0.1, 0.2, 0.3, 0.51636, 0.8897, 1.263,
       2.5074 ns; related pin slew the same with 0.0593 and 1.885 ns added
     - slews 0.1, 0.2, 0.3 and 0.8897 ns on both pins, and 0.0593 and
       1.885 ns on the related pin
   * - minimum pulse width, passive energy
     - the constraint index, and the slew index of the delay tables
     - as above

With the kit's own load index, ``signoff run`` of the sample (sessions of
commit 42d6f3e) failed the arcs check between points on the aged CLK to Q_N
fall slew (the table gave 68.5 ps at 951.9 ps input slew and 12.2 fF,
ngspice 74.3 ps, against a 3.7 ps bound). With the kit's 4 by 4 constraint
index, ``scripts/offgrid.tcl`` of commit 8863ee1 on the same results found
the constraint at the centre of the first interval up to 14 ps from the
table (hold) and 41 ps (RESET_B pulse width). On the 7 by 7 index of commit
ba3fbe2, the same check still found setup against a slow clock and a fast
data edge 2.5 ps and 5.0 ps from the table (bounds 2.0 ps and 4.3 ps),
which the related pin's 1.885 ns point is placed for. On that index the
off-grid check visited the diagonal cells and the two far corner cells
only. Run at every cell of the sample's tables (the check of commit
e7cf2b5 in a working-tree version whose full searches started from the
table value rather than from the two runs, on the results of ``make
sample`` at commit f46aeee), it found 11 cells of the fresh and 10 of the
aged10y tables beyond the bound: the setup and hold fall_constraint between
0.51636 and 1.263 ns of either pin (up to 8.75 ps against 6.58 ps, and
6.25 ps against 2.00 ps), the recovery and removal there on the related
pin (2.50 ps against 2.00 ps), and the aged hold rise_constraint between
0.0186 and 0.1 ns of the related pin (2.50 ps against 2.00 ps). The
constraint index therefore gains 0.8897 ns, and the related pin 0.0593 and
0.8897 ns (design review DR21). The added points are placed in those
intervals, and section 5 gives the result on the indexes in use.

The off-grid check (``make offgrid`` for the sample, and the off-grid step
of ``make library``) visits every cell of every setup, hold, recovery and
removal table. In each cell it takes the point where the table's own
second differences put the largest bilinear error: near a quadratic the
error over the cell's unit square is a u(1-u) + b v(1-v), where a and b are
the second differences of the two axes times the squared interval, so it
is largest at the centre when a and b have the same sign, and otherwise at
the middle of the edge across the axis with the larger term, on the side
where that axis bends more. At the first and last interval of an axis the
second difference of the neighbouring interval stands in. Two runs, at the
table value plus and minus the bound (the direct values d with
\|t - d\| within 5% of d or 2 ps), decide whether the direct value lies
within the bound, under every side state of the arc: every side must pass
at the upper end and some side must fail at the lower end. A cell whose
two runs fail is searched in full, and so are the diagonal cells and the
two far corner cells, whose searches start from the same two runs and
bisect between them. Each interval of a pulse-width table is searched in
full at its centre. The rows of each arc are stored under a digest of the
inputs of the arc's unit (section 4), the check's own code and the arc's
tables, so an interrupted check resumes arc by arc.

2. Stimulus and measurement
===========================

Every input edge is a straight ramp whose 0% to 100% time is the table slew
divided by the share between the header's slew thresholds (20% and 80%, so
slew / 0.6). Delays run from the input's 50% point to the output's 50%
point, and slews from 20% to 80% of the output swing, as the shipped header
of the corner gives them. Edges that only prepare a state (releasing the
clear, storing a 1) use the fastest ramp of the index.

The table below gives what each kind of point measures.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Kind
     - Run and measurement
   * - CLK to Q, Q_N
     - The clear is released, a first clock edge stores 1 and a second
       stores 0, each with the table slew. Both edges of the output are
       measured in one run, with the load on the measured output only.
   * - RESET_B to Q (clear), to Q_N (preset)
     - A 1 is stored, then the clear is asserted with the table slew. The
       arc has no ``when`` condition, so its table must hold at either
       clock level. It is run with the clock low and with the clock high,
       each with the fine step of its own output edge, and the delay, the
       slew and the energy are each the larger of the two levels. Which
       level is slower changes from point to point at small loads while
       the slews stay apart (Q_N at 18.6 ps and 1 fF: delays 0.24 ps
       apart, slews 35.5 ps with the clock low and 24.8 ps with it high,
       in tests/test_async.tcl), so a slew kept with the slower delay
       would mix two waveforms in one table.
   * - setup, hold, recovery
     - The smallest separation at which the output reaches the right level
       and its clock-to-output delay is at most 10% above the delay at a
       separation 1 ns beyond both ramps.
   * - removal
     - The smallest separation at which Q stays within 10% of VDD of the
       level it holds (0 after a clear, VDD after a preset) for the whole
       run, because a correct removal leaves no output edge to time.
   * - non_seq_setup_rising, non_seq_hold_rising (SET_B against the
       rising RESET_B)
     - Both pins start asserted. The smallest separation at which Q and
       Q_N end within 10% of VDD of the levels that the pin released last
       leaves, and never leave that band once inside it (section 7).
   * - minimum pulse width
     - The smallest pulse (50% to 50%) after which the output reaches the
       right level with at most 10% push-out. A pulse narrower than its
       ramp is a triangle that does not reach the far rail. The clear pulse
       is run with the clock low and high and the wider result is kept.
   * - pin capacitance
     - Charge drawn from the pin's source over one rising and one falling
       edge at 0.0966 ns, divided by VDD, with the outputs still. A data
       input is moved with the mux selecting it (the side state of its
       first constraint arc), and the other inputs' levels are written as
       the ``when`` of its internal power.
   * - internal energy
     - Supply energy over the event, less leakage over the same time, and
       less the load's C times VDD squared when the output rises.
   * - leakage
     - Supply current averaged over 400 ns to 450 ns and 450 ns to 500 ns
       after the state is set, in each of the 12 states of clear, clock,
       data and stored value, the other inputs at the levels of the
       clocked arc without ``when``. The two averages must agree within
       5%. The written value is the later average, and in a state whose
       stack nodes settle over microseconds it lies above the DC steady
       state.

Each search narrows a bracket between a failing and a passing separation
(or pulse width) until it is no wider than 0.05 ps. Wherever the output
makes its edge, in constraint and in pulse runs alike, a run also gives
its push-out measure, the output delay over 1.1 times the reference
delay, less one, which falls through zero at the value. While both ends
of the bracket carry this measure, the next run is placed where the
straight line through them crosses zero (regula falsi in its Illinois
variant, which halves the measure of an end kept twice in a row), at
least 0.025 ps inside the bracket. Where a run gives no measure (removal,
the hold of a latch, a clock gate's closed enable, the runs between
asynchronous releases, a run that makes no output edge), the bracket is
halved, as it is after three secant steps in a row that each left more
than half of it. The farthest excursion of an output that must keep its
level was tried as a measure and found no use: at the removal of
sg13g2_dfrbp_1 it jumped from inside the rail margin to the far rail at
the boundary, and the fresh removal table took 786 runs against 601 by
halving (the sessions of commit c1f0cd0). The value is the zero of the
line through the last two ends where both carry the measure, and the
middle of the last bracket otherwise, so a halved value lies within
0.025 ps of the boundary that the runs give. A search fails after four times the halvings that would
shrink its first bracket to 0.05 ps, plus two runs. The bracket of the
first point of a fresh table comes from a scan in 100 ps steps (50 ps
for pulses). Every later
point is seeded: inside the table by the left and upper neighbours less
their corner, and along the first row or column by a straight line through
the two points before, on the index values. An aged table is seeded by the
fresh value of the same point plus the aged shift that its found
neighbours predict in the same way, so an aged arc waits for the stored
fresh arc of the same cell and corner, and the fresh and aged sessions
still run side by side. A fresh arc stored from other inputs than the aged
session's (the netlist and the condition's settings aside) is not used as
a seed, and the aged arc is then searched unseeded.

The bracket around a seed has a half-width of one and a half times the
median seed error found so far in the table, separately for its first row
and column and for its inner points, whose errors differ by a factor of
about twenty (median 15.6 ps and 0.63 ps, replaying the seed rules on the
fresh tables of the clean-clone CI run of commit 0f82052), and at least
0.025 ps. The first seeded point of each class takes 10 ps. The upper
end is run first. An end that does not hold is moved out by a doubling
step until the bracket holds the answer, and a failing upper end serves
as the lower end. Both ends must give opposite results.
The clear pulse keeps a row, a seed and an error history for each clock
level.

The reference run of a constraint column or pulse point takes its steps
from the output edge of the column or point before, so only the first
needs a run to measure that edge. Constraint and pulse runs start their
first edge 0.3 ns into the run and end at the later input edge's 50% point
plus 1.1 times the point's reference delay plus one output edge, because
the rest of a slow ramp moves nothing once the cell has switched. Reference
runs end 0.5 ns after both ramps. Two runs keep
longer windows, because on a grid of 2 slews by 2 loads and 2 by 2
constraint slews the shorter ones moved tables by more than the 1 ps
resolution of that time against commit 0f82052. The hold run with a falling data edge
keeps its capturing edge 0.5 ns in (0.3 ns moved the table by 3.1 ps,
because the clear is released at 0.1 ns). Removal runs end 0.5 ns after
both ramps (the shorter tail moved the table by 3 to 4 ps, because a late
release can still flip the latch well after a clock delay).

3. Time step
============

The largest step of a delay point is a twentieth of the faster of its input
ramp and its expected output edge. The output edge comes from a first run
of the same point with the step of the input ramp, and the point is run
again only when the output edge is the faster. Each transient ends at its
last measured event plus one output edge. Every run uses
``.option reltol=1e-4 method=gear``.

A constraint or pulse run has a window, which opens at the 50% point of
the earlier of the two input edges of the check (the constrained edge and
the clock, enable or related edge; the first edge of a pulse). It closes
with the run, except in a run judged by an output that must keep its
level, where it closes 1.1 times the matching point's reference delay plus
one output edge after the later edge, because the rest of such a run only
waits for a late flip. The largest steps of each kind of run are given
below as fractions of the fastest input ramp or expected output edge of
the point.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Run
     - Largest step outside the window
     - Largest step inside the window
   * - setup, hold and recovery with an output edge, a clock gate's
       enable that opens
     - a fifth
     - a tenth
   * - removal, a latch's hold, a clock gate's enable that closes, runs
       between asynchronous releases, pulse width
     - a fifth
     - a twentieth

A constraint decided by 10% push-out is far more sensitive to the step
than a delay: at the push-out limit the clock-to-Q delay of
sg13g2_dfrbp_1 changes by about 0.8% per picosecond of separation, so an
error of 0.25 ps in a 300 ps delay moves the value by 0.1 ps. With a
fifth of the output edge everywhere, halving the step moved the hold
fall_constraint of sg13g2_dfrbp_1 at 0.703 ns D slew and 1.885 ns CLK slew
by 0.33 ps, and with a tenth everywhere it still moved the clock-gate
values at 2.5074 ns by 0.16 ps (section 13). A run judged by a level reads
its output's peak at the computed time points, while an output edge's
crossing is interpolated between them; at 18.6 ps on both pins the
RESET_B removal of sg13g2_dfrbp_1 moved by 0.08 ps on halving with a tenth
inside the window and by 0.01 ps with a twentieth, in an exploratory run
that the project does not keep. The RESET_B pulse width at 18.6 ps moved
by 0.11 ps with a tenth and by 0.03 ps with a twentieth, so pulse runs
take a twentieth too (the same kind of run).

ngspice takes one largest step for a whole transient, so the finer step
inside the window is held by a guard in the session deck. Two 1 pF
capacitors are driven by a sine and a cosine of one rate, switched on at
the window's start and off at its end, and the truncation error of their
charge keeps ngspice to about 0.3 radians of the sine per step. The rate
is therefore 0.3 divided by the fine step. The cosine is needed because
the error of a sine alone vanishes at its crests, where ngspice then takes
the coarse step. The guard's steps vary with the phase of the sine: the
largest step inside a window is 0.86 to 0.90 of the fine step and the
mean about 0.6 of it, and ngspice rejects about a fifth of the guarded
time points. One recovery run of sg13g2_dfrbp_1 at 2.5074 ns on both pins
took 2997 Newton iterations guarded against 1403 at a fifth of the edge
everywhere, in an exploratory run. The guard nodes are isolated from
the cell and carry nothing while no window is open.

Two cheaper rules were measured and dropped. A train of breakpoints
through the window cost as much as a tenth of the output edge everywhere,
because ngspice cuts the step to a tenth and the integration order to one
after each breakpoint (an exploratory run that the project does not
keep). The trapezoidal rule at a tenth of the edge everywhere, without a
window, took about two thirds of the guarded rule's time and converged at
the four points of DR22, but halving its step moved the clock-gate setup
rise_constraint at 2.5074 ns on both pins by 1.69 ps, and the flip-flop
setup fall_constraint and hold rise_constraint there by 0.28 ps and
0.19 ps (``make convergence`` at commit 819ba65).

The convergence tests hold these rules. In tests/test_characterise.tcl,
halving the step of CLK to Q and of the clear at 18.6 ps and 1 fF at
fast_1p65V_m40C moves no delay or slew by more than 0.5 ps or 0.5%. In
tests/test_window.tcl, the largest step inside a hold run's window is at
most its fine step and larger steps are taken before it, and the hold
above moves by less than 0.1 ps when the steps are halved inside and
outside the window and when the resolution is halved.
tests/test_convergence.tcl does the same at one point of each kind of
constraint and pulse width at 18.6 ps (section 13).

4. Failures
===========

A run that ngspice aborts, a measurement that fails and a search that does
not bracket or runs out of iterations are errors that stop the session.
Nothing is filled in for them, and the Liberty writer refuses a cell whose
results file lacks a section or a value, or whose tables do not have the
shape of the grid. One retry is made when ngspice stops with "timestep too
small": a PWL corner that lands on a step boundary can stall its step
control, so the run is repeated once with a step 3% shorter.

Every cell, corner, condition, mission value and option of a request is
checked before the first netlist is written and before any ngspice process
starts. An unknown or repeated name, an empty list, a condition whose
mission contradicts its label and a cell without arcs each stop the
request with an error that names the value, and nothing is written.

A session stores each finished unit of work in its run folder (units/),
one file per delay arc, constraint arc and pulse width, one for the input
pins and one for the leakage. Each file holds the unit's results with the
digests of its inputs: the netlist, the kit's start-up file, compiled
models and model files, the ngspice version, the cell description without
its arcs, the session deck template, the package files that the unit's
runs read, the corner with its Liberty header, the model parameters,
mission and probabilities, the grid, the step rule and the unit's own arc
entry. A rerun takes every stored unit whose digests all match, says how
many it took, and runs the others, naming the inputs that changed. A unit
file is written under a temporary name and renamed when complete, so a
session that is stopped loses at most the unit in progress.

The runs of each kind have a file of their own under undac/, and a unit's
digest covers only the files that its runs read. A change to the Liberty
writer, a report, a command or the off-grid check therefore reruns no
unit, and a change to the runs of one kind reruns the units of that kind.
The files of each kind of unit are listed below. Every unit also reads the
shared run code and the session (characterise.tcl, session.tcl), the
ngspice session (spice.tcl), the kit header and the cell description
(kit.tcl, cell.tcl) and the netlist writer, model and duty walk
(netlist.tcl, model.tcl, duty.tcl). A latch's units add latch.tcl, a clock
gate's add gate.tcl, and a cell with both a clear and a preset adds
nonseq.tcl, because the runs of every kind turn to those files for such a
cell.

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Unit
     - Files of its kind
     - Runs
   * - delay arc
     - delay.tcl
     - clocked and asynchronous delay, slew and internal energy
   * - constraint arc
     - constraint.tcl, search.tcl
     - setup, hold, recovery, removal and the non-sequential checks
   * - pulse width
     - pulse.tcl, search.tcl
     - minimum pulse width of a clock or asynchronous pin
   * - passive
     - passive.tcl
     - pin capacitance and passive energy
   * - leakage
     - leakage.tcl
     - leakage in every static state as the average from 450 ns to
       500 ns, above the DC steady state where a stack node settles over
       microseconds
   * - sequential
     - nonseq.tcl
     - output levels with clear and preset both asserted
   * - gating
     - gate.tcl
     - the kind of clock gate (``clock_gating_integrated_cell``)

A unit test (tests/test_sources.tcl) reads the calls of every procedure
from the package files and fails when a kind of unit reaches a procedure
outside the files above. Another (tests/test_resume.tcl) changes one file
at a time in a copy of the package and checks which stored units of a
sg13g2_dfrbp_1 session run again.

5. Results of the CI sample
===========================

The figures below come from ``make sample``, ``make offgrid`` and
``signoff run signoff/undac.toml`` of ``.ci/run`` at commit 3c6a3ae under
``taskset -c 0,1`` in a clean clone (reports/sample.md). The sessions run
``characterize_cells -withheld skip -leave``: the D setup and hold of
sg13g2_dfrbp_1 are withheld by its description, and the RESET_B removal
and the RESET_B pulse width are left out of the sample, because with the
converged searches of section 13 they took more than half of the
sessions and CI would pass 45 minutes on two cores. The written sample
withholds all four and says why in its header. The typical library of
section 12 still holds the RESET_B removal and pulse width, from the
earlier method, and stands as stale.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Value
     - Bound
   * - kit median error of delays and slews, typ_1p20V_25C (plain netlist)
     - 1.85%
     - 25%
   * - worst sign-off delay or slew error, typ_1p20V_25C (RESET_B to Q
       fall delay)
     - +8.57 ps (+3.28%)
     - 5% or 2 ps
   * - worst sign-off delay or slew error, typ_1p20V_25C_aged10y (CLK to Q
       rise delay)
     - +10.50 ps (+3.73%)
     - 5% or 2 ps
   * - worst off-grid error, typ_1p20V_25C (CLK pulse width, rising, at
       0.0593 ns), of 77 cells and intervals, 23 searched in full
     - +5.82 ps
     - 5.91 ps
   * - worst off-grid error, typ_1p20V_25C_aged10y (CLK pulse width,
       rising, at 0.0593 ns), of 77 cells and intervals
     - +5.65 ps
     - 6.03 ps
   * - sessions, fresh and aged10y (runs, core minutes)
     - 1292 and 1119 runs, 8.1 and 7.5 min
     - 
   * - ``make sample`` sessions on two cores (wall)
     - 9.7 min
     - 

After ten years at 125 C and 1.2 V on the example model parameters, CLK to
Q and Q_N grow by up to 7.0% (Q_N cell_rise at 18.6 ps and 300 fF). At the
two slowest input slews (1.263 ns and 2.5074 ns) 58 of the points are
faster after ageing, down to 0.943 of the fresh delay (Q_N cell_fall at
2.5074 ns and 1 fF). The delay is measured from the 50% point of CLK, and
the aged pMOS of the clock inverter (XP2, 34.4 mV) lowers its switching
point, so a slow rising clock is seen earlier. That cause is inferred from
the circuit and was not separated by a run of its own.

6. Session benchmark
====================

The two CI sample sessions (sg13g2_dfrbp_1 at typ_1p20V_25C, fresh and
aged10y) were run with the code before the search changes (commit
0f82052) and after them (commit 651f909), side by side on the same machine
in one run on 2026-12-20, each pair on two cores of its own
(``scripts/characterise.tcl -conditions "fresh aged10y" -jobs 2``). The
counts and core times are given below. The core time of a session is the
sum of the times of its units, so the aged session's wait for the fresh
arcs is not counted.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Session
     - Runs before
     - Runs after
     - Core minutes before
     - Core minutes after
     - Wall minutes after
   * - fresh
     - 3664
     - 2750
     - 24.5
     - 16.8
     - 16.8
   * - aged10y
     - 3649
     - 2115
     - 25.7
     - 14.3
     - 18.4
   * - both
     - 7313
     - 4865 (-33.5%)
     - 50.2
     - 31.1 (-38.0%)
     - 18.4

Every delay, slew, capacitance, leakage and energy value of the two runs
is the same. The largest constraint difference is 0.75 ps in the fresh
tables and 1.18 ps in the aged ones (hold, rising D, at 2.5074 ns and
0.1 ns). At that point a search to 0.02 ps placed the pass boundary of
the two codes 0.016 ps apart, so the difference comes from the 1 ps
bracket of each search around a boundary that is not sharp to better than
about 0.5 ps. The session pair of the typical library (commit 651f909)
gave tables equal to those of the benchmark's new run.

The cost of a session changes with the corner, because the step rule
follows the fastest output edge while the run windows shrink with the
delays. Fresh sg13g2_dfrbp_1 sessions were timed side by side on a quiet
machine before the issues of the other corners were filed (Undac design
review, DR19); the times below are from that run, which this project has
not repeated. The slew of the kit's Q fall at 1 fF alone would put
fast_1p65V_m40C at 1.9 times the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Runs
     - Seconds
     - Time against typ_1p20V_25C
   * - typ_1p20V_25C
     - 2750
     - 1008
     - 1.00
   * - fast_1p65V_m40C
     - 2607
     - 1305
     - 1.29
   * - slow_1p08V_125C
     - 2832
     - 882
     - 0.88

The converged constraint values of section 13 cost more runs and far
more time a run. The CI sample sessions of commit 24686eb and of commit
0349f30 were run side by side on 2026-12-21 (``make sample`` in clean
clones, each pair on two cores of its own, ``taskset -c 2,3`` and
``taskset -c 0,1``, with the convergence study on three more cores of the
machine). The sample of commit 0349f30 leaves out the RESET_B removal and
pulse width (section 5), so the table below gives the whole sessions and
then the arcs that both ran.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Session or unit
     - Runs before
     - Runs after
     - Core minutes before
     - Core minutes after
   * - fresh session
     - 1644
     - 1222
     - 14.5
     - 16.9
   * - aged10y session
     - 1366
     - 1051
     - 14.5
     - 15.9
   * - RESET_B recovery, fresh
     - 405
     - 463
     - 1.86
     - 5.19
   * - RESET_B recovery, aged10y
     - 293
     - 325
     - 1.89
     - 4.37
   * - CLK pulse width, fresh
     - 158
     - 171
     - 1.00
     - 4.12
   * - CLK pulse width, aged10y
     - 116
     - 131
     - 0.87
     - 3.21

The sessions took 13% more core minutes and ``make sample`` 27% more
wall time (1227 s against 963 s), within the quarter that was aimed at
only because two arcs are left out. Arc by arc the cost is 2.3 to 4.1
times the earlier one. Most of it is the time a run: a guarded window
takes about twice the Newton iterations of the coarse step (section 3),
and pulse runs take a twentieth of the output edge in theirs. The runs a
point grew less (5.8 against 5.1 for the fresh recovery), because the
secant needs about two runs inside a seeded bracket where halving to
0.05 ps would need five. In the earlier run of the same day the two arcs
now left out took 601 runs and 735.6 s (removal, commit b1d6b44, against
317 runs and 120.6 s) and 246 runs and 317.6 s (RESET_B pulse width,
halved, commit c1f0cd0, against 176 runs and 101.1 s) in the fresh
session. The off-grid check of the sample took 312 and 317 runs and 5.5
and 6.3 core minutes fresh and aged10y for its 77 cells and intervals,
against 555 and 558 runs and 3.6 and 3.8 core minutes for 147.

7. Scan, set and clear (sg13g2_sdfbbp_1)
========================================

Runs are written for a flip-flop in the levels of its stored state, and
each arc's entry gives the pins their roles: the clock; the asynchronous
pin that starts the run and the state it forces (the arc's own clear or
preset, else the clear); the data pin that the run moves (the entry's
``data``, else its constrained pin, else the next state when that is one
pin); and every other input at the level of its side state. An
asynchronous pin that the side leaves out is held inactive. Where the
starting pin is the preset, or the data pin reaches the next state
inverted (SCE selecting the lower of D and SCD), the data levels of the
run are inverted and the expected output edges with them, so one set of
runs serves the clear and the preset, and the mux in both senses.

**Side states of delay arcs.** Each delay arc is run at one grid point
(0.3294 ns, 0.0234 pF, fresh) in every legal side state: each data input
that the next state follows, with every level of the others that keeps
the arc's ``when`` true, and the other asynchronous pin inactive. The
slowest (largest sum of the arc's delays) is recorded in the
description. ``make side-states`` runs this and fails when a description
holds another state; reports/side_states_typ_1p20V_25C.md gives every
state's delays. The states of each sg13g2_sdfbbp_1 arc lie within 0.04 ps
of each other there, because D, SCD and SCE reach only the mux ahead of
the master latch.

**Setup and hold of D, SCD and SCE.** D and SCD use the clocked push-out
rule of sg13g2_dfrbp_1, each with SCE selecting it (SCE low for D, high
for SCD) and the other data input low. SCE switches the next state from
one data input to the other, so it is judged with D and SCD unequal in
both orders, each order a search of its own with its own seeds, and the
larger value of the two is written: the check must hold whichever level
the switch stores. At 18.6 ps on both pins the two orders differ by more
than 5 ps (tests/test_sdfbbp.tcl).

**SET_B against RESET_B.** Liberty's ``non_seq_setup_rising`` of SET_B
related to RESET_B is the least time by which SET_B must rise before the
rising RESET_B, and ``non_seq_hold_rising`` the least time by which it
must rise after; the kit gives only the rising SET_B (rise_constraint),
and so do these tables. Both pins start asserted, where the cell holds Q
high and Q_N low (clear_preset_var1 H, clear_preset_var2 L, read from a
run of its own in each session and compared with the description by the
writer). In the setup run SET_B is released first, so the clear alone
must take the cell to Q low, Q_N high; in the hold run RESET_B is released
first and the preset keeps Q high. A separation passes when both outputs
end within 10% of VDD of those levels and never leave that band once
inside it: an output that must move crosses the band's edge exactly once,
one that stays never crosses it. This is the peak-excursion limit that
removal uses, applied from the moment each output has arrived, so a
rebound after a late release fails as a glitch does. There is no output
delay to push out, so there is no reference delay; the runs end 0.5 ns
after both ramps as removal's do. Between the two values lies a window in
which the outcome is not the cell's to choose; at 18.6 ps on both pins
tests/test_sdfbbp.tcl finds the setup and hold values, passes 1 ps inside
each and fails 3 ps outside, and reads the final levels of direct runs
(released together, the cell stays set; SET_B released 30 ps past the
setup value earlier, it ends cleared).

**Pulse widths, recovery and removal of SET_B** are those of RESET_B with
the levels inverted: the cell holds 0 before SET_B is asserted, and
removal holds Q within 10% of VDD.

**Sessions in parts.** A session of more than 3000 planned runs runs as
parts, one ngspice process each in a folder of its own. The parts share
the session's store of units: each claims the next unit that no part has
claimed (a claim file created only where none exists), and part 0 waits
for the others' units and writes the results in the order of the plan. A
part that fails ends part 0's wait with an error. The off-grid search of
such a cell runs in as many parts, each over every third constraint arc,
and is assembled only from rows searched on the results file as it is.

**Results at typ_1p20V_25C.** ``make library`` ran the sessions of commit
51c6053 on six cores on 2026-12-20 (sg13g2_sdfbbp_1 in three parts per
condition, 52.4 min wall for all ten processes); the Liberty writing,
off-grid search, sign-off and report were then run at commit db91bfe
(reports/library_typ_1p20V_25C.md). sg13g2_sdfbbp_1 took 8119 runs and
82.1 core minutes fresh and 6500 runs and 83.3 core minutes aged, about
four times a sg13g2_dfrbp_1 session (2750 runs, 21.3 core minutes
fresh): its constraint arcs take 59 of the 82 minutes (SCE setup and hold
are searched under two side states each), and each of its runs takes
about 1.3 times as long as one of sg13g2_dfrbp_1. Sign-off passed with
its kit median error at 2.69% (corner 2.53%), its worst delay or slew
error at -1.04 ps (-2.51%) fresh and +11.41 ps (+2.73%) aged. Sign-off
does not simulate the ``non_seq`` checks (its note: entry types that are
not simulated), so the direct runs of tests/test_sdfbbp.tcl stand in
for them. The off-grid search found 148 points of 20 constraint and
pulse tables within their bounds at each condition (worst 4.38 of
6.45 ps fresh, RESET_B recovery at 1.8852 and 2.1962 ns; 3.13 of 3.80 ps
aged, SET_B removal at 0.8897 ns on both pins). Two arcs missed in the
first search and are withheld from the written library, with the error
in the cell description: SET_B recovery, whose table lay 16 to 18 ps
above the direct search at 0.8897 ns and between 1.8852 and 2.1962 ns,
because the recovery bends upward with the SET_B slew above 0.5 ns; and
the CLK high pulse width, 8.75 ps above at 0.0593 ns, where it dips
between the first two index points.

8. Latches (sg13g2_dlhq_1, sg13g2_dllrq_1)
==========================================

A latch's runs use the same roles with the enable in the clock's place:
its logical level 1 is open (GATE high, GATE_N low), and a run's enable
edges are written as opening (rise) and closing (fall) and turned into
the pin's own edges. A latch without a clear (sg13g2_dlhq_1) stores its
first state by starting open on data 0 and closing at 0.1 ns, and data
that a run starts high then rises at 0.2 ns; every run moves its enable
and data only after 0.25 ns.

**Delay arcs.** The enable arc (GATE rising, GATE_N falling) is the
clocked run of section 2: the latch opens on data that differs from the
stored level, once to store 1 and once to store 0. The data arc
(``combinational``) holds the latch open and moves D up and then down with
the table slew, timing each output edge from D's 50% point. With the
latch closed the same run has no output edge, and the measurement fails
with an error (tests/test_latch.tcl). sg13g2_dllrq_1's RESET_B has two
arcs on Q: the clear (asserted, Q falls) with the latch closed and open,
each value the larger of the two, and the ``preset`` that the kit gives
the same pin, which is the release of the clear with the latch open on D
high, so that Q rises.

**Setup and hold** are taken against the closing edge, because a
transparent latch has no clock-to-output edge to time. Setup is the least
separation of D before the closing edge at which Q ends at the new level
after the latch closes and its D to Q delay is pushed out by no more than
10% over its value at a separation 1 ns beyond both ramps. Hold is the
least separation of D after the closing edge at which Q keeps the level
latched at the close, within 10% of VDD from 0.6 ns to the end of the run,
as removal is judged. Recovery of RESET_B is the least time by which its
release comes before the closing edge for Q to rise through the open
latch with at most 10% push-out of the RESET_B to Q delay, and removal
the least time after the closing edge at which Q stays within 10% of VDD
of 0. Hold and removal have no delay of their own, so their runs take
the step of the matching setup or recovery run and end 0.5 ns after both
ramps.

**Pulse widths.** The enable's pulse is its open pulse (high for GATE,
``rise_constraint``; low for GATE_N, ``fall_constraint``): the least width
after which Q reaches the new level with at most 10% push-out and keeps
it once the latch closes. The clear's pulse is searched with the latch
closed only, because an open latch takes its data again when the pulse
ends.

**Leakage** is read in each state of clear, enable, data and stored
level that the latch can hold: an open latch holds its data, so those
states with another stored level are left out (6 states for
sg13g2_dlhq_1, 10 for sg13g2_dllrq_1, the same counts as the kit's).

**Results at typ_1p20V_25C.** ``make library`` ran the sessions of all six
cells on six cores (commit ac3a8e6, 66.4 min wall for the sixteen
processes, while a CI run took the other two cores); the Liberty writing,
off-grid search, sign-off and report ran at commit 58b6507
(reports/library_typ_1p20V_25C.md, whose core minutes carry the slowdown
of that shared machine: sg13g2_sdfbbp_1 took 110.9 fresh core minutes for
the same 8119 runs that took 82.1 alone). Sign-off passed: kit median
error 1.86% (sg13g2_dlhq_1) and 1.63% (sg13g2_dllrq_1), worst delay or
slew error -7.65 ps (-2.49%) and -7.98 ps (-1.82%), both the D to Q fall
between grid points. Five latch arcs are withheld, with their errors in
the descriptions: D setup and hold of sg13g2_dlhq_1 (2.50 to 3.12 ps
against 2.00 ps, in the last interval of both indexes), RESET_B recovery
(3.75 to 4.38 ps against 2.00 and 3.48 ps) and the GATE_N pulse width
(8.12 and 9.37 ps against 5.27 and 5.57 ps at 0.0593 ns) of
sg13g2_dllrq_1, and its RESET_B removal, whose aged table sign-off's arcs
check failed (-82.39 ps in the table, Q still moving at -76.25 ps in
sign-off's run, at 18.6 ps GATE_N and 1263 ps RESET_B slew). The off-grid
search then found every written table within its bound (6 points of
sg13g2_dlhq_1, 46 of sg13g2_dllrq_1 at each condition).

9. Clock gate (sg13g2_slgcp_1)
==============================

The clock gate passes CLK to GCLK while its latch, open while CLK is low,
holds GATE or SCE high. Its runs take the clock and the enable that they
move from the arc's entry, with the other enable at the level of its
side state (low, so that the moved one alone decides the pulse).

**CLK to GCLK** is run with GATE high and SCE low: CLK rises and then
falls with the table slew, and both GCLK edges are timed from CLK's 50%
point.

**Setup and hold of GATE and SCE** are judged on GCLK over the whole run,
because a correct GCLK may have no edge to time. CLK rises with the
related slew and falls 0.4 ns after its ramp ends; the enable's level
before CLK rises decides whether GCLK must pulse. A separation passes
when GCLK shows exactly that: for a pulse, it crosses the edge of each
rail margin (10% and 90% of VDD) exactly twice, ends low, and its rise is
pushed out by no more than 10% over its delay at a separation 1 ns beyond
both ramps; for no pulse, it never rises above 10% of VDD, the limit that
removal uses. A GATE falling just before CLK rises starts a GCLK pulse
that the latch then cuts: that runt crosses the 10% edge but not the 90%
one, so it fails (tests/test_gate.tcl finds the first failing separation
below the found setup in 0.5 ps steps and reads the runt in a direct
run). Runs end 0.5 ns after the later of the CLK fall and the enable's
ramp. Near that boundary the runt's height depends on the step: in the
same test's runs at 18.6 ps on both pins, GATE falling 93.0 ps before CLK
gave a GCLK peak of 0.090 V with a 1 ps step, while a step of a fifth of
the output edge put it above the 0.12 V margin, so the boundary moved by
about 1 ps with the step there. A run whose GCLK must stay low therefore
takes a twentieth of the output edge inside its window (section 3).

**CLK pulse width** is the high pulse with the gate open, judged as a
pulse above: the full swing and at most 10% push-out.

**clock_gating_integrated_cell** is read from three short runs at the
start of each session: GCLK must pulse while CLK is high with GATE high
and keep the pulse when GATE falls while CLK is high (a latch on a rising
clock, ``latch_posedge``), and SCE is run the same way: it keeps the pulse
when it passes through the latch (``precontrol``), and cuts it when it
acts after the latch (``postcontrol``). The writer takes the value from
the results, writes the statetable from the description's latch (a row
for each level of GATE and SCE while CLK is low, ``N`` while CLK is high),
the internal pin, GCLK's ``state_function`` and the ``clock_gate_*_pin``
attributes.

**Passive energy** moves each input with the others low, so GCLK stays
low, and **leakage** is read in every state of CLK, GATE, SCE and the
latch that the gate can hold (12).

**Results at typ_1p20V_25C** (the same run as section 8). The runs read
``latch_posedge_precontrol``, and sign-off passed with a kit median error
of 1.19% and a worst delay or slew error of -2.93 ps (-0.73%) fresh and
-11.06 ps (-2.28%) aged, both the CLK to GCLK fall between grid points.
Sign-off did not simulate the CLK pulse width (its note: no allowed input
sequence shows it), so tests/test_gate.tcl's pulse runs stand in. The
setup and hold tables of GATE and SCE all missed the bound at one point,
0.0593 ns enable slew and 2.1962 ns CLK slew (3.12 to 6.87 ps against
2.00 to 3.96 ps), and are withheld with their errors; the off-grid search
of the written pulse width found its 6 points within the bound.

10. Written library
===================

A library is written from the results files of its cells at one corner
and condition, and every cell's stored settings must be the binding of
that condition under the root. Its first line names the run. That is
the ``-run`` text when one is given, and otherwise the commands that made
the results, built from the settings stored with them: ``set_nbti_model``
and ``set_nbti_mission`` where those settings differ from a new
session's, then ``characterize_cells`` with ``-probabilities`` for the
pins whose probability differs from the description's default. The
second line holds the digest of the netlists, cell descriptions, session
deck template and kit model files that made the tables. The third holds
one digest over the package files that the tables were measured by (the
files of every unit of the library's cells, section 4), taken from the
results files, and names those files. A library whose results were
measured by two versions of one file is refused. A ruled
comment follows, and it is taken from the results files alone, never from
the settings in force when the library is written. The lines of that
comment are given below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Line
     - Contents
   * - corner
     - corner name, kit model section, supply and temperature
   * - condition
     - condition label
   * - threshold shift
     - fresh only: none, because no stress is applied
   * - stress years, stress supply, stress temperature
     - the stored mission of an aged condition
   * - model
     - A, B and every model constant that differs from its default, each
       with its unit; when A and B are the example file's, a line says
       that they are illustrative and not fitted to SG13G2 silicon
   * - probabilities
     - the signal probability of each input pin, one line per cell
   * - withheld arcs
     - a table of cell, pin, related pin, timing type and the reason from
       the cell description, or a line saying that no arc is withheld.
       The reasons were measured on fresh and aged10y at typ_1p20V_25C
       with the example model, so a library of any other corner,
       condition or model says so above the table

A withheld arc has no timing group in the file, so its check is absent
wherever the library is read alone, and ``write_aged_liberty`` prints
each withheld arc after the paths it wrote. The cell group carries the
kit's ``cell_footprint``, ``dont_touch`` and ``dont_use`` as the kit's
Liberty of the same corner gives them. sg13g2_sdfbbp_1 and sg13g2_slgcp_1
are ``dont_use``, so Yosys ``dfflibmap`` does not map onto them.

A ``-run`` text that holds ``/*``, ``*/`` or a line break is refused
before any file is read, and so is an output folder that cannot be made,
with the part of its path that is a file, is not writable or cannot be
entered.

``make stale`` (part of ``make check``) compares the third line of every
committed library under liberty/ with the digest that the checkout gives
for the library's cells. A corner with a library that differs, or that
has no such line, is stale, and the check fails unless the corner stands
in signoff/pending as ``stale:CORNER``; a ``stale:`` row of a corner that
matches fails as well. ``make release-check`` fails on any stale corner,
whatever the pending list holds, and runs the release sign-off of the
sample and of every committed corner.

The committed typical library was characterised on the index of
section 1 and checked at every cell by ``make library
CORNER=typ_1p20V_25C``: sessions of commit e7cf2b5 on eight cores, then
the same target at commit dbeb4f1, which took every stored unit and every
stored off-grid arc, wrote both files with the withheld arcs of that
commit's descriptions, checked them and signed them off (section 12).
Its header holds no sources line, because it was written before the
measurement code was split by kind of run, so it stands in signoff/pending
as stale until it is made again. After the split (commit 37a7c2c), fresh
and aged10y sessions of sg13g2_dlhq_1 and sg13g2_slgcp_1 (9,537 runs,
61.8 core minutes) and ``make sample`` wrote cell groups equal, line for
line, to those of the committed typical library and the committed sample.
Commit b655802 then shared two run windows of the delay builders; their
stimuli and measures were compared with those of 37a7c2c for a clocked,
an asynchronous, a release, two transparent and a clock-gate arc at three
slews and loads, and were equal. ``make sample`` at b655802 wrote the
committed sample, whose files differ from the ones before the split only
in the sources line.

The when-less clear and preset arcs of the typical library (RESET_B of
sg13g2_dfrbp_1, sg13g2_dfrbp_2 and sg13g2_dllrq_1, RESET_B and SET_B of
sg13g2_sdfbbp_1) were written again with the merge of section 2 by
``make async-arcs CORNER=typ_1p20V_25C`` at commit 2b80457. The sessions
of each cell run those arcs and the resting arc alone, the writer writes
them, and their timing and internal_power groups take the place of the
committed ones where output pin, kind and head attributes agree in
order. Every other line is kept, and a header line after the inputs line
names the run and the digest of the code that measured the new groups.
A request that leaves out the resting arc is refused before any run,
because the passive and leakage runs hold its side. The runs and their
results are given below (stored units of the eight sessions, 5,142 runs
and 86.9 session minutes, with up to ten sessions on eight cores). The
table compares the committed files before and after the rewrite (commit
3c6f474) entry by entry, each group found by its cell, pin, related pin,
timing type and sense.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Cell
     - Tables that changed
     - Largest change, fresh and aged10y
   * - sg13g2_dfrbp_1
     - RESET_B to Q ``fall_transition``, RESET_B to Q_N
       ``rise_transition``, both ``internal_power`` groups
     - Q_N slew +13.77 ps and +13.68 ps, equal line for line to the
       committed sample's groups, whose sessions ran every arc
   * - sg13g2_dfrbp_2
     - the same four
     - Q_N slew +16.72 ps and +16.62 ps
   * - sg13g2_dllrq_1
     - RESET_B to Q ``fall_transition`` of the clear, its
       ``internal_power`` group, and aged10y the clear's ``cell_fall``
     - slew +14.65 ps and +14.37 ps, aged ``cell_fall`` +0.76 ps
   * - sg13g2_sdfbbp_1
     - SET_B to Q_N ``clear`` ``fall_transition``, RESET_B to Q_N
       ``preset`` ``rise_transition``, SET_B to Q ``preset``
       ``rise_transition``, RESET_B to Q ``clear`` ``fall_transition``,
       the ``internal_power`` groups of SET_B on Q and Q_N and of RESET_B
       on Q_N
     - SET_B to Q_N slew +8.45 ps and +7.06 ps (1.263 ns, 6.6 fF), RESET_B
       to Q_N +2.79 ps and +2.91 ps, SET_B to Q +0.97 ps and +0.75 ps,
       RESET_B to Q +0.12 ps and +0.16 ps; energy up to +21.4% and
       +21.8% (SET_B on Q_N)

No other ``cell_rise`` or ``cell_fall`` entry moved, and the release arc
of sg13g2_dllrq_1 (its RESET_B ``preset``) kept its one side and its
tables. No delay entry of sg13g2_sdfbbp_1 moved, while its slews rose by
up to 8.45 ps fresh and 7.06 ps aged10y, so at those grid points the
level with the longer delay had the faster output edge. Every entry that
moved in the four cells went up, as the larger-of-both-levels merge
gives.

11. Conditions and signal probabilities
=======================================

An aged library is made at the signal probabilities that its header
states, and its tables hold at those probabilities only. They are not a
bound: a pMOS that a design stresses longer than the description's
default ages more, and one that it stresses less ages less, so the tables
of the same arc can move either way. ``agedNy`` always uses the default
probabilities of the cell descriptions (0.5 for clocks, data and enables,
0 for scan enable, 1 for active-low clears and presets). A design whose
instances see other probabilities is characterised under a label of its
own, with ``set_nbti_mission -years`` and ``characterize_cells
-probabilities``, and the first such run binds the label to its mission,
model and probabilities under the build folder, so a second definition
under the same label and supply domain is refused.

sg13g2_dlhq_1 with D held high (probability 1) was characterised that
way as ``d_high`` at typ_1p20V_25C (``characterize_cells -cells
sg13g2_dlhq_1 -corners typ_1p20V_25C -conditions d_high -probabilities
{D 1}`` after ``set_nbti_mission -years 10``, commit 893b045, 1271 runs
in 8.5 core minutes), and compared with the aged10y session of the
``make library`` run of the same commit. D held high leaves XP3, XP5 and
XP8 under DC stress (78.9 mV against 34.4 mV at the default), while XP2
and XP7, which D low stresses, are relieved (0 against 34.4 mV), as
``report_stress_duty -cell sg13g2_dlhq_1 -probabilities {D 1}`` gives. The table below gives the
values at 0.0966 ns input slew and 0.0066 pF load for GATE to Q, and at
0.1 ns on both pins for the D setup.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Arc and table
     - fresh (ns)
     - aged10y (ns)
     - d_high (ns)
     - d_high minus aged10y (ps)
   * - GATE to Q, cell_rise
     - 0.1947
     - 0.2009
     - 0.2089
     - +8.0
   * - GATE to Q, cell_fall
     - 0.1990
     - 0.2043
     - 0.2007
     - -3.6
   * - D setup_falling, rise_constraint
     - 0.1147
     - 0.1166
     - 0.1229
     - +6.3
   * - D setup_falling, fall_constraint
     - 0.0397
     - 0.0411
     - 0.0347
     - -6.4

Over the whole tables the GATE to Q rise lies 6.2 to 104.9 ps above the
aged10y table (the largest at 2.5074 ns and 0.3 pF) and the fall 3.3 to
6.9 ps below it, and the setup rise constraint 3.1 to 54.5 ps above it
and the fall constraint 1.4 to 81.5 ps below it (reports/conditions_sg13g2_dlhq_1_typ_1p20V_25C.md, written by
scripts/conditions.tcl).
The GATE to Q rise therefore ages by 14.2 ps from fresh at the
reference point where the default library gives 6.2 ps. The d_high
library of sg13g2_dlhq_1 was signed off by sign-off's liberty and arcs
checks on its own (a configuration under build/, not committed, run with
``--only arcs,liberty``): 25 of 25 items passed, the largest difference
being the GATE to Q rise slew at a grid point, 1413.66 ps in the table
against 1420.73 ps from ngspice (-0.50%). Its D setup and hold stay
withheld, as in the aged10y library.

12. Check of every cell
=======================

Sections 7 to 9 give the arcs that were withheld on the earlier index,
whose check visited the diagonal cells only. The off-grid check of every
cell (section 1) was run on the typical library of commit e7cf2b5's
sessions. The table below gives, per cell,
the timing groups written against the kit's, the arcs withheld, and the
figures of the check of the written arcs (reports/library_typ_1p20V_25C.md,
section 4). A check of the withheld arcs alone (``scripts/offgrid.tcl
-withheld only``, reports/offgrid_withheld_CELL_VIEW.md) measured the
errors that their descriptions give.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Cell
     - Timing groups written (kit)
     - Arcs withheld
     - Worst written table between grid points, fresh and aged10y
   * - sg13g2_dfrbp_1
     - 8 (10)
     - 2
     - CLK pulse width, +5.15 ps of 5.97 ps and +6.08 ps of 7.05 ps
   * - sg13g2_dfrbp_2
     - 9 (10)
     - 1
     - D setup fall_constraint, +1.88 ps and +1.87 ps of 2.00 ps
   * - sg13g2_dlhq_1
     - 3 (5)
     - 2
     - GATE pulse width, +3.96 ps of 4.59 ps and +4.37 ps of 4.64 ps
   * - sg13g2_dllrq_1
     - 6 (10)
     - 4
     - D hold rise_constraint, +3.38 ps of 5.16 ps and +1.88 ps of
       2.00 ps
   * - sg13g2_sdfbbp_1
     - 14 (23)
     - 9
     - D hold fall_constraint +2.50 ps of 2.52 ps, SCD hold
       fall_constraint +1.88 ps of 2.00 ps
   * - sg13g2_slgcp_1
     - 3 (6)
     - 3
     - SCE hold, +1.87 ps of 2.00 ps and +6.99 ps of 16.75 ps

43 of the kit's 64 timing groups of the six cells are written, against
53 in the library before the check of every cell, whose tables had been
checked on the diagonal cells only. The check of the written arcs took
7572 runs and 79.6 core minutes, and that of the withheld arcs 14,488
runs and 153.8 core minutes, both on a machine that ran other sessions
beside them. Sign-off passed (``SIGNOFF PASS``, liberty 44 of 44, logic
18 of 18, arcs 494 of 494, kit median error 2.22%).

Of the 21 withheld arcs, 15 miss by 2.5 ps or less, at one to seven of 63
or 126 cells, and mostly between the index points that the check added
(0.51636 and 0.8897 ns) or in the first interval of the constrained
pin. The D setup of sg13g2_dfrbp_2 passes while that of sg13g2_dfrbp_1
misses at one cell by 2.50 ps against 2.17 ps. A further shared point
would cost every arc of every cell again, so the remaining points belong
in the index of each arc (architecture, section 6), where an arc that
needs none does not pay for them.

13. Convergence of constraint values
====================================

A constraint or pulse-width value carries two errors besides
interpolation: the time step of its runs and the resolution of its
search. Both were measured at the four points of design review DR22 and at
the slowest-ramp corner (2.5074 ns on both pins) of every kind of check,
fresh, at typ_1p20V_25C, each value searched in a session of its own from
a seed, with scripts/convergence.tcl.

The table below gives the values of the earlier method: a fifth of the
fastest input ramp or output edge everywhere (5 steps per edge), the Gear
rule and a bisection that returned the passing end of its last bracket,
each searched to 0.02 ps at 5, 10 and 20 steps per edge, and at 5 steps
per edge to 1 ps. The values are in ps, and the moves are the later value
less the earlier one (reports/convergence_old_rule_typ_1p20V_25C.md,
scripts/convergence.tcl of commit bcaf555 on the package of commit
24686eb).

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 9 9 8

   * - Point (slews in ns)
     - 5 per edge, 0.02 ps
     - 10 per edge, 0.02 ps
     - 20 per edge, 0.02 ps
     - 5 per edge, 1 ps
     - Step 5 to 10
     - Step 10 to 20
     - 1 to 0.1 ps
   * - sg13g2_dfrbp_1, D CLK hold_rising, fall_constraint, 0.703 / 1.885
     - -17.990
     - -17.661
     - -17.568
     - -17.552
     - +0.328
     - +0.094
     - -0.438
   * - sg13g2_sdfbbp_1, D CLK setup_rising, fall_constraint, 0.0593 / 0.703
     - 27.047
     - 27.187
     - 27.219
     - 27.437
     - +0.141
     - +0.031
     - -0.375
   * - sg13g2_dllrq_1, D GATE_N setup_rising, rise_constraint, 0.1 / 0.703
     - -17.521
     - -17.865
     - -17.974
     - -16.771
     - -0.344
     - -0.109
     - -0.750
   * - sg13g2_dfrbp_1, D CLK setup_rising, fall_constraint, 0.2 / 0.703
     - 43.359
     - 43.297
     - 43.297
     - 43.406
     - -0.062
     - +0.000
     - +0.000
   * - sg13g2_dfrbp_1, D CLK setup_rising, rise_constraint, 2.5074 / 2.5074
     - 320.828
     - 320.984
     - 321.016
     - 321.187
     - +0.156
     - +0.031
     - -0.312
   * - sg13g2_dfrbp_1, D CLK setup_rising, fall_constraint, 2.5074 / 2.5074
     - 339.406
     - 339.484
     - 339.516
     - 339.937
     - +0.078
     - +0.031
     - -0.500
   * - sg13g2_dfrbp_1, D CLK hold_rising, rise_constraint, 2.5074 / 2.5074
     - -262.406
     - -262.109
     - -262.031
     - -262.406
     - +0.297
     - +0.078
     - +0.000
   * - sg13g2_dfrbp_1, D CLK hold_rising, fall_constraint, 2.5074 / 2.5074
     - -233.734
     - -233.187
     - -233.094
     - -233.500
     - +0.547
     - +0.094
     - -0.188
   * - sg13g2_dfrbp_1, RESET_B CLK recovery_rising, rise_constraint, 2.5074 / 2.5074
     - 391.750
     - 391.859
     - 391.875
     - 392.281
     - +0.109
     - +0.016
     - -0.500
   * - sg13g2_dfrbp_1, RESET_B CLK removal_rising, rise_constraint, 2.5074 / 2.5074
     - -382.375
     - -382.375
     - -382.391
     - -381.938
     - +0.000
     - -0.016
     - -0.437
   * - sg13g2_sdfbbp_1, SET_B RESET_B non_seq_setup_rising, rise_constraint, 2.5074 / 2.5074
     - 377.594
     - 377.531
     - 377.516
     - 378.219
     - -0.062
     - -0.016
     - -0.625
   * - sg13g2_sdfbbp_1, SET_B RESET_B non_seq_hold_rising, rise_constraint, 2.5074 / 2.5074
     - -241.859
     - -241.609
     - -241.547
     - -241.312
     - +0.250
     - +0.063
     - -0.500
   * - sg13g2_dlhq_1, D GATE setup_falling, fall_constraint, 2.5074 / 2.5074
     - -22.750
     - -22.844
     - -22.859
     - -22.562
     - -0.094
     - -0.016
     - -0.188
   * - sg13g2_dlhq_1, D GATE hold_falling, fall_constraint, 2.5074 / 2.5074
     - 27.375
     - 27.469
     - 27.500
     - 27.437
     - +0.094
     - +0.031
     - -0.062
   * - sg13g2_slgcp_1, GATE CLK setup_rising, rise_constraint, 2.5074 / 2.5074
     - 431.016
     - 430.187
     - 430.016
     - 431.344
     - -0.828
     - -0.172
     - -0.312
   * - sg13g2_slgcp_1, GATE CLK hold_rising, rise_constraint, 2.5074 / 2.5074
     - -339.000
     - -338.047
     - -337.891
     - -338.969
     - +0.953
     - +0.156
     - +0.000
   * - sg13g2_dfrbp_1, CLK CLK min_pulse_width, rise_constraint, 2.5074
     - 615.734
     - 615.953
     - 616.000
     - 616.500
     - +0.219
     - +0.047
     - -0.750
   * - sg13g2_dfrbp_1, RESET_B RESET_B min_pulse_width, fall_constraint, 2.5074
     - 868.250
     - 868.609
     - 868.656
     - 868.844
     - +0.359
     - +0.047
     - -0.562

Halving the step from 5 to 10 steps per edge moved values by up to
0.95 ps, and from 10 to 20 by up to 0.17 ps (the clock gate). Narrowing
the search from 1 ps to 0.1 ps moved them by up to 0.75 ps, because a
value was the passing end of its last bracket.

The step rule of section 3 and the search of section 2 give the values
below: at the rule and with half its steps inside and outside the window,
both searched to 0.025 ps, and at the rule searched to 0.05 ps. The runs
are those of the search at the rule and 0.05 ps from a seed 2 ps away,
with the point's reference runs (``make convergence``, the points
searched at commit 0349f30 three at once,
reports/convergence_typ_1p20V_25C.md).

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 11 10 11 10

   * - Point (slews in ns)
     - Rule, 0.025 ps
     - Half step, 0.025 ps
     - Rule, 0.05 ps
     - Step halved
     - Resolution halved
     - Runs
   * - sg13g2_dfrbp_1, D CLK hold_rising, fall_constraint, 0.703 / 1.885
     - -17.627
     - -17.570
     - -17.629
     - +0.057
     - +0.001
     - 7
   * - sg13g2_sdfbbp_1, D CLK setup_rising, fall_constraint, 0.0593 / 0.703
     - 27.130
     - 27.193
     - 27.132
     - +0.062
     - -0.002
     - 7
   * - sg13g2_dllrq_1, D GATE_N setup_rising, rise_constraint, 0.1 / 0.703
     - -17.971
     - -18.014
     - -17.971
     - -0.043
     - +0.000
     - 8
   * - sg13g2_dfrbp_1, D CLK setup_rising, fall_constraint, 0.2 / 0.703
     - 43.282
     - 43.291
     - 43.281
     - +0.009
     - +0.000
     - 7
   * - sg13g2_dfrbp_1, D CLK setup_rising, rise_constraint, 2.5074 / 2.5074
     - 321.009
     - 321.025
     - 321.009
     - +0.017
     - -0.000
     - 9
   * - sg13g2_dfrbp_1, D CLK setup_rising, fall_constraint, 2.5074 / 2.5074
     - 339.487
     - 339.512
     - 339.486
     - +0.024
     - +0.001
     - 7
   * - sg13g2_dfrbp_1, D CLK hold_rising, rise_constraint, 2.5074 / 2.5074
     - -262.071
     - -262.035
     - -262.069
     - +0.035
     - -0.001
     - 7
   * - sg13g2_dfrbp_1, D CLK hold_rising, fall_constraint, 2.5074 / 2.5074
     - -233.147
     - -233.079
     - -233.149
     - +0.068
     - +0.002
     - 7
   * - sg13g2_dfrbp_1, RESET_B CLK recovery_rising, rise_constraint, 2.5074 / 2.5074
     - 391.864
     - 391.876
     - 391.863
     - +0.012
     - +0.000
     - 9
   * - sg13g2_dfrbp_1, RESET_B CLK removal_rising, rise_constraint, 2.5074 / 2.5074
     - -382.398
     - -382.398
     - -382.406
     - +0.000
     - +0.008
     - 11
   * - sg13g2_sdfbbp_1, SET_B RESET_B non_seq_setup_rising, rise_constraint, 2.5074 / 2.5074
     - 377.508
     - 377.508
     - 377.500
     - +0.000
     - +0.008
     - 11
   * - sg13g2_sdfbbp_1, SET_B RESET_B non_seq_hold_rising, rise_constraint, 2.5074 / 2.5074
     - -241.539
     - -241.539
     - -241.531
     - +0.000
     - -0.008
     - 11
   * - sg13g2_dlhq_1, D GATE setup_falling, fall_constraint, 2.5074 / 2.5074
     - -22.874
     - -22.874
     - -22.872
     - -0.001
     - -0.002
     - 7
   * - sg13g2_dlhq_1, D GATE hold_falling, fall_constraint, 2.5074 / 2.5074
     - 27.508
     - 27.508
     - 27.500
     - +0.000
     - +0.008
     - 11
   * - sg13g2_slgcp_1, GATE CLK setup_rising, rise_constraint, 2.5074 / 2.5074
     - 429.953
     - 429.957
     - 429.954
     - +0.004
     - -0.001
     - 6
   * - sg13g2_slgcp_1, GATE CLK hold_rising, rise_constraint, 2.5074 / 2.5074
     - -337.805
     - -337.836
     - -337.813
     - -0.031
     - +0.008
     - 11
   * - sg13g2_dfrbp_1, CLK CLK min_pulse_width, rise_constraint, 2.5074
     - 616.014
     - 616.026
     - 616.014
     - +0.012
     - -0.000
     - 7
   * - sg13g2_dfrbp_1, RESET_B RESET_B min_pulse_width, fall_constraint, 2.5074
     - 868.663
     - 868.678
     - 868.664
     - +0.015
     - -0.001
     - 22

Halving the step moves no value of the study by 0.1 ps or more (the
largest move is 0.068 ps, the flip-flop hold fall_constraint at
2.5074 ns), and halving the resolution moves none by more than 0.008 ps.
Against the earlier method at 5 steps per edge and 1 ps, the values moved
by up to 1.39 ps (the clock-gate setup), which is what a library made
with the earlier method carries. A search without a measure (removal,
the latch hold, the runs between asynchronous releases) halves and takes
about half as many runs again as one with it, and the clear pulse is
searched at both levels of the clock.

The convergence tests in CI hold one point of each kind at 18.6 ps on
both pins (tests/test_convergence.tcl) and the hold point of DR23
(tests/test_window.tcl): halving the step or the resolution must move
each by less than 0.1 ps. A setup and a hold of sg13g2_dfrbp_1 at
18.6 ps agree within 0.1 ps with a halving to 0.01 ps at a twentieth of
the output edge everywhere.
