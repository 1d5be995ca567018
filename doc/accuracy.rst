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

The mean/sigma rows at 1.4 V and 1.2 V of these sizings, and the further
sizings drawn near each row's limit, are in the tables of Section 5.3.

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

5 Guard bands
-------------

The search of the next part judges every row on the surrogate with a guard band
added to the limit, so that a cell the surrogate places just inside a limit
still meets it in ngspice on its RC extraction. Each guard has two terms, both
in the row's own unit. The surrogate term is the 90th percentile (linear
between ranks) of the absolute error between the surrogate's row figure and
the ngspice row figure, over the sizings whose ngspice row figure lies between
half and twice the limit. The layout term is the largest relative loss from
schematic to RC figure over the drawn and extracted sizings, applied to the
limit, and is never below zero. A row figure is the worst over the row's
conditions, the least for a row with a lower limit and the greatest for one
with an upper limit. The mean/sigma rows are judged as the sign-off judges
them, by sigma/mean against 0.25, so their near band of 0.125 to 0.5 is
mean/sigma of 2 to 8.

5.1 Many cells in one deck
~~~~~~~~~~~~~~~~~~~~~~~~~~

The further sizings and the mismatch samples are run with
``redportsizer/batch.py``, which places up to 128 cells in one ngspice deck
(``templates/batch_*.sp.j2``). The cells of the butterfly and write trip decks
share the ideal supply, wordline and bitline sources, and each has its own
forcing resistors, so each sees exactly the bench of its single-cell deck. The
read current and leakage decks give each cell its own bitline and supply
sources, because those figures are currents of the sources. The write trips are
read from the written waveforms at the first crossing of Q and QB, with the
single-cell bench's checks of the state before and after each ramp. A
transient slows with every flip of every cell, so a write trip deck holds at
most 32 cells, a butterfly deck 64 and an operating point deck 128.

The read current and leakage decks find the held state of each cell from a
nodeset. When Newton fails on a whole deck, ngspice falls back to gmin or
source stepping, which drops the nodesets, and every cell of the deck then
settles at its metastable point (Q and QB both near 0.9 V at 1.8 V). The first
run of Section 5.3 lost 35 of its read current decks this way, and with them
read currents of cells that read 185 mV of read SNM or more. The decks
therefore give Newton 1,000 iterations (``.option itl1=1000``). Where a deck
still needs stepping, the cells that lost their state are run again in two
smaller decks each, down to one cell, and a single cell that still steps and
loses its state is recorded as none, with the reason that the state is not
decided.

``tests/test_batch.py`` runs two sizings in one deck of each kind and requires
the committed single-cell figure of each: within 0.02 mV of read SNM, 2 mV of
write trip and 0.2 % of read current and leakage. The write trip differs by up
to 1 mV in 637 mV, because the time steps are shared by all cells of a deck.

A mismatch sample is one copy of the cell in the kit's mismatch section of the
corner (``tt_mm``), where every device instance draws its own threshold shift
when the deck is expanded, so 40 copies in one deck with ``.option seed=1``
are 40 samples. The mean and the sample sigma (n - 1) of read SNM and of write
trip, each the figure of its single-cell bench, give sigma/mean as the sign-off
computes it.

5.2 Mean and sigma of the surrogate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``redportsizer/surrogate/spread.py`` takes the mean as the nominal figure and
sigma from first-order sensitivities to the VT shift of each of the eight
devices. Each device is shifted by plus and minus its own sigma VT from the
fitted model of ``doc/device_models.rst`` (a shift of the gate voltage that its
lattice sees), and the half-differences add in quadrature. Read SNM has a mean
and sigma per lobe and write trip per port and side, and the worst case gives
the row figure.

The cell is unchanged when its halves (Q with QB) or its ports (A with B) are
exchanged, and so is each device's sigma VT. A Q-half device therefore moves
one read lobe exactly as its QB-half twin moves the other, and every write case
sees the eight devices as case a_q sees their images. Both lobes thus share
one sigma, taken from the four Q-half devices with only the Q-half curve
solved again, and every write case has the sigma of case a_q. That is a
quarter of the solves of shifting every device in every case, and gives the
same figures (``test_symmetry_gives_every_case_the_sigma_of_a_q`` in
``tests/test_spread.py`` compares it with all four write cases under every
shift, within a relative 1e-9). ``tests/test_spread.py`` works one device's share and the
sigma VT of the 0.42/0.15 um access device by hand, and compares the landed
cell's sigma/mean of write trip at 1.2 V with its 40 ngspice samples.

