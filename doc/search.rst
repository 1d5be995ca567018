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

The rows are judged from the cheapest: read current, hold leakage, the write
trips, the read SNMs, then the retention test (``search.JUDGE_ORDER``). A
sizing over the area limit is judged on no row, and one whose figure of a row
misses the row's limit itself (by more than its guard), or has no figure, is
judged on no later row. The retention test comes last of these because a test
at the limit less its guard can't tell a miss by more than the guard. The
mean/sigma rows come last of all, only for a sizing that meets every other
row and the area after their guards, because they cost about a third of an
evaluation. A row that a sizing was not judged on reads 0 in its constraints;
the row or area that stopped it keeps it infeasible, and the same sizing is
always judged on the same rows. A test on a fixed population
(``test_row_by_row_judge_keeps_the_full_evaluation_s_feasible_set_and_signs``)
holds one sizing that misses its first missed row by less than its guard (write
trip at 1.2 V, 259.9 mV against 277.7 mV after the guard), two that miss by
more (hold leakage 126.5 pA, read SNM 97.9 mV) and one over the area, and
checks that the feasible set and the margin of every row judged are those of
the evaluation of every row. The sigma comes from first-order sensitivities to
the eight devices' VT shifts (``doc/accuracy.rst`` Section 5.2, with the
shortcut by the cell's symmetry that gives the same figures from a quarter of
the solves).

The equations of one row run on the whole population at once, and since this
issue on more at once: the conditions of a row at one supply (the ten corners
and temperatures of read SNM, say) are one cell whose points are sizing and
condition together, each point with its own lattice and thermal voltage
(``cell.Cell.over_conditions``), and the sixteen VT-shifted copies of the
mean/sigma rows are one solve (``cell.Cell.copies``). Where both access
devices of a half see the same wordline, bitline and VT shift, as in the read
and hold curves, their one current is counted twice in place of being
computed twice (``cell.Cell.twin_access``). Each of these gives the same
figures to the bit as before it: ``search.evaluate`` over every row of 64
sizings (32 drawn at random and 32 near the pick, seed 3) gave equal arrays at
90f2307 and 4d0fc2f, by a script outside the repository that is not kept, and
the tests of ``over_conditions`` and ``copies`` compare with cells built one
condition and one shift at a time. The solver now settles a Newton step only
where a second step of the same length would still move the node by less than
the tolerance; before, a long step out of a rail's tail (from 1e-16 V to
7e-7 V) could settle 11 mV from the root, which folded one hold curve of the
accuracy study at sf, -40 C, 0.39 V
(``test_long_step_out_of_a_rail_tail_is_not_settled``).

The sizings are judged in two worker processes, each with its own lattice
cache bounded at 2,048 lattices (about 0.6 GB), dropping the least recently
used; a bound of 8,192 gave the same lattice time (20.4 against 20.1 s of
CPU over 24 generations), because most lattices of a generation are of new
sizes. A sizing judged once is kept by its sizes and never judged again. The
judgement of a sizing does not depend on which other sizings share its batch,
so the same seed gives the same search on any number of workers, and
``test_same_seed_gives_the_same_search_and_pick`` runs one twice.

2.1 Time
~~~~~~~~

The counts are population 64, 80 generations and seed 1, the plan's. The CPU
time of each stage of the judgement is printed by ``make size`` for the first
generation, the last and the whole search. The table below gives the shares
before this issue (85e80ee, 24 generations, ``OPENBLAS_NUM_THREADS=1 taskset
-c 0,1 python -m redportsizer.size --search-only``, 314.2 s for 1,535 sizings,
596.1 s of CPU, 0.39 s a sizing) and after it (4d0fc2f, the ``make size`` of
Section 4 on cores 0 and 1 with six busy cores beside it, 226.0 s for 5,070
sizings, 423.9 s of CPU, 0.084 s a sizing).

