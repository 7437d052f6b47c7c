moscount period
*------------------------------------------------------------------------------
* period.sp  Mean step over 32 counts at 20, 50 and 200 ns
*------------------------------------------------------------------------------
.include rig.inc

.param period = 20n

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 30n 1n 1n 10u 20u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 60n 1n 1n 10u 20u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- 32 photons -------------------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n {period} 32)

.control
set num_threads=1
save v(xdut.out)

* One run for each period. The maximum step grows with the period because
* the holds grow; photon edges are breakpoints in every run.
set failed = 0
let step20_mv = 0
let step50_mv = 0
let step200_mv = 0
foreach period_ns 20 50 200
  let period_value = $period_ns * 1n
  alterparam period = $&period_value
  reset
  let t_stop = 100n + 32 * period_value
  let t_max = period_value / 80
  tran 10p $&t_stop 0 $&t_max

  let first = 1e99
  let last = 1e99
  let t_last = t_stop - 1n
  meas tran first find v(xdut.out) at=99n
  meas tran last  find v(xdut.out) at=$&t_last
  if max(first, last) > 1e98
    set failed = 1
  else
    let step_mv = 1000 * (first - last) / 32
    if $period_ns = 20
      let step20_mv = step_mv
    end
    if $period_ns = 50
      let step50_mv = step_mv
    end
    if $period_ns = 200
      let step200_mv = step_mv
    end
  end
  destroy all
end

if $failed = 0
  let mean_step = (step20_mv + step50_mv + step200_mv) / 3
  let spread = max(max(step20_mv, step50_mv), step200_mv) - min(min(step20_mv, step50_mv), step200_mv)
  let step_change_pct = 100 * spread / mean_step
  echo "step20_mv = $&step20_mv"
  echo "step50_mv = $&step50_mv"
  echo "step200_mv = $&step200_mv"
  echo "step_change_pct = $&step_change_pct"
else
  echo "period: a sample failed"
end
.endc
.end
