..
   ==============================================================================
   read_ratio.rst
   Hand calculation of the read ratio of dp8t_cell
   ==============================================================================

Read ratio of dp8t_cell
=======================

This note is the record of the hand choice that ``cells/dp8t/sizing.toml`` held
before the sizer's pick replaced it. The hand choice kept the planning sizing
of the cell (PD 1.00/0.15, PU 0.42/0.15, AX 0.42/0.15 um), and the note checks
by hand that it reads without upsetting the cell when both wordlines of a row
are on. The sizing is now the pick of ``make size`` (PD 0.785/0.150, PU
0.420/0.180, AX 0.640/0.260 um, ``doc/search.rst``), and its figures are in
``doc/benches.rst`` Section 8.

1 Ratios
--------

The cell ratio is the strength of the pull-down against one access device. The
ratios of the sizing are given in the table below.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Expression
     - Value
   * - cell ratio, one port
     - (W/L)PD / (W/L)AX = 6.67 / 2.80
     - 2.38
   * - cell ratio, both ports
     - (W/L)PD / (2 (W/L)AX)
     - 1.19
   * - pull-up ratio
     - (W/L)PU / (W/L)AX = 2.80 / 2.80
     - 1.00

A true dual-port cell must read with both access pairs pulling the low node up
at once, so the ratio that matters is the one for both ports. It is half the
single-port figure, and a single-port rule of thumb (a cell ratio above about
1.2 to 2) is therefore met only at its lower end.

2 Read bump
-----------

With Q low and both wordlines on, the node Q settles where the pull-down current
equals the current of the two access devices. The pull-down is in its linear
region and each access device is saturated with its source at Q. The currents
below come from ngspice operating points of single devices at tt, 27 C and
1.8 V (``ngspice -b doc/read_ratio.sp`` from the project root, run at commit
5be3a0b on 2026-12-24).

.. list-table::
   :header-rows: 1

   * - V(Q)
     - ID(PD), VGS = 1.8 V, VDS = V(Q)
     - 2 ID(AX), VGS = VDS = 1.8 V - V(Q)
   * - 0.20 V
     - 211 uA
     - 272 uA
   * - 0.22 V
     - 228 uA
     - 262 uA
   * - 0.32 V
     - 303 uA
     - 215 uA

Interpolating the difference linearly between 0.22 V and 0.32 V gives a read
bump of about 0.25 V. The inverter of the cell switches at 0.78 V (a DC sweep of
one PU and PD pair in the same deck), so the bump stays about 0.53 V below the
switching point. The read SNM must be taken from the butterfly bench, because
this estimate says nothing of the slope of the curves, but it shows that the
sizing is not close to a read upset at the typical corner.

3 Write
-------

A pull-up ratio of 1.00 lets one access device overpower the PMOS that holds
the high node. The write trip is measured by the ``write_trip`` bench with the
other port's wordline off, which is the harder case.
