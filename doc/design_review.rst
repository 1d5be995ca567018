..
   ==============================================================================
   design_review.rst
   Findings of the plan reviews and what covers them
   ==============================================================================

Design review table
===================

The plan of redportsizer was read twice against its requirements before the
cell was drawn. Each finding is kept here with the case that fails, its
severity, the fix taken or the reason for none, and the test or run that covers
it. Where that test belongs to a part that is not built yet, the part is named
and the finding stays open on ``signoff/pending`` under that part's row.

1 First review
--------------

The first review hunted failures of ordinary operation, of limits and mode
changes, and of budgets. Its nine findings are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - A GP called inside every bisection makes one read SNM cost 0.2 to 0.9 s
       per candidate and condition, so the search and the fit take hours
       against minutes.
     - high
     - GP evaluated once per device size and condition on a bias lattice
       and cached; Newton steps on analytic ACM derivatives; hyperparameters
       fitted once and reused; 400 to 600 active points. The lattice is the
       sweep's bias grid (37 x 19 x 4 points), given at each size by GP models
       over size, because 126 points on the five-input GP add up to 31 % to
       the 95th percentile of the current (``doc/device_models.rst`` Sections
       6.2 and 6.3).
     - Timed benchmark of ``make fit``: 70 s on a clean clone of cb462b0
       with 600 active points and 2 BLAS threads, the size models taking
       15.9 s of it (``doc/device_models.rst`` Section 7). ``make transistor``
       times one lattice (2 to 3 ms), ID and its slopes at 10,000 biases
       (30 to 40 ms) and one ngspice operating point of the same device
       (Section 6.6 there). The cell equations are timed against ngspice on
       the 30 sizings of the accuracy study in one run of ``make
       accuracy-reference`` (``doc/accuracy.rst`` Section 4). A late
       generation of 64 takes about 2.4 s on 2 cores, and the 80 generations
       186 to 226 s (``doc/search.rst`` Sections 2.1 and 4).
   * - 2
     - The CI budget had no line for the tile, its Liberty or its sign-off,
       and ``make`` ran sign-off a second time.
     - high
     - ``make`` stops short of sign-off; Liberty limited to delay, transition
       and pin capacitance; seven tile pattern runs.
     - ``.ci/run`` prints the wall time of every step (built). The timed
       first extracted tile transient belongs to the tile, not built yet.
   * - 3
     - A Pelgrom fit with a narrow-width term reads sigma VT 36% low at nfet
       0.42/0.15 um, so a pick at surrogate mean/sigma of 4 is about 3.2 in
       ngspice.
     - high
     - The mismatch fit uses the kit model's three factors with one
       coefficient per device type; the accuracy study records mean/sigma.
     - Check of the sigma fit at the four corners of the bounds against
       1,000-sample runs in ``make mismatch``, worst ratio 1.074 at nfet
       0.42/0.15 um against a limit of 10 % (``doc/mismatch_model.rst``). The
       record of mean/sigma waits for the accuracy study.
   * - 4
     - With a sizing that already meets every row at minimum PD, the fault
       pulldown_min changes nothing and is not caught.
     - high
     - The design space is not narrowed to catch a fault. A fault that the
       chosen design survives stays in and is listed as a miss with its
       figure.
     - The faults check of ``signoff run signoff/dp8t.toml`` (built). The size
       report prints the pick's read SNM with PD at 0.42/0.15 um and with AX
       twice as wide (``doc/search.rst`` Section 4: 32.78 and 32.73 mV at sf,
       125 C, both failing).
   * - 5
     - A bare operating point puts every cell at Q = QB = 0.78 V, so tile
       leakage reads milliamperes and unwritten words read noise.
     - medium-high
     - Every tile simulation starts from a written state, set by its own
       stimulus or data (see ``doc/tile.rst``, Section 3).
     - ``tests/test_benches.py`` checks that a bare ``.op`` of the cell lands
       at mid-rail (built). The check that the tile benches set every Q and
       QB belongs to the tile, not built yet.
   * - 6
     - A latch transparent while CLK is high shows the precharged value for
       0.1 to 0.3 ns on a second read of the same word.
     - medium
     - Both bitlines are sensed into a set-reset latch, and the precharge
       turns on only after the wordline falls.
     - Pattern bench with back-to-back reads, and the minimum CLK to Q in the
       Liberty. Part not built yet: the tile.
   * - 7
     - Where the hold curves cross once (fs, 125 C, 0.30 V) the 45-degree
       rotation still returns +4 mV, so a retention search on a positive SNM
       stops near its floor.
     - medium
     - The SNM function returns zero or less when the curves cross once;
       retention is found by a 10 mV downward scan.
     - ``tests/test_snm.py`` with curves simulated at fs, 125 C and 0.30 V
       (built). The cell equations give zero hold SNM there
       (``test_cell.py::test_hold_curves_of_finding_7_give_zero_snm``), and
       their 10 mV retention scan gives 0.40 V at fs, 125 C, as the
       retention bench does in ngspice (``test_retention.py``, built).
   * - 8
     - At VDS = 0 the slope factor and specific current are 0/0, and the
       max-min subset picks those points first, so the fit carries NaN.
     - medium
     - VDS starts at 10 mV, and a non-finite training value is refused with
       its file and point.
     - ``tests/test_devices.py`` refuses a sweep file with a VDS = 0 point,
       a non-finite value or a non-finite target, naming the file and point
       (built).
   * - 9
     - With the default gmin of 1e-12 S each bitline draws 1.8 pA, so about
       half of the hold leakage is a simulator artefact.
     - low
     - The leakage bench lowers gmin to 1e-15 S.
     - ``tests/test_benches.py`` compares a hand sum of the operating-point
       device currents with the leakage bench at tt, 27 C (built). The plan
       took the surrogate's leakage to carry the GIDL in ``id``, but BSIM4's
       ``id`` leaves it out, and without it the cell equations read hold
       leakage 50 % low at the median of 30 sizings. The sweeps now record
       ``igidl`` and the equations add the off pull-up's
       (``doc/device_models.rst`` Section 6.7, ``doc/accuracy.rst``
       Section 2.2, ``test_gidl.py``).

