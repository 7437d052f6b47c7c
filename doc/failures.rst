moscount design failures
========================

1 Scope
-------

Each design failure met while the pixel and its column were brought up is
noted below with its cause and its fix. All were seen on 2026-12-23 with the
kit's models, in the project's benches run one at a time with ``signoff
sim`` or in block decks outside the repository. Sections 2 to 5 were seen on
the schematic. Section 6 holds the failures met on the drawn and extracted
cells and in the column drive, where each figure says whether it is
schematic or extracted. Figures from block decks cannot be repeated from the
repository and are marked so where they matter.

2 Quench
--------

The failures of the quench are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A photon during the recharge pulse left the pixel quenched for good
       (rearm bench, 10 of 110 sweep points, with a 5 kΩ recharge path).
     - The anode never crossed INV2's threshold, so a plain two-tap one-shot
       saw no new edge and gave no further recharge.
     - A self-holding request gate retriggers the recharge once every
       hold-off while the anode stays high. Each pulse keeps its fixed width.
   * - The anode came up at 0.40 V after a 1 µs supply ramp.
     - The ramp coupled through a large INV1 pmos gate onto sense and the
       anode, and MN1 in subthreshold could not pull it back.
     - Minimum-gate MPI1 in series with a long MPW1 whose gate is at VSS
       (anode at 0.11 to 0.15 V after the ramp).
   * - delay1 undershot to −0.45 V when start_n fell.
     - A long MND1 (0.3/1.5 µm) coupled the edge through its gate.
     - MND1 kept at 0.5/0.6 µm.
   * - The SPAD bench model left a few pA flowing while off.
     - Its smooth tanh state never reached zero.
     - The avalanche state is clipped to zero below 0.1%.

3 Shaper and counter
--------------------

The failures of the shaper and the counter are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The first step was near 0.1 mV.
     - MNT was weak, and its overlap returned nearly as much charge as it
       moved.
     - MNT became two 1/1 µm fingers, and Cp was sized by simulation.
   * - A 0.25 ns set pulse did not set the window latch.
     - The edge detector was too fast for the latch.
     - Long-L, slow-edge inverters in the edge detector (set pulse about
       0.6 ns).
   * - WIN took 1.8 ns to rise, so the step followed the window width.
     - Series pmos devices fed WIN from VG.
     - A NAND feeds a single 1 µm pmos from VG.
   * - A second window 7 ns after the first was 0.4 ns short.
     - Charge stayed on the timing resistor.
     - The resistor is drained from both ends between windows.
   * - c was still 2.8 mV above VC at the next window.
     - MNR was too weak.
     - MNR widened from 0.5 to 1 µm.
   * - The step rose 3% from 3.0 to 3.6 V.
     - The dummy on c overcompensated MNT's overlap charge.
     - Dummy narrowed from 0.6 to 0.3 µm.
   * - Node b came close to VDD + 0.2 V.
     - A fast WIN_N rise pushed MPT's channel charge onto b.
     - A weak WIN_N pull-up (margin 70 to 85 mV).
   * - The shaper drew 63 µW at 50 Mcps against its 40 µW budget.
     - A MOS timing capacitor and large gate loads.
     - Timing capacitor removed and loads cut (58 µW from VDD and about
       9 µW from VG). The pixel meets its power limit, but the shaper is
       still over its own budget.
   * - With the replica copies drawn as 1/2 µm fingers the step was 6.5 mV
       at tt and 256 counts ran out of range (INL 35 LSB).
     - The copies did not match MNT's 1/1 µm finger, so Vod was about
       0.35 V against the planned 0.28 V.
     - The copies use MNT's finger.
   * - The first count after a reset was 48% larger than the rest at
       slow_cold (DNL 0.48 LSB), and it is 42% larger with the final cells.
     - Node b floats while OUT is reset, so it keeps the level of the last
       window before the reset (or of power-up). The first window then
       charges b from OUT.
     - A reset pmos on b (MPRB, gate RST_N) was tried and removed, because
       its gate kicked the floating b about 0.14 V above VDD + 0.2 V when
       RST_N rose (own row ``b_margin`` at −140 mV). The shaper now holds
       WIN_N low while RST_N is low, so MPT keeps b at OUT through reset and
       releases it by its own turn-off, as after every window. The first
       count at slow_cold came to 0.58% above the mean (DNL 0.016 LSB,
       ``signoff sim`` linearity, schematic).
   * - INL at the column was 1.77 LSB at tt against the 1.5 LSB limit, with
       the step 5.4% smaller at the bottom of the range than at the top.
     - MNT's drain moves with OUT, and its drain-induced threshold shift
       lowers c's end level by about 10 mV over 1 V of OUT. That charge is
       fixed, so it is a large share of a small Vod. A longer MNT (2/2 µm)
       only brought the drop to 4.6%.
     - Five copy fingers at 8 µA each raise Vod, and Cp shrinks to
       1.75 µm × 1.75 µm to keep the step near 3.5 mV. The drop over 1 V of
       OUT fell to about 2.3% in block decks. The linearity bench then gave
       INL of 0.91, 0.93 and 1.13 LSB at tt, slow_cold and fast_hot (CI run
       of 2026-12-23, commit babf02e, schematic).
   * - Holding WIN_N low in reset lengthened the window from 3.38 to
       3.97 ns (tt, schematic).
     - The timer's pull-up gained a series pmos (MP25) that cuts its
       crowbar current in reset.
     - MP25 widened to 1.2 µm (3.59 ns).

