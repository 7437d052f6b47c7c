*------------------------------------------------------------------------------
* pixel.spice  SPAD pixel: quench, shaper, counter, follower
*------------------------------------------------------------------------------

.subckt pixel ANODE RST_N SEL EXP VG VC COL VDD VSS

*--- blocks ---------------------------------------------------------------------
Xquench    ANODE PULSE VDD VSS                      quench
Xshaper    PULSE EXP WIN WIN_N CRST VG VDD VSS RST_N  shaper
Xcounter   WIN WIN_N CRST RST_N VC OUT VDD VSS VG  counter
Xfollower  OUT SEL COL VDD VSS                      follower

.ends pixel
