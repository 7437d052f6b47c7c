moscount settle
*------------------------------------------------------------------------------
* settle.sp  Column settling 1 us after row select
*------------------------------------------------------------------------------
* The bench's own follower is the schematic leaf, because the drawn pixel
* is one flat cell.
.include ../build/netlist/follower.spice
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- previous row ---------------------------------------------------------------
* The row read before holds a reset pixel, so COL starts near its top and
* must fall through the 10 uA load, which is the slow direction.
XPREV     VDD  SEL_PREV  COL  VDD  VSS          follower

*--- OUT near full scale --------------------------------------------------------
* After reset a bench switch sets OUT 256 steps of 3.6 mV below VDD, then
* opens before select. It reaches OUT by the node's flattened name, because
* an operating point with OUT left floating fails at -40 C.
VPRESET   preset_source  0  {vdd - 0.92}
RPRESET   preset_source  preset_node  1k
SPRESET   preset_node  xdut.out  preset_control  0  preset_switch
VPRESETON preset_control  0  PWL(0 0  100n 0  101n 1  400n 1  401n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e16

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source   0  PWL(0 0  50n 0  51n {vdd})
RRST      rst_source   RST_N     1k
VEXP      exp_source   0  PWL(0 0  5.60u 0  5.601u {vdd}  5.80u {vdd}  5.801u 0)
REXP      exp_source   EXP       1k
VSEL      sel_source   0  PWL(0 0  0.50u 0  0.501u {vdd})
RSEL      sel_source   SEL       1k
VSELPREV  prev_source  0  PWL(0 {vdd}  0.50u {vdd}  0.501u 0)
RSELPREV  prev_source  SEL_PREV  1k

*--- one count with the row selected gives the column's own LSB -----------------
VTRIG     TRIG  0  PULSE(0 1 5.70u 50p 50p 0.2n 1 1)

.tran 0.1n 9.8u 0 0.5n

.control
set num_threads=1
save v(COL) v(xdut.out)
run

*--- settled lines --------------------------------------------------------------
* The final value is the settled column level from 3 to 5 us after select,
* extrapolated back to the sample time, so OUT's droop over the hold is not
* taken as settling error. The LSB is the drop of that line across the count.
unlet out_start col_sample col_a col_b col_c col_d
meas tran out_start  find v(xdut.out) at=0.45u
meas tran col_sample find v(COL) at=1.5005u
meas tran col_a      find v(COL) at=3.50u
meas tran col_b      find v(COL) at=5.50u
meas tran col_c      find v(COL) at=7.70u
meas tran col_d      find v(COL) at=9.70u
let found = 0
if length(out_start) > 0
  let found = found + 1
end
if length(col_sample) > 0
  let found = found + 1
end
if length(col_a) > 0
  let found = found + 1
end
if length(col_b) > 0
  let found = found + 1
end
if length(col_c) > 0
  let found = found + 1
end
if length(col_d) > 0
  let found = found + 1
end

if found = 6
  let slope_before = (col_b - col_a) / 2e-6
  let slope_after  = (col_d - col_c) / 2e-6
  let col_final    = col_a + slope_before * (1.5005e-6 - 3.50e-6)
  let line_before  = col_a + slope_before * (5.70e-6 - 3.50e-6)
  let line_after   = col_c + slope_after  * (5.70e-6 - 7.70e-6)
  let lsb          = line_before - line_after
  let error_lsb    = abs(col_sample - col_final) / lsb
  let lsb_mv       = lsb * 1000
  echo "out_start_v = $&out_start"
  echo "col_final_v = $&col_final"
  echo "lsb_mv = $&lsb_mv"
  echo "error_lsb = $&error_lsb"
else
  echo "settle: a measurement failed, no figures printed"
end
.endc
.end
