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
XCOL      IREP IBN VG VC COL VDD VSS   column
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
VRST      rst_source  0  PULSE(0 {vdd} 1.2u 1n 1n 1u 2u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 1.25u 1n 1n 1u 2u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- photon after the ramp ----------------------------------------------------------
VTRIG     TRIG  0  PWL(0 0  1.3u 0  1.30005u 1  1.30025u 1  1.3003u 0)

* The photon corners are breakpoints, so steps are fine there and grow to
* tmax during the ramp.
.tran 0.1n 1.32u 0 2n

.control
set num_threads=1
save v(ANODE) v(xdut.pulse) v(vex_level) v(vdd_level)

set armed_count = 0
foreach state 0 1
  alterparam start_quenched = $state
  reset
  run

*--- judge one start ----------------------------------------------------------------
  let armed = 0
  let level_low = 0.1 * v(vex_level)[0]
  let level_pulse = 0.5 * v(vdd_level)[0]
  meas tran anode_before max  v(ANODE) from=1.25u to=1.2999u
  meas tran pulse_before find v(xdut.pulse) at=1.2999u
  meas tran pulse_after  max  v(xdut.pulse) from=1.3u to=1.31u
  let armed = (anode_before lt level_low) & (pulse_before lt level_pulse) & (pulse_after gt level_pulse)
  echo "start $state anode $&anode_before pulse $&pulse_after"
  if armed
    let count = $armed_count + 1
    set armed_count = "$&count"
  end
  destroy all
end

if $armed_count = 2
  echo "armed = 1"
else
  echo "armed = 0"
end
.endc
.end
