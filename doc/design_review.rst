moscount plan review
====================

1 Scope
-------

The plan of the pixel and its column was reviewed before design work began.
Figures quoted here are from schematic simulations; each names its run.
Each finding below was shown with a failing case worked by hand from the
kit's process data, and the plan was changed to remove it. Findings S1 to S6
came from a second reading of the plan and the specification, also without
simulation, and were checked here by the runs named in the last column.

2 Findings
----------

The findings are listed in the following table, most serious first within
each group.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - R1
     - blocking
     - With MNT's gate at VDD the counter's range at ff, 105 °C is about
       0.91 V, which allows 3.32 mV a step, while the step spread over corners
       is about 1.3. No Cp meets 2.8 mV at slow and cold and the range at fast
       and hot.
     - MNT's gate is driven to the column rail VG, about 0.4 V below VDD, made
       in the replica. The range grows to about 1.23 V at 3.0 V and the step
       window becomes 2.95 to 4.5 mV.
     - linearity bench at the three corners in CI (rows step, dnl, inl);
       crossings run (``make crossings``, doc/crossings.rst)
   * - R4
     - blocking
     - A photon just after the recharge switch MN3 turns on holds the anode
       above INV2's threshold, so MN3 stays on and the SPAD conducts without
       end.
     - MN3 is driven by a recharge pulse of fixed width that always ends.
     - rearm bench at every corner, own row ``rearm``
   * - R2
     - serious
     - A weak MNT is still far from weak inversion when a 3 ns window closes,
       so c moves about 90 mV for each e-fold of the window width and the
       step follows the width.
     - MNT sized to reach weak inversion at least 1 ns before the window
       closes, window width held within a factor of 1.3.
     - window bench at every corner, own row ``window``; window-width sweep
       in the crossings run (doc/crossings.rst)
   * - R3
     - serious
     - MNT's gate overlap returns about Cov·VG to c every window, about 20%
       of the step, so the step moves about 4% from 3.0 to 3.6 V.
     - see section 3
     - see section 3
   * - R5
     - serious
     - A VC output resistance of 12 kΩ cuts every step of a column with 16
       pixels at 50 Mcps by about 12%.
     - VC output resistance well below 5 kΩ, decoupling, a stated column
       count-rate budget.
     - column bench, own row ``column_share``
   * - R6
     - serious
     - A step table from isolated windows sees an unloaded VC and ends about
       2 LSB off over 256 counts.
     - the model's sweeps drive the counter through the real shaper and
       replica at the comparison period
     - model bench at every corner in CI (row ``model``): largest error 0.128, 0.213 and 0.355 LSB at tt, slow_cold and fast_hot
       (CI run of 2026-12-24 at commit e872840, model against the extracted
       transistors)
   * - R7
     - serious
     - MPT's channel charge lifts the isolated node b above VDD, and at
       105 °C its drain diode conducts.
     - edge order and MPT size keep b within VDD + 0.2 V
     - linearity bench, own row ``b_margin``
   * - R8
     - serious
     - A 1 µm² MNT gives 2.9% step mismatch before the bias mirror, and one
       20-seed set in three reads above 3%.
     - MNT at least 2 µm², replica copies at least 20 µm², mirror devices at
       least 70 µm², target 2.3%
     - mismatch bench, 20 fixed seeds at tt (row ``mismatch``)
   * - R9
     - serious
     - Full-swing gates exceed the kit's 3.3 V rating at 3.6 V, and a short
       hv nmos has no rating at all.
     - full-swing devices at L ≥ 0.6 µm (nmos) and 0.5 µm (pmos); the peak
       is reported
     - deadtime and linearity benches print ``vgs_peak_v`` (recorded goals)
   * - R10
     - minor
     - Poisson arrivals inside the dead time are lost, so the frame
       reference count is undefined.
     - seeded uniform gaps from 20 to 200 ns
     - frame bench (row ``count``)
   * - R11
     - minor
     - Without an explicit maximum step ngspice steps whole runs at the print
       step and CI passes 30 minutes.
     - every deck sets its maximum step
     - CI wall time in the README
   * - R12
     - minor
     - The range arithmetic gave 3.5 mV as the ceiling.
     - corrected with R1
     - as R1
   * - S1
     - serious
     - A photon during the recharge pulse keeps the anode above INV2's
       threshold until the pulse ends, the anode then returns to the excess
       bias without a new PULSE edge, and no further recharge comes. The
       pixel stays quenched for good and a row worded "never latched on"
       passes.
     - see section 3
     - rearm bench: every sweep point must also count a later photon
   * - S2
     - serious
     - All 64 pixels of a column fire at once and take about 1.7 pC from VG
       within the window, so VG falls about 118 mV while VC barely moves and
       every step is about 40% small.
     - see section 3
     - column bench, ``step_shift64_pct``
   * - S3
     - serious
     - DNL and INL taken at OUT miss the follower's curvature, which alone
       can bend the endpoint fit by about 1.6 LSB at the column.
     - DNL and INL are computed at COL from the same run, with SEL high and
       the column load on; OUT's figures are printed beside them
     - linearity bench (rows dnl, inl at COL)
   * - S4
     - serious
     - With 64 pixels counting at 20 ns the returned current moves VC by
       about 58 mV at 5 kΩ, so the step changes by about 19% from 200 ns to
       20 ns while the one-pixel period bench passes.
     - see section 3
     - column bench, ``step_shift64_pct``
   * - S5
     - serious
     - A photon soon after the dead time meets a c node and a one-shot that
       have not recovered, so its step is small or its window short.
     - the one-shot resets on a fast edge and c is reset before the SPAD
       re-arms
     - secondstep bench, own row ``second_step``
   * - S6
     - serious
     - Nothing ends the exposure, so pixels keep counting while they wait for
       readout and the last rows gain hundreds of counts.
     - an exposure input EXP gates new windows in the shaper and lets a
       started window finish
     - frame bench keeps photons arriving while held and read

