moscount bias
*------------------------------------------------------------------------------
* bias.sp  Replica levels VG and VC at rest
*------------------------------------------------------------------------------

VSUPPLY   vdd_source  0          {vdd}
RSUPPLY   vdd_source  VDD        0.5
CSUPPLY   VDD         0          200p
VGROUND   VSS         0          0
IREP      VDD         IREP       20u
XDUT      IREP VG VC VDD VSS VG VC   replica

.tran 10n 20u 0 100n

.control
set num_threads=1
save v(VDD) v(VG) v(VC)
run

*--- levels after settling ----------------------------------------------------------
meas tran vdd_level avg v(VDD) from=18u to=20u
meas tran vg_level  avg v(VG)  from=18u to=20u
meas tran vc_level  avg v(VC)  from=18u to=20u
let headroom_v = vdd_level - vg_level
let overdrive_gate_v = vg_level - vc_level
echo "headroom_v = $&headroom_v"
echo "vg_vc_v = $&overdrive_gate_v"
.endc
.end
