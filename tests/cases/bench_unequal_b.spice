* ==============================================================================
* bench_unequal_b.spice
* dp8t_cell with port A and PU2 deliberately wider
* ==============================================================================

* The mirror of bench_unequal_a.spice: the weakest case of every bench is
* port B, side QB or Q high.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
XPU1   Q    QB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD1   Q    QB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XPU2   QB   Q   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.600 l=0.150 nf=1
XPD2   QB   Q   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.600 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.600 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
.ends dp8t_cell
