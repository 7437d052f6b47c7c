moscount powerup
*------------------------------------------------------------------------------
* powerup.sp  Quench comes up armed after the supply ramp
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include spad.inc

* Starting state of the quench loop, 0 armed and 1 quenched
.param start_quenched = 0

*--- supplies -------------------------------------------------------------------
VSUPPLY   vdd_source  0          PWL(0 0  100n 0  1.1u {vdd})
RSUPPLY   vdd_source  VDD        0.5
CSUPPLY   VDD         0          200p
VGROUND   VSS         0          0
VLEVEL    vex_level   0          {vex}
VLEVELD   vdd_level   0          {vdd}

*--- column ---------------------------------------------------------------------
IREP      VDD         IREP       20u
IBN       VDD         IBN        10u
XCOL      IREP IBN VG VC VBN COL VDD VSS   column
CCOL      COL         VSS        2p

*--- SPAD -----------------------------------------------------------------------
* The high-voltage bias is up before VDD.
VHV       hv_source   0          {15.5 + vex}
RHV       hv_source   CATH       100
CHV       CATH        0          1p
XSPAD     CATH ANODE TRIG        spad

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- loop state at the start ------------------------------------------------------
* Quenched means the anode at the excess bias with MN2 off and the sense
* node up.
.ic v(ANODE)={start_quenched*vex} v(xdut.xquench.arm)=0
+   v(xdut.xquench.sense)={start_quenched*0.8}

*--- controls through 1 kohm, reset until the supply is up -------------------------
* The supply reaches 90% at 1.0 us. Exposure starts 0.55 us later, about four
* times the slowest settling of VBN on its decoupling, to leave room for the
* gate load of a full column of starved stages.
VRST      rst_source  0  PULSE(0 {vdd} 1.5u 1n 1n 1u 2u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 1.55u 1n 1n 1u 2u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- five photons after the ramp, 20 ns apart -------------------------------------
VTRIG     TRIG  0  PWL(0 0
+                  1.6u   0  1.60005u 1  1.60025u 1  1.6003u 0
+                  1.62u  0  1.62005u 1  1.62025u 1  1.6203u 0
+                  1.64u  0  1.64005u 1  1.64025u 1  1.6403u 0
+                  1.66u  0  1.66005u 1  1.66025u 1  1.6603u 0
+                  1.68u  0  1.68005u 1  1.68025u 1  1.6803u 0)

* The photon corners are breakpoints, so steps are fine there.
.tran 0.1n 1.7u 0 0.25n

.control
set num_threads=1
save v(ANODE) v(xdut.pulse) v(vex_level) v(vdd_level) v(xdut.out) v(VG) v(VC) v(VDD) v(VBN)

set armed_count = 0
set failed = 0
let first_err_pct = 0
let drift_mv = 0
let vbn_settle = 0
foreach state 0 1
  alterparam start_quenched = $state
  reset
  run

*--- judge one start ----------------------------------------------------------------
  let armed = 0
  let level_low = 0.1 * v(vex_level)[0]
  let level_pulse = 0.5 * v(vdd_level)[0]
  meas tran anode_before max  v(ANODE) from=1.55u to=1.5999u
  meas tran pulse_before find v(xdut.pulse) at=1.5999u
  meas tran pulse_after  max  v(xdut.pulse) from=1.6u to=1.61u
  let armed = (anode_before lt level_low) & (pulse_before lt level_pulse) & (pulse_after gt level_pulse)
  echo "start $state anode $&anode_before pulse $&pulse_after"
  if armed
    let count = $armed_count + 1
    set armed_count = "$&count"
  end

*--- first count and settled levels ----------------------------------------------------
* The steady step is the mean of the third to fifth counts.
  let out0 = 1e99
  let out1 = 1e99
  let out2 = 1e99
  let out5 = 1e99
  let vg_first = 1e99
  let vg_last = 1e99
  let vc_first = 1e99
  let vc_last = 1e99
  meas tran out0 find v(xdut.out) at=1.599u
  meas tran out1 find v(xdut.out) at=1.619u
  meas tran out2 find v(xdut.out) at=1.639u
  meas tran out5 find v(xdut.out) at=1.699u
  meas tran vg_first find v(VG) at=1.599u
  meas tran vg_last  find v(VG) at=1.699u
  meas tran vc_first find v(VC) at=1.599u
  meas tran vc_last  find v(VC) at=1.699u
  if max(max(max(out0, out1), max(out2, out5)), max(max(vg_first, vg_last), max(vc_first, vc_last))) > 1e98
    set failed = 1
  else
    let steady = (out2 - out5) / 3
    let first_err_pct = max(first_err_pct, 100 * abs((out0 - out1) / steady - 1))
    let drift_mv = max(drift_mv, 1000 * max(abs(vg_last - vg_first), abs(vc_last - vc_first)))
  end

*--- VBN settling ------------------------------------------------------------------------
* From the supply at 90% to the last time VBN leaves the 1% band around its
* level at the end of the run
  let supply_ready = 1e99
  let vbn_final = 1e99
  let vbn_inside = 1e99
  let supply_level = 0.9 * v(vdd_level)[0]
  meas tran supply_ready when v(VDD)=$&supply_level rise=1
  meas tran vbn_final find v(VBN) at=1.699u
  if max(supply_ready, vbn_final) > 1e98
    set failed = 1
  else
    let vbn_excess = abs(v(VBN) - vbn_final) - 0.01 * vbn_final
    meas tran vbn_inside when vbn_excess=0 cross=last
    if vbn_inside > 1e98
      set failed = 1
    else
      let vbn_settle = max(vbn_settle, vbn_inside - supply_ready)
    end
  end
  destroy all
end

if $armed_count = 2
  echo "armed = 1"
else
  echo "armed = 0"
end
if $failed = 0
  let vbn_settle_us = vbn_settle * 1e6
  echo "first_count_err_pct = $&first_err_pct"
  echo "bias_drift_mv = $&drift_mv"
  echo "vbn_settle_us = $&vbn_settle_us"
else
  echo "powerup: an OUT, bias or VBN sample failed, no first-count or settling figure printed"
end
.endc
.end