2 Second review
---------------

The second review read the tile part of the plan. Each of its six cases
depends on the tile's latches, clocks, bitline capacitance, wordline timing or
hand-over views, which are not built yet, so none is covered by a sign-off row
yet. Case 2 was simulated on the cell alone with stand-ins for the tile
(``ngspice -b doc/write_under_read.sp`` from the project root, tt, 27 C,
20 fF per bitline, a 2 kohm resistor as write driver, the xschem netlist, run
at commit 5be3a0b on 2026-12-24). With port B reading the word, a write of 0 on
port A needed its wordline high for 0.30 ns (0.25 ns failed), against 0.05 ns
with WLB off (0.02 ns failed), so the case holds
and the tile's minimum high phase of CLK must cover it at every corner. Each rule
below is written into ``doc/tile.rst``, and each case is named in the reason of
the tile row of ``signoff/pending`` that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - A, WE and D are not latched, so an address or data change just after
       the rising edge of CLK writes a wrong word.
     - high
     - Latches on A, WE and D of each port, transparent while CLK is low; the
       decoder and write driver are fed only from them (``doc/tile.rst``,
       Section 2).
     - Pattern bench with inputs changed soon after the rising edge. Not built
       yet: the tile (``dp8t:spec:array_pattern*``).
   * - 2
     - A write on one port to a word that the other port reads can be undone
       by the reader's discharged bitline once the writing wordline falls.
     - high
     - Pattern rows where port B reads a word and port A writes its complement
       while WLB is on, then reads it back, for both data values and with the
       ports swapped (``doc/tile.rst``, Section 4). The minimum high pulse
       width of CLK is measured with this case.
     - ``doc/write_under_read.sp`` shows the case on the cell. The pattern
       bench and the pulse widths are not built yet (the tile,
       ``dp8t:spec:array_pattern*``, ``redportsizer:view:tile_liberty``).
   * - 3
     - A write sets the writing port's Q through its bitlines, so a read too
       slow to trip the output latch goes unseen, and the circuit and the
       Verilog model disagree.
     - medium
     - The latch inputs are blocked during a write and Q holds; every checked
       bit differs from the port's previous Q (``doc/tile.rst``, Sections 2
       and 4).
     - Pattern bench and Verilog model. Not built yet: the tile
       (``dp8t:spec:array_pattern*``, ``redportsizer:view:tile_verilog``).
   * - 4
     - With two clocks there is no common cycle, so a write whose high phase
       overlaps a read started earlier is not seen as a collision.
     - medium
     - A collision is any overlap of the two ports' wordline pulses on one
       word, checked throughout both CLK high phases (``doc/tile.rst``,
       Section 3).
     - Verilog model and datasheet. Not built yet
       (``redportsizer:view:tile_verilog``, ``redportsizer:view:datasheet``).
   * - 5
     - The Liberty has no minimum clock pulse widths, so a low phase too short
       to precharge a bitline after a write passes timing analysis.
     - medium
     - Minimum high and low pulse widths of each CLK at every Liberty corner,
       measured by a write followed by a read of opposite data in another
       word (``doc/tile.rst``, Section 5).
     - Liberty characterisation. Not built yet
       (``redportsizer:view:tile_liberty``, ``dp8t_tile8x8:liberty:*``).
   * - 6
     - A Verilog model that powers up with known contents lets a user's design
       depend on a value that silicon does not give.
     - medium
     - The model starts its words and Q outputs at X; circuit simulations take
       their written state from their own stimulus (``doc/tile.rst``,
       Section 3).
     - Verilog model test. Not built yet
       (``redportsizer:view:tile_verilog``).

