..
   ==============================================================================
   mismatch_model.rst
   Sigma VT model of the sizer's mismatch rows
   ==============================================================================

Sigma VT model
==============

The sizer takes the threshold mismatch of every device of ``dp8t_cell`` from a
closed form with one fitted coefficient per device type. The coefficient is
fitted to ngspice Monte Carlo samples through the mismatch section of the kit's
combined library and checked at the four corners of the sizing bounds against
larger sample sets. ``make mismatch`` writes the coefficients to
``build/mismatch/coefficients.toml`` and the figures to
``build/mismatch/report.rst``. The model is read through
``redportsizer.surrogate.mismatch.load`` and evaluated with ``sigma_vt(device,
w_um, l_um)``, which takes arrays of W and L.

1 Model
-------

The standard deviation of VT is

   sigma_VT = C g(W, L) / sqrt(W L),   W and L in um,

where g is the product of factors that the kit's model applies to the mismatch
draw of that device type. In ``continuous/models_fet.spice`` of the kit, the
subcircuit ``sky130_fd_pr__nfet_01v8`` places its draw
(sw_mm_vth0 AGAUSS(0, 1, 1) / sqrt(l w mult)) inside delvto, which is then
multiplied by the three factors given in the table below.

.. list-table::
   :header-rows: 1

   * - Factor
     - nfet
     - pfet
   * - in 1/L
     - 0.064 / L + 0.992
     - 1
   * - in 1/W
     - 0.245 / W + 0.965
     - 1
   * - in 1/(W L)
     - 0.056 / (W L) + 0.999
     - 1

The subcircuit ``sky130_fd_pr__pfet_01v8`` has factors of the same kind, but
they multiply only its global shift. Its mismatch draw is added to delvto
outside them, so g = 1 for the pfet because that is what its model applies. A
test reads both delvto expressions from the kit and checks g against them.

One coefficient C per type is fitted by least squares on sigma with relative
residuals, so that C minimises the sum of (C f_i / s_i - 1)^2 over the lattice
sizes, where f_i = g / sqrt(W L) and s_i is the sample sigma. The closed form
is C = sum(f_i / s_i) / sum((f_i / s_i)^2). Relative residuals are used because
sigma spans up to a factor of 13 over the lattice and the check limit is relative.

A size outside the bounds of ``spec/dp8t_bounds.toml`` for the device's model is
refused with the value and the bounds file. A missing or garbled coefficient
file, or one whose coefficient is not a positive number, is refused with its
name.

2 Samples
---------

Every deck loads section ``tt_mm`` of ``sky130.lib.spice`` at 27 C. The devices
are biased at VGS 0.9 V, VDS 0.1 V and VSB 0 V, with every voltage negated for
the pfet, and carry the instance parameters that the kit's xschem symbol gives
(``views.INSTANCE_PARAMETERS``). VT is read as the BSIM4 operating-point
quantity vth, which ngspice reports positive for both types. Magnitudes are
stored, and a missing or unparsed value is refused with the deck and the
instance.

The kit's subcircuit evaluates AGAUSS in its parameters each time ngspice
expands an instance, so every instance of a deck draws its own value. One deck
therefore holds many samples on shared drain, gate, source and bulk nodes and
needs one operating point. The seed is fixed with ``.option seed=N`` in the
deck, which ngspice reads before the subcircuits are expanded, so the
``.spiceinit`` shared with the other runs is left as it is. Two runs of a
200-instance deck at nfet 0.42/0.15 um with seed 1 gave identical samples with
200 distinct values (sigma 58.74 mV), and a run with seed 2 shared none of the
200 values (sigma 57.56 mV). These runs called ``mismatch.run_deck`` once from
the command line at commit 1cff4d2 and are not kept.

ngspice keeps a copy of the model bins for every expanded instance, about
0.8 MB each, and its expansion slows past some 1,500 instances in one deck
(3.9 s for one instance, 7.3 s for 1,000, 13.7 s for 2,000 and 109 s for
6,000, one-off runs at nfet 0.42/0.15 um). Decks are therefore cut at 1,200
instances. The decks of one run are given in the table below. The lattice is
the one of ``characterise.sizes`` (6 widths by 5 lengths, log spaced over the
bounds), without its check and edge sizes.

.. list-table::
   :header-rows: 1

   * - Use
     - Sizes per type
     - Samples per size
     - Decks per type
     - Seeds
   * - Fit
     - 30 (lattice)
     - 200
     - 5 (6 sizes each)
     - 1 to 10
   * - Check
     - 4 (bound corners)
     - 1,000
     - 4 (one corner each)
     - 101 to 108

The decks are shared out over ``WORKERS`` run folders under
``build/mismatch/runs``, each running one ngspice with one thread.

3 Fitted coefficients
---------------------