.. list-table::
   :header-rows: 1

   * - Stage
     - before, generation 1 (%)
     - before, generation 24 (%)
     - before, all 24 (%)
     - after, generation 1 (%)
     - after, generation 80 (%)
     - after, all 80 (%)
   * - process start
     - 1.6
     - 0.0
     - 0.1
     - 4.9
     - 0.0
     - 0.1
   * - lattice builds
     - 27.3
     - 9.0
     - 11.0
     - 47.1
     - 16.4
     - 15.4
   * - transfer curves
     - 33.0
     - 23.3
     - 24.8
     - 2.4
     - 19.3
     - 19.8
   * - write walks
     - 19.6
     - 17.2
     - 18.2
     - 31.9
     - 25.0
     - 27.1
   * - read current
     - 0.9
     - 0.7
     - 0.8
     - 4.0
     - 1.7
     - 1.5
   * - leakage
     - 0.7
     - 0.4
     - 0.6
     - 2.9
     - 0.3
     - 0.3
   * - retention tests
     - 11.6
     - 9.0
     - 9.9
     - 0.7
     - 6.6
     - 7.3
   * - mean/sigma sensitivities
     - 5.2
     - 40.3
     - 34.7
     - 6.1
     - 30.7
     - 28.3
   * - pymoo and the parent
     - 0.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1
     - 0.1
   * - CPU in all (s)
     - 24.29
     - 25.65
     - 596.05
     - 2.02
     - 5.40
     - 423.89

The search went from 314 s for 24 generations to 226.0 s for 80 in that run,
and to 185.9 s in a run of 97646d7 beside fewer busy cores (353.5 s of CPU for
5,088 sizings, 0.069 s a sizing; that commit also wrote lattices to disk,
which took part of its lattice time), against its budget of 3 minutes on two
cores. In the clean-clone run of ``.ci/run`` at f008ea4, bound to cores 0 and
1 with the corner runs of ``doc/benches.rst`` Section 8.9 on four others, the
search took 170.5 s (326.6 s of CPU for 5,070 sizings, 0.064 s a sizing, the
same pick), the re-simulation 74.5 s, the RC check 50.1 s and the whole ``make
size`` step 297 s, inside its budgets of 3 minutes for the search and 6 for
``make size``. In the clean-clone run of 66e1f27, with no other job of this
project's during its size step, the search took 205.4 s for the same sizings
and pick, past its 3 minutes, and ``make size`` 341 s; what slowed it was not
found. The steps were timed over 24 generations on cores 0 and 1
(``--search-only``, other jobs on the other six cores). The lattice corners
in one gather and freed memory kept in the process (glibc unmapped and
faulted again every temporary over 128 kB, two thirds of a lattice evaluation
on this machine), with the access currents of a forced output out of the
Newton loop (9c40988), and the rows judged from the cheapest (90f2307) took
it to 110.5 s, generation 1 from 24.3 s to 3.1 s of CPU. The twin access
devices and the mean/sigma shifts in one solve took it to 65.4 s, and the
conditions of a row in one cell to 56.0 s. From 90f2307 on, every step gave
the same hypervolume at every generation.

Two levers were tried and dropped. Solving every fourth point of a curve first
and starting the others from the points between cut the Newton steps by 40 %
(506,000 to 306,000 point evaluations for 32 sizings near the pick) with no
gain in time that repeated runs could show (5.5 s of CPU against 4.5 to
5.4 s), and it turned one of the 32 from feasible to screened. Lattices kept
on disk for the second search of the planted fault (Section 6), 2.0 GB in 159
shards after 80 generations, made that search slower, 197.5 s against 185.9 s
for the first (97646d7, both on cores 0 and 1): each worker spent 8.1 s
reading the shards, the patched search goes to sizes of its own, and a lattice
builds in 0.52 ms. Every sign-off fault copies the build, so the 2 GB would
have cost all six. The store was taken out (4d0fc2f), and the fault's second
search builds its own lattices.

2.2 Convergence
~~~~~~~~~~~~~~~

After each generation the size report prints the hypervolume of the feasible
points of every sizing judged so far, in the three objectives, and
``build/size/hypervolume.png`` plots it. The reference point is the worst that
a feasible sizing may have: 14 um2 of area, 50 pA of hold leakage (the row's
limit) and a least margin of 0, so the hypervolume is in um2 pA. It never
falls, since the points judged only grow; the hypervolume of the population's
own feasible points rose and fell by up to 1 % from one generation to the next
as the crowding distance dropped points. The search has settled after the
first generation from which the hypervolume gains less than 0.5 % over every
span of 10 generations to the end (``search.settled_after``).

The runs below were made outside CI at 4d0fc2f (``OPENBLAS_NUM_THREADS=1
taskset -c C,C+1 python -m redportsizer.size --search-only`` with
``--generations 200`` or ``--seed 2`` or ``--seed 3``, each on two cores of
its own while the other cores ran the others, ``make size`` and a clean-clone
run of ``.ci/run``). The CI run is the ``make size`` of Section 4. The first
80 generations of the 200-generation run are those of the CI run, hypervolume
for hypervolume.

