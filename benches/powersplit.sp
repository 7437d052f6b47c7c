moscount powersplit
*------------------------------------------------------------------------------
* powersplit.sp  Supply power of each pixel block at 50 Mcps
*------------------------------------------------------------------------------
* The pixel is rebuilt from its schematic leaves, because the drawn pixel is
* one flat cell with one VDD. The leaves carry no wiring capacitance, so the
* blocks add up to less than the drawn pixel draws.
.include ../build/netlist/quench.spice
.include ../build/netlist/shaper.spice
.include ../build/netlist/counter.spice
.include ../build/netlist/follower.spice
.include rig.inc

*--- pixel from its leaves, one ammeter a block ----------------------------------
Xquench    ANODE PULSE vdd_quench VSS                                 quench
Xshaper    PULSE EXP WIN WIN_N CRST vg_shaper vdd_shaper VSS RST_N     shaper
Xcounter   WIN WIN_N CRST RST_N VC OUT vdd_counter VSS vg_counter     counter
Xfollower  OUT SEL COL vdd_follower VSS                               follower

VQUENCH    VDD  vdd_quench    0
VSHAPER    VDD  vdd_shaper    0
VCOUNTER   VDD  vdd_counter   0
VFOLLOWER  VDD  vdd_follower  0
VSHAPERG   VG   vg_shaper     0
VCOUNTERG  VG   vg_counter    0

*--- controls through 1 kohm ----------------------------------------------------
VRST      rst_source  0  PWL(0 0  50n 0  51n {vdd})
RRST      rst_source  RST_N  1k
VEXP      exp_source  0  PWL(0 0  80n 0  81n {vdd})
REXP      exp_source  EXP    1k
VSEL      sel_source  0  0
RSEL      sel_source  SEL    1k

*--- photons every 20 ns ----------------------------------------------------------
VTRIG     TRIG  0  PULSE(0 1 100n 50p 50p 0.2n 20n)

.tran 0.1n 1.1u 0 1n

.control
set num_threads=1
save i(VQUENCH) i(VSHAPER) i(VCOUNTER) i(VFOLLOWER) i(VSHAPERG) i(VCOUNTERG) v(vdd_source)
run

let vdd_value = v(vdd_source)[0]

*--- block averages over 40 counts ---------------------------------------------------
meas tran quench_current   avg i(VQUENCH)   from=300n to=1.1u
meas tran shaper_current   avg i(VSHAPER)   from=300n to=1.1u
meas tran shaper_vg        avg i(VSHAPERG)  from=300n to=1.1u
meas tran counter_current  avg i(VCOUNTER)  from=300n to=1.1u
meas tran counter_vg       avg i(VCOUNTERG) from=300n to=1.1u
meas tran follower_current avg i(VFOLLOWER) from=300n to=1.1u

let quench_uw   = quench_current * vdd_value * 1e6
let shaper_uw   = (shaper_current + shaper_vg) * vdd_value * 1e6
let counter_uw  = (counter_current + counter_vg) * vdd_value * 1e6
let follower_uw = follower_current * vdd_value * 1e6
let blocks_uw   = quench_uw + shaper_uw + counter_uw + follower_uw
echo "quench_uw = $&quench_uw"
echo "shaper_uw = $&shaper_uw"
echo "counter_uw = $&counter_uw"
echo "follower_uw = $&follower_uw"
echo "blocks_uw = $&blocks_uw"
.endc
.end