The fitted coefficients are given in the table below, with the kit's matching
constant sw_mm_vth0 of ``continuous/models_global.spice`` for comparison (run:
``make mismatch`` with 2 workers in ``.ci/run`` on a clean clone of commit
78e4411, 2026-12-24; the run of the same code before that commit gave the same
figures). The largest lattice residual is the greatest
relative difference between C f_i and s_i over the 30 sizes. The standard error of a sigma from 200
samples is 5.0 %, so residuals of this size are expected.

.. list-table::
   :header-rows: 1

   * - Device
     - C (mV um)
     - Kit sw_mm_vth0 (mV um)
     - Largest lattice residual
   * - nfet
     - 3.3872
     - 3.356
     - 10.7 %
   * - pfet
     - 5.8633
     - 5.856
     - 9.9 %

4 Check at the bound corners
----------------------------

The model must give sigma within 10 % of the sigma of 1,000 samples at every
corner of the bounds of each type. The figures of the same run are given in
the table below, where the ratio is the model's sigma over the samples'.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Model (mV)
     - 1,000 samples (mV)
     - Ratio
   * - nfet
     - 0.42/0.15
     - 55.96
     - 52.10
     - 1.074
   * - nfet
     - 0.42/0.50
     - 16.22
     - 16.13
     - 1.006
   * - nfet
     - 2.0/0.15
     - 11.31
     - 11.25
     - 1.005
   * - nfet
     - 2.0/0.50
     - 4.35
     - 4.42
     - 0.984
   * - pfet
     - 0.42/0.15
     - 23.36
     - 22.77
     - 1.026
   * - pfet
     - 0.42/0.50
     - 12.79
     - 12.76
     - 1.003
   * - pfet
     - 1.0/0.15
     - 15.14
     - 15.33
     - 0.988
   * - pfet
     - 1.0/0.50
     - 8.29
     - 8.35
     - 0.993

Every corner is met. The worst is nfet 0.42/0.15 um at a ratio of 1.074. Most
of that gap is in the draw of seed 101 rather than in the model. A one-off deck
of the same 1,000 instances (seed 101) that printed each instance's delvto as
well as vth gave a delvto sigma of 52.36 mV, 5.6 % under the kit's
3.356 mV um x 4.147 / sqrt(0.063) = 55.45 mV, which is 2.5 standard errors of a
1,000-sample sigma. vth followed delvto with a slope of 0.995. Seeds 102 to 105
gave vth sigmas of 55.47, 55.61, 56.69 and 54.05 mV at that size.

The command exits non-zero when a corner misses and ``signoff/pending`` has no
row ``redportsizer:surrogate:mismatch_model``, or when every corner is met and
the row is still listed.

5 Plain fit
-----------

A form without g, A / sqrt(W L), was fitted in the same way to the same lattice
samples. Its sigma at the smallest nfet is given in the table below, from the
same run. For the pfet both forms are the same (A = C = 5.8633 mV um).

.. list-table::
   :header-rows: 1

   * - Form at nfet 0.42/0.15 um
     - Coefficient (mV um)
     - Sigma (mV)
     - Against 1,000 samples
   * - C g / sqrt(W L)
     - 3.3872
     - 55.96
     - +7.4 %
   * - A / sqrt(W L)
     - 6.0331
     - 24.04
     - -53.9 %

The plain form reads sigma at the smallest nfet less than half of the samples'
figure with relative residuals. How far it reads low depends on the weighting
of the fit, since with no g it can match either the small or the large sizes
but not both.

6 Second computations
---------------------

The following comparisons are tests in ``tests/test_mismatch.py``.

- The form at nfet and pfet 0.42/0.15 um with the kit's matching constants
  agrees with a hand calculation (55.446 mV and 23.331 mV), and the fitted
  coefficient of two points agrees with the closed form, its numbers written
  out in the test.
- The nfet factors agree with the kit's delvto expression evaluated at
  0.42/0.15 and 2.0/0.50 um, and the pfet's mismatch term is checked to lie
  outside its factors.
- The sigma of 200 samples at nfet 0.42/0.15 um (seed 1, 58.74 mV) agrees
  with the kit's 55.446 mV within 15 %. A sigma from 200 samples has a 5.0 %
  standard error, so the tolerance is three standard errors and still fails a
  factor of 2 or a missing g (4.15 at that size).

7 Cost
------

The mismatch step of ``.ci/run`` on the clean clone of commit 78e4411 took
83 s with 2 workers (82.5 s for the 18 decks, as the step reported). Earlier
runs of the same code before that commit took 79.3 to 85.8 s. All ran on a
machine that shows 8 cores to ``nproc``. Each ngspice used about 1.0 GB at its peak. The 34 tests of
``tests/test_mismatch.py`` took 6.4 s, of which one 200-instance deck takes
about 4 s.
