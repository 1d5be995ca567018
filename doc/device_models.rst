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
5.3.3. The ACM transistor model of Section 6 computes the drain current and its
slopes on a bias lattice that is built once per device size and condition. It
takes its parameters from Gaussian-process models over size at each bias of the
sweep grid, which replace the models of Section 3 for that use (Section 6.2).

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
point saves id, vth, gm, gmbs, gds and igidl from the device's operating point.
BSIM4 keeps the gate-induced drain leakage igidl apart from id, so the models of
Sections 3 and 6 do not carry it. Section 6.7 models it alone.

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

6 ACM transistor
----------------

6.1 Model
~~~~~~~~~

The drain current is ID = IS (if - ir), with the inversion levels i = q^2 + 2q
of the normalised charges at source and drain. Each charge solves
q + ln q = (VP - V)/phi_t + 1 and is computed in closed form with scipy's
Wright omega function, which is the Lambert W of an exponential without
forming the exponential. VP - VS = (VGS - VT)/n and VP - VD = VP - VS - VDS.
VT, n and IS come from the size models of Section 6.2 on the bias lattice of
Section 6.3.

The pfet is evaluated as the nfet with every terminal voltage negated, and its
current negated. A device whose drain is below its source (in the nfet sense)
is evaluated with drain and source exchanged and its current negated, because
the access devices conduct both ways between a read and a write. The current at
VDS = 0 is exactly zero. The model returns the current into the drain and its
analytic slopes in the drain, gate, source and bulk voltages, from dq/du =
q/(1 + q) and the slopes of VT, n and log IS on the lattice
(``redportsizer/surrogate/transistor.py``).

6.2 Size models
~~~~~~~~~~~~~~~

The transistor does not take VT, n and IS from the models of Section 3. With
them its current misses the limits of Section 6.4 by far (ID median 8.5 % and
95th percentile 77.6 % at the worst condition, Section 6.5). A plain linear
interpolation of ngspice's log id in (log W, log L) over the 30 lattice sizes
does much better: at the check sizes of tt, 27 C it reads a median error below
VT of 2.2 % (nfet) and 3.9 % (pfet), against 11.8 % and 7.2 % for those
models (Section 4.3), from a scratch script that is not kept. So the error lies
in the five-input GP, not in the lattice of sizes. Instead, each device,
corner and temperature gets a size model (``redportsizer/surrogate/size_gp.py``,
``make fit`` writes ``build/size_models``). For each of its three outputs it is
a GP over (log W, log L), scaled to [0, 1] over the lattice, whose value at a
size is a vector over the 2,812 biases of the sweep grid. The outputs are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Output
     - Source
   * - VT
     - ngspice ``vth``
   * - n
     - 1 + gmbs/gm
   * - log id
     - ngspice ``id``

The biases share one ARD squared-exponential kernel over size, one signal
variance and one noise variance per output, and each bias has its own constant
mean (generalised least squares). The hyperparameters maximise the sum of the
log marginal likelihoods over the biases (L-BFGS-B from seeds 1, 2 and 3, the
gradient analytic), fitted from the 30 lattice sizes of each condition. The 30
models took 15.9 s on 2 BLAS threads in the run of Section 7.

At a size, IS at each grid bias is taken as id / (if - ir) with the predicted
VT and n, so the ACM current at every grid bias equals the predicted id
whatever the error in VT and n. VT and n then shape the current between grid
biases and its slopes. A sweep off the grid, a missing or garbled model file and
a model with a non-finite value are refused with the file's name.

6.3 Evaluation lattice
~~~~~~~~~~~~~~~~~~~~~~

For each device size and condition, the size model is evaluated once on the
whole sweep grid, and the lattice is cached by (device, W, L, corner,
temperature) (``redportsizer/surrogate/lattice.py``). The lattice is given in
the table below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points (V)
     - Interpolation
   * - VGS
     - 0 to 1.8 in 0.05 steps (37)
     - natural cubic spline
   * - VDS
     - 0.01, then 0.1 to 1.8 in 0.1 steps (19)
     - natural cubic spline
   * - VSB
     - 0, 0.3, 0.6, 0.9 (4)
     - linear

The plan names a lattice of about 7 x 6 x 3 points. On the models of Section 3,
such a lattice adds up to 31 % to the 95th percentile of the current against
the model's own prediction (nfet and pfet at two check sizes each, tt, 27 C,
3,000 random biases, from a scratch script that is not kept, run on an
earlier version of ``lattice.py``). The size model gives the whole grid from
one product of its weights with the kernel over 30 sizes, so the lattice takes
the sweep's own grid.
Evaluation stays local, because the spline of each axis is stored as its knot
values and second derivatives, and a bias reads the eight corners of its cell.

