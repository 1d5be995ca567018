..
   ==============================================================================
   device_models.rst
   Device sweeps and Gaussian-process models of the sizer
   ==============================================================================

Device models
=============

The sizer predicts the devices of ``dp8t_cell`` from Gaussian-process (GP)
models of three parameters of ``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8``: the threshold voltage VT, the slope factor n and
the specific current IS of the ACM model. Each parameter is a function of
(log W, log L, VGS, VDS, VSB) for one process corner and temperature. The models
are fitted to ngspice operating-point sweeps through the kit's combined model
library, following the surrogate scheme of Trends in Analog IC Design, Section
5.3.3. Part 2 of the sizer builds the ACM transistor model on them.

``make characterise`` writes the sweeps to ``build/char/DEVICE_CORNER_TEMP.npz``
and ``make fit`` writes the models to ``build/models/DEVICE_CORNER_TEMP.npz``,
where DEVICE is ``nfet`` or ``pfet``, CORNER is one of tt, ff, ss, sf and fs,
and TEMP is -40, 27 or 125.

1 Sizing bounds
---------------

The bounds of the sizing are held in ``spec/dp8t_bounds.toml``, on a grid of
0.005 um. They are given in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - W (um)
     - L (um)
   * - PD
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42 to 2.0
     - 0.15 to 0.50
   * - PU
     - ``sky130_fd_pr__pfet_01v8``
     - 0.42 to 1.0
     - 0.15 to 0.50
   * - AX
     - ``sky130_fd_pr__nfet_01v8``
     - 0.42 to 2.0
     - 0.15 to 0.50

The reader ``redportsizer/bounds.py`` refuses, with the file and line, a bound
off the grid, a bound under the kit's smallest model size (W 0.42 um, L
0.15 um), a lower bound above its upper bound, a missing device, an unknown key
and a kit that is not under ``$PDK_ROOT``.

2 Sweeps
--------

One ngspice deck is run for each device, corner and temperature, 30 decks in
all, from the template ``templates/characterise.sp.j2``. Each deck places one
instance per size on shared drain, gate, source and bulk nodes, with the
instance parameters (ad, as, pd, ps, nrd, nrs, sa, sb, sd) that the kit's
xschem symbol gives the schematic netlist. The pfet is swept with every
voltage negated, and its figures are stored as magnitudes.

The sizes of each deck are given in the table below. The lattice is log spaced
over the bounds of the devices that use the model.

.. list-table::
   :header-rows: 1

   * - Device
     - Lattice W (um)
     - Lattice L (um)
     - Check sizes W/L (um)
   * - nfet
     - 0.42, 0.575, 0.785, 1.07, 1.465, 2.0
     - 0.15, 0.205, 0.275, 0.37, 0.5
     - 0.60/0.20, 0.60/0.40, 1.20/0.20, 1.20/0.40
   * - pfet
     - 0.42, 0.5, 0.595, 0.705, 0.84, 1.0
     - 0.15, 0.205, 0.275, 0.37, 0.5
     - 0.60/0.20, 0.60/0.40, 0.90/0.20, 0.90/0.40

The bias grid is VGS 0 to 1.8 V in 0.05 V steps, VDS 0.01 V and then 0.1 to
1.8 V in 0.1 V steps, and VSB 0, 0.3, 0.6 and 0.9 V, which is 2,812 points per
size. VDS = 0 is left out, because id, gm and gmbs are all zero there. Every
point saves id, vth, gm, gmbs and gds from the device's operating point.

The runs share out over a count of workers (``WORKERS``, default 2), each with
its own run folder under ``build/char/runs`` and one ngspice thread. A run that
fails, prints an error, or leaves a point unparsed or off the bias grid stops
the step with the name of its deck.

The combined library's ``nshort_model`` and ``pshort_model`` bins for these
devices change at W 0.55 and 1.0 um and at L 0.18, 0.25 and 0.5 um (read from
``libs.tech/combined/continuous/models_fet.spice``). Each edge inside the
bounds is straddled by four further sizes 10 nm apart, and the step of id
across the edge is told from the slope either side (Section 4.2).

3 Models
--------

The three outputs of each device, corner and temperature are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Output
     - Source
   * - VT
     - ngspice ``vth``
   * - n
     - 1 + gmbs/gm
   * - log IS
     - IS = id / (if - ir), with the forward and reverse inversion levels of
       the ACM relation at that bias (``redportsizer/surrogate/acm.py``)

