* ==============================================================================
* bench_coupled_b.spice
* dp8t_cell with BLBB coupled to BLBA, BLBA lightly loaded
* ==============================================================================

* The mirror of bench_coupled_a.spice on the complement bitlines. BLBA
* carries 20 fF and BLBB 60 fF, so the worst aggressor is BLBB of port B.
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
CC     BLBB BLBA  2f
CFA    BLBA VSS  20f
CFB    BLBB VSS  60f
.ends dp8t_cell
