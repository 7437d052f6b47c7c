moscount crossings
==================

1 Scope
-------

The shortest bench of each block was run once, outside CI, at the crossings
of the specification's ranges, on the extracted pixel, column load and
replica. The run was ``make crossings`` on 2026-12-23 at commit 933008f,
with the corners of ``crossings/crossings.toml``. The window-width sweep
reaches an inner node of the shaper, so it ran on the schematic. Failures
are recorded with the rest. The rearm runs of that pass used a deck whose
reference point was later found broken, so their figures are left out here;
section 4 gives the rearm runs made after the fix.

The crossing ff_cold_wcs (ff, −40 °C, 3.6 V with wcs passives) was added
on 2026-12-24, and the replica's VC copy gained its series resistor RS at
commit a40e75c (failure notes, section 9). The linearity bench was then
run again at every crossing, and section 2 gives those runs. Sections 3
to 5 are from the runs that they name, with the replica before RS, and
were not run again; ff_cold_wcs has no figures there.

The crossings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Passives
   * - ss_cold_3v0
     - ss
     - 3.0 V
     - −40 °C
     - wcs
   * - ff_hot_3v0
     - ff
     - 3.0 V
     - 105 °C
     - bcs
   * - ss_hot_3v0
     - ss
     - 3.0 V
     - 105 °C
     - wcs
   * - ff_cold_3v6
     - ff
     - 3.6 V
     - −40 °C
     - bcs
   * - tt_3v0
     - tt
     - 3.0 V
     - 27 °C
     - typ
   * - tt_3v6
     - tt
     - 3.6 V
     - 27 °C
     - typ
   * - ss_cold_bcs
     - ss
     - 3.0 V
     - −40 °C
     - bcs
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - −40 °C
     - wcs
   * - ff_hot_wcs
     - ff
     - 3.6 V
     - 105 °C
     - wcs

2 Counter and follower
----------------------

The linearity bench was run at every crossing with ``signoff sim
crossings/crossings.toml linearity --corner CROSSING`` on 2026-12-24 from
a working tree equal to commit a40e75c (extracted). It gave the figures in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 12 12 14

   * - Crossing
     - Step
     - DNL
     - INL
     - Readout gain
     - First step
     - Margin of b
   * - ss_cold_3v0
     - 3.164 mV
     - 0.038 LSB
     - 1.00 LSB
     - 0.807
     - −2.7%
     - 34 mV
   * - ff_hot_3v0
     - 3.863 mV
     - **0.99 LSB**
     - **1.99 LSB**
     - 0.807
     - +14.7%
     - 77 mV
   * - ss_hot_3v0
     - 4.011 mV
     - **0.99 LSB**
     - **3.09 LSB**
     - 0.790
     - +9.9%
     - 70 mV
   * - ff_cold_3v6
     - 2.917 mV
     - 0.018 LSB
     - 0.91 LSB
     - 0.836
     - +1.8%
     - 70 mV
   * - tt_3v0
     - 3.713 mV
     - 0.028 LSB
     - 1.24 LSB
     - 0.806
     - −2.0%
     - 41 mV
   * - tt_3v6
     - 3.594 mV
     - 0.035 LSB
     - 1.00 LSB
     - 0.823
     - −2.3%
     - 21 mV
   * - ss_cold_bcs
     - 3.219 mV
     - 0.040 LSB
     - 1.08 LSB
     - 0.807
     - −3.1%
     - 31 mV
   * - ff_cold_wcs
     - 2.912 mV
     - 0.047 LSB
     - 0.79 LSB
     - 0.836
     - −3.5%
     - 4.5 mV
   * - ff_hot_wcs
     - 4.107 mV
     - 0.024 LSB
     - 1.14 LSB
     - 0.822
     - +2.3%
     - 65 mV

Before RS the same bench at ff_cold_wcs gave a mean step of 2.753 mV,
below the specification's 2.8 mV (DNL 0.017 LSB, INL 0.78 LSB, margin of
b 71 mV; commit e399361, extracted). That is the case that the crossing
keeps.

