..
   ==============================================================================
   search.rst
   NSGA-II sizing of dp8t_cell with yield constraints
   ==============================================================================

Sizing search
=============

``make size`` (``python -m redportsizer.size``) sizes ``dp8t_cell`` by NSGA-II
over the cell equations of ``doc/accuracy.rst``, with the mismatch rows as
yield constraints and the committed guard table of ``doc/accuracy.rst``
Section 5.5. It picks one point of the feasible front, re-simulates it in
ngspice on the schematic netlist and on its own RC extraction, and writes
``build/size/sizing.toml`` only when the pick meets every binding row on both.
This follows the surrogate scheme of Trends in Analog IC Design, Chapter 5. The
pick of Section 4 is the committed sizing, copied by ``make update-sizing``,
and its sign-off figures are in ``doc/benches.rst`` Section 8.

1 Rows and guards
-----------------

The rows are read from ``signoff/dp8t.toml`` and the locked limits it
includes, so each limit is written once. They are the specification's binding
rows (read SNM and write trip at 1.8 V at the five corners and two
temperatures, read current, mean/sigma at 1.4 V), its stretch rows (hold
leakage, retention voltage, mean/sigma at 1.2 V), the project's low-supply rows
at 1.2 V, and the area. A row of the configuration of a bench that the sizer
models but with a figure that it does not know stops the run with the file and
line, and so does a kit other than sky130 (a test uses the made-up kit nokit).
A corner whose device models are missing stops the run with the row that needs
it. The port coupling row is of a bench that the equations do not model, and is
judged by sign-off alone.

Each row's guard comes from ``spec/dp8t_guards.csv``, which ``make size`` reads
and never derives, so a patched surrogate is sized against the guards of the
sound one. The two rows that the table refuses for want of near-limit sizings
(read current, 0 of 20, and write trip mean/sigma at 1.4 V, 4 of 10) keep
their layout term alone (1.89 uA and 0.0212), because their surrogate term
could not be measured. A lower limit is then met where the figure less its
guard reaches the limit, and an upper one where the figure plus its guard stays
under it.

2 Search
--------

The six variables are integer steps of the 0.005 um grid from the lower bounds
of ``spec/dp8t_bounds.toml``. pymoo's NSGA-II draws the first population at
random and breeds with SBX crossover and polynomial mutation (both with
distribution index 15 and rounded back to the grid), and drops duplicates. The
objectives, all minimised, are given in the table below.

.. list-table::
   :header-rows: 1

   * - Objective
     - Figure
   * - area
     - the layout generator's own bounding box (``area_um2`` of
       ``layout/dp8t_cell.py``)
   * - hold leakage
     - the surrogate's leakage at tt, 27 C, 1.8 V (pA)
   * - negated least margin
     - the least over the rows of (figure after guard) / limit - 1, or its
       mirror for an upper limit

Every row at every condition it names is a constraint, with its guard, and so
is an area of at most 14 um2. Inside the search the retention row is a test at
each of its ten conditions, that the hold curves still cross three times at
the limit less its guard (446 mV). It enters the constraints and not the least
margin, because a test has no margin. A sizing whose figures the equations
could not settle gets a margin of -1.

The mean/sigma rows are computed only for a sizing that meets every other row
and the area, because they cost three quarters of an evaluation. Their
constraints read 0 for any other sizing, which is infeasible already. The
sigma comes from first-order sensitivities to the eight devices' VT shifts
(``doc/accuracy.rst`` Section 5.2, with the shortcut by the cell's symmetry
that gives the same figures from a quarter of the solves).

The sizings are judged in two worker processes, each with its own lattice
cache bounded at 2,048 lattices (about 0.7 GB), dropping the least recently
used. A sizing judged once is kept by its sizes and never judged again. The
judgement of a sizing does not depend on which other sizings share its batch,
so the same seed gives the same search on any number of workers.

The counts were fixed from timed generations on two cores (``taskset -c 2,3``,
on the working tree of this part before its commit, base 18c81d7). One fresh
generation of 64, lattice builds and the start of the workers included, took
9.7 s (``python -m redportsizer.size --generations 1 --search-only``) and two
took 17.5 s (``--generations 2``). Later generations cost more, because more of
their sizings are feasible and so get mean/sigma runs, and the 24 generations
of Section 4 took 296 s, 12.3 s a generation. At the plan's 80 generations the
search would take about 16 minutes against its 5-minute budget on two cores,
so the counts are population 64, 24 generations and seed 1.

3 Pick and re-simulation
------------------------