The kernel is an ARD squared exponential with a constant mean, on inputs scaled
to [0, 1] over the lattice and the bias grid. The targets are standardised, and
the constant mean takes its generalised least-squares value. The five lengths,
the signal variance and the noise variance maximise the log marginal likelihood
with its analytic gradient (scipy L-BFGS-B, starts from seeds 1, 2 and 3). They
are fitted once per device and output at tt, 27 C, and the other fourteen
conditions reuse them with one Cholesky factorisation each.

The training points are a greedy max-min subset of the lattice points (600 of
84,360 per device, first point drawn with seed 1), the same for every output
and condition. The size 600 was chosen in Section 4.3. Each model file holds
the active inputs, the weights, the constant mean, the standardisation, the
hyperparameters and the input scaling of the three outputs. A sweep file with a
non-finite value, a non-finite target or a VDS = 0 point is refused with its
name and point, and a missing or garbled file is refused with its name.

4 Accuracy
----------

The models are checked against the sweeps of the check sizes, which are off the
lattice, at every corner and temperature. The VT error is the median of the
absolute error over all check points. The id error is that of the current
rebuilt from the three models through the ACM relation, relative to ngspice's
id, and is given separately for points with VGS below and above ngspice's VT.
The limits are a VT median of at most 5 mV, and an id median of at most 3 % and
95th percentile of at most 10 % in each region.

4.1 Figures
~~~~~~~~~~~

The VT limit is met at every condition, and the id limits are missed. The
worst figures are a median of 19.2 % and a 95th percentile of 115.2 % below VT
(nfet, ss, -40 C), and a median of 5.3 % (pfet, sf, -40 C) and a 95th
percentile of 28.2 % (nfet, ss, -40 C) above VT. The row
``redportsizer:surrogate:device_accuracy`` stays on ``signoff/pending`` with
these figures. They come from ``make characterise`` and ``make fit`` at commit
18c42b1 on 2026-12-24. The whole table is in ``doc/device_models_table.rst``,
written by ``python -m redportsizer.surrogate.accuracy``, and the figure below
compares id of one check size at tt, 27 C (nfet, W 1.2 um, L 0.2 um), from the
same run.

.. include:: device_models_table.rst

.. image:: device_models_id.png

4.2 Bin edges
~~~~~~~~~~~~~

Across every bin edge, the step of ngspice's id beyond the slope either side is
at most 0.26 % above VT + 0.3 V and 0.55 % below VT - 0.1 V (table in Section
4.1). That is far below the model's own error at those sizes (3.0 to 5.3 %), so
one model spans the bins.

4.3 Active-set size and further attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The active set was sized by fitting at tt, 27 C with 400, 500 and 600 points
and measuring the error at the check sizes and the cost of one prediction (per
point and output, 2 BLAS threads). Two further attempts changed the choice of
points and the lattice: the active set picked again in units of the fitted
kernel lengths of each output, with its hyperparameters fitted again, and a
denser lattice of 7 widths and 8 lengths. The figures are given in the table
below, from ``python -m redportsizer.surrogate.accuracy --study 400 500 600``,
the same with ``--study 600 --metric``, and ``--study 600`` on a sweep made with
``python -m redportsizer.characterise --widths 7 --lengths 8 --corners tt
--temps 27``, all at commit 030806b on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Device
     - Active set
     - Cost (us)
     - VT median (mV)
     - id median below VT
     - id p95 below VT
     - id median above VT
     - id p95 above VT
   * - nfet
     - 400 points
     - 2.57
     - 1.95
     - 11.5 %
     - 60.1 %
     - 2.8 %
     - 16.7 %
   * - nfet
     - 500 points
     - 4.05
     - 1.83
     - 10.9 %
     - 53.3 %
     - 2.6 %
     - 14.6 %
   * - nfet
     - 600 points
     - 5.79
     - 1.67
     - 11.8 %
     - 51.9 %
     - 2.5 %
     - 14.1 %
   * - nfet
     - 600, kernel-length units
     - 5.10
     - 1.74
     - 13.7 %
     - 67.6 %
     - 2.1 %
     - 14.7 %
   * - nfet
     - 600, lattice 7 x 8
     - 5.05
     - 1.31
     - 12.4 %
     - 55.3 %
     - 2.8 %
     - 20.8 %
   * - pfet
     - 400 points
     - 2.10
     - 0.98
     - 9.6 %
     - 32.2 %
     - 4.9 %
     - 20.2 %
   * - pfet
     - 500 points
     - 4.53
     - 0.55
     - 8.2 %
     - 27.9 %
     - 3.6 %
     - 15.2 %
   * - pfet
     - 600 points
     - 6.84
     - 0.59
     - 7.2 %
     - 21.9 %
     - 2.9 %
     - 12.8 %
   * - pfet
     - 600, kernel-length units
     - 3.72
     - 0.55
     - 5.8 %
     - 16.6 %
     - 3.1 %
     - 10.1 %
   * - pfet
     - 600, lattice 7 x 8
     - 4.39
     - 0.75
     - 7.5 %
     - 25.1 %
     - 3.1 %
     - 15.7 %

