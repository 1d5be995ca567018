* write trip of dp8t_cell
* ==============================================================================
* write_trip.sp
* Bitline write trip, four quasi-static ramps
* ==============================================================================

* ramp cases: 0 port A side Q, 1 port A side QB, 2 port B side Q, 3 port B side QB
.param case   = 0
.param port_a = {case < 2}
.param side_q = {case == 0 || case == 2}
.param tstart = 20n
.param tramp  = 1u

* supplies, one wordline on
vdd    vdd    0  {vdd}
vss    vss    0  0
vwla   wla    0  {vdd * port_a}
vwlb   wlb    0  {vdd * (1 - port_a)}

* bitlines, the written one ramps from vdd to 0
vbla   bla    0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - port_a * side_q)})
vblba  blba   0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - port_a * (1 - side_q))})
vblb   blb    0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - (1 - port_a) * side_q)})
vblbb  blbb   0  pwl(0 {vdd} {tstart} {vdd} {tstart + tramp} {vdd * (1 - (1 - port_a) * (1 - side_q))})

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

* the ramped side starts high
.ic v(xdut.q)={vdd * side_q} v(xdut.qb)={vdd * (1 - side_q)}

.control
set num_threads=1
let trips  = vector(4) * 0
let starts = vector(4) * 0
let flips  = vector(4) * 0
set store = $curplot

foreach case 0 1 2 3
  alterparam case = $case
  reset
  tran 1n 1.04u 0 1n

  * state before the ramp and after it, as Q - QB over the supply
  let supply = v(vdd)[0]
  meas tran q_start_$case  find v(xdut.q)  at=15n
  meas tran qb_start_$case find v(xdut.qb) at=15n
  meas tran q_end_$case    find v(xdut.q)  at=1.04u
  meas tran qb_end_$case   find v(xdut.qb) at=1.04u
  let expected = 1 - 2 * (($case eq 1) or ($case eq 3))
  let before   = expected * (q_start_$case - qb_start_$case) / supply
  let after    = expected * (q_end_$case - qb_end_$case) / supply

  * ramped bitline where Q and QB cross, the three others held at vdd
  let ramped = v(bla) + v(blba) + v(blb) + v(blbb) - 3 * v(vdd)
  meas tran trip_$case find ramped when v(xdut.q)=v(xdut.qb)
  let trip = trip_$case

  set run = $curplot
  setplot $store
  let starts[$case] = {$run}.before
  let flips[$case]  = {$run}.after
  let trips[$case]  = {$run}.trip
end

* every ramp starts in its state and flips
if (vecmin(starts) gt 0.5) and (vecmax(flips) lt -0.5) and (vecmin(trips) gt 0)
  let write_trip_a_q_mv  = trips[0] * 1e3
  let write_trip_a_qb_mv = trips[1] * 1e3
  let write_trip_b_q_mv  = trips[2] * 1e3
  let write_trip_b_qb_mv = trips[3] * 1e3
  let write_trip_mv      = vecmin(trips) * 1e3
  print write_trip_a_q_mv write_trip_a_qb_mv write_trip_b_q_mv write_trip_b_qb_mv
  print write_trip_mv
else
  echo "write_trip.sp: a ramp did not start in its state or did not flip"
  print starts flips
end
.endc
.end