5.3 Further sizings near the limits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Few of the 30 study sizings lie near a limit (15 of read SNM at 1.8 V, 2 of
write trip, 1 of hold leakage and none of read current or of any mean/sigma
row). ``python -m redportsizer.near`` (``make near-reference``,
outside CI) first runs the 40 mismatch samples of the four mean/sigma rows on
the study sizings, then draws further sizings inside the bounds while any row
has fewer near its limit than it needs, and keeps every drawn sizing that it
ran in ``tests/cases/near_sizings.csv``, near the limit or not. The figures
are in ``tests/cases/near_reference.csv``, whose header lines give the count
of every row after each batch and the time of each batch.

* Uniform batches: scrambled Sobol of 512 sizings, seeds 8 to 19, snapped to
  the grid. Every sizing of a batch is run at every condition of each row
  that is still short. For a short mean/sigma row, only the sizings whose
  surrogate sigma/mean lies between 0.4 and 2.5 times the limit get the 40
  samples, because a mismatch run costs 40 cells.
* Screened batches, once the uniform ones are spent: scrambled Sobol of 4,096
  sizings, seeds 20 to 23. Only the sizings whose surrogate row figure lies
  between 0.4 and 2.5 times the limit of a row still short are run, for that
  row alone, and only they are listed, each named by its place in the draw
  (``n20_0271``).

The committed tables are from two runs on 6 workers on 6 cores
(``taskset -c 0-5``), each on the working tree of this part before its
commit. The first (``python -m redportsizer.near --workers 6``, base 84a163b,
3,163 s) lost read currents to the gmin stepping of Section 5.1. The second
(``python -m redportsizer.near --workers 6 --resume``, base 47f6e39,
2,132 s), with the
decks of Section 5.1, reused the butterfly, write trip and mismatch figures
of the first, and ran every read current and leakage deck and every screen
again. The batch times in the header lines are those of the second run. It
ran 6,144 uniform sizings and 125 screened ones. It ended with two rows
short, which the guard table refuses with their counts (Section 5.5). The
count of every row at the end is given in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Near band
     - Near the limit
     - Needed
   * - read_snm
     - 60 to 240 mV
     - 241
     - 20
   * - write_trip
     - 125 to 500 mV
     - 49
     - 20
   * - read_current
     - 7.5 to 30 uA
     - 0
     - 20
   * - read_snm_mc_1v4
     - sigma/mean 0.125 to 0.5
     - 16
     - 10
   * - write_trip_mc_1v4
     - sigma/mean 0.125 to 0.5
     - 4
     - 10
   * - hold_leakage
     - 25 to 100 pA
     - 27
     - 20
   * - retention_voltage
     - 300 to 1,200 mV
     - 23
     - 20
   * - read_snm_mc_1v2
     - sigma/mean 0.125 to 0.5
     - 10
     - 10
   * - write_trip_mc_1v2
     - sigma/mean 0.125 to 0.5
     - 12
     - 10
   * - read_snm_1v2
     - 60 to 240 mV
     - 28
     - 20
   * - write_trip_1v2
     - 125 to 500 mV
     - 29
     - 20

Read current has no sizing near its limit inside the bounds. Of the 6,249
read currents of the run, 177 are none. In 176 of them the cell does not hold
its state with both wordlines on at ss, -40 C (the single-cell bench says the
same of n20_0271), and in one (n15_252) it lost its state in a deck of its
own that still needed gmin stepping, so the state is not decided. The least of
the others is 37.9 uA, 2.5 times the limit. Of the 105 sizings that the
surrogate placed near the limit, 103 lose their state and 2 read 38.3 and
38.4 uA (n20_2799 and n22_2864). The surrogate gives a read current (33.0,
12.0 and 8.3 uA for n20_0271, n20_0359 and n20_0463) to a cell that loses its
state. This is a listed miss,
``test_surrogate_gives_no_read_current_where_ngspice_loses_the_state`` in
``tests/test_near.py``, which CI runs and reports as an expected failure. In
the search such a cell also reads 0 mV of read SNM, so the read SNM row
refuses it.

Write trip mean/sigma at 1.4 V has 4 sizings of 10 after all 16 batches,
because its sigma/mean lies below 0.125 almost everywhere inside the bounds. The
surrogate screened 0 to 5 of each 4,096-sizing draw for it (9 in all), of
which 3 fell in the band in ngspice.

