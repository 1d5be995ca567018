* ==============================================================================
* bench_coupled_a.spice
* dp8t_cell with BLA coupled to BLB, BLB lightly loaded
* ==============================================================================

* The 2 fF between BLA and BLB is shared by both directions. BLB carries
* 20 fF and BLA 60 fF, so BLA falling dips a floating BLB about three times
* as far as BLB falling dips a floating BLA, and the worst aggressor is BLA.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
XPU1   Q    QB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD1   Q    QB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XPU2   QB   Q   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD2   QB   Q   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1

* coupling and victim loads
CC     BLA  BLB   2f
CFA    BLA  VSS  60f
CFB    BLB  VSS  20f
.ends dp8t_cell