4 Column
--------

The failures of the follower, the column load and the replica are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The follower's gain fell to 0.6 near the top of the range.
     - With equal MNSF and MNSEL, MNSEL left triode at OUT = VDD.
     - MNSEL's W/L is 13 times MNSF's.
   * - Tying MNSF's body to its source in an isolated well clipped the first
       counts (gain 0.04 near the top).
     - COL rose to within a threshold of SEL.
     - The body stays at VSS.
   * - VG's loop had 36 to 46° of phase margin.
     - The first compensation.
     - A series RC zero on the loop node.
   * - VG sagged 125 mV at the start of a burst.
     - MPS was biased at 10 µA.
     - MPS at 40 µA.
   * - A plain diode replica left VC at 4.5 kΩ with 40 µA.
     - 1/gm of the copies.
     - VC is driven by a local two-transistor loop (DC output resistance
       about 50 Ω).

5 Benches
---------

The failures of the testbenches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The power bench stopped with "timestep too small" at node vdd with
       SEL low.
     - The follower's source floats with the row deselected, and the
       default charge tolerance let the step control stall.
     - ``chgtol=1e-15`` for every run. A looser ``abstol`` also ran, but it
       would blur the pA currents that droop depends on.
   * - DNL at the column was 0.62 LSB at the first count.
     - The column tracks OUT with a time constant near 40 ns, so a sample
       20 ns after a photon lags, and the lag starts at the first count.
     - DNL and INL are taken from OUT through the follower's DC transfer,
       as the column reads a settled count. The tracked column is still
       printed.
   * - The settle bench stopped with "timestep too small" while counting
       250 photons, and its operating point failed at −40 °C with ``.ic``
       on OUT.
     - A long count before the readout, and ``.ic`` on a floating node.
     - Reset first, then a bench switch presets OUT and opens before SEL.
   * - The column bench result moved from 0.73% to 0.42% with the maximum
       step, and it stopped at slow_cold with 0.5 ns.
     - A coarse maximum step.
     - 0.2 ns maximum step.
   * - The column bench at slow_cold had not finished after 30 minutes in
       the sign-off run.
     - Six pixels at a 0.2 ns maximum step over 16 counts.
     - 8 counts (about 7 minutes at slow_cold).
   * - The first count after reset in the secondstep bench was about 5%
       larger.
     - Node b carries no charge from an earlier window.
     - A conditioning photon comes first.
   * - The model bench's steps came out in steps of 10 µV, 0.3% of a
       count, where its tables need 0.39% over 256 counts.
     - ``echo`` prints six digits, and a ``meas`` result keeps seven.
     - Each sample is measured as an offset from the last one and printed
       with ``print`` at ten digits.
   * - At slow_cold the model bench's operating point with OUT set by
       ``.ic`` to 2.33 V fell back to a transient operating point that left
       OUT at 0.33 V, and the window took a negative step (signoff sim
       model at slow_cold, extracted).
     - Gmin and source stepping fail from a cold start with OUT held low
       at −40 °C.
     - Each table run starts Newton from the operating point of the run
       before it (``.nodeset`` on every node but OUT), and the bench fails
       when OUT does not start at its level.

6 Column drive and drawn cells
------------------------------

