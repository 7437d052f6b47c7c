*------------------------------------------------------------------------------
* pixel.spice  SPAD pixel: quench, shaper, counter, follower
*------------------------------------------------------------------------------

.subckt pixel ANODE RST_N SEL EXP VG VC COL VDD VSS

*--- blocks ---------------------------------------------------------------------
Xquench    ANODE PULSE VDD VSS                      quench
Xshaper    PULSE EXP WIN WIN_N CRST VG VDD VSS RST_N  shaper
Xcounter   WIN WIN_N CRST RST_N VC OUT VDD VSS VG  counter
Xfollower  OUT SEL COL VDD VSS                      follower

*--- estimated wire loads -------------------------------------------------------
* Taken out once the pixel is drawn and extracted. The loads of b and c
* sit in the counter schematic.
CwANODE    ANODE              VSS  6f
CwPULSE    PULSE              VSS  3f
CwWIN      WIN                VSS  2f
CwWIN_N    WIN_N              VSS  2f
CwCRST     CRST               VSS  2f
CwOUT      OUT                VSS  3f

.ends pixel
