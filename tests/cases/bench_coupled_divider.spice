* ==============================================================================
* bench_coupled_divider.spice
* dp8t_cell with a known coupling and victim load
* ==============================================================================

* BLBA falling dips a floating BLBB by vdd * 4 / (4 + 60 + own) with the
* capacitances in fF. The 60 fF load dwarfs the access device's own drain
* capacitance, so the dip lands close to vdd * 4 / 64.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
XPU1   Q    QB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD1   Q    QB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XPU2   QB   Q   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.420 l=0.150 nf=1
XPD2   QB   Q   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1.000 l=0.150 nf=1
XAXA1  BLA  WLA Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXA2  BLBA WLA QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB1  BLB  WLB Q    VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1
XAXB2  BLBB WLB QB   VSS  sky130_fd_pr__nfet_01v8  w=0.420 l=0.150 nf=1

* coupling and victim load
CC     BLBA BLBB  4f
CF     BLBB VSS  60f
.ends dp8t_cell
