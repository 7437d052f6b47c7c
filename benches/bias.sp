moscount bias
*------------------------------------------------------------------------------
* bias.sp  Replica levels VG, VC and VBN at rest
*------------------------------------------------------------------------------

VSUPPLY   vdd_source  0          {vdd}
RSUPPLY   vdd_source  VDD        0.5
CSUPPLY   VDD         0          200p
VGROUND   VSS         0          0
IREP      VDD         IREP       20u
XDUT      IREP VG VC VBN VDD VSS VG VC   replica

*--- VBN probes -------------------------------------------------------------------
* The diode sits inside the replica, so its current is read from a copy of
* it held at the same gate and drain voltage. The pixel's copy sees its drain
* at 2 V.
EDIODE    diode_hold   VSS          VBN  VSS  1
VDIODE    diode_hold   diode_drain  0
XDIODE    diode_drain  VBN  VSS  VSS  sg13_hv_nmos  w=4u  l=2u  ng=4  m=1
VCOPY     copy_drain   VSS          2
XCOPY     copy_drain   VBN  VSS  VSS  sg13_hv_nmos  w=1u  l=2u  ng=1  m=1

.tran 10n 20u 0 100n

.control
set num_threads=1
save v(VDD) v(VG) v(VC) v(VBN) i(VDIODE) i(VCOPY)
run

*--- levels after settling ----------------------------------------------------------
meas tran vdd_level avg v(VDD) from=18u to=20u
meas tran vg_level  avg v(VG)  from=18u to=20u
meas tran vc_level  avg v(VC)  from=18u to=20u
meas tran vbn_v     avg v(VBN) from=18u to=20u
let headroom_v = vdd_level - vg_level
let overdrive_gate_v = vg_level - vc_level
echo "headroom_v = $&headroom_v"
echo "vg_vc_v = $&overdrive_gate_v"

*--- VBN reference ----------------------------------------------------------------------
meas tran diode_amps avg i(VDIODE) from=18u to=20u
meas tran copy_amps  avg i(VCOPY)  from=18u to=20u
let vbn_diode_ua = diode_amps * 1e6
let vbn_copy_ua = -copy_amps * 1e6
let vbn_copy_err_pct = 100 * (vbn_copy_ua / 4 - 1)
echo "vbn_diode_ua = $&vbn_diode_ua"
echo "vbn_copy_ua = $&vbn_copy_ua"
echo "vbn_copy_err_pct = $&vbn_copy_err_pct"
.endc
.end
