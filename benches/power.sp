moscount power
*------------------------------------------------------------------------------
* power.sp  Pixel supply power at 50 Mcps, row not selected
*------------------------------------------------------------------------------
.include rig.inc

* The pixel's share of VG is counted too, because the replica makes VG
* from VDD.
VMEASD    VDD   vdd_pixel  0
VMEASG    VG    vg_pixel   0
XDUT      ANODE RST_N SEL EXP vg_pixel VC COL vdd_pixel VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd})
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- photons every 20 ns ----------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n)

.tran 0.1n 1.1u 0 1n

.control
set num_threads=1
save i(VMEASD) i(VMEASG) v(vdd_source)
run

let vdd_value = v(vdd_source)[0]

meas tran supply_current avg i(VMEASD) from=300n to=1.1u
meas tran gate_current   avg i(VMEASG) from=300n to=1.1u
let pixel_uw = (supply_current + gate_current) * vdd_value * 1e6
echo "pixel_uw = $&pixel_uw"
.endc
.end