.. list-table::
   :header-rows: 1

   * - Run
     - Search (s)
     - Hypervolume at 80
     - Settled after
     - Pick (PD, PU, AX W/L in um)
     - Area (um2)
     - Least margin
   * - CI: seed 1, 80 generations
     - 226.0
     - 41.199
     - not within 80
     - 0.785/0.150, 0.420/0.180, 0.640/0.260
     - 10.6032
     - 0.1028 (read SNM)
   * - seed 1, 200 generations
     - 467.5
     - 41.199 (42.711 at 200)
     - generation 129
     - 0.775/0.150, 0.425/0.175, 0.630/0.250
     - 10.5447
     - 0.0697 (read SNM)
   * - seed 2, 80 generations
     - 230.5
     - 40.100
     - not within 80
     - 0.785/0.150, 0.470/0.180, 0.640/0.245
     - 10.6375
     - 0.0834 (read SNM)
   * - seed 3, 80 generations
     - 232.4
     - 40.771
     - not within 80
     - 0.785/0.155, 0.445/0.180, 0.645/0.260
     - 10.6759
     - 0.0960 (read SNM)

None of the three runs of 80 generations has settled: the hypervolume of each
still gains 0.5 % or more over some 10 generations near its end, and the
200-generation run gains 3.7 % from generation 80 to 200 and settles only
after generation 129. The CI pick is the best of the three runs of 80
generations, with the smallest area and the largest least margin. It is not
the best of all four: the 200-generation run picks a cell 0.55 % smaller
(10.5447 against 10.6032 um2), with a least margin of 0.0697 against 0.1028.
The CI counts stay at 80 generations because the search already takes its
3 minutes there (Section 2.1); the longer run's pick was not re-simulated and
is not adopted.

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

The figures below are from one run of ``make size`` at 4d0fc2f (``taskset -c
0,1 make size``, while other searches and a clean-clone run of ``.ci/run`` ran
on the other six cores). The search took 226.0 s for 5,070 sizings, the
re-simulation on the schematic 83.6 s and the RC check 54.6 s. The final
population was feasible in all 64 points.

The pick is PD 0.785/0.150, PU 0.420/0.180 and AX 0.640/0.260 um, with an area
of 10.603 um2 and a least margin of 0.1028 after guards, on read SNM. The pick
of 24 generations at 85e80ee, which it replaces, was PD 0.805/0.150, PU
0.455/0.195 and AX 0.705/0.290 um, 11.156 um2, least margin 0.1475 on write
trip at 1.2 V; the hand cell has 11.914 um2. Its figures on both netlists are
given in the table below, each the worst over the conditions of its row.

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
     - 146.9
     - 151.2 (sf, 125 C)
     - 142.3
   * - write_trip
     - at least 250 mV
     - 15.4
     - 644.4
     - 635.3 (fs, 125 C)
     - 631.7
   * - read_current
     - at least 15 uA
     - 1.89
     - 110.9
     - 109.8 (ss, -40 C)
     - 104.6
   * - read_snm_mc_1v4
     - at most 0.25
     - 0.0954
     - 0.0708
     - 0.0558
     - 0.0566
   * - write_trip_mc_1v4
     - at most 0.25
     - 0.0212
     - 0.0345
     - 0.0335
     - 0.0250
   * - hold_leakage
     - at most 50 pA
     - 4
     - 4.40
     - 5.11
     - not run
   * - retention_voltage
     - at most 600 mV
     - 154
     - holds at 446 mV
     - 370 (fs, 125 C)
     - not run
   * - read_snm_mc_1v2
     - at most 0.25
     - 0.0782
     - 0.0749
     - 0.0596
     - not run
   * - write_trip_mc_1v2
     - at most 0.25
     - 0.0312
     - 0.0458
     - 0.0443
     - not run
   * - read_snm_1v2
     - at least 120 mV
     - 7.46
     - 156.8
     - 158.9 (sf, -40 C)
     - 155.9
   * - write_trip_1v2
     - at least 250 mV
     - 27.7
     - 304.0
     - 295.3 (fs, -40 C)
     - 295.1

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
     - 0.0708
     - 0.0491
     - 0.0558
   * - write_trip_mc_1v4
     - 0.0345
     - 0.0271
     - 0.0335
   * - read_snm_mc_1v2
     - 0.0749
     - 0.0526
     - 0.0596
   * - write_trip_mc_1v2
     - 0.0458
     - 0.0367
     - 0.0443

