* read current of dp8t_cell
* ==============================================================================
* read_current.sp
* Read current of both ports and stored values
* ==============================================================================

* stored value: 0 holds Q low, 1 holds Q high
.param stored = 0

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

* Q low reads BLA and BLB through Q, Q high reads BLBA and BLBB through QB
.nodeset v(xdut.q)={vdd * stored} v(xdut.qb)={vdd * (1 - stored)}

.control
set num_threads=1
let port_a = vector(2) * 0
let port_b = vector(2) * 0
let states = vector(2) * 0
set store = $curplot

foreach stored 0 1
  alterparam stored = $stored
  reset
  op
  print v(xdut.q) v(xdut.qb)

  * state as QB - Q over the supply, positive when it holds its value
  let state = (1 - 2 * $stored) * (v(xdut.qb) - v(xdut.q)) / v(vdd)

  * current drawn from the bitline on the low side
  let read_a = -((1 - $stored) * i(vbla) + $stored * i(vblba))
  let read_b = -((1 - $stored) * i(vblb) + $stored * i(vblbb))

  set run = $curplot
  setplot $store
  let states[$stored] = {$run}.state
  let port_a[$stored] = {$run}.read_a
  let port_b[$stored] = {$run}.read_b
end

if vecmin(states) gt 0.5
  let read_current_a_q_ua  = port_a[0] * 1e6
  let read_current_b_q_ua  = port_b[0] * 1e6
  let read_current_a_qb_ua = port_a[1] * 1e6
  let read_current_b_qb_ua = port_b[1] * 1e6
  let read_current_ua      = min(vecmin(port_a), vecmin(port_b)) * 1e6
  print read_current_a_q_ua read_current_b_q_ua read_current_a_qb_ua read_current_b_qb_ua
  print read_current_ua
else
  echo "read_current.sp: the cell does not hold both stored values with both wordlines on"
  print states
end
.endc
.end
