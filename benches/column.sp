moscount column
*------------------------------------------------------------------------------
* column.sp  Step of pixels sharing VG and VC against one alone
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include spad.inc
.include line.inc

* Two drawn columns at slow_cold, each with its VBN mirror, find no operating
* point with the configuration's 1 Tohm shunt; 10 Gohm settles them. It leaks
* the same from OUT in both columns, which the comparison cancels.
.option rshunt=1e10

VGROUND   VSS         0          0
VHV       hv_source   0          {15.5 + vex}

*--- column A, four pixels at the far end ---------------------------------------
VSUPPLYA  vdd_sourceA  0          {vdd}
RSUPPLYA  vdd_sourceA  VDDA       0.5
CSUPPLYA  VDDA         0          200p
IREPA     VDDA         IREPA      20u
IBNA      VDDA         IBNA       10u
XCOLA     IREPA IBNA VGA VCA VBNA COLA VDDA VSS   column
CCOLA     COLA         VSS        2p
XLINEGA   VGA  vga1 vga2 vga3 vga_far  line
XLINECA   VCA  vca1 vca2 vca3 vca_far  line

XA1       ANODEA1 RSTA1 SELA1 EXPA1 vga_far vca_far COLA VDDA VSS   pixel
RRSTA1    rst_source  RSTA1     1k
REXPA1    exp_source  EXPA1     1k
RSELA1    sel_source  SELA1     1k
RHVA1     hv_source   CATHA1    100
CHVA1     CATHA1     0          1p
XSPADA1   CATHA1 ANODEA1 TRIG  spad
XA2       ANODEA2 RSTA2 SELA2 EXPA2 vga_far vca_far COLA VDDA VSS   pixel
RRSTA2    rst_source  RSTA2     1k
REXPA2    exp_source  EXPA2     1k
RSELA2    sel_source  SELA2     1k
RHVA2     hv_source   CATHA2    100
CHVA2     CATHA2     0          1p
XSPADA2   CATHA2 ANODEA2 TRIG  spad
XA3       ANODEA3 RSTA3 SELA3 EXPA3 vga_far vca_far COLA VDDA VSS   pixel
RRSTA3    rst_source  RSTA3     1k
REXPA3    exp_source  EXPA3     1k
RSELA3    sel_source  SELA3     1k
RHVA3     hv_source   CATHA3    100
CHVA3     CATHA3     0          1p
XSPADA3   CATHA3 ANODEA3 TRIG  spad
XA4       ANODEA4 RSTA4 SELA4 EXPA4 vga_far vca_far COLA VDDA VSS   pixel
RRSTA4    rst_source  RSTA4     1k
REXPA4    exp_source  EXPA4     1k
RSELA4    sel_source  SELA4     1k
RHVA4     hv_source   CATHA4    100
CHVA4     CATHA4     0          1p
XSPADA4   CATHA4 ANODEA4 TRIG  spad

*--- column B, one pixel at the far end -----------------------------------------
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

*--- controls, 1 kohm into each pixel ----------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd})
VSEL      sel_source  0  0

*--- photons on every SPAD at once, 50 Mcps -----------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 8)

.tran 0.1n 280n 0 0.2n

.control
set num_threads=1
save v(xa1.out) v(xa2.out) v(xa3.out) v(xa4.out) v(xb1.out)
run

*--- mean step over 8 counts -------------------------------------------------------
* OUT is read 1 ns before the first photon and 1 ns before the ninth slot.
set failed = 0
foreach pixel a1 a2 a3 a4 b1
  let first_$pixel = 1e99
  let last_$pixel = 1e99
  meas tran first_$pixel find v(x{$pixel}.out) at=99n
  meas tran last_$pixel  find v(x{$pixel}.out) at=259n
  if first_$pixel > 1e98
    set failed = 1
  end
  if last_$pixel > 1e98
    set failed = 1
  end
end

if $failed = 0
  let step_shared = (first_a1 - last_a1 + first_a2 - last_a2 + first_a3 - last_a3 + first_a4 - last_a4) / 32
  let step_single = (first_b1 - last_b1) / 8
  let step_shift_pct = 100 * abs(step_shared / step_single - 1)
  let step_single_mv = step_single * 1000
  let step_shared_mv = step_shared * 1000
  echo "step_single_mv = $&step_single_mv"
  echo "step_shared_mv = $&step_shared_mv"
  echo "step_shift_pct = $&step_shift_pct"
else
  echo "column: a measurement failed, no figures printed"
end
.endc
.end
