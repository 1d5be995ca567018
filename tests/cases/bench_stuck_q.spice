* ==============================================================================
* bench_stuck_q.spice
* dp8t_cell with Q deliberately stuck high
* ==============================================================================

* PU1 and PD1 take their gate from VSS instead of QB, so Q can't be held low
* or written low, and no bench can confirm the state it needs.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
XPU1   Q    VSS VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD1   Q    VSS VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XPU2   QB   Q   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD2   QB   Q   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
.ends dp8t_cell