The failures met while the column drive was changed and the cells were
drawn are listed in the following table. The three attempts at the column
row ``column_full`` are the first three.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Attempt 1. A WIN precharge from VDD (an nmos follower gated by
       win_req) cut the charge that one WIN edge draws from VG only from
       27 to 25 fC, and a column firing at once still lost 4.0% of its
       step (tt, 21 Ω line, block deck, schematic).
     - The VG pmos turned on together with the follower and took most of
       the charge, and most of WIN's charge lies above VDD − Vth.
     - The precharge was kept and sequenced in attempt 3.
   * - Attempt 2. Cp returned to VG made the loss +6.1% with the Metal4
       column lines of 211 Ω (tt, block deck, schematic), against +3.1%
       with Cp on VSS.
     - With Cp on VG the step follows VG − VC before the window, which
       the far end of a resistive line does not hold when 64 MNR
       switches open at once.
     - VG and VC run on TopMetal2, 3 µm wide, about 10 Ω end to end. The
       loss fell to +0.1% at tt and +0.1% at fast_hot (block deck,
       schematic).
   * - Attempt 3. Shrinking the replica's decoupling from about 44 pF to
       14 pF brought the loss back to −2.0% at tt (schematic).
     - WIN's charge of 27 fC a pixel still moved VG within the window.
     - A NAND of win_req and q delays MP20 until the VDD precharge has
       lifted WIN, so the charge from VG fell to 16 fC (tt, block deck);
       the column row was then met on the schematic (columnfull bench).
   * - The replica's 80 µm × 80 µm zero capacitor broke the kit's largest
       MIM (rule MIM.g).
     - Sized before the rule was checked.
     - Every replica MIM is split into 26 µm × 27 µm pieces that also fit
       the 32 µm column pitch.
   * - Operating points failed: the column benches at tt and slow_cold,
       any bench on the extracted replica, and tt at 3.0 V.
     - Nodes that only leakage holds in an idle pixel (b, the row-select
       source, the latches) and the replica's loops left gmin and source
       stepping without a solution.
     - ``rshunt=1e12`` in every configuration. It draws at most 3.6 pA
       from OUT, below the pixel's own leakage at 105 °C.
   * - The extracted pixel did not count (tt, extracted): the window latch
       did not set.
     - The drawn wiring put 15 fF on q, and a 0.6 ns set pulse through a
       0.3 µm MP7 could not flip it.
     - MP7 widened to 1 µm and q's tracks shortened to 10 fF.
   * - The extracted window was 6 ns long (tt, extracted).
     - About 9 fF of wiring on each end of the timer resistor.
     - RT shortened from 350 to 196 µm and its wiring cut to 4 fF an end
       (3.0 ns at tt, extracted).
   * - The extracted step over 32 counts was 4.41 mV at tt and 5.25 mV at
       fast_hot, above the 4.5 mV that 256 counts allow.
     - Wiring coupled c to WIN_N (0.24 fF) and CRST (0.12 fF), both full
       swing before the transfer, and the dummy MND added a large junction
       on c. Together they overcompensated MNT's overlap.
     - MND removed. The step then moved by 0.24% from 3.0 to 3.6 V at tt
       (block deck on the extracted pixel). C shrank to 23.7 µm × 23.7 µm
       (0.85 pF) and Cp became a flat 2.6 µm × 1.73 µm MIM.
   * - A larger Cp did not fit beside C: a 2.12 µm square broke M5.b, and
       wider flat ones broke TM1.b against VC's via stack.
     - The strip above C is 3.6 µm tall and holds the VG and VC stacks.
     - The step was raised with a smaller C instead.

   * - The extracted pixel draws 220.7 µW at tt against the 150 µW limit
       (power bench, ``signoff sim`` at tt on the extracted pixel,
       2026-12-23; 101.7 µW on the schematic with estimated wire loads).
     - The same deck run on a copy of the extracted netlist with the
       pixel's wiring capacitors deleted drew 85.2 µW (scratch deck outside
       the repository). The drawn wiring puts about 235 fF, coupling
       counted on each side, on the 74 nets that swing once up and once
       down every count, and 235 fF × (3.3 V)² × 50 MHz is 128 µW. Of the
       extracted capacitors on those nets, 84 fF go to fixed nets
       (supplies, row lines, VG, VC, OUT) and 75 fF couple two switching
       nets.
     - Not fixed; no attempt recorded yet. Meeting the row needs the
       switching wiring cut below about 110 fF (shorter tracks, a wider
       pitch for the nets that switch every count) or fewer switching
       nodes, and every extracted row judged again after it. The row
       stays in the pending list with its figure.

