* thread count of an ngspice run
* ==============================================================================
* bench_threads.sp
* Prints the num_threads that the run folder's .spiceinit set
* ==============================================================================

* supplies, cell held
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
op
echo "run_threads = $num_threads"
.endc
.end