At 1.0 V, which gates nothing, the pick reads 135.8 mV of read SNM at its
worst (sf, -40 C) and writes at 187.4 mV at its worst (fs, -40 C). With PD cut
to 0.42/0.15 um it reads 32.78 mV at sf, 125 C, and with AX twice as wide
32.73 mV, so both planted faults of the specification still fail read SNM on
this cell in the schematic.

5 Cost
------

``python -m redportsizer.cost`` (``make cost``, outside CI) runs, in one run
and side by side, the surrogate's figures of one candidate at every condition
of the rows and the project's own ngspice benches for the same candidate at
the same conditions, one ngspice run at a time. For the committed sizing, the
pick of Section 4 (``taskset -c 4,5 make cost`` at 4d0fc2f, with the sizing
adopted in the working tree, 272 s), the results are given in the table
below, beside those of the hand sizing before this issue (base 18c81d7, 306 s).

.. list-table::
   :header-rows: 1

   * - Side
     - Runs
     - CPU time, pick at 4d0fc2f (s)
     - CPU time, hand sizing at 18c81d7 (s)
   * - surrogate, lattices built
     - 56 conditions of 11 rows
     - 0.373
     - 3.23
   * - surrogate, lattices cached
     - the same
     - 0.244
     - 3.21
   * - ngspice
     - 52 single-cell bench runs and 4 decks of 40 mismatch samples
     - 270
     - 297.1

The ratio is 724 with the lattices built and 1,106 with them cached, where it
was 92 and 93, against the project's aim of at least 10,000. The reference
dissertation reports 69 to 470 (Trends in Analog IC Design, Chapter 5, Table
5.7). In the search, where the equations run on a population at once, a sizing
took 0.069 s of CPU in the 80 generations of 97646d7 (353.5 s for 5,088
sizings, Section 2.1) and 0.084 s in those of Section 4 (423.9 s for 5,070,
beside six busy cores), so the ratio there is about 3,200 to 3,900. The aim is
not met by either figure.

6 Planted fault surrogate_one_pair
----------------------------------

``tests/faults/surrogate_one_pair.patch`` makes the read equations count one
access pair instead of two (in the twin path, the other path and the forced
output's access current, rewritten for the equations of this issue), and is a
``[[fault]]`` of ``signoff/dp8t.toml`` whose command is ``make size`` and whose
expected line is ``size: the pick misses``. On a patched copy of 4d0fc2f with
the new sizing (``taskset -c 2,3 python -m redportsizer.size``, beside other
runs, 293.1 s, of which the search took 220.1 s), the search picked PD
0.705/0.155, PU 0.425/0.190 and AX 0.775/0.155 um (10.015 um2), and its
re-simulation stopped with ``size: the pick misses read_snm on the schematic:
0.2355 mV at sf 125 C 1.8 V (at least 120 mV), so no sizing is written``. The
sign-off run of Section 4 caught it the same way, and its six faults took
318 s. The patched search is sized against the committed guards, and neither
the design space nor the guards were changed to catch it.

The fault's budget of 3 minutes is not met: its second search alone takes
about as long as the first, because the patch changes the equations that every
row but the leakage uses, and lattices read from disk made it slower (Section
2.1).

7 Limits of this part
---------------------

* The counts are the plan's 80 generations. The search met its 3 minutes in
  one clean-clone run (170.5 s) and not in another (205.4 s), and it has not
  settled by
  then (Section 2.2): a 200-generation run settles after generation 129 and
  picks a cell 0.55 % smaller with less margin. The CI counts are held at 80
  by the search's 3-minute budget.
* The re-simulation of the other front points is at nominal conditions only,
  so the success rate is over those conditions.
* The retention scan of the pick starts at 650 mV. A cell whose hold curves
  cross once somewhere between 650 mV and 1.8 V, other than at the butterfly
  decks' supplies, is not seen by it. Sign-off runs the full scan.
* The search judges the two refused rows by their layout term alone, and the
  surrogate's read current of a cell that loses its state with both wordlines
  on is a listed miss (``doc/accuracy.rst`` Section 5.3). Such a cell also
  reads 0 mV of read SNM, which the read SNM row refuses.