Outside the lattice the three outputs are held at its edge, with zero slope,
while the ACM relation still takes the actual voltages. So a VDS under 10 mV
takes VT, n and IS of VDS = 10 mV, as the models are fitted from 10 mV up. A
size outside the bounds of ``spec/dp8t_bounds.toml`` is refused with the value
and the bounds file. A lattice holds about 270 kB, so part 3 needs a bound on
the cache when it holds many thousand sizes.

The interpolation between grid points is checked by building a second lattice
from every second VGS and VDS point and comparing its current with the model at
the points it leaves out, at the check sizes of every condition. The worst
condition of each device is given in Section 6.4. The largest difference, 8.6 %
(nfet) and 11.5 % (pfet), lies at VDS 0.01 or 0.1 V and VSB 0.9 V, where the
halved VDS axis steps from 0.01 to 0.2 V. These figures are the interpolation
error of a lattice of twice the spacing, not that of the lattice in use.

6.4 Accuracy at random biases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make spot`` runs ngspice operating points of each device at its four check
sizes and 256 random biases per size (seed 1), drawn uniformly over VGS 0 to
1.8 V, VDS 0.01 to 1.8 V and VSB 0 to 0.9 V, at every corner and temperature.
Each point is its own instance with its own sources, in one ``.op`` per
condition (``redportsizer/spot_check.py``). ``make transistor`` compares the
ACM model on its lattice with these points. The limits are an ID median error
of at most 3 %, an ID 95th percentile of at most 10 % and a gm/ID median error
of at most 5 %. gm of the model is its analytic slope in the gate voltage.

Eleven of the 30 conditions meet all three limits. The ID median is met at 29
conditions, the gm/ID median at all 30 and the ID 95th percentile at 11. The
worst figures are an ID median of 3.1 % (pfet, ss, -40 C), an ID 95th
percentile of 34.4 % (nfet, ff, -40 C) and a gm/ID median of 4.1 % (nfet, sf,
-40 C). The row ``redportsizer:surrogate:device_accuracy`` stays on
``signoff/pending`` with these figures. The tables below are written by
``python -m redportsizer.surrogate.transistor_check`` on a clean clone of
commit cb462b0, after ``.ci/run`` had built its models and points there.
The accuracy figures are those that ``make transistor`` printed in that CI
run, and the cost figures come from the second run.

.. include:: device_models_transistor.rst

6.5 Attempts
~~~~~~~~~~~~

The attempts at the limits of Section 6.4 are given in the table below, each
with the worst condition of each figure. The first and the adopted rows come
from ``make transistor`` over all 30 conditions, in ``.ci/run`` on clean clones
of commits 78e4411 and cb462b0. The other rows are scratch
scripts that are not kept, run on the sweeps and points of ``make
characterise`` and ``make spot`` with the modules of commit 78e4411. The rows
marked prototype used a size GP of their own with the plain mean of each bias
instead of the generalised least-squares mean.

.. list-table::
   :header-rows: 1

   * - Source of VT, n and IS
     - Conditions
     - ID median
     - ID p95
     - gm/ID median
   * - GP of Section 3, lattice 13 x 6 x 7 (commit 78e4411)
     - 30
     - 8.5 %
     - 77.6 %
     - 7.7 %
   * - GP of Section 3 with hyperparameters fitted at the condition
     - nfet ss -40 C
     - 5.8 %
     - 44.9 %
     - 6.4 %
   * - the same
     - nfet fs -40 C
     - 7.3 %
     - 62.6 %
     - 6.6 %
   * - size models (adopted)
     - 30
     - 3.1 %
     - 34.4 %
     - 4.1 %
   * - size models, edge sizes added to the training (prototype)
     - 30
     - 3.5 %
     - 29.9 %
     - 3.8 %
   * - size models on a lattice of 9 lengths (prototype)
     - 6 (tt, ss, ff at -40 and 27 C)
     - 3.3 %
     - 52.1 %
     - 3.9 %

Hyperparameters fitted at each condition help the GP of Section 3, but every
figure still misses, and the fit takes 16 to 18 s per device and condition on
one core, some 9 minutes for all 60 on two cores against the plan's 3 minutes.
An exact GP on every point of the sweep lattice (84,360 per device, its kernel
matrix the Kronecker product of one small matrix per input) reproduces the
lattice sizes, but at the check sizes of nfet, tt, 27 C the grid check of
Section 4 reads 28.2 % median and 131 % 95th percentile below VT, against
11.8 % and 51.9 % for the 600-point model. Its kernel length of n in log W and
log L falls to 0.04 of the range, so n reverts to its mean between sizes.