3 Fixes that changed the plan
-----------------------------

R3 was first addressed by a dummy transistor on c whose gate is WIN_N. On
the drawn pixel, wiring couples c to WIN_N and CRST, both of which swing the
full supply before the transfer, and the dummy's junction added to c, so the
extracted step grew by about 22%. The dummy was removed. A block deck on the
extracted pixel at tt then gave a step over its first 32 counts of 3.363 mV
at 3.0 V and 3.371 mV at 3.6 V (+0.24%). Over 256 counts the crossings run
gave 3.649 mV at 3.0 V and 3.531 mV at 3.6 V (−3.2%, linearity, extracted),
so R3 is not met over the full range and stands in the pending list.

R8 is met differently from the plan. The replica copies are six 1/1 µm
fingers (6 µm²) at 6.7 µA each, not 20 µm², because a larger overdrive was
needed to hold INL (see the failure notes). The larger overdrive also
shrinks the share of every threshold offset. The mismatch bench with 20
fixed seeds at tt gave a step sigma/mean of 1.69% on the extracted pixel
(CI run of 2026-12-25 at commit 8ad9863, extracted).

S1 is met by a recharge request that holds itself and retriggers once every
hold-off for as long as the anode stays high. The rearm bench sweeps a
second photon through hold-off and recharge in 0.1 ns steps and counts a
point as failed when the SPAD still conducts at the end or when a third
photon gives no PULSE.

S2 and S4 are handled by the column drive of section 4 (finding L1). The VC
loop's DC output resistance is near 50 Ω, and the stability bench shows VC
settling 1.08 to 1.47 mV from its idle level under the 11.5 µA that 64
pixels at a 20 ns period return (CI run of 2026-12-23 at commit 8695f50,
extracted).

4 Review of the first transistor-level pixel
--------------------------------------------

