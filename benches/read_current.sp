* read current of dp8t_cell
* ==============================================================================
* read_current.sp
* Read current per port, both wordlines on
* ==============================================================================

* supplies
vdd   vdd   0  {vdd}
vss   vss   0  0
vbla  bla   0  {vdd}
vblba blba  0  {vdd}
vblb  blb   0  {vdd}
vblbb blbb  0  {vdd}
vwla  wla   0  {vdd}
vwlb  wlb   0  {vdd}

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
op
print v(xdut.q) v(xdut.qb) i(vbla) i(vblb)
let read_current_a_ua = -i(vbla)*1e6
print read_current_a_ua
.endc
.end
