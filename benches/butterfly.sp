* butterfly of dp8t_cell
* ==============================================================================
* butterfly.sp
* Read and hold butterfly curves, Q and QB forced
* ==============================================================================

* supplies, both wordlines on
vdd    vdd    0  {vdd}
vss    vss    0  0
vbla   bla    0  {vdd}
vblba  blba   0  {vdd}
vblb   blb    0  {vdd}
vblbb  blbb   0  {vdd}
vwla   wla    0  {vdd}
vwlb   wlb    0  {vdd}

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

* forcing sources on the labelled nodes
* Each source reaches its node through a resistor that the control section
* switches between 1 mOhm (forcing) and 1 TOhm (released), because a voltage
* source can't be taken out of the circuit between sweeps.
vforceq   forceq   0        0
vforceqb  forceqb  0        0
rforceq   forceq   xdut.q   1e12
rforceqb  forceqb  xdut.qb  1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set supply = $&supply

* read curves
alter rforceq  = 1e-3
dc vforceq 0 $supply 5m
wrdata read_q.dat v(xdut.q) v(xdut.qb)
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $supply 5m
wrdata read_qb.dat v(xdut.q) v(xdut.qb)
alter rforceqb = 1e12

* hold curves
alter vwla dc = 0
alter vwlb dc = 0
alter rforceq  = 1e-3
dc vforceq 0 $supply 5m
wrdata hold_q.dat v(xdut.q) v(xdut.qb)
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $supply 5m
wrdata hold_qb.dat v(xdut.q) v(xdut.qb)
.endc
.end