3 Third review
--------------

The third review read and ran the landed cell (commit a614457) as a memory
designer would, and found four cases, which are given in the table below.
Each figure names its run in the table or in ``doc/benches.rst``, Section 7.
The figures of commit a614457 with RC extraction come from ``signoff run
signoff/dp8t.toml`` on that commit with ``parasitics = "rc"`` added, run on
2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Sign-off simulated the capacitance-only extraction. With RC extraction
       the read SNM fell from 213.9 mV to 149.75 mV (sf, 125 C) and the read
       current from 113.4 uA to 90.4 uA (ss, -40 C), because about 355 ohm
       (Q half) and 512 ohm (QB half) of wiring sat in the pull-down sources
       and about 240 ohm in each bitline contact.
     - high
     - ``parasitics = "rc"`` for every cell of the library. PD takes a
       contact every 0.35 um of its width on both source and drain. Each VSS
       track is a pin of its own and the two are joined by the level above,
       so the QB pull-down no longer reaches VSS through the li1 rail. Each
       bitline end and the AXB1 drain take two contacts, on a widened end
       where the access device is narrower than two contacts. The extracted
       pull-down source resistance is 94 ohm on both halves and each bitline
       contact 172 to 176 ohm.
     - ``signoff run signoff/dp8t.toml`` at commit 75ab561: read SNM
       199.6 mV, read current 102.9 uA, write trip 464.9 mV. Port A and port
       B agree exactly in their least read current, and the four access
       currents spread by 5.3% (Section 7 of ``doc/benches.rst``).
   * - 2
     - BLA ran beside BLB and BLBA beside BLBB 0.14 um apart. A bitline edge of
       one port put a dip of up to 685.6 mV on the other port's floating
       bitlines.
     - high
     - The met1 tracks are BLA, VSS, BLB on the left and BLBA, VSS, BLBB on the
       right, with VDD between BLB and BLBA. The tile mirrors its columns in
       x and its rows in y (``doc/tile.rst``, Section 6).
     - Bench ``port_coupling`` with the project's own limit of 90 mV at tt,
       27 C: 15.99 mV at commit 75ab561. The planted fault
       ``shield_removed`` exchanges the BLB and VSS tracks and fails
       ``spec:port_coupling``. DRC of 8 by 8 arrays in each placement
       (``doc/tile.rst``, Section 6).
   * - 3
     - The read current was read with Q low only. In the RC extraction of
       commit a614457 with AXA2 and AXB2 lengthened to 5 um, that bench still
       printed 90.43 uA at ss, -40 C, while the present bench reads 11.43 uA
       with Q high, under the 15 uA limit (``redportsizer.ngspice.run`` of
       each bench on that netlist, 2026-12-24).
     - high
     - The bench reads both stored values and prints the four access currents
       and the least of them as ``read_current_ua``.
     - ``tests/test_benches.py``: cells with weaker Q-side and weaker QB-side
       access devices, in both orders, and the state check just either side
       of half the supply in each stored value.
   * - 4
     - The write-trip bench's start and flip checks could be weakened to a
       comparison with 0, and the bound on the trip dropped, with every test
       still passing.
     - medium
     - A writable behavioural latch (``tests/cases/bench_latch_write.spice``)
       with set start and end margins and a trip point on each bitline.
     - ``tests/test_write_trip.py``: start and end states of 0.511 and 0.489
       of the supply, trips just above 0 V and at 0 V, each trip matched to
       its bitline's set point, and copies of the bench with each check
       weakened, which the cases catch.

4 Review of the sizer's search
------------------------------

