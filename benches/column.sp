moscount column
*------------------------------------------------------------------------------
* column.sp  Step of pixels sharing VG and VC against one alone
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include spad.inc

VGROUND   VSS         0          0
VHV       hv_source   0          {15.5 + vex}

*--- column A ------------------------------------------------------------------
VSUPPLYA  vdd_sourceA  0          {vdd}
RSUPPLYA  vdd_sourceA  VDDA       0.5
CSUPPLYA  VDDA         0          200p
IREPA     VDDA         IREPA      20u
IBNA      VDDA         IBNA       10u
XCOLA     IREPA IBNA VGA VCA COLA VDDA VSS   column
CCOLA     COLA         VSS        2p

XA1       ANODEA1 RSTA1 SELA1 EXPA1 VGA VCA COLA VDDA VSS   pixel
RRSTA1    rst_source  RSTA1     1k
REXPA1    exp_source  EXPA1     1k
RSELA1    sel_source  SELA1     1k
RHVA1     hv_source   CATHA1    100
CHVA1     CATHA1     0          1p
XSPADA1   CATHA1 ANODEA1 TRIG  spad
XA2       ANODEA2 RSTA2 SELA2 EXPA2 VGA VCA COLA VDDA VSS   pixel
RRSTA2    rst_source  RSTA2     1k
REXPA2    exp_source  EXPA2     1k
RSELA2    sel_source  SELA2     1k
RHVA2     hv_source   CATHA2    100
CHVA2     CATHA2     0          1p
XSPADA2   CATHA2 ANODEA2 TRIG  spad
XA3       ANODEA3 RSTA3 SELA3 EXPA3 VGA VCA COLA VDDA VSS   pixel
RRSTA3    rst_source  RSTA3     1k
REXPA3    exp_source  EXPA3     1k
RSELA3    sel_source  SELA3     1k
RHVA3     hv_source   CATHA3    100
CHVA3     CATHA3     0          1p
XSPADA3   CATHA3 ANODEA3 TRIG  spad
XA4       ANODEA4 RSTA4 SELA4 EXPA4 VGA VCA COLA VDDA VSS   pixel
RRSTA4    rst_source  RSTA4     1k
REXPA4    exp_source  EXPA4     1k
RSELA4    sel_source  SELA4     1k
RHVA4     hv_source   CATHA4    100
CHVA4     CATHA4     0          1p
XSPADA4   CATHA4 ANODEA4 TRIG  spad

*--- column B ------------------------------------------------------------------
VSUPPLYB  vdd_sourceB  0          {vdd}
RSUPPLYB  vdd_sourceB  VDDB       0.5
CSUPPLYB  VDDB         0          200p
IREPB     VDDB         IREPB      20u
IBNB      VDDB         IBNB       10u
XCOLB     IREPB IBNB VGB VCB COLB VDDB VSS   column
CCOLB     COLB         VSS        2p

XB1       ANODEB1 RSTB1 SELB1 EXPB1 VGB VCB COLB VDDB VSS   pixel
RRSTB1    rst_source  RSTB1     1k
REXPB1    exp_source  EXPB1     1k
RSELB1    sel_source  SELB1     1k
RHVB1     hv_source   CATHB1    100
CHVB1     CATHB1     0          1p
XSPADB1   CATHB1 ANODEB1 TRIG  spad

*--- column C ------------------------------------------------------------------
VSUPPLYC  vdd_sourceC  0          {vdd}
RSUPPLYC  vdd_sourceC  VDDC       0.5
CSUPPLYC  VDDC         0          200p
IREPC     VDDC         IREPC      20u
IBNC      VDDC         IBNC       10u
XCOLC     IREPC IBNC VGC VCC COLC VDDC VSS   column
CCOLC     COLC         VSS        2p

* Column C holds one real pixel and takes the other 63 of a full column as
* copies of it, because all fire at the same instant: 63 times its VG and VC
* currents are drawn from the rails.
VMEASG     VGC         vg_pixel   0
VMEASC     VCC         vc_pixel   0
FWIN       VGC         VSS        VMEASG  63
FRETURN    VCC         VSS        VMEASC  63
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

*--- photons on every SPAD at once, 50 Mcps -----------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 8)

.tran 0.1n 280n 0 0.2n

.control
set num_threads=1
save v(xa1.out) v(xa2.out) v(xa3.out) v(xa4.out) v(xb1.out) v(xc1.out)
run

*--- mean step over 8 counts -------------------------------------------------------
* OUT is read 1 ns before the first photon and 1 ns before the ninth slot.
unlet first_a1 last_a1 first_a2 last_a2 first_a3 last_a3 first_a4 last_a4 first_b1 last_b1 first_c1 last_c1
meas tran first_a1 find v(xa1.out) at=99n
meas tran last_a1  find v(xa1.out) at=259n
meas tran first_a2 find v(xa2.out) at=99n
meas tran last_a2  find v(xa2.out) at=259n
meas tran first_a3 find v(xa3.out) at=99n
meas tran last_a3  find v(xa3.out) at=259n
meas tran first_a4 find v(xa4.out) at=99n
meas tran last_a4  find v(xa4.out) at=259n
meas tran first_b1 find v(xb1.out) at=99n
meas tran last_b1  find v(xb1.out) at=259n
meas tran first_c1 find v(xc1.out) at=99n
meas tran last_c1  find v(xc1.out) at=259n
let found = 0
if length(first_a1) > 0
  let found = found + 1
end
if length(last_a1) > 0
  let found = found + 1
end
if length(first_a2) > 0
  let found = found + 1
end
if length(last_a2) > 0
  let found = found + 1
end
if length(first_a3) > 0
  let found = found + 1
end
if length(last_a3) > 0
  let found = found + 1
end
if length(first_a4) > 0
  let found = found + 1
end
if length(last_a4) > 0
  let found = found + 1
end
if length(first_b1) > 0
  let found = found + 1
end
if length(last_b1) > 0
  let found = found + 1
end
if length(first_c1) > 0
  let found = found + 1
end
if length(last_c1) > 0
  let found = found + 1
end

if found = 12
  let step_shared = (first_a1 - last_a1 + first_a2 - last_a2 + first_a3 - last_a3 + first_a4 - last_a4) / 32
  let step_single = (first_b1 - last_b1) / 8
  let step_full   = (first_c1 - last_c1) / 8
  let step_shift_pct   = 100 * abs(step_shared / step_single - 1)
  let step_shift64_pct = 100 * abs(step_full / step_single - 1)
  let step_single_mv   = step_single * 1000
  let step_shared_mv   = step_shared * 1000
  let step_full_mv     = step_full * 1000
  echo "step_single_mv = $&step_single_mv"
  echo "step_shared_mv = $&step_shared_mv"
  echo "step_full_mv = $&step_full_mv"
  echo "step_shift_pct = $&step_shift_pct"
  echo "step_shift64_pct = $&step_shift64_pct"
else
  echo "column: a measurement failed, no figures printed"
end
.endc
.end
