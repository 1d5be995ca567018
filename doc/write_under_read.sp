* write of a word that the other port is reading, dp8t_cell
* ==============================================================================
* write_under_read.sp
* Shortest wordline pulse that writes under a read
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* the xschem netlist of the cell is a top-level body, so it is wrapped here
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
.include build/xschem/dp8t_cell.spice
.ends dp8t_cell
.temp 27
.param vdd=1.8 cbl=20f twl=1n wlb_on={vdd}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* port B reads Q = 1 on floating precharged bitlines
cblb  blb  0 {cbl}
cblbb blbb 0 {cbl}
vwlb  wlb  0 pwl(0 0 0.1n 0 0.15n {wlb_on} 10n {wlb_on})

* port A writes 0 through a 2 kohm driver stand-in
rbla   bla  dbla  2k
rblba  blba dblba 2k
cbla   bla  0     {cbl}
cblba  blba 0     {cbl}
vdbla  dbla  0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vdblba dblba 0 {vdd}
vwla   wla   0 pwl(0 0 0.6n 0 0.65n {vdd} {0.65n+twl} {vdd} {0.7n+twl} 0)

xdut bla blba blb blbb wla wlb vdd vss dp8t_cell

.ic v(xdut.q)={vdd} v(xdut.qb)=0 v(blb)={vdd} v(blbb)={vdd} v(bla)={vdd} v(blba)={vdd}

.control
set num_threads=1

* with the read of port B
foreach width 0.10n 0.15n 0.20n 0.22n 0.25n 0.30n
  alterparam twl=$width
  reset
  tran 5p 6n
  meas tran q_end find v(xdut.q) at=5.9n
  echo "reading twl=$width q_end=$&q_end"
end

* without it
alterparam wlb_on=0
foreach width 0.02n 0.05n 0.10n
  alterparam twl=$width
  reset
  tran 5p 6n
  meas tran q_end find v(xdut.q) at=5.9n
  echo "idle twl=$width q_end=$&q_end"
end
.endc
.end