The mean/sigma rows and the screened batches only ever run sizings that the
surrogate places within 0.4 to 2.5 times the limit. A sizing that is near the
limit in ngspice but that the surrogate places outside that window is never
run, so the surrogate term of those rows is measured over sizings that the
surrogate already places roughly right, and can be too small. This weakness
is not measured here: a uniform mismatch run of all 6,144 sizings would cost
about 40 times the run above.

5.4 Drawn and extracted sizings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``redportsizer/layout_study.py`` (``make layout-reference``, outside CI) draws
eight sizings with the layout generator, extracts each with ``signoff extract``
(RC) through ``signoff/study_layouts.toml``, which points at those layouts, and
runs the project's single-cell benches on each RC netlist at each row's worst
schematic condition. The sizings are the landed cell (the hand choice, which
was the committed sizing when the study ran), the study sizings of
least and greatest gate area, of smallest device width and of largest device
length, and three more picked by maximin distance in the bounds, given in the
table below (``tests/cases/layout_sizings.csv``). In the extraction of each,
netgen reported that the circuits match uniquely. No DRC was run on these
layouts. ``make layout-check`` runs DRC and LVS on the extremes of the bounds
and three of the sizer's front points (``doc/benches.rst`` Section 8.7).

.. list-table::
   :header-rows: 1

   * - Sizing
     - PD W/L (um)
     - PU W/L (um)
     - AX W/L (um)
     - Picked as
   * - landed
     - 1.000/0.150
     - 0.420/0.150
     - 0.420/0.150
     - the landed cell
   * - s29
     - 0.740/0.175
     - 0.685/0.280
     - 0.915/0.190
     - least gate area
   * - s28
     - 1.785/0.425
     - 0.900/0.325
     - 1.650/0.480
     - greatest gate area
   * - s06
     - 0.915/0.325
     - 0.445/0.250
     - 1.755/0.360
     - smallest device width
   * - s04
     - 1.985/0.500
     - 0.695/0.150
     - 0.600/0.230
     - largest device length
   * - s23
     - 1.475/0.165
     - 0.950/0.285
     - 0.525/0.495
     - maximin
   * - s00
     - 1.335/0.410
     - 0.990/0.395
     - 1.065/0.175
     - maximin
   * - s20
     - 1.865/0.385
     - 0.560/0.485
     - 0.830/0.385
     - maximin

The RC figures are in ``tests/cases/layout_reference.csv``, written by
``make layout-reference WORKERS=2`` (185.6 s, on the working tree of this
part before its commit; the table's first line names the base commit 84a163b
with uncommitted changes). ``tests/test_layout_study.py`` draws and extracts
the landed cell again and requires the committed RC read SNM. The largest loss
of each row from schematic to RC, positive when the RC figure is worse, is
given in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Largest loss
     - Sizing and condition
     - Schematic, RC
   * - read_snm
     - 51.5 %
     - s29, sf, 125 C, 1.8 V
     - 15.2, 7.37 mV
   * - write_trip
     - 0.26 %
     - landed, fs, 125 C, 1.8 V
     - 466.1, 464.9 mV
   * - read_current
     - 12.6 %
     - s06, ss, -40 C, 1.8 V
     - 116.3, 101.7 uA
   * - hold_leakage
     - 0.98 %
     - s29, tt, 27 C, 1.8 V
     - 0.509, 0.514 pA
   * - retention_voltage
     - 24.0 %
     - s29, sf, -40 C, 1.8 V
     - 250, 310 mV
   * - read_snm_1v2
     - 3.19 %
     - s06, sf, 125 C, 1.2 V
     - 94.6, 91.6 mV
   * - write_trip_1v2
     - 0.67 %
     - landed, fs, -40 C, 1.2 V
     - 158.6, 157.6 mV

Two sizings read 0 mV of read SNM at sf, 125 C on the schematic (s06, s00)
and have no relative loss. The read SNM loss of s29 is 7.8 mV of a cell that
is far below the limit of 120 mV, so the guard leaves it out (Section 5.5) and
takes the next, 6.27 % of s28 (109.1 to 102.2 mV). Read current loses most on
the long access devices (s06, AX 1.755/0.360 um), where the extracted source
and drain resistance is in series with a device that conducts little.

``python -m redportsizer.near layouts`` (``make layout-mismatch WORKERS=2``,
outside CI) runs the 40 mismatch samples of the four mean/sigma rows on the
schematic and the RC netlist of each drawn sizing, 64 decks in 726 s, into
``tests/cases/layout_mismatch.csv``. The two netlists list their devices in a
different order, so their samples draw different threshold shifts, and the
difference of sigma between them holds the noise of 40 samples, about 11 % of
sigma (1/sqrt(78)), beside the layout's own effect. The largest loss of
sigma/mean is 19.6 % (s00, read SNM at 1.4 V, 0.0467 to 0.0559).

