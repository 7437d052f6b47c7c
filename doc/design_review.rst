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
       crossings run not built yet (pending ``crossings``)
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
     - window bench at every corner, own row ``window``; width sweep not run
       yet (pending ``crossings``)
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
     - not built yet (pending ``model``)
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

R3 is addressed by a dummy transistor on c whose gate is WIN_N. Its overlap
charge, with MNR's, cancels the share of MNT's overlap charge that follows
VG. In a scratch block deck outside CI, with the real shaper and replica at
the typical process, the charge moved per window changed by −0.3% from 3.0
to 3.6 V. That deck had an interim Cp of 2.4 µm × 2.4 µm, not the final
1.95 µm × 1.95 µm, so the final cells are not yet shown to meet R3. The
bench at tt process with VDD at 3.0 and 3.6 V is part of the crossings run,
which is not built yet.

R8 is met differently from the plan. The replica copies are five 1/1 µm
fingers (5 µm²) at 8 µA each, not 20 µm², because a larger overdrive was
needed to hold INL (see the failure notes). The larger overdrive also
shrinks the share of every threshold offset. The mismatch bench with 20
fixed seeds at tt gave a step sigma/mean of 1.39% (CI run of 2026-12-23,
schematic).

S1 is met by a recharge request that holds itself and retriggers once every
hold-off for as long as the anode stays high. The rearm bench sweeps a
second photon through hold-off and recharge in 0.1 ns steps and counts a
point as failed when the SPAD still conducts at the end or when a third
photon gives no PULSE.

S2 is still open. VG and VC are driven by local two-transistor loops in the
replica, and VC is tied to VG by 15 pF, but c samples VC before the window,
so a VG drop inside the window goes straight into the step. With all 64
pixels of a column firing at once the step falls by 8.7% at tt and by 7.7 to
9.2% over the three corners (column bench in the CI run of 2026-12-23,
schematic). A remedy needs the WIN drivers to stop drawing their charge from VG inside
the window, or several hundred pF on VG. The own row ``column_full`` holds
it at 2% and stands in the pending list.

S4 is met by the VC loop. Its DC output resistance is near 50 Ω, and the
stability bench shows VC moving by 1.1 to 1.5 mV under the 11.5 µA that 64
pixels at a 20 ns period return, about 0.2% of the overdrive (CI run of
2026-12-23, schematic).
