moscount windowsweep
*------------------------------------------------------------------------------
* windowsweep.sp  Step against transfer window width
*------------------------------------------------------------------------------
.include rig.inc

.param ctimer = 1a

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

* Extra load on the window timer stretches the window. The node is reached
* by its flattened schematic name, so this bench runs on the schematic.
CTIMER    xdut.xshaper.timer  VSS  {ctimer}

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 30n 1n 1n 10u 20u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 60n 1n 1n 10u 20u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- 8 photons every 20 ns ----------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n 8)

.control
set num_threads=1
save v(xdut.out) v(xdut.win) v(VG)

*--- one run for each timer load ------------------------------------------------------
set failed = 0
foreach load 0 5 10 20 40
  let cvalue = $load * 1f + 1a
  alterparam ctimer = $&cvalue
  reset
  tran 10p 260n 0 0.25n
  let first = 1e99
  let last = 1e99
  let vg_level = 1e99
  let rise = 1e99
  let fall = 1e99
  meas tran first find v(xdut.out) at=99n
  meas tran last  find v(xdut.out) at=259n
  meas tran vg_level find v(VG) at=99n
  let half = vg_level / 2
  meas tran rise when v(xdut.win)=$&half rise=1 td=99n
  meas tran fall when v(xdut.win)=$&half fall=1 td=99n
  if max(max(first, last), max(rise, fall)) > 1e98
    set failed = 1
  else
    let step_mv = (first - last) / 8 * 1000
    let window_ns = (fall - rise) * 1e9
    echo "window_{$load}f_ns = $&window_ns"
    echo "step_{$load}f_mv = $&step_mv"
  end
  destroy all
end
if $failed = 1
  echo "windowsweep: a measurement failed"
end
.endc
.end