At 105 °C and 3.0 V both process corners of the record miss counts at the
20 ns period, so DNL reaches −1 LSB and INL 1.99 and 3.09 LSB. The record
ran tt at 3.0 V only at 27 °C; at 3.0 V and high temperature the quench and
shaper are too slow at every process corner, typical included. At ff,
−40 °C, 3.6 V the step is 2.917 mV with bcs and 2.912 mV with wcs
passives, inside the specification's 2.8 mV but below the 2.95 mV that the
plan keeps for the range. The mean step at tt moves by −3.2% from 3.0 to
3.6 V over 256 counts, against the 2% of review finding R3, so that case
stands in the pending list as ``crossing_supply``.

The margin of b and the first step at ff, −40 °C, 3.6 V follow the state
in which the window latch starts, which the operating point picks, not
RST_N: in reset CRST is low and c floats, with WIN at VG in one state and
at 0 in the other. The tile bench (32 counts, extracted pixel, replica
netlist of commit e399361 or a40e75c, run on 2026-12-24 through a scratch
configuration outside the repository with the crossing's corner) at
ff_cold_wcs started in the first state with the replica before RS and in
the second with RS:
b sat 0.11 V and 0.18 V above VDD before the first photon, because in the
second state c charges from 0 to VC through MNR after reset and lifts the
floating b. The linearity runs were not probed for their state; their
margins of b at ff_cold_wcs, 71 mV before RS and 4.5 mV with it, match the
two tile runs. Design review finding E4 plans CRST held high
through reset, part of the pending column_full work, and the case stands
in the pending list as ``reset_state``.

3 Quench, shaper and replica
----------------------------

The other blocks' benches gave the figures in the following table
(extracted).

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 14 22 22

   * - Crossing
     - Dead time
     - Window
     - Second step
     - VG loop
     - VC loop
   * - ss_cold_3v0
     - 10.49 ns
     - 3.22 ns
     - 0.62%
     - 52.5° at 9.6 MHz
     - 63.9° at 43 MHz
   * - ff_hot_3v0
     - **15.49 ns**
     - 3.25 ns
     - **100%**
     - 69.8° at 7.0 MHz
     - 75.7° at 29 MHz
   * - ss_hot_3v0
     - no value
     - 4.11 ns
     - **99.8%**
     - 66.3° at 6.4 MHz
     - 73.2° at 27 MHz
   * - ff_cold_3v6
     - 7.43 ns
     - 2.28 ns
     - 0.59%
     - 54.2° at 10.8 MHz
     - 66.0° at 48 MHz
   * - tt_3v0
     - 12.31 ns
     - 3.21 ns
     - 0.24%
     - 59.7° at 8.4 MHz
     - 69.6° at 36 MHz
   * - tt_3v6
     - 10.10 ns
     - 2.86 ns
     - 0.59%
     - 59.5° at 8.5 MHz
     - 69.6° at 35 MHz
   * - ss_cold_bcs
     - 10.49 ns
     - 2.95 ns
     - 0.63%
     - 59.3° at 10.0 MHz
     - 67.8° at 45 MHz
   * - ff_hot_wcs
     - 12.27 ns
     - 3.16 ns
     - 0.56%
     - 61.5° at 7.0 MHz
     - 71.9° at 28 MHz

The quench came up armed after the supply ramp at every crossing, and the
load steps left no overshoot on VG or VC. The first count after the ramp was
within 1.2 to 1.7% of the steady step everywhere except ss, 105 °C, 3.0 V,
where it was 52% off. At 105 °C and 3.0 V the drawn quench and shaper are too
slow: the dead time passes 15 ns at ff, the deadtime bench found neither the
quench nor the re-arm edge at ss, and a second photon at some delays below 20 ns gives no step.
These two crossings stand in the pending list as ``crossing_hot_3v0``, which
covers 3.0 V and high temperature at every process corner.

4 Rearm
-------

The rearm bench was run again after its reference point was fixed, at
commit edbce08 on 2026-12-23, one crossing at a time with ``signoff sim
crossings/crossings.toml rearm --corner CROSSING`` (extracted). It sweeps
a second photon through hold-off and recharge in 110 points of 0.1 ns and
gave the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Crossing
     - Points that latched or lost the third photon
     - Points
     - Largest partial OUT change
   * - ss_cold_3v0
     - 0
     - 110
     - 0.59%
   * - ff_hot_3v0
     - 0
     - 110
     - 0.68%
   * - ss_hot_3v0
     - 0
     - 110
     - 0.54%
   * - ff_cold_3v6
     - 0
     - 110
     - 0.88%
   * - tt_3v0
     - 0
     - 110
     - 0.46%
   * - tt_3v6
     - 0
     - 110
     - 0.56%
   * - ss_cold_bcs
     - 0
     - 110
     - 0.57%
   * - ff_hot_wcs
     - 0
     - 110
     - 0.43%

No point latched the SPAD on or lost the third photon at any crossing, and
no second photon moved OUT by more than 0.88% of a step without taking a
whole step, against the project's 2% row. The sweep ends 11 ns after the
first photon. The second photons that the secondstep bench loses at 105 °C
and 3.0 V (section 3) give a step error near 100%, a window missed whole or
taken twice rather than a partial one.

5 Step against window width
---------------------------

Extra load on the window timer stretched the window; the step over eight
counts then moved as listed in the following table (schematic, where the
shaper's timer resistor is sized for the drawn wiring, so the unloaded
window is about 1.8 ns instead of the extracted 3.0 ns).

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Crossing
     - 0 fF
     - 5 fF
     - 10 fF
     - 20 fF
     - 40 fF
   * - ff_hot_3v0
     - 1.86 ns, 3.560 mV
     - 2.22 ns, 3.719 mV
     - 2.57 ns, 3.835 mV
     - 3.24 ns, 4.003 mV
     - 4.55 ns, 4.202 mV
   * - ss_hot_3v0
     - 2.34 ns, 3.730 mV
     - 2.80 ns, 3.884 mV
     - 3.25 ns, 3.996 mV
     - 4.11 ns, 4.154 mV
     - 5.79 ns, 4.340 mV
   * - ff_cold_3v6
     - 1.32 ns, 2.138 mV
     - 1.61 ns, 2.236 mV
     - 1.90 ns, 2.306 mV
     - 2.47 ns, 2.402 mV
     - 3.57 ns, 2.517 mV
   * - tt_3v0
     - 1.84 ns, 2.996 mV
     - 2.22 ns, 3.118 mV
     - 2.59 ns, 3.209 mV
     - 3.32 ns, 3.335 mV
     - 4.72 ns, 3.481 mV
   * - tt_3v6
     - 1.65 ns, 2.832 mV
     - 2.00 ns, 2.963 mV
     - 2.35 ns, 3.058 mV
     - 3.02 ns, 3.189 mV
     - 4.33 ns, 3.344 mV
   * - ss_cold_bcs
     - 1.70 ns, 2.482 mV
     - 2.05 ns, 2.572 mV
     - 2.40 ns, 2.639 mV
     - 3.07 ns, 2.730 mV
     - 4.37 ns, 2.839 mV
   * - ff_hot_wcs
     - 1.82 ns, 3.350 mV
     - 2.21 ns, 3.516 mV
     - 2.58 ns, 3.635 mV
     - 3.31 ns, 3.805 mV
     - 4.73 ns, 3.988 mV

At ss, −40 °C, 3.0 V the sweep found no operating point. Around the drawn
window of 3 ns the step moves by about 0.16 mV (5%) for each nanosecond of
window, so MNT is still settling when the window closes (review finding R2),
and the window's own spread of 2.3 to 4.1 ns over the crossings is part of
the step's spread.
