* port coupling of dp8t_cell
* ==============================================================================
* port_coupling.sp
* Floating bitline dip from the other port's edge
* ==============================================================================

* aggressor cases: 0 BLA, 1 BLBA, 2 BLB, 3 BLBB
.param case   = 0
.param port_a = {case < 2}
.param tedge  = 0.5n
.param tfall  = 0.1n

* supplies, both wordlines off
vdd    vdd    0  {vdd}
vss    vss    0  0
vwla   wla    0  0
vwlb   wlb    0  0

* bitline waveforms, the aggressor falls from vdd to 0
vbla   bla_wave   0  pwl(0 {vdd} {tedge} {vdd} {tedge + tfall} {vdd * (case != 0)})
vblba  blba_wave  0  pwl(0 {vdd} {tedge} {vdd} {tedge + tfall} {vdd * (case != 1)})
vblb   blb_wave   0  pwl(0 {vdd} {tedge} {vdd} {tedge + tfall} {vdd * (case != 2)})
vblbb  blbb_wave  0  pwl(0 {vdd} {tedge} {vdd} {tedge + tfall} {vdd * (case != 3)})

* bitline drives, 1 S from each waveform
* The victim pair's drives have a gain of exactly zero, so that pair floats on
* the cell alone. Sources can't be removed between cases, and a .if around them
* stops ngspice from reading the kit's parameters.
gbla   0  bla   bla_wave   bla   {port_a}
gblba  0  blba  blba_wave  blba  {port_a}
gblb   0  blb   blb_wave   blb   {1 - port_a}
gblbb  0  blbb  blbb_wave  blbb  {1 - port_a}

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

* Every bitline and Q low are set for the operating point only. Without uic the
* .ic also reaches the extracted pieces of each net, and the transient starts
* with the victim pair floating at vdd.
.ic v(bla)={vdd} v(blba)={vdd} v(blb)={vdd} v(blbb)={vdd}
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
let dips    = vector(4) * 0
let offsets = vector(8) * 0
set store = $curplot

foreach case 0 1 2 3
  alterparam case = $case
  reset
  tran 5p 3.5n 0 5p

  * victim pair, the port without sources
  if $case lt 2
    let victim_true       = v(blb)
    let victim_complement = v(blbb)
  else
    let victim_true       = v(bla)
    let victim_complement = v(blba)
  end

  * level at the edge and lowest level in the 3 ns after it
  meas tran true_start_$case       find victim_true       at=0.5n
  meas tran complement_start_$case find victim_complement at=0.5n
  meas tran true_low_$case         min  victim_true       from=0.5n to=3.5n
  meas tran complement_low_$case   min  victim_complement from=0.5n to=3.5n
  let supply            = v(vdd)[0]
  let true_offset       = abs(true_start_$case - supply)
  let complement_offset = abs(complement_start_$case - supply)
  let dip               = max(true_start_$case - true_low_$case, complement_start_$case - complement_low_$case)

  set run = $curplot
  setplot $store
  let offsets[2 * $case]     = {$run}.true_offset
  let offsets[2 * $case + 1] = {$run}.complement_offset
  let dips[$case]            = {$run}.dip
end

* every victim starts within 10 mV of vdd
if vecmax(offsets) lt 0.01
  let coupled_bla_mv  = dips[0] * 1e3
  let coupled_blba_mv = dips[1] * 1e3
  let coupled_blb_mv  = dips[2] * 1e3
  let coupled_blbb_mv = dips[3] * 1e3
  let coupled_mv      = vecmax(dips) * 1e3
  print coupled_bla_mv coupled_blba_mv coupled_blb_mv coupled_blbb_mv
  print coupled_mv
else
  echo "port_coupling.sp: a floating bitline did not start within 10 mV of vdd"
  print offsets
end
.endc
.end
