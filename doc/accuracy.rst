..
   ==============================================================================
   accuracy.rst
   Cell equations of the sizer and their accuracy study
   ==============================================================================

Cell equations and accuracy
===========================

The sizer computes the figures of ``dp8t_cell`` from the ACM transistor of
``doc/device_models.rst`` Section 6, in place of ngspice, following the
surrogate scheme of Trends in Analog IC Design, Section 5.3.3. The equations
live in ``redportsizer/surrogate/cell.py``. Each is vectorised over a
population of sizings at one corner and temperature, and takes the supply as an
argument. The devices of every sizing come from lattices stacked by device
role, and each bias point names the lattice of its sizing.

1 Equations
-----------

1.1 Node solve
~~~~~~~~~~~~~~

Every node voltage is solved from the balance of the currents into the node,
taken as log(current in) - log(current out), which is nearly linear across weak
and strong inversion. The steps are Newton steps on the analytic slopes of the
ACM transistor, kept inside a bracket, at most 12 of them
(``cell.NEWTON_STEPS``), and settled when a step moves the node by less than
1 uV. The steps are taken in s, with v = low + (high - low)/(1 + exp(-s)),
because a node next to a rail (an off pull-down under an on pull-up) sits
microvolts from it and steps in v reach it only by halving. With steps in v, 28 %
of the points of one read curve of the 31 sizings of Section 2 were unsettled
after 12 steps, and in s none were, the worst taking 9 steps. A Newton step that
leaves the bracket is replaced by its midpoint. A point that does not settle is
returned as NaN, and a figure that depends on it is reported as no figure.

1.2 Figures
~~~~~~~~~~~

The figures and their conditions are given in the table below. Every read
figure is taken with both wordlines of the row on, which is the harder case.

.. list-table::
   :header-rows: 1

   * - Figure
     - Condition
     - Method
   * - read SNM
     - WLA and WLB on, four bitlines at the supply
     - transfer curve of each half (PU and PD against both access devices of
       its node), SNM of the two curves by ``redportsizer/snm.py``, the
       function that the butterfly bench's post script uses, smaller lobe
   * - hold SNM
     - both wordlines off, bitlines at the supply
     - as the read SNM
   * - write trip
     - one wordline on, the other off, the written bitline lowered
     - the walk of Section 1.3, each port and side, the least reported
   * - read current
     - both wordlines on, bitlines at the supply
     - low node from the pull-down against both access devices and the
       pull-up, with the high node at the supply, then the high node from the
       other half and the low node again. The current of each access device,
       the least of both ports and both stored values
   * - hold leakage
     - both wordlines off, bitlines at the supply
     - at the rails, the off pull-up with its gate-induced drain leakage
       (``doc/device_models.rst`` Section 6.7) and both off access devices of
       the low node, and the off pull-down of the high node, the larger stored
       value
   * - retention voltage
     - both wordlines off
     - the lowest supply, in 10 mV steps down, at which the hold curves still
       cross three times (hold SNM above zero), unbroken from the top. The
       study scans every tenth step first and then the steps below the last of
       those that held, which gives the same figure where the curves do not
       cross once between two coarse steps that both hold

Each transfer curve joins 41 outputs at evenly forced inputs with the inputs
that give 41 evenly forced outputs (``cell.CURVE_POINTS``). The second set is
solved in the input voltage, starting from the input that the first set
suggests, and samples the steep part of the curve that the first set crosses
in one or two steps. An output that no input between 0 V and the supply gives
is left out.

A cell without VT shifts is symmetric, so its two halves give one curve and its
four write cases one trip. The equations then compute one and copy it. With any
shift on a device (``Cell.build(..., shifts=...)``, used by the tests and by the
mismatch rows of the next part) every half and case is computed.

1.3 Write trip
~~~~~~~~~~~~~~