The first pixel was reviewed from its netlists, its CI figures and a few
extra schematic runs. Its findings are listed in the following table with
what was built for each. Figures marked extracted come from the drawn cells.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - L1
     - blocking
     - 64 pixels firing together pull VG down 64 mV inside the window, and
       the step of such a column falls by 8.7 to 9.2%.
     - Cp returns to VG instead of VSS, so the share of the step that Cp
       carries follows VG − VC before the window. WIN is lifted from VDD by
       a follower before MP20 tops it up from VG (16 fC from VG a window
       instead of 27 fC). VG and VC run on TopMetal2, 3 µm wide. The
       change was reviewed before it was built (section 6). Met on the
       schematic (worst window 1.6% at tt, columnfull bench on the
       schematic before the cells were drawn), missed on the
       extracted column (worst window 7.3 to 8.2%, CI run of 2026-12-23 at commit 3b4552b).
     - columnfull bench with the TopMetal2 line ladder at 20 and 200 ns,
       every corner, own row ``column_full`` (pending)
   * - L2
     - serious
     - INL at ff, 105 °C, 3.0 V was 1.60 LSB at the column.
     - No change aimed at it beyond the new counter. The step spread and
       the follower were left as they are.
     - linearity at every crossing (doc/crossings.rst): INL at ff, 105 °C,
       3.0 V is now 2.00 LSB because counts are missed at a 20 ns period
       there (extracted), so the crossing stays pending as
       ``crossing_hot_3v0``
   * - L3
     - serious
     - The first count after reset was 42% larger at slow_cold.
     - WIN_N is held low while RST_N is low, so MPT keeps b at OUT through
       reset and releases it as after every window.
     - linearity bench prints ``first_step_pct``: −2.4%, −2.2% and +2.6%
       at tt, slow_cold and fast_hot, DNL 0.028 to 0.034 LSB (CI run of 2026-12-23 at commit 3b4552b,
       extracted)
   * - L4
     - serious
     - The replica's loops were shown only by load steps.
     - Each loop is broken where its pass device meets the column line
       (ports VGD and VCD, strapped to VG and VC by the column).
     - loopgain bench, own rows ``vg_margin`` and ``vc_margin`` (at least
       45°): VG 52.5 to 69.5° at 7.0 to 9.6 MHz, VC 63.9 to 75.8° at 29
       to 43 MHz (CI run of 2026-12-23 at commit 3b4552b, extracted)
   * - L5
     - serious
     - The replica's decoupling was about 38,000 µm² of MIM a column.
     - The column drive leaves 7.4 pF on VG and 7.4 pF from VG to VC; with
       the two loop zero capacitors the replica holds 18,000 µm² of MIM in
       26 pieces and is 32 µm × 695 µm.
     - replica layout, ``signoff run signoff/replica.toml``
   * - L6
     - minor
     - The leaf schematics are grids of devices with labels.
     - Every leaf is redrawn as a circuit with wires, signal flow from left
       to right and supplies at top and bottom.
     - each leaf's netlist compared with the one before, comments dropped
       and lines sorted: all six leaves and the pixel identical (commits
       f412e94 to 120d323)
   * - L7
     - minor
     - Peak VGS reaches 3.82 V at fast_hot.
     - Stated; no change.
     - linearity and deadtime benches print ``vgs_peak_v``: 3.77 V at
       fast_hot (CI run of 2026-12-23 at commit 3b4552b, extracted)
   * - L8
     - serious
     - A photon during recharge may leave a runt on PULSE.
     - A photon in the hold-off or the recharge pulse is lost; a window that
       starts always runs to its full width.
     - rearm bench, own row ``partial`` (largest OUT change that is
       neither zero nor one step): 0.41 to 0.59% at the three corners
       (CI run of 2026-12-23 at commit 3b4552b, extracted), 0.43 to 0.88% at the crossings
       (doc/crossings.rst)

5 Review of revision 3
----------------------

