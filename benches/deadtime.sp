moscount deadtime
*------------------------------------------------------------------------------
* deadtime.sp  Dead time, quench time and peak VGS of one count
*------------------------------------------------------------------------------
.include rig.inc

*--- levels for the control block ------------------------------------------------
VLEVEL    vex_level   0          {vex}

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 20n 1n 1n 200n 400n)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 30n 1n 1n 200n 400n)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- photons at 60 ns and 80 ns ---------------------------------------------------
* The second photon is measured, one 20 ns period after the first.
VTRIG     TRIG  0  PWL(0 0  60n 0  60.05n 1  60.25n 1  60.3n 0
+                  80n 0  80.05n 1  80.25n 1  80.3n 0)

* The photon corners are breakpoints, so steps are fine there and grow to
* tmax in the holds.
.tran 10p 110n 0 0.1n

.control
set num_threads=1
save v(ANODE) v(TRIG) v(vex_level) v(VDD) v(VSS)
+    v(xdut.xquench.sense) v(xdut.xquench.arm) v(xdut.xquench.recharge)
+    v(xdut.xquench.anode_n) v(xdut.pulse) v(xdut.xquench.start_n)
+    v(xdut.xquench.delay1) v(xdut.xquench.hold_n) v(xdut.xquench.done)
+    v(xdut.xquench.done_n)
run

*--- dead and quench time -------------------------------------------------------
let level_high = 0.9 * v(vex_level)[0]
let level_low  = 0.1 * v(vex_level)[0]
meas tran photon_time when v(TRIG)=0.5 rise=1 from=75n
meas tran quench_time when v(ANODE)=$&level_high rise=1 from=79n
meas tran dead_time when v(ANODE)=$&level_low fall=1 from=79n
let quench_ns = (quench_time - photon_time) * 1e9
let dead_ns = (dead_time - photon_time) * 1e9

*--- peak VGS of the full-swing devices --------------------------------------------
* Taken gate to either channel end over the last cycle, because the avalanche
* edge lifts the gate of MN2 above VDD.
let vdd_node = v(VDD)
let vss_node = v(VSS)
let anode    = v(ANODE)
let sense    = v(xdut.xquench.sense)
let arm      = v(xdut.xquench.arm)
let recharge = v(xdut.xquench.recharge)
let anode_n  = v(xdut.xquench.anode_n)
let pulse    = v(xdut.pulse)
let start_n  = v(xdut.xquench.start_n)
let delay1   = v(xdut.xquench.delay1)
let hold_n   = v(xdut.xquench.hold_n)
let done     = v(xdut.xquench.done)
let done_n   = v(xdut.xquench.done_n)
let window = time ge 55n
let peaks = vector(22)
let peaks[0]  = vecmax(window * abs(arm - sense))
let peaks[1]  = vecmax(window * abs(arm - anode))
let peaks[2]  = vecmax(window * abs(recharge - anode))
let peaks[3]  = vecmax(window * abs(recharge - vss_node))
let peaks[4]  = vecmax(window * abs(sense - arm))
let peaks[5]  = vecmax(window * abs(sense - vdd_node))
let peaks[6]  = vecmax(window * abs(anode - anode_n))
let peaks[7]  = vecmax(window * abs(anode - vdd_node))
let peaks[8]  = vecmax(window * abs(anode - vss_node))
let peaks[9]  = vecmax(window * abs(anode_n - pulse))
let peaks[10] = vecmax(window * abs(anode_n - vdd_node))
let peaks[11] = vecmax(window * abs(anode_n - vss_node))
let peaks[12] = vecmax(window * abs(pulse - start_n))
let peaks[13] = vecmax(window * abs(pulse - vdd_node))
let peaks[14] = vecmax(window * abs(start_n - delay1))
let peaks[15] = vecmax(window * abs(delay1 - hold_n))
let peaks[16] = vecmax(window * abs(hold_n - done))
let peaks[17] = vecmax(window * abs(hold_n - recharge))
let peaks[18] = vecmax(window * abs(done - done_n))
let peaks[19] = vecmax(window * abs(done - recharge))
let peaks[20] = vecmax(window * abs(done_n - start_n))
let peaks[21] = vecmax(window * abs(recharge - start_n))
let vgs_peak_v = vecmax(peaks)

echo "dead_ns = $&dead_ns"
echo "quench_ns = $&quench_ns"
echo "vgs_peak_v = $&vgs_peak_v"
.endc
.end
