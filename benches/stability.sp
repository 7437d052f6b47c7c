moscount stability
*------------------------------------------------------------------------------
* stability.sp  Replica loops after load steps on VG and VC
*------------------------------------------------------------------------------
.include ../cells/column.spice

*--- supplies -------------------------------------------------------------------
VSUPPLY   vdd_source  0          {vdd}
RSUPPLY   vdd_source  VDD        0.5
CSUPPLY   VDD         0          200p
VGROUND   VSS         0          0

*--- column ---------------------------------------------------------------------
IREP      VDD         IREP       20u
IBN       VDD         IBN        10u
XCOL      IREP IBN VG VC VBN COL VDD VSS   column
CCOL      COL         VSS        2p

*--- loads ----------------------------------------------------------------------
* 83 uA is the WIN current of 64 pixels at 50 Mcps, taken from VG; 11.5 uA
* is the charge that 64 pixels at 50 Mcps return into VC.
IVG       VG          VSS        PULSE(0 83u   2u 2n 2n 4u 20u)
IVC       VSS         VC         PULSE(0 11.5u 8u 2n 2n 4u 20u)

.tran 1n 14u 0 2n

.control
set num_threads=1
save v(VG) v(VC)
run

* Overshoot is taken after the first extreme, against the settled level.

*--- VG step ---------------------------------------------------------------------
meas tran vg_idle  avg v(VG) from=1.5u to=2u
meas tran vg_final avg v(VG) from=5.5u to=6u
meas tran vg_low   min v(VG) from=2u to=6u
let vg_near = vg_low + 0.02 * (vg_idle - vg_low)
meas tran vg_turn  when v(VG)=$&vg_near fall=1 from=2u
meas tran vg_high  max v(VG) from=$&vg_turn to=6u
let vg_drop_mv = (vg_idle - vg_low) * 1000
let vg_shift_mv = (vg_idle - vg_final) * 1000
let vg_overshoot_pct = 100 * max(vg_high - vg_final, 0) / (vg_final - vg_low)

*--- VC step ---------------------------------------------------------------------
meas tran vc_idle  avg v(VC) from=7.5u to=8u
meas tran vc_final avg v(VC) from=11.5u to=12u
meas tran vc_high  max v(VC) from=8u to=12u
let vc_near = vc_high - 0.02 * (vc_high - vc_idle)
meas tran vc_turn  when v(VC)=$&vc_near rise=1 from=8u
meas tran vc_low   min v(VC) from=$&vc_turn to=12u
let vc_rise_mv = (vc_high - vc_idle) * 1000
let vc_shift_mv = (vc_final - vc_idle) * 1000
let vc_overshoot_pct = 100 * max(vc_final - vc_low, 0) / (vc_high - vc_final)

echo "vg_drop_mv = $&vg_drop_mv"
echo "vg_shift_mv = $&vg_shift_mv"
echo "vg_overshoot_pct = $&vg_overshoot_pct"
echo "vc_rise_mv = $&vc_rise_mv"
echo "vc_shift_mv = $&vc_shift_mv"
echo "vc_overshoot_pct = $&vc_overshoot_pct"
.endc
.end