After the device models landed, the plan of the search, the pick and the sized
cell was read by one reviewer against the requirements and the measured figures
of the landed cell. Its five findings continue the numbering of the first
review, and are given in the table below. Findings 10 to 12 are covered by
the guard table, and findings 13 and 14 by the search and its re-simulation
(``doc/search.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 10
     - The layout term of a guard taken from one cell is too small: the hand
       cell loses 3.7 % of read SNM from schematic to RC at sf, 125 C, but PD
       0.745/0.17, PU 0.645/0.245, AX 0.48/0.17 um loses 8.8 %, so an exact
       surrogate with the smaller guard admits a cell that sign-off fails.
     - high
     - The layout term is the largest loss over at least eight drawn and
       extracted sizings; the pick is drawn, extracted and re-simulated on RC
       before ``make size`` succeeds.
     - The layout term of every row in ``spec/dp8t_guards.csv`` is the
       largest loss over eight drawn and extracted sizings, the landed cell
       among them (``make layout-reference``, ``doc/accuracy.rst``
       Sections 5.4 and 5.5; read SNM 6.27 % of s28, read current 12.6 % of
       s06). ``tests/test_guard.py`` picks the largest of unequal losses in
       both orders. ``make size`` draws, extracts and benches its pick on RC
       before it writes a sizing (``doc/search.rst`` Section 3).
   * - 11
     - A relative guard is undefined where a third of the sizings read 0 mV
       of read SNM at sf, 125 C.
     - high
     - Guards from the absolute error over sizings whose figure lies between
       half and twice the limit, at least 20 per row (10 for mean/sigma).
     - ``tests/test_guard.py`` gives a row whose reference holds 0 mV an
       absolute guard and refuses a row short of near-limit sizings with its
       count. ``spec/dp8t_guards.csv`` names the near-limit count of every
       row, from the further sizings of ``make near-reference``
       (``doc/accuracy.rst`` Sections 5.3 and 5.5). Two rows stay short and
       are refused: read current, 0 of 20 (no cell inside the bounds that
       holds its state reads less than 37.9 uA), and write trip mean/sigma
       at 1.4 V, 4 of 10.
   * - 12
     - Guards derived anew from a patched surrogate widen until the planted
       fault surrogate_one_pair is sized into a sound cell.
     - high
     - The guard table is a committed input that ``make size`` reads and never
       rebuilds; ``[[rebuilt]]`` compares it with one derived afresh.
     - The guard table is committed as ``spec/dp8t_guards.csv`` and
       derived afresh in CI by ``make guards``, which a ``[[rebuilt]]`` entry
       of ``signoff/dp8t.toml`` compares with it (built). ``make size`` reads
       the committed table alone (``test_size_has_no_prerequisite_on_the_study_or_the_guards``
       in ``tests/test_size.py``), and the fault surrogate_one_pair is a
       ``[[fault]]`` whose patched pick misses read SNM on the schematic
       (0.2355 mV, ``doc/search.rst`` Section 6).
   * - 13
     - The search overruns its budget: 33 lattices per new candidate, an
       unbounded lattice cache and a 10 mV retention scan at ten conditions.
     - high
     - Retention inside the search as a three-crossing test, scanned to
       10 mV only for re-simulated points; batched lattices; a bounded cache;
       one generation timed before the counts are fixed.
     - The cell equations' retention scan takes a stride and gives the full
       scan's figure (``test_cell.py``), and their cost against ngspice is
       measured (``doc/accuracy.rst`` Section 4: 11.0 ms per sizing and bench
       condition). In the search the retention row is the three-crossing test
       at the limit less its guard, the cache is bounded at 2,048 lattices
       (``test_cache_never_holds_more_than_its_bound`` in
       ``tests/test_search.py``), and the counts are the plan's 80
       generations of 64, the search 186 s on 2 cores against its 3-minute
       budget (``doc/search.rst`` Section 2.1).
   * - 14
     - Re-simulating 12 points at 52 conditions with mismatch takes 15 to 16
       minutes on 2 cores, and the CI table summed past 60 minutes.
     - high
     - Full re-simulation with 40 samples for the pick only, one ngspice
       session per corner and bench, and the fault run stopped at the pick's
       first miss.
     - CI prints its step times on every run (README Section 3). The pick
       alone gets every condition with 40 samples, the other points the
       nominal conditions, each kind and corner is one stepped ngspice
       session, and ``make size`` stops at the pick's first miss; the
       re-simulation of 12 points took 83.6 s on 2 cores (``doc/search.rst``
       Section 4).

5 Review of the tile's plan
---------------------------

Before the tile was designed, the tile's part of the plan (circuits, timing
rules, layout, views, pattern bench and order of work) was read by one
reviewer who had no part in it, with the requirements, the whole plan and the
project's tile rules (``doc/tile.rst``). The cases were worked by hand from
the measured loads of the landed cell. Its six findings continue the numbering
and are given in the table below, each with the test or run of the tile's
schematic that covers it (``doc/tile.rst`` gives the runs).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 15
     - After a write of 0xFF with WE falling soon after the rising edge, the
       WE latch opens at the falling edge and enables the set-reset latch
       while the written bitline is still low, so Q turns to 0xFF with no
       read.
     - high
     - The sense inputs are enabled only while the port's clock is high in a
       read cycle, by a NAND of CLK itself and the latched WE, and the input
       latches open only after the fourth stage of the precharge delay chain
       (rule T1a). Q is checked in the low phase after every write.
     - Every write cycle of the pattern bench is checked for Q held, the
       first write of each write round is of data opposite to Q, and WE
       changes 1.5 ns after every rising edge
       (``test_writes_hold_q_and_one_writes_data_opposite_to_q_per_port`` in
       ``tests/test_pattern.py``). The post script prints both parts of T1a
       at every pattern corner (``doc/tile.rst`` Section 5).
   * - 16
     - The CI table had no line for the tile's extraction, DRC and LVS, and
       its pattern and Liberty lines assumed costs 2.4 times apart.
     - high
     - One line per item, the ports on different words in the same cycles,
       and one cycle of the extracted array with the periphery's schematic
       timed before the tile's lines are fixed.
     - The pattern bench has 47 cycles with both ports busy in every one, and
       the extracted array with the periphery's schematic was timed on one
       core, 8.3 to 9.9 s a cycle (``make tile-study``, ``doc/tile.rst``
       Section 7), which puts the pattern and Liberty lines over their
       budgets; that section says by how much. CI prints its step times.
   * - 17
     - Two reads of one word with overlapping high phases return the data in
       the circuit but X in a model written to "X on any overlap".
     - high
     - A collision is an overlap in which at least one port writes: two reads
       return the data, a read and a write give X on the reader's Q and the
       written data in the word, two writes store X.
     - ``doc/tile.rst`` Section 3 states the table. The pattern bench reads one
       word on both ports in the same cycle, checked, and reads back every
       word written under a read
       (``test_both_ports_read_one_word_in_a_checked_cycle`` and
       ``test_collisions_in_both_directions_and_orders_each_followed_by_an_unchecked_read``).
       The Verilog model and its tests on the shared vectors are not built
       yet, and stay on ``signoff/pending``.
   * - 18
     - T5 judged in the low phase passes by construction, because precharge
       drives the bitlines then.
     - medium
     - T5 is judged in the high phase at the longest high width that the
       datasheet states, with the worst data, at ff, 125 C, at 1.8 V and
       1.2 V.
     - The pattern bench ends with word 0 at 0x0F and the other seven at
       0xF0 and a read of word 0 whose high phase lasts 50 ns, and the post
       script takes every floating bitline at its end (``t5_margin_mv``).
       The run at ff, 125 C, 1.2 V is a run of ``signoff sim`` outside the
       rows (``doc/tile.rst`` Section 5).
   * - 19
     - With only the cells set by ``.ic``, both inputs of every output latch
       are low at t = 0, and a clock that starts high leaves the input
       latches metastable.
     - medium
     - ``.ic`` on the output latches, both clocks low for a whole low phase
       first, and an unchecked read after each collision.
     - ``test_every_cell_and_output_latch_gets_a_start_value`` and
       ``test_both_clocks_stay_low_for_a_whole_low_phase_first`` in
       ``tests/test_pattern.py``.
   * - 20
     - When Q and QB have just crossed, the other port's bitlines lag the cell
       nodes, so if the writing wordline falls then, the old data returns.
     - medium
     - T3 requires 10 % and 90 % of the supply when the writing wordline
       falls, and the new value to hold after the other wordline has fallen.
     - The post script measures T3 on every written cell at both times, and
       the collisions of the pattern bench delay the reader's clock in one
       case and the writer's in the other, both ways round
       (``t3_margin_mv`` at every pattern corner, ``doc/tile.rst``
       Section 5).