The pick is the feasible front point of smallest area, unless another within
2 % of that area has a larger least margin, in which case the one with the
largest least margin is taken.

The pick is re-simulated on the schematic netlist with the project's own
benches at every condition of its rows, with the 40 fixed-seed mismatch samples
(seed 1) of each mean/sigma row. Up to 11 other front points, evenly spaced
along area, are re-simulated at the nominal conditions of the binding rows (tt,
27 C at each supply of a row that is judged at several corners, and the read
current row at its own ss, -40 C), without mismatch. The cells share decks of
``redportsizer/batch.py``, and each kind and corner is one ngspice session that
steps temperature and supply (``batch.run_points``, with ``alterparam`` and
``reset``), so the kit's library is loaded once per session. The retention
voltage of the pick is measured with the sign-off's own retention bench, whose
scan of 10 mV steps starts 50 mV above the limit (650 mV), because a scan from
1.8 V takes about 19 s a run. The hold curves above 650 mV are those of the
butterfly decks. A figure that was not re-simulated is printed as the
surrogate's alone.

The pick is then drawn by the layout generator, extracted with RC parasitics by
``signoff extract`` (through ``signoff/study_layouts.toml``, into
``build/layout_study/pick``), and benched on that netlist at the worst
schematic condition of each binding row, with 40 samples for a mean/sigma row.
``make size`` stops at the first binding row that the pick misses on either
netlist, prints ``size: the pick misses`` with the row, the figure and its
condition, and writes no sizing. It writes nothing at all when no point is
feasible.

The size report also prints the pick's read SNM and write trip at 1.0 V, which
gate nothing, its read SNM with PD cut to the kit's least size (0.42/0.15 um)
and with AX twice as wide, the success rate (the share of re-simulated points
that meet every binding row at the conditions they were re-simulated at, as in
Table 5.8 of the reference dissertation), and the pick's mean/sigma three ways.
The outputs are ``build/size/sizing.toml``, ``build/size/pareto.csv`` (every
re-simulated point, row by row, with both figures), ``build/size/report.txt``
and ``build/size/pareto.png`` (area against least margin, leakage as colour).

4 Results
---------

The figures below are from one run of ``make size`` (``taskset -c 2,3
python -m redportsizer.size --out build/size``, on the working tree of this part
before its commit, base 18c81d7, while the planted fault of Section 6 ran on
two other cores). It took 480 s, of which the search took 296 s for 1,535
sizings, the re-simulation on the schematic 118 s and the RC check 62 s. The
final population was feasible in all 64 points.

The pick is PD 0.805/0.150, PU 0.455/0.195 and AX 0.705/0.290 um, with an area
of 11.156 um2 (the hand cell has 11.914 um2) and a least margin of 0.1475 after
guards, on write trip at 1.2 V. Its figures on both netlists are given in the
table below, each the worst over the conditions of its row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Guard
     - Surrogate
     - Schematic
     - RC
   * - read_snm
     - at least 120 mV
     - 14.6
     - 154.5
     - 160.0 (sf, 125 C)
     - 151.0
   * - write_trip
     - at least 250 mV
     - 15.4
     - 647.1
     - 637.2 (fs, 125 C)
     - 635.6
   * - read_current
     - at least 15 uA
     - 1.89
     - 113.6
     - 112.9 (ss, -40 C)
     - 106.8
   * - read_snm_mc_1v4
     - at most 0.25
     - 0.0954
     - 0.0660
     - 0.0524
     - 0.0491
   * - write_trip_mc_1v4
     - at most 0.25
     - 0.0212
     - 0.0290
     - 0.0276
     - 0.0229
   * - hold_leakage
     - at most 50 pA
     - 4
     - 3.82
     - 3.99
     - not run
   * - retention_voltage
     - at most 600 mV
     - 154
     - holds at 446 mV
     - 350 (fs, 125 C)
     - not run
   * - read_snm_mc_1v2
     - at most 0.25
     - 0.0782
     - 0.0718
     - 0.0564
     - not run
   * - write_trip_mc_1v2
     - at most 0.25
     - 0.0312
     - 0.0387
     - 0.0370
     - not run
   * - read_snm_1v2
     - at least 120 mV
     - 7.46
     - 159.1
     - 161.5 (sf, -40 C)
     - 158.7
   * - write_trip_1v2
     - at least 250 mV
     - 27.7
     - 314.6
     - 307.2 (fs, -40 C)
     - 306.9

