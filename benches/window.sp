moscount window
*------------------------------------------------------------------------------
* window.sp  Transfer window width and edge order, one photon
*------------------------------------------------------------------------------
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 30n 1n 1n 1u 2u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 60n 1n 1n 1u 2u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- one photon -------------------------------------------------------------------
VTRIG     TRIG  0  PWL(0 0  100n 0  100.05n 1  100.25n 1  100.3n 0)

.tran 10p 125n 0 0.1n

.control
set num_threads=1
save v(VDD) v(VG) v(xdut.win) v(xdut.win_n) v(xdut.crst)
run

*--- half levels -----------------------------------------------------------------
* WIN swings to VG, WIN_N and CRST to VDD. The window before 95 ns is skipped
* because the latch may power up set.
let vdd_level = 1e99
let vg_level = 1e99
meas tran vdd_level find v(VDD) at=99n
meas tran vg_level find v(VG) at=99n
let vdd_half = vdd_level / 2
let vg_half = vg_level / 2

let crst_fall = 1e99
let win_n_fall = 1e99
let win_rise = 1e99
let win_fall = 1e99
let win_n_rise = 1e99
let crst_rise = 1e99
meas tran crst_fall  when v(xdut.crst)=$&vdd_half fall=1 td=95n
meas tran win_n_fall when v(xdut.win_n)=$&vdd_half fall=1 td=95n
meas tran win_rise   when v(xdut.win)=$&vg_half rise=1 td=95n
meas tran win_fall   when v(xdut.win)=$&vg_half fall=1 td=95n
meas tran win_n_rise when v(xdut.win_n)=$&vdd_half rise=1 td=95n
meas tran crst_rise  when v(xdut.crst)=$&vdd_half rise=1 td=95n

*--- figures -----------------------------------------------------------------------
let worst = max(max(max(crst_fall, win_n_fall), max(win_rise, win_fall)), max(win_n_rise, crst_rise))
if worst < 1e98
  let window_ns = (win_fall - win_rise) * 1e9
  let gap_ns = (win_rise - win_n_fall) * 1e9
  let crst_lead_ns = (win_n_fall - crst_fall) * 1e9
  let win_n_lag_ns = (win_n_rise - win_fall) * 1e9
  let crst_lag_ns = (crst_rise - win_n_rise) * 1e9
  echo "window_ns = $&window_ns"
  echo "gap_ns = $&gap_ns"
  echo "crst_lead_ns = $&crst_lead_ns"
  echo "win_n_lag_ns = $&win_n_lag_ns"
  echo "crst_lag_ns = $&crst_lag_ns"
else
  echo "window: an edge was not found"
end
.endc
.end
