moscount rearm
*------------------------------------------------------------------------------
* rearm.sp  Second photon swept through hold-off and recharge
*------------------------------------------------------------------------------
.include rig.inc

.param t_first = 12n  t_second = 12.1n  t_third = 52n

*--- levels for the control block ------------------------------------------------
VLEVEL    vdd_level   0          {vdd}

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 4n 1n 1n 200n 400n)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 7n 1n 1n 200n 400n)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- three photons --------------------------------------------------------------
VTRIG     TRIG  0  PWL(0 0
+                  {t_first}  0  {t_first+50p}  1  {t_first+250p}  1  {t_first+300p}  0
+                  {t_second} 0  {t_second+50p} 1  {t_second+250p} 1  {t_second+300p} 0
+                  {t_third}  0  {t_third+50p}  1  {t_third+250p}  1  {t_third+300p}  0)

* The photon corners are breakpoints, so steps are fine there and grow to
* tmax in the holds.
.tran 10p 68n 0 0.2n

.control
set num_threads=1
save v(vdd_level) v(xdut.pulse) v(xspad.state) v(xdut.out)

* Sweep the second photon from 0.1 ns to 11 ns after the first, which
* reaches past the end of the recharge pulse at every corner. Point 0 puts
* it 20 ns after the first, where it always counts, as the reference.
set point = 0
set point_count = 110
set failed_measure = 0
set latched_count = 0
set run_count = 0
let partial_pct = 0
let reference_two = 0
let reference_third = 1
while $point <= $point_count
  let second = 12n + $point * 0.1n
  if $point = 0
    let second = 32n
  end
  alterparam t_second = $&second
  reset
  run

*--- judge one point ------------------------------------------------------------
  let failed = 1
  let level = 0.5 * v(vdd_level)[0]
  meas tran state_before find v(xspad.state) at=51.9n
  meas tran state_end    find v(xspad.state) at=60n
  meas tran pulse_before find v(xdut.pulse) at=51.9n
  meas tran pulse_after  max  v(xdut.pulse) from=52n to=58n
  let failed = (state_before gt 0.5) | (state_end gt 0.5) | (pulse_before gt level) | (pulse_after lt level)
  if failed
    let count = $latched_count + 1
    set latched_count = "$&count"
    echo "failed at second photon $&second s"
  end

*--- partial window ------------------------------------------------------------
* Against the reference run, in which the second photon counts, the second
* photon adds nothing or one whole step; anything between is a partial
* window. The third photon's step stands for a whole step.
  let out_start = 1e99
  let out_held = 1e99
  let out_end = 1e99
  meas tran out_start find v(xdut.out) at=11.9n
  meas tran out_held  find v(xdut.out) at=51.9n
  meas tran out_end   find v(xdut.out) at=67.9n
  if max(max(out_start, out_held), out_end) > 1e98
    set failed_measure = 1
  else
    if $point = 0
      let reference_two = out_start - out_held
      let reference_third = out_held - out_end
    else
      let counted = out_start - out_held
      let lost = reference_two - reference_third
      let share = min(abs(counted - lost), abs(counted - reference_two)) / reference_third
      let partial_pct = max(partial_pct, 100 * share)
    end
  end

  if $point > 0
    let count = $run_count + 1
    set run_count = "$&count"
  end
  destroy all
  let next = $point + 1
  set point = "$&next"
end

echo "latched = $latched_count"
echo "points = $run_count"
if $failed_measure = 0
  echo "partial_pct = $&partial_pct"
else
  echo "rearm: an OUT sample failed, no partial figure printed"
end
.endc
.end