The RC column is benched at the schematic's worst condition of each binding
row, and the stretch rows are not run on RC. Every one of the 12 re-simulated
points met every binding row it was re-simulated at (success rate 12 of 12).
The pick's mean/sigma three ways is given in the table below, as sigma/mean.
The sensitivities give the worst case (lobe, or port and side), while the
1,024 scrambled Sobol draws of the eight VT shifts on the surrogate and the 40
ngspice samples give the cell's own figure, the least case of each draw, which
spreads less.

.. list-table::
   :header-rows: 1

   * - Row
     - Sensitivities
     - Sobol draws, surrogate
     - 40 samples, ngspice
   * - read_snm_mc_1v4
     - 0.0660
     - 0.0461
     - 0.0524
   * - write_trip_mc_1v4
     - 0.0290
     - 0.0228
     - 0.0276
   * - read_snm_mc_1v2
     - 0.0718
     - 0.0495
     - 0.0564
   * - write_trip_mc_1v2
     - 0.0387
     - 0.0310
     - 0.0370

At 1.0 V, which gates nothing, the pick reads 138.4 mV of read SNM at its
worst (sf, -40 C) and writes at 197.1 mV at its worst (fs, 125 C). With PD cut
to 0.42/0.15 um it reads 38.4 mV at sf, 125 C, and with AX twice as wide
32.1 mV, so both planted faults of the specification still fail read SNM on
this cell in the schematic.

5 Cost
------

``python -m redportsizer.cost`` (``make cost``, outside CI) runs, in one run
and side by side, the surrogate's figures of one candidate at every condition
of the rows and the project's own ngspice benches for the same candidate at
the same conditions, one ngspice run at a time. For the committed hand sizing
(``OPENBLAS_NUM_THREADS=1 taskset -c 6,7 python -m redportsizer.cost --sizing
cells/dp8t/sizing.toml``, on the working tree of this part before its commit,
base 18c81d7, 306 s) the results are given in the table below.

.. list-table::
   :header-rows: 1

   * - Side
     - Runs
     - CPU time (s)
   * - surrogate, lattices built
     - 56 conditions of 11 rows
     - 3.23
   * - surrogate, lattices cached
     - the same
     - 3.21
   * - ngspice
     - 52 single-cell bench runs and 4 decks of 40 mismatch samples
     - 297.1

The ratio is 92 with the lattices built and 93 with them cached, against the
project's aim of at least 10,000. The reference dissertation reports 69 to 470
(Trends in Analog IC Design, Chapter 5, Table 5.7). In the search, where the
equations run on a population at once, 1,535 sizings took 296 s on two cores
(Section 4), 0.39 s of CPU a sizing, so the ratio there is about 770. The aim is
not met by either figure. Most of the surrogate's time goes to the transfer
curves and write walks of 41 points each, at 20 conditions of read SNM and
write trip and in the mean/sigma shifts, not to lattice builds. One generation
of 64 takes about 12 s on two cores, the whole search 296 s, and the
re-simulation of 12 points 118 s (Section 4).

6 Planted fault surrogate_one_pair
----------------------------------

``tests/faults/surrogate_one_pair.patch`` makes the read equations count one
access pair instead of two, and is a ``[[fault]]`` of ``signoff/dp8t.toml``
whose command is ``make size`` and whose expected line is ``size: the pick
misses``. On a patched copy (``taskset -c 4,5 python -m redportsizer.size``,
beside the run of Section 4, 384 s), the search picked PD 0.785/0.195, PU
0.425/0.205 and AX 0.775/0.170 um (10.179 um2), and its re-simulation stopped
with ``size: the pick misses read_snm on the schematic: 16.82 mV at sf 125 C
1.8 V (at least 120 mV), so no sizing is written``. The patched search is sized
against the committed guards, and neither the design space nor the guards were
changed to catch it.

7 Limits of this part
---------------------

* The counts are 24 generations, not the plan's 80, and the front has not been
  shown to have converged. A longer search is a run outside CI, not made here.
* The re-simulation of the other front points is at nominal conditions only,
  so the success rate is over those conditions.
* The retention scan of the pick starts at 650 mV. A cell whose hold curves
  cross once somewhere between 650 mV and 1.8 V, other than at the butterfly
  decks' supplies, is not seen by it. Sign-off runs the full scan.
* The search judges the two refused rows by their layout term alone, and the
  surrogate's read current of a cell that loses its state with both wordlines
  on is a listed miss (``doc/accuracy.rst`` Section 5.3). Such a cell also
  reads 0 mV of read SNM, which the read SNM row refuses.
