* read current of dp8t_cell
* ==============================================================================
* read_current.sp
* Read current per port, both wordlines on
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

* Q low, so BLA and BLB discharge into Q
.nodeset v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
op

* state as QB - Q over the supply
let state = (v(xdut.qb) - v(xdut.q)) / v(vdd)
print v(xdut.q) v(xdut.qb)
if state gt 0.5
  let read_current_a_ua = -i(vbla) * 1e6
  let read_current_b_ua = -i(vblb) * 1e6
  let read_current_ua   = min(read_current_a_ua, read_current_b_ua)
  print read_current_a_ua read_current_b_ua
  print read_current_ua
else
  echo "read_current.sp: the cell does not hold Q low with both wordlines on"
end
.endc
.end
