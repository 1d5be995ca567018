* N-curve of dp8t_cell
* ==============================================================================
* ncurve.sp
* Current injected at Q against Q, in the read condition
* ==============================================================================

* supplies, both wordlines on, all four bitlines at the supply
vdd    vdd    0  {vdd}
vss    vss    0  0
vbla   bla    0  {vdd}
vblba  blba   0  {vdd}
vblb   blb    0  {vdd}
vblbb  blbb   0  {vdd}
vwla   wla    0  {vdd}
vwlb   wlb    0  {vdd}

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

* the forcing source holds Q through 1 mOhm; QB follows the QB half
vforceq  forceq  0        0
rforceq  forceq  xdut.q   1e-3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let supply = v(vdd)
set supply = $&supply
dc vforceq 0 $supply 1m
wrdata ncurve.dat v(xdut.q) i(vforceq)
.endc
.end
