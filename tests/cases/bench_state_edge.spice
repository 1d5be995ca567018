* ==============================================================================
* bench_state_edge.spice
* Latch whose states sit a set margin from mid-rail
* ==============================================================================

* Two behavioural inverters hold Q and QB at vdd * (0.5 +- margin), so
* (Q - QB) / vdd is 2 * margin in either state. The tests set margin just
* either side of the quarter supply that the benches need to confirm a state.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS margin=0.25
bq     Q    VSS  v = v(VDD, VSS) * (0.5 - margin * tanh(50 * (v(QB, VSS) - v(VDD, VSS) / 2)))
bqb    QB   VSS  v = v(VDD, VSS) * (0.5 - margin * tanh(50 * (v(Q, VSS) - v(VDD, VSS) / 2)))
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
.ends dp8t_cell