7 Lean timing chain
-------------------

The quench and the shaper were rebuilt with the hold-off, the recharge pulse
and the window timed by stages starved from a column bias VBN, and the pixel
was redrawn for them. The replica's VBN mirror is part of this revision; the
new quench, shaper and pixel tile are not, because the extracted tile missed
rows that the released pixel meets. The failures met on the way are listed
in the following table. Schematic figures of the quench and shaper come from
``signoff sim`` of the project's benches on those cells; figures marked
scratch come from decks outside the repository and cannot be repeated from
it. Extracted figures come from ``signoff sim`` on the redrawn tile (lean
work at commit 326c9e3, not in this repository's history, 2026-12-24).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Attempt 1 at the power row. The redrawn lean pixel drew 111.4 µW at
       tt (extracted), inside the 150 µW limit but over the 100 µW target,
       and its tile step over 32 counts was 2.63, 3.40 and 4.23 mV at
       slow_cold, tt and fast_hot, against the own row's 3.01 to 4.41 mV.
     - The step's spread over the corners grew from 1.40 to 1.61, beyond
       the 1.465 that the row allows, so no Cp trim fits. The extracted
       window is longest at fast_hot, and the step follows the window
       width 0.25 to 0.5 per unit (review finding G5), because WIN
       reaches VG only 1.2 to 1.9 ns after its half rise through the two
       series pmos MPV and MPVT (schematic, scratch).
     - Not fixed in this revision. Widening MPV and MPVT to 1 µm moved
       the schematic spread only from 1.545 to 1.52 (tile bench,
       schematic). The window stage must stop lengthening with
       temperature, and WIN must be flat at VG well before the close.
   * - The extracted window was 5.11, 5.78 and 6.34 ns at slow_cold, tt and
       fast_hot against the own row's 2 to 5 ns (3.07 ns at tt on the
       schematic).
     - Wiring on the ramp node (3.6 fF) and on open_n and open (9.1 fF
       each) slowed the ramp and the latch's clear.
     - Not fixed in this revision. The ramp node needs more intentional
       capacitance against its wiring, or a shorter route.
   * - With the recharge switch MN3 at 0.6 µm, a photon 7 ns after the
       first was absorbed without a count (secondstep bench on a scratch
       variant, schematic).
     - A photon during the recharge pulse left the SPAD out of latch
       before the recharge ended.
     - MN3 at 1 µm sinks more than the SPAD's latch current, so such a
       photon stays latched until the recharge ends and is then counted.
   * - Without a snap device the recharge set softly and its width was no
       longer set by the starved stage (scratch).
     - The set's regeneration waited on the starved current.
     - MNF bypasses the starved device once recharge rises.
   * - A soft end of the recharge let a photon near it leave a runt and a
       2.3% partial step (rearm bench, schematic, scratch variant).
     - The recharge fell slowly through INV2's threshold.
     - MNE ends the recharge sharply when rearm rises.
   * - Without an anode keeper the anode powered up at 0.5 V and the pixel
       was not armed (powerup bench, schematic, scratch variant).
     - Nothing held the anode low after the supply ramp.
     - MNK, gated by anode_n, holds a recharged anode at VSS.
   * - A column firing at once shortened the far pixel's window by 6.2% at
       tt (columnfull bench with the pixel's VBN current copied 63 times,
       schematic).
     - Every starved device's drain swing kicks VBN, about 4.3 fC a pixel
       a count.
     - A filter in each block (an nmos of 0.3/10 µm with its gate at VDD
       and a 5/4 µm nmos capacitor, about 18 ns) brought it to 0.63%
       (same bench, schematic, scratch netlist). Its four devices did not
       fit the redrawn tile. With the filter the column's step shift grew
       from 0.76% to 2.01%, because the shorter windows had been hiding
       the VG and VC term of review finding G1.

8 Counter model
---------------

