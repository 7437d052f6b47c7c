moscount droop
*------------------------------------------------------------------------------
* droop.sp  Mid-scale count held for 20 us
*------------------------------------------------------------------------------
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd}  2.68u {vdd}  2.681u 0)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- 128 photons every 20 ns ------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 128)

.tran 0.1n 22.75u 0 2n

.control
set num_threads=1
save v(xdut.out)
run

meas tran out_reset find v(xdut.out) at=95n
meas tran out_held  find v(xdut.out) at=2.70u
meas tran out_late  find v(xdut.out) at=22.70u
let step = (out_reset - out_held) / 128
let droop_lsb = abs(out_held - out_late) / step
let step_mv = step * 1000
echo "step_mv = $&step_mv"
echo "droop_lsb = $&droop_lsb"
.endc
.end
