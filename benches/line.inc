*------------------------------------------------------------------------------
* line.inc  VG or VC column line over 64 pixel pitches
*------------------------------------------------------------------------------

* TopMetal2, 3 um wide, 14.5 mohm/sq, 32 um pixel pitch: four sections of
* 16 pitches, each ending where its 16 pixels tap the line.
.param rsection = {16 * 32 / 3 * 0.0145}

.subckt line NEAR TAP1 TAP2 TAP3 FAR
R1   NEAR  TAP1  {rsection}
R2   TAP1  TAP2  {rsection}
R3   TAP2  TAP3  {rsection}
R4   TAP3  FAR   {rsection}
.ends line
