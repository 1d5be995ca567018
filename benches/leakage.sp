* hold leakage of dp8t_cell
* ==============================================================================
* leakage.sp
* Hold leakage of both stored values, wordlines off
* ==============================================================================

* The default gmin of 1e-12 S adds about 14 pA at 1.8 V, as much as the
* devices leak, so it is lowered to 1e-15 S.
.option gmin=1e-15

* stored value: 0 holds Q low, 1 holds Q high
.param stored = 0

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

.nodeset v(xdut.q)={vdd * stored} v(xdut.qb)={vdd * (1 - stored)}

.control
set num_threads=1
let leaks  = vector(2) * 0
let states = vector(2) * 0
set store = $curplot

foreach stored 0 1
  alterparam stored = $stored
  reset
  op

  * state as Q - QB over the supply, positive when it holds its value
  let state = (2 * $stored - 1) * (v(xdut.q) - v(xdut.qb)) / v(vdd)

  * current drawn from the supply and the four bitlines
  let leak = -(i(vdd) + i(vbla) + i(vblba) + i(vblb) + i(vblbb))

  set run = $curplot
  setplot $store
  let states[$stored] = {$run}.state
  let leaks[$stored]  = {$run}.leak
end

if (vecmin(states) gt 0.5) and (vecmin(leaks) gt 0)
  let hold_leakage_q_low_pa  = leaks[0] * 1e12
  let hold_leakage_q_high_pa = leaks[1] * 1e12
  let hold_leakage_pa        = vecmax(leaks) * 1e12
  print hold_leakage_q_low_pa hold_leakage_q_high_pa
  print hold_leakage_pa
else
  echo "leakage.sp: the cell does not hold both stored values"
  print states leaks
end
.endc
.end