The review of revision 3 is covered as listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - Fix
     - Test or run
   * - V1
     - The column row compares one window of a column firing at once with
       a pixel alone, at 20 ns and 200 ns, with the drawn line resistance.
     - columnfull bench, own row ``column_full`` (pending)
   * - V2
     - The model's step table comes from nine short runs of the extracted
       pixel with OUT set by ``.ic``, four windows each at 20 ns, the last
       three kept. The model starts from the transistor OUT at the release
       of reset, and the weak-reset fault is aimed at the period row.
     - model bench at every corner in CI: the table step at mid-scale is within 0.1% of the staircase's
       mean step at every corner, and the weak-reset fault is caught by the
       period row at 9.7 to 14.0% (CI run of 2026-12-25 at commit 8ad9863)
   * - V3
     - Every bench runs on the extracted cells in CI. With the model bench
       added, the spec stage took 1562 s of wall time and the longest
       single run 766 s (linearity at slow_cold, model bench 734 s), so
       rearm was not split (CI run of 2026-12-24 at commit e872840).
     - README, CI wall time and longest runs
   * - V4
     - Every probed inner net is labelled in the pixel's top cell under
       its flattened schematic name.
     - every bench on the extracted pixel in CI resolves its probes
   * - V5
     - C's Metal5 plate is VSS and OUT its top plate, b and c are on Metal1
       and Metal2 only, and the step was trimmed on the extraction.
     - tile row ``tile_step`` (limit 3.01 to 4.41 mV): 3.05 to 4.28 mV
       (CI run of 2026-12-23 at commit 3b4552b, extracted), and the locked step row on the extracted
       pixel; crossings run
   * - V6
     - The model's loss rule came from pair runs of the extracted pixel,
       one predecessor deep; V8 replaces it.
     - model bench, own row ``model_burst`` (photons inside the dead time)
   * - V7
     - The replica's VC copy gains a series rppd of about 800 Ω and a
       sixth finger, so Vod spreads less from cold to hot.
     - linearity at the crossing ff, −40 °C, 3.6 V with wcs passives
       (crossings record, section 2)
   * - V8
     - The model's cycle end comes from rearm, chain and hold tables of
       pair and triple runs: cycles after close avalanches, or with a
       hold-off photon, end late.
     - model bench, own row ``model_burst`` (sequences, 400 random
       arrivals)

6 Review of the column-drive change
-----------------------------------

Returning Cp to VG changes the architecture, so the change was given with
the specification and the plan to one reviewer who had no part in it,
working by reading only. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - D1
     - serious
     - The scratch figures do not follow from the charge equation, so an
       unidentified positive term cancels part of the loss, and an 8-count
       mean hides the first window of a burst.
     - The column figure is the worst single window of eight.
     - columnfull bench at every corner in CI
   * - D2
     - serious
     - A pixel whose CRST falls just as the other 63 WIN edges end samples
       the line's IR drop into its step (estimated 1.7 to 3.0%).
     - Not built: the bench fires all copies in lockstep.
     - pending ``column_skew``
   * - D3
     - serious
     - The column bench stands 63 current copies in for real pixels and
       leaves out VDD and VSS line resistance.
     - Kept, because 64 real pixels take about 1.5 hours a corner.
     - pending ``column_real_pixels``
   * - D4
     - minor
     - Two 3 µm TopMetal2 lines do not fit beside C; the via stacks at the
       replica end are not in the 10 Ω.
     - The lines run over C: the extracted pixel couples 1.51 fF from VG
       and 2.12 fF from VC to OUT (netlist extracted by ``signoff sim`` of
       the power bench at tt, 2026-12-23). The via stacks are not in the
       bench's line.
     - pixel layout
   * - D5
     - serious
     - The replica's 80 µm × 80 µm MIM breaks rule MIM.g.
     - Every replica MIM is split into 26 µm × 27 µm pieces.
     - ``signoff run signoff/replica.toml`` (DRC)

7 Review of the drawn core and of revision 4
--------------------------------------------