The write trip is found in one pass over the high node. For 41 values of the
high node between the supply and 0 V, the other node is solved from its own
half (its access device of the written port on, to a bitline at the supply),
and the written bitline is solved from the balance at the high node, where the
written access device carries what the latch drives. The held state follows
this walk down from the supply until the written bitline turns up (a fold,
refined by a parabola through the three points about it) or the two nodes
cross (interpolated where they meet), whichever comes first. The trip is the
bitline there. Where the bitline would have to lie below 0 V before either, the
case does not write, as the bench's ramp to 0 V does not, and the sizing has no
write trip. The bench measures the ramped bitline where Q and QB cross on a
1 us ramp, which is the fold where the state jumps and the crossing where it
does not.

1.4 Point counts
~~~~~~~~~~~~~~~~

The counts of 41 points were chosen against 361 points on the 30 sizings of
Section 2 at 1.8 V (``python -m redportsizer.surrogate.study points`` at
9c67cb6, one core). The largest difference and the time per sizing are given in
the table below.

.. list-table::
   :header-rows: 1

   * - Points
     - Read SNM, sf 125 C (mV)
     - Read SNM, fs -40 C (mV)
     - Write trip, sf 125 C (mV)
     - Write trip, fs -40 C (mV)
   * - 21
     - 1.50
     - 4.52
     - 0.55
     - 0.56
   * - 31
     - 0.87
     - 1.78
     - 0.99
     - 0.31
   * - 41
     - 0.64
     - 1.42
     - 0.17
     - 0.17
   * - 61
     - 0.21
     - 0.64
     - 0.02
     - 0.05

2 Accuracy study
----------------

2.1 Sizings and reference
~~~~~~~~~~~~~~~~~~~~~~~~~

