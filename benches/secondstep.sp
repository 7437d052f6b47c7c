moscount secondstep
*------------------------------------------------------------------------------
* secondstep.sp  Step of a second photon 7 to 20 ns after the first
*------------------------------------------------------------------------------
.include rig.inc

.param t_ready = 70n  t_first = 100n  t_second = 107n

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 30n 1n 1n 1u 2u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 60n 1n 1n 1u 2u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- conditioning photon, then the pair ------------------------------------------
* The first count after reset is about 5% larger, because node b holds no
* charge from an earlier window, so a conditioning photon comes first.
VTRIG     TRIG  0  PWL(0 0
+                  {t_ready}  0  {t_ready+50p}  1  {t_ready+250p}  1  {t_ready+300p}  0
+                  {t_first}  0  {t_first+50p}  1  {t_first+250p}  1  {t_first+300p}  0
+                  {t_second} 0  {t_second+50p} 1  {t_second+250p} 1  {t_second+300p} 0)

.tran 10p 140n 0 0.1n

.control
set num_threads=1
save v(xdut.out) v(xspad.state) v(ANODE) v(CATH)

* A point is judged only where the anode was back below 10% of the excess
* bias and the SPAD fired again, so a photon inside the quench's own dead
* time does not enter the shaper's figure.
set point_count = 0
set failed = 0
let error_pct = 0
let delay = 7
while delay <= 20
  let second = 100n + delay * 1n
  alterparam t_second = $&second
  reset
  run

  let before = 1e99
  let between = 1e99
  let after = 1e99
  let fired = 1e99
  let anode_level = 1e99
  let t_between = second - 0.2n
  let t_after = second + 18n
  meas tran before  find v(xdut.out) at=99n
  meas tran between find v(xdut.out) at=$&t_between
  meas tran after   find v(xdut.out) at=$&t_after
  meas tran fired   max  v(xspad.state) from=$&second to=$&t_after
  meas tran anode_level find v(ANODE) at=$&second
  let excess = v(CATH)[0] - 15.5
  if max(max(before, between), max(max(after, fired), anode_level)) > 1e98
    set failed = 1
  else
    if (fired > 0.5) & (anode_level < 0.1 * excess)
      let ratio_pct = 100 * abs((between - after) / (before - between) - 1)
      let error_pct = max(error_pct, ratio_pct)
      let count = $point_count + 1
      set point_count = "$&count"
    end
  end
  destroy all
  let delay = delay + 1
end

if $failed = 0
  if $point_count > 0
    echo "second_step_err_pct = $&error_pct"
  end
end
echo "points = $point_count"
.endc
.end