The findings that the lean timing chain answers are covered as listed in the
following table. The chain was built and drawn, but it is not part of this
revision (failure notes, section 7), so each row names the run on the lean
work (commit 326c9e3, not in this repository's history) and the pending item
that stays open.

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - Id
     - Fix
     - Test or run
   * - E1
     - Quench and shaper rebuilt on VBN-starved stages with restoring
       stages instead of full CMOS gates on ramps, no rppd timer and no
       always-on pull-up (26 and 41 devices, 7 and 11 nets switching every
       count), and a pixel redrawn in signal-flow order.
     - power bench at tt on the lean pixel: 111.4 µW extracted, 49.4 µW on
       the schematic (powersplit: quench 19.9 µW, shaper 29.6 µW). Not in
       this revision, so the power row stays pending at 220.7 µW.
   * - E2
     - Hold-off, recharge pulse and window timed by 4 µA copies of a
       column reference instead of long-L stages.
     - deadtime bench on the lean pixel: 8.64 ns at tt and 9.19 ns at
       105 °C and 3.0 V (extracted); 5.3 to 7.3 ns at the three corners
       and at 105 °C and 3.0 V on the schematic. The own rows at 105 °C
       and 3.0 V come with the chain; pending ``crossing_hot_3v0``.
   * - F2
     - A filter in each block, an nmos of 0.3/10 µm with its gate at VDD
       and a 5/4 µm nmos capacitor (about 18 ns at tt).
     - columnfull bench with the pixel's VBN current copied 63 times: the
       far pixel's window 6.2% shorter without the filter and 0.63% with
       it (tt, schematic). Not drawn; pending ``lean_timing_chain``.
   * - F5
     - Switching capacitance budgeted at 160 fF a count with the feedback
       legs starved.
     - The lean tile's switching nets carry 96 fF of wiring, 40 fF of it
       between switching nets; crowbar is about 3.0 µW in the shaper and
       2.4 to 2.7 µW in the quench (scratch decks). The 100 µW target was
       missed at 111.4 µW (extracted).

8 Review of the lean timing chain
---------------------------------

The new quench and shaper schematics and the replica's VBN mirror were given
with the specification and the plan to one reviewer who had no part in
them, working by reading with short scratch runs. The mirror had already
been drawn when the review began, and the lean pixel's rows were drawn from
the quench before the review ended; no finding changes the mirror's
devices. Every figure is from the schematic. The findings are listed in the
following table. None is fixed in this revision, because the chain did not
land.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix or reason
     - Test or run
   * - G1
     - serious
     - WIN still takes 10 to 15 fC a window from VG, because the top-up
       from VG opens once WIN passes about 1.3 to 1.6 V. A column firing
       at once missed 2% at slow_cold through the VG and VC term alone.
     - The VGW line of the plan's section 4.6, with the top-up closing only
       the last 40 mV.
     - columnfull at every corner with VG's charge a window printed;
       pending ``column_full``
   * - G2
     - serious
     - 64 pixels firing at once shorten every window by 6.0 to 6.7%
       through VBN, against the 1% target.
     - The per-pixel filter of F2 (0.63% at tt, schematic).
     - columnfull ``window_shift64_pct``; pending ``lean_timing_chain``
   * - G3
     - serious
     - The delay after which a second photon counts is 9.0 ns at ss,
       105 °C, 3.0 V against a dead time of 7.4 ns, and 4.8 ns at
       fast_hot against 5.4 ns: a photon during the recharge is lost at
       the slow corners, while at tt it stays latched and counts.
     - End the recharge once the anode is down, with the starved timer as
       the backstop, and take the model's loss rule from the rearm sweep.
     - rearm printing the first counted delay; model record with pairs
       either side of it
   * - G4
     - serious
     - VBN and its decoupling sit on the replica's VSS while each starved
       source is the pixel's own VSS, so 7 mV of VSS drop at the far
       pixel cuts its starved currents by 2.8 to 4.0% (hand figure).
     - A quiet ground for the mirror and the starved sources, or local
       VBN-to-VSS capacitance, which the F2 filter provides.
     - columnfull with the drawn VDD and VSS line resistance; pending
       ``column_real_pixels``
   * - G5
     - serious
     - WIN reaches VG − 10 mV only 1.2 to 1.9 ns after its half rise, so
       the step follows the window width 0.25 to 0.5 per unit.
     - A faster top-up. This is the cause of the lean tile's step spread
       (failure notes, section 7).
     - windowsweep at the crossings; tile row at three corners
   * - G6
     - serious
     - CRST and WIN_N float at the window's close, and WIN's fall kicks
       them 0.56 to 0.68 V and 0.29 to 0.33 V below VSS, so MPT's peak
       VGS reaches 3.93 V at ff, −40 °C, 3.6 V.
     - An nmos gated by WIN beside MNCR and beside MNNL.
     - linearity printing vgs_peak_v and b_margin_mv at fast_hot and the
       crossings
   * - G7
     - minor
     - WIN passes VG by 24 to 34 mV at the close, about 1% of a step on c.
     - Turn MPVT off before MPV's gate moves.
     - window bench with WIN's peak over VG
   * - G8
     - minor
     - The rearm bench's partial figure read 1.99% at tt against 2% from
       one sweep point, whose neighbours at 0.01 ns read 0.2 to 0.4%.
     - A finer time step around the second window.
     - rearm bench
