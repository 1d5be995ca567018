* bare operating point of dp8t_cell
* ==============================================================================
* bench_bare_op.sp
* Operating point with no nodeset, wordlines off
* ==============================================================================

* supplies, both wordlines off
vdd    vdd    0  {vdd}
vss    vss    0  0
vbla   bla    0  {vdd}
vblba  blba   0  {vdd}
vblb   blb    0  {vdd}
vblbb  blbb   0  {vdd}
vwla   wla    0  0
vwlb   wlb    0  0

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

.control
set num_threads=1
op
let bare_q_v  = v(xdut.q)
let bare_qb_v = v(xdut.qb)
print bare_q_v bare_qb_v
.endc
.end