The size models meet the gm/ID limit at every condition and bring the worst ID
median to 3.1 % against its limit of 3 %, but the 95th percentile stays far
off. Most of the error left is below VT at L 0.2 um, which lies between the
lattice lengths 0.15 and 0.205 um on either side of the bin edge at L 0.18 um.
In the prototype at nfet, ff, 27 C, the 95th percentile was 34 % at both check
sizes of L 0.2 um and 4 % at both of L 0.4 um. At ff the kit's bins don't join in weak inversion, unlike tt, 27 C
(Section 4.2). At ff, 27 C, VGS 0.2 V, VDS 0.9 V and VSB 0, ngspice's id rises
by 61 % from W 0.545 to 0.555 um (L 0.15 um) and falls by 47 % from L 0.175 to
0.185 um (W 0.8 um), the edge sizes of ``make characterise``. A smooth
interpolant over size can't follow such steps, and more lengths alone make
some corners worse (last row). Meeting the 95th percentile needs interpolation
within each bin, with lattice sizes on both sides of every edge, which is a new
sweep and a new model and stands as the reason on the list.

6.6 Checks and cost
~~~~~~~~~~~~~~~~~~~

The following checks are tests in ``tests/test_transistor.py``,
``tests/test_transistor_check.py`` and ``tests/test_size_gp.py``, run by
``make test``, each with its numbers written out.

- ID at VGS 0.9 V, VDS 0.1 V, VT 0.6 V, n 1.25 and IS 0.398702 uA is the 20 uA
  of the hand calculation of ``test_acm.py``, and gm there is the hand value
  2 IS (q_f - q_r)/(n phi_t) = 82.402 uS.
- The weak-inversion slope is n phi_t ln 10 = 74.447 mV per decade, and gm/ID
  at VGS 0.15 V is 1/(n phi_t) = 30.930 per V.
- ID is exactly 0 at VDS = 0 for both devices, exchanging drain and source
  negates ID and exchanges the drain and source slopes, and the pfet is the
  nfet with every voltage negated.
- The four terminal slopes agree with central differences.
- A size model fitted to a made-up device rebuilds its VT, n and current at a
  lattice size and between sizes.
- The likelihood and prediction of outputs sharing a kernel equal those of each
  output alone.
- ID and gm of each device at W 0.6 um, L 0.2 um, tt, 27 C, VGS 1.2 V, VDS
  0.4 V, VSB 0.3 V agree with a separate ngspice ``.op`` within 15 % (the
  size models read ID 2.1 % low and gm 8.6 % low for the nfet, ID 0.5 % high
  and gm 5.8 % low for the pfet), and the same model with gate and drain
  exchanged falls outside.
- Every limit of Section 6.4 is tested at 1.001 and 0.999 of itself, and the
  worst condition with unequal values in both orders.

The cost is given in the last table of Section 6.4. A lattice costs about
1.8 to 1.9 ms and an evaluation of ID and its four slopes about 3 us per bias.
One ngspice run of one operating point takes about 4.4 s, nearly all of it the
start of ngspice and the loading of the kit's library, and one operating point
inside a run costs 0.6 to 0.7 ms of ngspice's own analysis time, some 200 to
240 times the model's cost per bias. The plan's budget is 5 ms per candidate
and condition of the cell in part 3, which with three lattices per candidate is
met only when most lattices come from the cache.

6.7 Gate-induced drain leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The off pull-up of a held cell has its gate and source at VDD and its drain at
0 V, and at 1.8 V its gate-induced drain leakage is most of its off current
(1.192 of 1.203 pA for PU 0.5/0.32 um at tt, 27 C, ``doc/accuracy.rst``
Section 2.2). The kit's nfet model gives none. ``redportsizer/surrogate/gidl.py``
takes igidl of each sweep at VGS = 0 and VSB = 0 on the lattice sizes and
interpolates its logarithm bilinearly in (log W, log L) and linearly in VDS,
held at the lattice's edges. ``make fit`` writes one model per device, corner
and temperature to ``build/size_models/gidl_DEVICE_CORNER_TEMP.npz``. At the
check size 0.6/0.2 um, tt, 27 C and 1.8 V it gives 0.948 pA against ngspice's
0.956 pA for the same device, and ``test_gidl.py`` requires 5 %. The cell equations add it
to the hold leakage.

7 Cost
------

The wall times of the steps are given in the table below, as ``.ci/run``
printed them on a clean clone of commit cb462b0 on 2026-12-24, on a machine
that shows 8 cores to ``nproc``. The runs were limited to 2 ngspice workers and
2 BLAS threads, the two cores of the plan's budget. They are a benchmark, not a
timed test. CI prints every step's time on every run.

.. list-table::
   :header-rows: 1

   * - Step
     - Wall time
     - Budget
   * - ``make characterise`` (30 decks, 2 workers)
     - 109 s
     - 3 min
   * - ``make fit`` (GP of Section 3 in 40.0 s, size models in 15.9 s,
       accuracy report)
     - 70 s
     - 3 min
   * - ``make spot`` (30 decks, 2 workers)
     - 150 s
     - none set
   * - ``make transistor`` (accuracy, lattice check, cost)
     - 30 s
     - none set

An earlier run at commit 18c42b1, before the size models, took 63.2 s for
``make characterise`` and 34.5 s for ``make fit`` on the same machine.