Of the three sizes, 600 points give the smaller error in eight of the ten
figures, at a cost of about 6 to 7 us per point and output, so the models use
600 with the plain max-min rule. Picking the points in kernel-length units
helps the pfet (5.8 % median below VT) but not the nfet, and the denser lattice
helps neither. No attempt brings the id error near its limits. Below VT the current is exp((VGS - VT)/(n phi_t))
times IS, so 1 mV of VT error moves id by 3 % at 27 C and by 4 % at -40 C, an
error of 0.003 in n moves it by about 4 % at VGS = VT - 0.6 V, and an error in
log IS moves it one for one. The models reach VT within 0.3 to 2.4 mV, n within
about 0.002 and log IS within 0.03 to 0.08 (median, tt, 27 C), and these add
up to the 7 to 19 % seen. A 3 % median would need VT within about 0.5 mV, n
within about 0.001 and log IS within 0.02 at once, which 600 points spread over
five inputs don't reach. Even at lattice sizes, where the sweep holds the size
itself, the id error below VT is 5 to 15 %, so the limit is set by the number of
points along the bias inputs rather than by the spacing of the lattice.

Log IS is the hardest of the three targets because IS absorbs what VT and n
leave out. The figures of this paragraph were read from the sweep and model
files of the run at commit 18c42b1. At nfet 0.42/0.15 um, tt, 27 C and VSB 0.9 V, ngspice's vth moves by
7 mV from VDS 0.01 to 1.8 V, while the current at VGS = 0 rises about 70-fold
beyond the drain-voltage factor of the ACM relation, an effective threshold
shift of about 150 mV. The subthreshold slope there gives n = 1.37, against
1 + gmbs/gm = 1.10. Log IS therefore spans about 5 units across VDS and changes
its slope in VGS at VT. The stationary kernel fits this with a large noise
term (standard deviation 0.098 in log IS for the nfet at tt, 27 C). With the
noise variance held under 1e-5 of the standardised target, the best log
marginal likelihood falls from 614.8 to 483.3, so the fit is not stuck at a
poor optimum. That comparison was run once with a scratch script calling
``gp.fit_hyper`` on the same 600 points, which is not kept.

5 Second computations
---------------------

The following comparisons are tests in ``tests/``, run by ``make test``.

- The GP mean and log marginal likelihood agree with scikit-learn's
  GaussianProcessRegressor on the same data and fixed hyperparameters to a
  relative 1e-6 (``test_gp.py``). scikit-learn is used in that test only.
- The analytic gradient of the log marginal likelihood agrees with central
  differences (``test_gp.py``).
- The IS inversion agrees with a hand calculation at VGS 0.9 V, VDS 0.1 V,
  VT 0.6 V, n 1.25 and 27 C, written out in ``test_acm.py``.
- One sweep point of each device (VGS 0.9 V, VDS 0.3 V, VSB 0.3 V) agrees with
  a separate ``.op`` run at that bias in id, vth, gm, gmbs and gds
  (``test_characterise.py``).
- The error figures agree with hand values for a model and a sweep written in
  ``test_accuracy.py``.

6 Cost
------

The wall times of the two steps are given in the table below, from one run at
commit 18c42b1 on 2026-12-24 on a machine that shows 8 cores to ``nproc``. The
runs were limited to 2 ngspice workers and 2 BLAS threads, the two cores of the
plan's budget. They are a benchmark, not a timed test. CI prints both times on
every run.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - Budget
   * - ``make characterise`` (30 decks, 2 workers)
     - 63.2 s
     - 3 min
   * - ``make fit`` (hyperparameters, 30 conditions, accuracy report)
     - 34.5 s
     - 3 min
