moscount linearity
*------------------------------------------------------------------------------
* linearity.sp  256 counts at a 20 ns period, sampled
*------------------------------------------------------------------------------
* The bench's own follower is the schematic leaf, because the drawn pixel
* is one flat cell. It is only swept in DC, where the capacitors that the
* C-only extraction adds to the pixel's follower play no part.
.include ../build/netlist/follower.spice
.include rig.inc

XDUT      ANODE RST_N SEL EXP VG VC COL VDD VSS   pixel

*--- follower transfer -------------------------------------------------------------
* A second follower and column load, swept in DC after the transient, give
* the column's reading of each OUT sample as it would settle at readout.
VSWEEP    out_sweep   0          {vdd}
VREAD     sel_read    0          {vdd}
IBNREAD   VDD         ibn_read   10u
XREAD     out_sweep sel_read col_read VDD VSS   follower
XREADLOAD col_read ibn_read VSS                 colload

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PULSE(0 {vdd} 100n 1n 1n 10u 20u)
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PULSE(0 {vdd} 560n 1n 1n 10u 20u)
REXP      exp_source  EXP    1k
VSEL      sel_source  0  PULSE(0 {vdd} 2n 1n 1n 10u 20u)
RSEL      sel_source  SEL    1k

*--- 256 photons every 20 ns ------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 600n 50p 50p 0.2n 20n 256)

* The column settles from below after SEL with a time constant near 40 ns,
* so the first photon waits 600 ns.
* Photon and control corners are breakpoints, so steps are fine at the edges
* and grow to tmax in the rest of each period.
.tran 20p 5.72u 0 0.25n

.control
set num_threads=1
save v(xdut.out) v(COL) v(VDD) v(VG) v(xdut.win) v(xdut.win_n) v(xdut.crst) v(out_sweep) v(col_read)
+    v(RST_N) v(xdut.xcounter.b) v(xdut.xcounter.c) v(xdut.xshaper.q)
+    v(xdut.xshaper.q_n) v(xdut.xshaper.armed) v(xdut.xshaper.win_req_n)
run

*--- staircase samples -----------------------------------------------------------
* Count n is sampled 1 ns before photon n + 1 (sample 0 before the first).
set failed = 0
let n = 0
while n <= 256
  let at_time = 599n + n * 20n
  let vo = 1e99
  let vc = 1e99
  meas tran vo find v(xdut.out) at=$&at_time
  meas tran vc find v(COL) at=$&at_time
  if vo > 1e98
    set failed = 1
  end
  if vc > 1e98
    set failed = 1
  end
  if n = 0
    echo "$&n $&vo $&vc" > samples.txt
  else
    echo "$&n $&vo $&vc" >> samples.txt
  end
  let n = n + 1
end
if $failed = 1
  echo "linearity: a staircase sample failed" > samples.txt
end

*--- node b against the rails ----------------------------------------------------
let b_over = v(xdut.xcounter.b) - v(VDD)
let b_under = v(xdut.xcounter.b)
let b_high = vecmax(b_over)
let b_low = vecmin(b_under)
let b_margin_mv = 1000 * min(0.2 - b_high, b_low + 0.2)
echo "b_margin_mv = $&b_margin_mv"

*--- peak gate voltage of full-swing devices -------------------------------------
* nmos sources sit at VSS and pmos sources at VDD, except MPT (source OUT or b)
* and MPRST (gate RST_N).
let gate_high = vecmax(v(xdut.win_n))
let gate_high = max(gate_high, vecmax(v(xdut.crst)))
let gate_high = max(gate_high, vecmax(v(xdut.xshaper.q)))
let gate_high = max(gate_high, vecmax(v(xdut.xshaper.q_n)))
let gate_high = max(gate_high, vecmax(v(xdut.xshaper.armed)))
let gate_high = max(gate_high, vecmax(v(xdut.xshaper.win_req_n)))
let gate_low = vecmax(v(VDD) - v(xdut.win_n))
let gate_low = max(gate_low, vecmax(v(VDD) - v(xdut.crst)))
let gate_low = max(gate_low, vecmax(v(VDD) - v(xdut.xshaper.q)))
let gate_low = max(gate_low, vecmax(v(VDD) - v(xdut.xshaper.q_n)))
let gate_low = max(gate_low, vecmax(v(VDD) - v(xdut.xshaper.armed)))
let gate_low = max(gate_low, vecmax(v(VDD) - v(xdut.xshaper.win_req_n)))
let gate_low = max(gate_low, vecmax(v(VDD) - v(RST_N)))
let gate_transfer = vecmax(v(xdut.out) - v(xdut.win_n))
let gate_transfer = max(gate_transfer, vecmax(v(xdut.xcounter.b) - v(xdut.win_n)))
let vgs_peak_v = max(gate_high, max(gate_low, gate_transfer))
echo "vgs_peak_v = $&vgs_peak_v"

*--- first window ----------------------------------------------------------------
let vg_level = 1e99
let win_rise = 1e99
let win_fall = 1e99
meas tran vg_level find v(VG) at=599n
let win_half = vg_level / 2
meas tran win_rise when v(xdut.win)=$&win_half rise=1 td=595n
meas tran win_fall when v(xdut.win)=$&win_half fall=1 td=595n
if win_fall < 1e98
  if win_rise < 1e98
    let window_ns = (win_fall - win_rise) * 1e9
    echo "window_ns = $&window_ns"
  end
end

*--- follower transfer table ---------------------------------------------------------
let sweep_low = vecmin(v(xdut.out)) - 0.05
let sweep_high = vecmax(v(xdut.out)) + 0.05
dc VSWEEP $&sweep_low $&sweep_high 2m
let points = length(v(out_sweep))
let k = 0
echo "out_volts col_volts" > transfer.txt
while k < points
  let xo = v(out_sweep)[k]
  let xc = v(col_read)[k]
  echo "$&xo $&xc" >> transfer.txt
  let k = k + 1
end
.endc
.end
