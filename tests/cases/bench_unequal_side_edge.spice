* ==============================================================================
* bench_unequal_side_edge.spice
* Latch whose two states sit at their own margins
* ==============================================================================

* Two behavioural inverters hold Q at vdd * (0.5 - q_low) in the Q low state
* and at vdd * (0.5 + q_high) in the Q high state, with QB opposite, so
* |Q - QB| / vdd is 2 * q_low or 2 * q_high. The tests set one of them just
* either side of the quarter supply that the benches need to confirm a state.
* Each source drives its node through 1 mOhm, because a .nodeset can't hold a
* node that a voltage source sets, and the operating point then lands in
* either state.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS q_low=0.25 q_high=0.25
.param margin = {(q_low + q_high) / 2}
.param skew   = {(q_high - q_low) / 2}
bq     QS   VSS  v = v(VDD, VSS) * (0.5 + skew - margin * tanh(50 * (v(QB, VSS) - v(VDD, VSS) / 2)))
bqb    QBS  VSS  v = v(VDD, VSS) * (0.5 - skew - margin * tanh(50 * (v(Q, VSS) - v(VDD, VSS) / 2)))
RQ     QS   Q    1m
RQB    QBS  QB   1m
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
.ends dp8t_cell
