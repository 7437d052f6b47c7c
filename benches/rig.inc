*------------------------------------------------------------------------------
* rig.inc  Supplies, column and SPAD for one pixel
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include spad.inc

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

*--- SPAD -----------------------------------------------------------------------
VHV       hv_source   0          {15.5 + vex}
RHV       hv_source   CATH       100
CHV       CATH        0          1p
XSPAD     CATH ANODE TRIG        spad
