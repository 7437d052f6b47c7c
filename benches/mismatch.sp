moscount mismatch
*------------------------------------------------------------------------------
* mismatch.sp  Step over 32 counts, one mismatch sample
*------------------------------------------------------------------------------
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd})
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- 32 photons every 20 ns -------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 32)

.tran 0.1n 790n 0 1n

.control
set num_threads=1
save v(xdut.out)
run

meas tran out_reset find v(xdut.out) at=95n
meas tran out_end   find v(xdut.out) at=780n
let step_mv = (out_reset - out_end) / 32 * 1000
echo "step_mv = $&step_mv"
.endc
.end
