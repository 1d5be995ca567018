* device currents for the read-bump estimate of dp8t_cell
* ==============================================================================
* read_ratio.sp
* Single-device currents for the read-ratio hand calculation
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param dv=0.32

* access device, source at V(Q)
vdd vdd 0 1.8
vs  s   0 {dv}
xax vdd vdd s 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* pull-down, drain at V(Q)
vq  q   0 {dv}
xpd q vdd 0 0 sky130_fd_pr__nfet_01v8 w=1.00 l=0.15

* one inverter of the cell
vqi  qi 0 0.9
xpd2 qo qi 0   0   sky130_fd_pr__nfet_01v8 w=1.00 l=0.15
xpu2 qo qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

.control
set num_threads=1
foreach level 0.20 0.22 0.32
  alterparam dv=$level
  reset
  op
  print v(q)
  print i(vs) i(vq)
end
dc vqi 0 1.8 0.005
meas dc trip find v(qi) when v(qo)=v(qi)
.endc
.end
