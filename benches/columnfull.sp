moscount columnfull
*------------------------------------------------------------------------------
* columnfull.sp  Step of a column whose 64 pixels fire at once
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include spad.inc
.include line.inc

.param period = 20n

* Two drawn columns at slow_cold find no operating point with the
* configuration's 1 Tohm shunt; 10 Gohm settles them. It leaks about 0.6 mV
* from OUT over the run, the same in both columns, which the comparison
* cancels.
.option rshunt=1e10

VGROUND   VSS         0          0
VHV       hv_source   0          {15.5 + vex}

*--- column B, one pixel at the far end -----------------------------------------------
VSUPPLYB  vdd_sourceB  0          {vdd}
RSUPPLYB  vdd_sourceB  VDDB       0.5
CSUPPLYB  VDDB         0          200p
IREPB     VDDB         IREPB      20u
IBNB      VDDB         IBNB       10u
XCOLB     IREPB IBNB VGB VCB VBNB COLB VDDB VSS   column
CCOLB     COLB         VSS        2p
XLINEGB   VGB  vgb1 vgb2 vgb3 vgb_far  line
XLINECB   VCB  vcb1 vcb2 vcb3 vcb_far  line

XB1       ANODEB1 RSTB1 SELB1 EXPB1 vgb_far vcb_far COLB VDDB VSS   pixel
RRSTB1    rst_source  RSTB1     1k
REXPB1    exp_source  EXPB1     1k
RSELB1    sel_source  SELB1     1k
RHVB1     hv_source   CATHB1    100
CHVB1     CATHB1     0          1p
XSPADB1   CATHB1 ANODEB1 TRIG  spad

*--- column C, 64 pixels firing together ---------------------------------------------
VSUPPLYC  vdd_sourceC  0          {vdd}
RSUPPLYC  vdd_sourceC  VDDC       0.5
CSUPPLYC  VDDC         0          200p
IREPC     VDDC         IREPC      20u
IBNC      VDDC         IBNC       10u
XCOLC     IREPC IBNC VGC VCC VBNC COLC VDDC VSS   column
CCOLC     COLC         VSS        2p

* One real pixel sits at the far end. The other 63 fire at the same instant,
* so they draw copies of its VG and VC currents: 16 at each of the first
* three taps and 15 beside it.
XLINEGC   VGC  vgc1 vgc2 vgc3 vgc_far  line
XLINECC   VCC  vcc1 vcc2 vcc3 vcc_far  line
VMEASG    vgc_far    vg_pixel   0
VMEASC    vcc_far    vc_pixel   0
FVG1      vgc1          VSS  VMEASG  16
FVG2      vgc2          VSS  VMEASG  16
FVG3      vgc3          VSS  VMEASG  16
FVG4      vgc_far       VSS  VMEASG  15
FVC1      vcc1          VSS  VMEASC  16
FVC2      vcc2          VSS  VMEASC  16
FVC3      vcc3          VSS  VMEASC  16
FVC4      vcc_far       VSS  VMEASC  15

XC1       ANODEC1 RSTC1 SELC1 EXPC1 vg_pixel vc_pixel COLC VDDC VSS   pixel
RRSTC1    rst_source  RSTC1     1k
REXPC1    exp_source  EXPC1     1k
RSELC1    sel_source  SELC1     1k
RHVC1     hv_source   CATHC1    100
CHVC1     CATHC1     0          1p
XSPADC1   CATHC1 ANODEC1 TRIG  spad

*--- controls, 1 kohm into each pixel ----------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd})
VSEL      sel_source  0  0

*--- photons on every SPAD at once -------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n {period} 8)

.tran 0.1n 1.7u 0 0.2n

.control
set num_threads=1
save v(xb1.out) v(xc1.out)

*--- each of 8 windows at each period ----------------------------------------------------
* OUT is read 1 ns before each photon and 1 ns before the ninth slot. The
* figure is the worst single window, because the first of a burst loses most.
set failed = 0
let worst_pct = 0
foreach slot 20 200
  alterparam period = {$slot}n
  reset
  let stop_time = (100 + 8 * $slot) * 1n
  tran 0.1n $&stop_time 0 0.2n
  let mean_pct = 0
  let window = 0
  while window < 8
    let before = (99 + window * $slot) * 1n
    let after = before + $slot * 1n
    let b_before = 1e99
    let b_after = 1e99
    let c_before = 1e99
    let c_after = 1e99
    meas tran b_before find v(xb1.out) at=$&before
    meas tran b_after  find v(xb1.out) at=$&after
    meas tran c_before find v(xc1.out) at=$&before
    meas tran c_after  find v(xc1.out) at=$&after
    if max(max(b_before, b_after), max(c_before, c_after)) > 1e98
      set failed = 1
    else
      let shift_pct = 100 * ((c_before - c_after) / (b_before - b_after) - 1)
      let worst_pct = max(worst_pct, abs(shift_pct))
      let mean_pct = mean_pct + shift_pct / 8
    end
    let window = window + 1
  end
  echo "step_shift64_{$slot}ns_mean_pct = $&mean_pct"
  destroy all
end

if $failed = 0
  echo "step_shift64_pct = $&worst_pct"
else
  echo "columnfull: a measurement failed, no figures printed"
end
.endc
.end
