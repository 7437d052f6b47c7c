moscount loopgain
*------------------------------------------------------------------------------
* loopgain.sp  Loop gain of the replica's VG and VC loops
*------------------------------------------------------------------------------
.include ../cells/column.spice
.include line.inc

* Injection amplitudes: voltage and current at the VG break, then at the
* VC break
.param vg_volts = 0  vg_amps = 0  vc_volts = 0  vc_amps = 0

* The drawn replica at slow_cold finds no operating point with the
* configuration's 1 Tohm shunt; 10 Gohm settles it and is nothing at the
* loops' frequencies.
.option rshunt=1e10

*--- supplies -------------------------------------------------------------------
VSUPPLY   vdd_source  0          {vdd}
RSUPPLY   vdd_source  VDD        0.5
CSUPPLY   VDD         0          200p
VGROUND   VSS         0          0
IREP      VDD         IREP       20u

*--- replica, broken where its drivers meet the column lines ----------------------
* Each loop is broken between its pass device and the line (Middlebrook's
* double injection): a series voltage source and a current into the driver
* side.
XREP      IREP VG VC VBN VDD VSS vg_drive vc_drive   replica
VZG       VG          vg_drive   DC 0  AC {vg_volts}
IZG       0           vg_drive   DC 0  AC {vg_amps}
VZC       VC          vc_drive   DC 0  AC {vc_volts}
IZC       0           vc_drive   DC 0  AC {vc_amps}

*--- idle pixels on the column lines ---------------------------------------------
* One real pixel at each tap of each line. An idle pixel adds about 7 fF
* between VG and VC and a few fF of junctions, small against the replica's
* decoupling, and 64 latched pixels stall the operating point.
XLINEG    VG  vg1 vg2 vg3 vg4  line
XLINEC    VC  vc1 vc2 vc3 vc4  line
XP1       anode1 RST_N SEL EXP vg1 vc1 COL VDD VSS   pixel
XP2       anode2 RST_N SEL EXP vg2 vc2 COL VDD VSS   pixel
XP3       anode3 RST_N SEL EXP vg3 vc3 COL VDD VSS   pixel
XP4       anode4 RST_N SEL EXP vg4 vc4 COL VDD VSS   pixel

*--- column load and controls ------------------------------------------------------
IBN       VDD         IBN        10u
XLOAD     COL IBN VSS            colload
VRST      rst_source  0          {vdd}
RRST      rst_source  RST_N      1k
VEXP      exp_source  0          {vdd}
REXP      exp_source  EXP        1k
VSEL      sel_source  0          0
RSEL      sel_source  SEL        1k

.control
set num_threads=1

*--- four injections ------------------------------------------------------------------
* Tv = -v(driver side) / v(line side) under voltage injection, Ti = -i(driver)
* / i(line) under current injection, T = (Tv Ti - 1) / (Tv + Ti + 2).
alterparam vg_volts = 1
reset
ac dec 20 10 1g
let vg_tv = -v(vg_drive) / v(VG)
alterparam vg_volts = 0
alterparam vg_amps = 1
reset
ac dec 20 10 1g
let vg_line = -i(VZG)
let vg_ti = -(vg_line - 1) / vg_line
let vg_loop = ({ac1}.vg_tv * vg_ti - 1) / ({ac1}.vg_tv + vg_ti + 2)
alterparam vg_amps = 0
alterparam vc_volts = 1
reset
ac dec 20 10 1g
let vc_tv = -v(vc_drive) / v(VC)
alterparam vc_volts = 0
alterparam vc_amps = 1
reset
ac dec 20 10 1g
let vc_line = -i(VZC)
let vc_ti = -(vc_line - 1) / vc_line
let vc_loop = ({ac3}.vc_tv * vc_ti - 1) / ({ac3}.vc_tv + vc_ti + 2)
let vg_loop = {ac2}.vg_loop

*--- crossover and phase margin ----------------------------------------------------------
set failed = 0
foreach name vg vc
  let loop_db = db({$name}_loop)
  let loop_deg = 180 / pi * cph({$name}_loop)
  let dc_gain_db = loop_db[0]
  let dc_deg = loop_deg[0]
  let cross = 1e99
  let margin = 1e99
  meas ac cross when loop_db=0 fall=last
  if cross > 1e98
    set failed = 1
  else
    meas ac phase_at find loop_deg at=$&cross
    let margin = 180 + phase_at
    echo "{$name}_dc_gain_db = $&dc_gain_db"
    echo "{$name}_dc_deg = $&dc_deg"
    echo "{$name}_crossover_hz = $&cross"
    echo "{$name}_pm_deg = $&margin"
  end
end
if $failed = 1
  echo "loopgain: a crossover was not found"
end
.endc
.end