5.5 Guard table
~~~~~~~~~~~~~~~

``python -m redportsizer.surrogate.guard`` (``make guards``, part of ``make``
and of CI) derives the guard of every row from the committed tables of
Sections 2.1, 5.3 and 5.4 and the current surrogate, and writes
``build/guard/dp8t_guards.csv``. ``make update-guards`` copies it to
``spec/dp8t_guards.csv``, and a ``[[rebuilt]]`` entry of
``signoff/dp8t.toml`` compares the two in sign-off, so a change of the
surrogate or of the tables that moves a guard fails until the new table is
committed. The search of part 4b reads the committed table alone. A row with
fewer near-limit sizings than it needs is written as refused with its count,
and has no guard.

A drawn sizing counts for the layout term of a row unless its schematic row
figure is none, 0, or past the limit on the failing side by more than the
near band (below half a lower limit, or above twice an upper one), because
there a relative loss measures a small offset on a cell far from the limit.
s29 loses
7.8 mV of read SNM at sf, 125 C, which is 51.5 % of its 15.2 mV. The mean/sigma
rows take the loss of sigma/mean between the 40 samples on each netlist
(Section 5.4), which holds the noise of 40 samples beside the layout's own
effect.

The table in the repository was written by ``make guards`` (61 s on two
cores, ``taskset -c 0,1``) from the committed tables, on the working tree of
this part before its commit, and is given in the table below. The surrogate
term is the 90th percentile of the absolute error over the near-limit sizings
of Section 5.3, none of which had no surrogate figure. The layout term is the
largest loss applied to the limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Near sizings
     - Surrogate term
     - Largest loss (sizing, drawn sizings counted)
     - Guard
   * - read_snm
     - at least 120 mV
     - 241
     - 7.04 mV
     - 6.27 % (s28, 5)
     - 14.6 mV
   * - write_trip
     - at least 250 mV
     - 49
     - 14.7 mV
     - 0.26 % (landed, 8)
     - 15.4 mV
   * - read_current
     - at least 15 uA
     - 0 of 20
     - none
     - 12.6 % (s06, 8)
     - refused
   * - read_snm_mc_1v4
     - sigma/mean at most 0.25
     - 16
     - 0.0465
     - 19.6 % (s00, 8)
     - 0.0954
   * - write_trip_mc_1v4
     - sigma/mean at most 0.25
     - 4 of 10
     - none
     - 8.47 % (s00, 8)
     - refused
   * - hold_leakage
     - at most 50 pA
     - 27
     - 3.51 pA
     - 0.98 % (s29, 7)
     - 4 pA
   * - retention_voltage
     - at most 600 mV
     - 23
     - 10 mV
     - 24.0 % (s29, 8)
     - 154 mV
   * - read_snm_mc_1v2
     - sigma/mean at most 0.25
     - 10
     - 0.0394
     - 15.5 % (s00, 8)
     - 0.0782
   * - write_trip_mc_1v2
     - sigma/mean at most 0.25
     - 12
     - 0.0133
     - 7.16 % (s00, 8)
     - 0.0312
   * - read_snm_1v2
     - at least 120 mV
     - 28
     - 3.63 mV
     - 3.19 % (s06, 8)
     - 7.46 mV
   * - write_trip_1v2
     - at least 250 mV
     - 29
     - 26.0 mV
     - 0.67 % (landed, 7)
     - 27.7 mV

Two rows are refused: read current, which has no sizing near its limit inside
the bounds, and write trip mean/sigma at 1.4 V, with 4 of 10 (Section 5.3).
The search of part 4b must say how it judges them. The retention guard is
mostly layout: s29 needs 310 mV after extraction against 250 mV on the
schematic, and 24.0 % of the 600 mV limit is 144 mV; the surrogate term is one
step of the 10 mV retention scan. The mean/sigma guards of read SNM are large
(0.0954 of 0.25 at 1.4 V), and their layout term is close to the noise of 40
samples.

``tests/test_guard.py`` works one guard by hand from three reference rows,
gives a row whose reference holds 0 mV an absolute guard, refuses a row short
of near-limit sizings with its count, picks the largest of unequal losses in
both orders, and refuses missing and garbled tables with file and line.