The failure met in the counter model is listed in the following table. The
figures come from ``signoff sim signoff/moscount.toml model`` on
2026-12-24 at commit 1578b61 (model against the extracted transistors)
and from copies of that bench shortened to 8 counts and 3 table levels,
run through a scratch configuration outside the repository: one with the
model of that commit and one with the model of the fix before it was
committed.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - On photons inside the dead time the model left the extracted pixel
       by 4.09 LSB at fast_hot (burst record, full bench) and 2.96 LSB at
       tt (shortened copy), against 1 LSB. The full bench at tt and
       slow_cold passed its 30-minute time-out while five other
       simulations shared the machine.
     - The model restarted a fixed dead time on every photon. In the
       pixel a photon in the hold-off starts no avalanche and changes
       nothing. One from about 0.6 ns before the anode's 10% point to
       about 0.2 ns after it starts an avalanche that is lost and
       restarts the quench, and a cycle that follows another closely ends
       no earlier than about 26.5 ns after the one before at tt, because
       the delay line has not recovered (pairs of photons, shortened
       copy).
     - The model takes four times from pair runs of the same extracted
       pixel: dead time, restart, count and recover. The shortened copy
       then met the burst record within 0.05 to 0.07 LSB at the three
       corners. The model bench gets 60 minutes.

The failure met when the model met random arrivals is listed in the
following table. The transistor records were run on 2026-12-25 from decks
equal in circuit and drive to the model bench's record decks of commit
4dff841, on the netlists of commit a8d3f1c (extracted; the circuit is the
same in both), and the model
of commit a8d3f1c ran on them with the tables that its own bench built at
each corner. The quench's inner nodes were probed in short runs of the
same decks at tt. The figures after the fix come from ``signoff sim
signoff/moscount.toml model`` at the three corners on 2026-12-25 at commit
4dff841 (extracted).

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - On the issue's sequences the model counted a photon that the pixel
       lost, and with 400 seeded arrivals at a 20 ns mean gap it left the
       pixel by 2.08 LSB at tt (sequences), 1.08 LSB at tt and 1.84 LSB
       at fast_hot (random record), against 1 LSB. The burst record of
       32 arrivals had passed.
     - The quench's end depends on more than the avalanche before it. A
       cycle that restarted in the recharge pulse puts its 10% point
       about 0.1 ns earlier against the delay line's timing, so the cycle
       after it ends up to 0.14 ns later than after a lone cycle. In the
       hold-off the anode sags below the SPAD's arming level (2.78 V to
       2.50 V over 10 ns at tt), so a photon there starts an avalanche
       that lifts the anode again and delays the 10% point by up to
       0.24 ns; the next cycle keeps the delay line's timing. The four
       single times had no term for either, and bisection to 0.1 ns put
       count at 0.16 ns at tt, where the edge is at 0.21 ns.
     - The model carries the delay line's end F_line beside F and takes
       three tables from pair and triple runs of the same extracted pixel:
       rearm(x), chain(x_prev, x) and hold(x_run, h); restart and count
       are bisected to 0.02 ns. A first cut of the grids, with rearm from
       x = 0.2 ns and hold up to 9 ns, still missed by 1.08 LSB at tt and
       1.11 LSB at fast_hot; the grids now start just after the restart
       edge and reach 14.5 ns. The bench then met model_burst at 0.083,
       0.244 and 0.860 LSB over the three corners. At fast_hot one photon,
       0.21 ns after the pixel's 10% point against a count edge of
       0.198 ns, is still counted by the model and lost by the pixel.

9 Step at the cold fast crossing
--------------------------------

The failure met when the crossing ff, −40 °C, 3.6 V with wcs passives was
added is listed in the following table. The figures come from ``signoff
sim crossings/crossings.toml linearity --corner ff_cold_wcs`` on 2026-12-24
at commits e399361 and a40e75c (256 counts, extracted) and from the tile
bench (32 counts, extracted pixel) run through a scratch configuration
outside the repository, with the replica's netlist edited there for each
variant.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The mean step over 256 counts was 2.753 mV against the
       specification's 2.8 mV. The crossings had run this point with bcs
       passives only, where the step was 2.810 mV.
     - Vod, the copies' gate-source voltage less MNT's at the window's
       end, grows from cold to hot, so the cold crossings carry the lowest
       steps. Here the window is also the shortest of the record, and MNT
       ends it in the weak-inversion tail, where c still moves by about
       n·kT/q for each e-fold of window. The wcs capacitor corner raises C
       and Cp but not c's wiring: the tile gave 2.786 mV with wcs and
       2.847 mV with bcs passives.
     - RS, an rppd of about 800 Ω, between the copies' sources and VC,
       and six copy fingers instead of five at the same 40 µA. RS adds
       32 mV of Vod that barely moves with temperature, and the lower
       current density takes about as much from the transistor part, which
       is larger when hot. The tile moved by +5.6% at this crossing and
       −0.7% at fast_hot; RS alone would have moved fast_hot by +5.1%, past
       the tile row's 4.41 mV. The step is now 2.912 mV.
