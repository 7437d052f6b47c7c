moscount tile
*------------------------------------------------------------------------------
* tile.sp  Step of one pixel tile over 32 counts
*------------------------------------------------------------------------------
.include ../build/netlist/replica.spice
.include ../build/netlist/colload.spice
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 30n 1n 1n 10u 20u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 60n 1n 1n 10u 20u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- 32 photons every 20 ns -------------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 32)

.tran 10p 740n 0 0.25n

.control
set num_threads=1
save v(xdut.out)
run

*--- mean step ---------------------------------------------------------------------
* OUT is read 1 ns before the first photon and 1 ns before the 33rd slot.
let first = 1e99
let last = 1e99
meas tran first find v(xdut.out) at=99n
meas tran last  find v(xdut.out) at=739n
if max(first, last) < 1e98
  let step_mv = (first - last) / 32 * 1000
  echo "step_mv = $&step_mv"
else
  echo "tile: a measurement failed, no figures printed"
end
.endc
.end
