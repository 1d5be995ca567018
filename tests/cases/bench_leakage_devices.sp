* off devices of dp8t_cell holding Q low
* ==============================================================================
* bench_leakage_devices.sp
* Off currents of single devices at the cell's bias
* ==============================================================================

* Each device sits alone at the bias it has in the cell with Q low and both
* wordlines off, and its own source reads what it draws. Widths and lengths
* come from the parameters pu_w, pu_l, pd_w, pd_l, ax_w and ax_l, and the other
* instance parameters are those of the kit's xschem symbols.
.option gmin=1e-15

* PU1: drain at Q, gate at QB
vpu    pu_s   0  {vdd}
xpu    0      pu_s  pu_s  pu_s  sky130_fd_pr__pfet_01v8  L={pu_l} W={pu_w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* PD2: drain at QB, gate at Q
vpd    pd_d   0  {vdd}
xpd    pd_d   0     0     0     sky130_fd_pr__nfet_01v8  L={pd_l} W={pd_w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* AXA1 and AXB1: drain at the bitline, gate at the wordline, source at Q
vaxa   axa_d  0  {vdd}
xaxa   axa_d  0     0     0     sky130_fd_pr__nfet_01v8  L={ax_l} W={ax_w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vaxb   axb_d  0  {vdd}
xaxb   axb_d  0     0     0     sky130_fd_pr__nfet_01v8  L={ax_l} W={ax_w} nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
op
let pu_off_pa  = -i(vpu) * 1e12
let pd_off_pa  = -i(vpd) * 1e12
let ax_off_pa  = -(i(vaxa) + i(vaxb)) * 1e12
let sum_off_pa = pu_off_pa + pd_off_pa + ax_off_pa
print pu_off_pa pd_off_pa ax_off_pa
print sum_off_pa
.endc
.end