Thirty sizings were drawn inside the bounds of ``spec/dp8t_bounds.toml`` by
scrambled Sobol, seed 7 (the first 30 of 32 points, snapped to the 0.005 um
grid), by ``tests/cases/accuracy_sizings.py`` into
``tests/cases/accuracy_sizings.csv``. They were never used to fit or tune the
surrogate. Their ngspice figures come from the project's own benches, run on the
netlist that the schematic gives each sizing (``ngspice.cell_netlist``, with the
instance parameters of the kit's xschem symbols). ``make accuracy-reference``
writes them to ``tests/cases/accuracy_reference.csv`` with
``redportsizer/reference.py``, outside CI. The conditions are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Conditions
   * - butterfly (read and hold SNM), write trip
     - five corners at -40 and 125 C, at 1.8 V and 1.2 V, and tt, 27 C, 1.4 V
   * - read current
     - ss, -40 C, 1.8 V
   * - hold leakage
     - tt, 27 C, 1.8 V
   * - retention, scanned down from 1.8 V
     - five corners at -40 and 125 C

The mean/sigma rows at 1.4 V and 1.2 V and the sizings drawn near each row's
limit are not in the reference yet.

A bench that prints no figure is recorded as none only where its own message
says why. One run did so: s22 (PD 0.84/0.44, PU 0.595/0.405, AX 1.25/0.17 um)
at sf, 125 C does not hold its state with one wordline on, so its write trip
has no figure. ``tests/test_reference.py`` runs one row of the table again in
ngspice (the read current of s00) and requires the same figure. The table in
the repository was written at 55f8567, 54 runs for each sizing
(``python -m redportsizer.reference`` with 6 workers on a clean clone,
2,153 s).

``make accuracy`` evaluates the surrogate on the same sizings at the same
conditions and compares. It is part of ``make`` and of CI. The specification's
target is a median relative error of at most 10 % on read current and on write
trip. Where neither side has a figure (no write) the point is counted apart.
Where one side has a figure and the other none, or the reference is 0 mV and
the surrogate is not, the error is infinite.

2.2 Results
~~~~~~~~~~~

The results of ``make accuracy`` in the CI run on a clean clone of 7dd4a6a are
given in ``doc/accuracy_study.rst``, generated by the study
(``make update-accuracy``), and summarised in the table below. Both targets are met, so their rows left ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Points
     - Median error
     - Largest error
     - Target
   * - read current, ss -40 C
     - 30
     - 0.6 %
     - 2.4 % (s03, 179.0 against 174.7 uA)
     - met
   * - write trip, ten points
     - 299 and one with no figure on either side
     - 0.8 %
     - 10.3 % (s23 at fs 125 C, 120.0 against 133.8 mV)
     - met
   * - read SNM, ten points
     - 300
     - 1.6 %
     - 20.6 mV (s03 at ff 125 C, 270.3 against 249.8 mV)
     - none
   * - write trip, tt 27 C 1.4 V
     - 30
     - 1.6 %
     - 3.2 % (s08, 629.4 against 609.7 mV)
     - none
   * - read SNM, tt 27 C 1.4 V
     - 30
     - 1.3 %
     - 5.4 % (s15, 129.8 against 137.2 mV)
     - none
   * - write trip, ten points at 1.2 V
     - 300
     - 2.9 %
     - 20.1 % (s22 at sf -40 C, 621.9 against 517.7 mV)
     - none
   * - read SNM, ten points at 1.2 V
     - 300
     - 0.8 %
     - 8.0 % (s05 at ff -40 C, 134.4 against 124.4 mV)
     - none
   * - hold SNM, ten points
     - 300
     - 0.2 %
     - 2.8 % (s05 at ff -40 C, 669.1 against 650.7 mV)
     - none
   * - hold leakage, tt 27 C
     - 30
     - 4.9 %
     - 21.3 % (s23, 0.487 against 0.402 pA)
     - none
   * - retention voltage, ten points
     - 300
     - 12.7 %
     - 58.3 % (s03 at ss -40 C, 50 against 120 mV)
     - none

Of the 300 read SNM points, 26 read exactly 0 mV in ngspice (one crossing) and
the same 26 read 0 mV from the surrogate. On either side of the limits the two
disagree at three points: read SNM of s00 at tt, -40 C (113.9 against
121.4 mV) and of s01 at ff, -40 C (124.3 against 116.7 mV), and write trip of
s23 at ff, 125 C (241.0 against 253.7 mV). The largest absolute errors at
1.8 V are 20.6 mV of read SNM and 100.6 mV of write trip (s22 at ff, 125 C,
1188.5 against 1087.9 mV, a cell that nearly flips on its own). Near the read
SNM limit (60 to 240 mV in ngspice, 189 points) the median absolute error is
2.7 mV and the largest 16.0 mV. These figures are from a script run against
the same table and are not kept, because the guard table of the next part
derives them.

Before the equations took in the gate-induced drain leakage of the off
pull-up, the hold leakage read 49.9 % low at the median and 84.5 % low at s26
(0.227 against 1.462 pA), because BSIM4's ``id``, which the device sweeps
recorded, does not carry it. For s26 at tt, 27 C the off pull-up draws
1.203 pA from its supply in ngspice, of which its ``igidl`` is 1.192 pA, its
``id`` 0.008 pA and its ``ibd`` 0.002 pA (an ngspice operating point of the
single device at the cell's bias, from ``tests/cases/bench_leakage_devices.sp``
with s26's sizes, not kept). The model of ``doc/device_models.rst`` Section 6.7
brought the median to 4.9 %.

The retention voltage reads low: by 28 mV on the mean over the 300 points, by
20 mV at the median and by 130 mV at the most, and the surrogate's scan reaches
its 50 mV floor at 8 points where ngspice does at 3. Near such supplies every
device works within the first interval of the lattice in VDS (0.01 to 0.1 V),
where VT, n and IS are least certain. Every figure on both sides lies below the
stretch row's 600 mV (the largest is 420 mV on each), so the row is met
throughout. These figures are from a script run against the same table and are
not kept.

2.3 Landed cell
~~~~~~~~~~~~~~~

``make landed`` prints the landed sizing's surrogate figures beside ngspice on
its schematic netlist (``tests/cases/landed_reference.csv``, written by
``make landed-reference``) and the RC-extracted figures of the last sign-off
run, row by row. CI runs it after sign-off. ``doc/accuracy_landed.rst`` is the
table of the CI run on a clean clone of 7dd4a6a (``make update-accuracy``). The
surrogate lies within 1.5 % of the schematic on every write trip at 1.8 V,
within 5.6 % at 1.2 V (fs, -40 C, 167.5 against 158.6 mV), within 3.5 % on
every read SNM, within 10 mV on every retention voltage, and within 0.6 % on
the hold leakage. The largest loss from schematic to RC is 3.8 % of read SNM
at sf, -40 C and 1.8 V (268.1 to 257.8 mV). At 1.2 V the write trip misses
250 mV at three points on both netlists (``signoff/pending``), and the
surrogate misses it at the same three.

3 Checks of the equations
-------------------------

The checks of the equations are given in the table below. Each is a test in
``make test``.

.. list-table::
   :header-rows: 1

   * - Check
     - Test
   * - Read current of the landed sizing at ss, -40 C against the node equation
       written out with the ACM equations and solved by Brent's method: the
       same low node within 0.2 mV and the same current within 0.2 %
     - ``test_cell.py::test_read_current_matches_the_hand_solution``
   * - Transfer curves and read SNM of the landed sizing at sf, 125 C against the
       butterfly bench: SNM within 5 mV (204.2 against 207.2 mV) and the
       curve within 30 mV at every point. The plot is
       ``doc/accuracy_butterfly.png`` (``make curves`` at fbe9fa4)
     - ``test_curves.py::test_read_snm_matches_the_bench_at_its_worst_corner``
   * - Retention voltage of the landed sizing at fs, 125 C against the
       retention bench in ngspice, both scanned from 0.6 V: within 20 mV (both
       give 400 mV)
     - ``test_retention.py::test_bench_agrees_with_the_surrogate_at_fs_125c``
   * - Write trip of the landed sizing at fs, 125 C within 2 % of the
       committed schematic reference, and its hold leakage at tt, 27 C within
       5 %
     - ``test_cell.py``, the two tests against the landed reference
   * - Hold curves at fs, 125 C and 0.30 V give zero SNM (first review,
       finding 7)
     - ``test_cell.py::test_hold_curves_of_finding_7_give_zero_snm``
   * - Least and greatest picks with a weaker device on each port, side and
       stored value, in both orders
     - ``test_cell.py``, the pick tests
   * - Fold, crossing and no write on hand-made walks
     - ``test_cell.py``, the walk tests
   * - Each row's limit just under and just past, and the accuracy target
       likewise
     - ``test_study.py``
   * - A missing model file, a sizing off the grid, out of bounds or of the
       wrong length, and garbled sizing, reference and sign-off tables
     - ``test_cell.py``, ``test_study.py``, ``test_reference.py``,
       ``test_sizing_table.py``
   * - The sizing table drawn again by its script is the committed one
     - ``test_sizing_table.py``

.. image:: accuracy_butterfly.png
   :width: 60 %

4 Cost
------

The cost benchmark is a part of ``make accuracy-reference``: after the ngspice
runs, the surrogate computes the figures of the same 30 sizings at every
condition of the reference table, on one thread, and both times are printed
side by side (``python -m redportsizer.surrogate.study cost``). The size
models load once per run and are timed apart. The figures of its run are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - ngspice
     - Surrogate
   * - Per sizing, 24 bench runs (s)
     - 129.1
     - 0.264
   * - Per sizing and bench condition (ms)
     - 5,380
     - 11.0
   * - Ratio
     - 489
     -

The run was ``make accuracy-reference`` on a clean clone of 9c67cb6 with four
ngspice workers, each run on one thread, and the surrogate on one thread
afterwards (972 s in all for the ngspice runs). The size models took 0.19 s to
load. The table it wrote has the same figures as the one before it. The landed
reference was written by the same script right after, so its header names the
clone's reference table, just written, as an uncommitted change.

The reference then held 24 runs for each sizing. It has since grown to 54
(Section 2.1), and the cost was not measured again. In CI the study of the
larger table takes about a minute, most of it the ten retention scans of each
sizing.

The plan's target of 5 ms per candidate and condition is missed. Most of the
time goes to the interpolation on the bias lattices, about 3 us per device and
bias point, and a read SNM needs 82 points of each curve, each settled in up
to 12 steps of four devices.
