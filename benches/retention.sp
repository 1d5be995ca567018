* data retention voltage of dp8t_cell
* ==============================================================================
* retention.sp
* Hold curves at supplies 10 mV apart, scanning down
* ==============================================================================

* Near the retention voltage the devices carry femtoamperes, so the default
* gmin of 1e-12 S and a released forcing resistor of 1 TOhm would each hold a
* node in place of the cell; gmin is lowered to 1e-15 S and the resistor is
* released to 1e18 Ohm.
.option gmin=1e-15

* supplies, both wordlines off, bitlines at the supply
vdd    vdd    0  {vdd}
vss    vss    0  0
vbla   bla    0  {vdd}
vblba  blba   0  {vdd}
vblb   blb    0  {vdd}
vblbb  blbb   0  {vdd}
vwla   wla    0  0
vwlb   wlb    0  0

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

* forcing sources on the labelled nodes, switched between 1 mOhm and 1e18 Ohm
vforceq   forceq   0        0
vforceqb  forceqb  0        0
rforceq   forceq   xdut.q   1e18
rforceqb  forceqb  xdut.qb  1e18

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let top = v(vdd)
set top = $&top
let steps = floor((top - 0.05) / 0.01 + 0.5) + 1
set steps = $&steps
echo "retention_steps = $steps"

* Every source that the supply feeds is moved with alter, so no reset is
* needed between steps. The counters are shell variables, because each dc
* analysis makes a new current plot and leaves the earlier vectors behind.
set index = 0
repeat $steps
  let supply = $top - $index * 0.01
  set supply = $&supply
  alter vdd   dc = $supply
  alter vbla  dc = $supply
  alter vblba dc = $supply
  alter vblb  dc = $supply
  alter vblbb dc = $supply
  alter rforceq  = 1e-3
  dc vforceq 0 $supply 5m
  wrdata hold_q_{$index}.dat v(xdut.q) v(xdut.qb)
  alter rforceq  = 1e18
  alter rforceqb = 1e-3
  dc vforceqb 0 $supply 5m
  wrdata hold_qb_{$index}.dat v(xdut.q) v(xdut.qb)
  alter rforceqb = 1e18
  let next = $index + 1
  set index = $&next
end
.endc
.end
