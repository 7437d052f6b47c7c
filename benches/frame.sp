moscount frame
*------------------------------------------------------------------------------
* frame.sp  Seeded exposure decoded at the column
*------------------------------------------------------------------------------
.include rig.inc
.include frame_photons.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PWL(0 0  {t_rst1} 0  {t_rst1+1n} {vdd}
+                         {t_rst2} {vdd}  {t_rst2+1n} 0  {t_rst2_end} 0  {t_rst2_end+1n} {vdd})
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PWL(0 0  {t_exp1} 0  {t_exp1+1n} {vdd}  {t_end1} {vdd}  {t_end1+1n} 0
+                         {t_exp2} 0  {t_exp2+1n} {vdd}  {t_end2} {vdd}  {t_end2+1n} 0)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  {vdd}
RSEL      sel_source  SEL    1k

*--- sample times as node voltages, for the control block ----------------------
VREAD1    tread1  0  {t_read1}
VREAD0    tread0  0  {t_read0}
VREAD2    tread2  0  {t_read2}

.tran 0.1n {t_stop} 0 1n

.control
set num_threads=1
save v(COL) v(tread1) v(tread0) v(tread2)
run

let t1 = v(tread1)[0]
let t0 = v(tread0)[0]
let t2 = v(tread2)[0]
meas tran col0 find v(COL) at=190n
meas tran col1 find v(COL) at=$&t1
meas tran col2 find v(COL) at=$&t0
meas tran col3 find v(COL) at=$&t2
let lsb_col = (col0 - col1) / 32
let counted = (col2 - col3) / lsb_col
let count_error = abs(counted - 64)
let col_lsb_mv = lsb_col * 1000
echo "col_lsb_mv = $&col_lsb_mv"
echo "counted = $&counted"
echo "count_error = $&count_error"
.endc
.end
