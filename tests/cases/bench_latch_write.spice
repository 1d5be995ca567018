* ==============================================================================
* bench_latch_write.spice
* Writable latch with set state margins and trip points
* ==============================================================================

* Q and QB sit at vdd * (0.5 +- margin), the start margin until a write
* begins and the end margin once it has. A bitline flips the latch when it
* falls below its trip point with its port's wordline on, seen through an RC
* lag; a lag longer than the ramp's last few mV moves the flip past the ramp.
.subckt dp8t_cell BLA BLBA BLB BLBB WLA WLB VDD VSS
+ start_margin=0.3 end_margin=0.3
+ trip_bla=0.3 trip_blba=0.4 trip_blb=0.5 trip_blbb=0.6
+ lag=10p

* wordlines on
bona   ona    VSS  v = 0.5 * (1 + tanh(100 * (v(WLA, VSS) / v(VDD, VSS) - 0.5)))
bonb   onb    VSS  v = 0.5 * (1 + tanh(100 * (v(WLB, VSS) / v(VDD, VSS) - 0.5)))

* bitlines through the lag
bsbla  sbla   VSS  v = v(BLA, VSS)
bsblba sblba  VSS  v = v(BLBA, VSS)
bsblb  sblb   VSS  v = v(BLB, VSS)
bsblbb sblbb  VSS  v = v(BLBB, VSS)
rbla   sbla   lbla   1k
rblba  sblba  lblba  1k
rblb   sblb   lblb   1k
rblbb  sblbb  lblbb  1k
cbla   lbla   VSS    {lag / 1k}
cblba  lblba  VSS    {lag / 1k}
cblb   lblb   VSS    {lag / 1k}
cblbb  lblbb  VSS    {lag / 1k}

* write of Q low and of QB low, 1 mV wide about each trip point
bwq    wq     VSS  v = v(ona, VSS) * 0.5 * (1 + tanh((trip_bla - v(lbla, VSS)) / 1m))
+                    + v(onb, VSS) * 0.5 * (1 + tanh((trip_blb - v(lblb, VSS)) / 1m))
bwqb   wqb    VSS  v = v(ona, VSS) * 0.5 * (1 + tanh((trip_blba - v(lblba, VSS)) / 1m))
+                    + v(onb, VSS) * 0.5 * (1 + tanh((trip_blbb - v(lblbb, VSS)) / 1m))

* state, held by the latch unless a write forces it
bstate state  VSS  v = tanh(50 * v(Q, QB) / v(VDD, VSS)) * (1 - v(wq, VSS) - v(wqb, VSS))
+                    + v(wqb, VSS) - v(wq, VSS)
bmar   margin VSS  v = start_margin + (end_margin - start_margin) * (v(wq, VSS) + v(wqb, VSS))

* Q and QB drive their nodes through 1k onto 10f, because .ic can't set a
* node that a B-source drives directly
bq     qd     VSS  v = v(VDD, VSS) * (0.5 + v(margin, VSS) * v(state, VSS))
bqb    qbd    VSS  v = v(VDD, VSS) * (0.5 - v(margin, VSS) * v(state, VSS))
rq     qd     Q    1k
rqb    qbd    QB   1k
cq     Q      VSS  10f
cqb    QB     VSS  10f
.ends dp8t_cell
