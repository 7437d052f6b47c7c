moscount datasheet
==================

1 Description
-------------

moscount is a SPAD pixel front end for photon-counting and flash-LiDAR
sensors in IHP SG13G2. Each pixel quenches its SPAD with a positive-feedback
passive quench, re-arms it with a recharge pulse that an inverter delay line
times, and turns every avalanche into one transfer window of fixed width. In
that window a charge-transfer counter takes the fixed charge Cp·Vod from the
integration capacitor C, so OUT falls by one step of Cp·Vod/C, about 3.6 mV,
for every avalanche, up to 256 counts. The step is set by Cp/C and by the
overdrive Vod = VG − VC − Vth of the transfer device MNT, and not by the
pulse width or the count rate. A replica of MNT in each column sets VC one
gate-source voltage and a fixed resistor drop below VG, so Vod follows
neither the supply nor the threshold. After exposure the count is read through a source follower and a
row-select switch onto a column line with a 10 µA load.

Every device is sg13_hv MOS, rppd or cap_cmim. The supply is 3.0 to 3.6 V
and the temperature −40 to 105 °C. The pixel, the column load and the
replica are drawn, and every figure of section 5 comes from their extracted
netlists.

The blocks and their connections are shown in the following diagram.

::

            VHV ── SPAD (bench model)
                     │ ANODE
   ┌─────────────────┴──────────────────────── pixel ─────────────────────────────┐
   │ quench ──PULSE──▶ shaper ──WIN, WIN_N, CRST──▶ counter ──OUT──▶ follower ──┼──▶ COL
   │ feedback quench,  one-shot window,              MPT, MNT, MNR,     MNSF,     │
   │ timed recharge    WIN lifted from VDD,          Cp to VG, C,       MNSEL     │
   │                   then VG; gated by EXP         MPRST                        │
   │                         ▲ VG, RST_N             ▲ VG, VC, RST_N    ▲ SEL      │
   └─────────────────────────┼───────────────────────┼─────────────────────────────┘
   column:  replica (VG from VDD, looped copies of MNT) ── VG, VC       colload (10 µA) on COL
            bias current IREP                                           bias current IBN

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - quench
     - Positive-feedback passive quench of the SPAD anode. After a hold-off,
       two taps of a delay line fire a recharge pulse of fixed width that
       pulls the anode back to VSS. PULSE is the squared anode.
   * - shaper
     - One-shot on the rising edge of PULSE, gated by EXP. CRST falls, then
       WIN_N falls and WIN rises for a fixed width of about 3 ns, then the
       reverse order. WIN is lifted from VDD and topped up from VG, so a
       firing column draws little charge from VG.
   * - counter
     - MPRST resets OUT to VDD. MPT and MNT transfer the charge of one count
       from C (0.85 pF, on OUT) into Cp (about 7 fF, from c to VG). MNR resets
       c to VC between counts.
   * - follower
     - Source follower MNSF and row select MNSEL onto COL.
   * - colload
     - nmos mirror that sinks 10 µA from COL, referenced to IBN.
   * - replica
     - VG made from VDD through a kit resistor, looped copies of MNT from VG
       to VC through a series resistor of about 800 Ω, and MIM decoupling.
       Two local loops hold VG and VC stiff.

2 Pins
------

The pixel's ports are listed in the following table. One replica and one
column load serve a column of 64 pixels.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Type
     - Function
   * - ANODE
     - analog
     - SPAD anode. The cathode sits at the breakdown voltage plus the excess
       bias.
   * - RST_N
     - input
     - Reset, active low. OUT is held at VDD while RST_N is low.
   * - EXP
     - input
     - Exposure. New windows start only while EXP is high, and a window
       that has started always finishes.
   * - SEL
     - input
     - Row select. The follower drives COL while SEL is high.
   * - VG
     - bias
     - Window gate level from the column replica, about 0.4 V below VDD.
   * - VC
     - bias
     - Reset level of c from the column replica.
   * - COL
     - output
     - Column line.
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V.

The column cells' ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 64

   * - Cell
     - Pin
     - Type
     - Function
   * - colload
     - COL
     - analog
     - Column line, 10 µA sunk.
   * - colload
     - IBN
     - bias
     - 10 µA reference current, sourced into the pin.
   * - replica
     - IREP
     - bias
     - Replica current, sourced into the pin, at least 20 µA (section 3).
   * - replica
     - VG, VC
     - output
     - Column levels for the pixels.
   * - replica
     - VBN
     - output
     - Bias line for current-starved timing stages, the gate voltage of a
       1/2 µm nmos copy at 4 µA (0.94 to 1.05 V over the corners). No pixel
       of this revision uses it yet.
   * - replica
     - VGD, VCD
     - analog
     - Loop break points. They are tied to VG and VC in use and opened only
       to measure loop gain.
   * - replica, colload
     - VDD, VSS
     - supply
     - Shared with the pixels.

3 Operating conditions
----------------------

The conditions under which the figures of this datasheet hold are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - −40 °C
     - 27 °C
     - 105 °C
   * - Photon period
     - 20 ns
     -
     -
   * - SPAD excess bias (follows the supply)
     - 2.73 V
     - 3.00 V
     - 3.27 V
   * - Replica current IREP
     - 20 µA
     - 20 µA
     -
   * - Column load reference IBN
     -
     - 10 µA
     -
   * - Column capacitance
     -
     - 2 pF
     -
   * - Pixels a column
     -
     - 64
     -

The step follows IREP, so every row holds only with IREP at 20 µA or more.
A 20 ns photon period is not met at 3.0 V and high temperature (section 7).

The SPAD is a bench model with 50 fF of junction capacitance, 15.5 V
breakdown and 1 kΩ series resistance. The corners of the sign-off are listed
in the following table. Droop is judged at 105 °C at every corner.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
     - Excess bias
   * - tt
     - tt
     - 3.3 V
     - 27 °C
     - typ
     - 3.00 V
   * - slow_cold
     - ss
     - 3.0 V
     - −40 °C
     - wcs
     - 2.73 V
   * - fast_hot
     - ff
     - 3.6 V
     - 105 °C
     - bcs
     - 3.27 V

4 Operation
-----------

4.1 Frame
~~~~~~~~~

A frame starts with RST_N low, which holds OUT at VDD. While RST_N is low
the shaper holds WIN_N low, so MPT keeps b at OUT. When RST_N rises, MPRST's
turn-off charge lifts OUT above VDD by 6.5 mV at tt, 4.7 mV at slow_cold and
9.3 mV at fast_hot (the model bench's staircases of the run in section 5,
extracted), and that level is the frame's zero. EXP then opens the exposure,
and every avalanche takes one step from OUT. After exposure SEL connects the
follower to COL, and the column settles within 1 µs into 2 pF. Reset follows
readout.

4.2 Count cycle
~~~~~~~~~~~~~~~

An avalanche lifts the anode, the quench latches it, and PULSE rises. The
shaper drops CRST, which opens MNR, then drops WIN_N and raises WIN, and MNT
moves charge from C into Cp until c reaches VG − Vgs(MNT). After the window
CRST rises again and MNR resets c to VC before the next count. After the
hold-off the recharge pulse pulls the anode below 10% of the excess bias,
which ends the dead time.

4.3 Dead time and loss rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dead time runs from the photon edge to the anode falling below 10% of
the excess bias. It is 10.5 to 12.3 ns over the three corners (section 5).
A photon that arrives inside the dead time is lost. A photon that lands in
the hold-off is lost and starts no new cycle; the anode has sagged below
the SPAD's arming level by then, so it does start an avalanche that lifts
the anode again and ends the dead time up to about 0.2 ns later (section
6). A photon that lands in the recharge pulse is lost. Once the anode has
come within a fraction of a nanosecond of its 10% point, such a photon
starts an avalanche and a new quench cycle, so it does extend the dead
time; section 6 gives the times that the model bench measures. A window
that has started always runs to its full width, so OUT moves by exactly
nothing or one step, never by part of a step. The rearm bench sweeps a second photon through the hold-off and the
recharge pulse in 0.1 ns steps and holds this to the project's rows
``rearm`` and ``partial`` (section 5.2).

5 Results
---------

5.1 Specification
~~~~~~~~~~~~~~~~~

Every figure of sections 5, 6, 8, 10 and 12, and the power row of section 9,
comes from one run: ``.ci/run`` on a clean clone of main on 2026-12-25 at
commit 4dff841, which ran ``signoff run`` on every configuration in
``signoff/`` with the pixel, column load and replica extracted by Magic
(capacitance only). Every figure there is therefore from the extracted
layout, except the model rows, which compare the model with the extracted
transistors. The verdict of the main configuration was SIGNOFF OPEN, because
the power row and the project's column row are missed (section 15).

The specification's rows are listed in the following table (extracted,
worst corner in bold where a row is judged at all three).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - State
   * - Mean step over 256 counts
     - 2.8 to 5.0 mV
     - 3.65 mV
     - **3.16 mV**
     - 4.19 mV
     - met
   * - DNL at the column, 20 ns period
     - 0.5 LSB
     - 0.033 LSB
     - **0.038 LSB**
     - 0.029 LSB
     - met at the three corners, missed at 3.0 V and high temperature (section 7)
   * - INL at the column, endpoint fit
     - 1.5 LSB
     - 1.09 LSB
     - 1.00 LSB
     - **1.30 LSB**
     - met at the three corners, missed at 3.0 V and high temperature (section 7)
   * - INL, stretch
     - 1.0 LSB
     - 1.09 LSB
     - 1.00 LSB
     - **1.30 LSB**
     - stretch, missed at tt and fast_hot
   * - Dead time
     - 15 ns
     - 11.05 ns
     - 10.49 ns
     - **12.27 ns**
     - met at the three corners, missed at 3.0 V and high temperature (section 7)
   * - Step change, 20 to 200 ns period
     - 5%
     - **0.128%**
     - 0.075%
     - 0.070%
     - met at the three corners, missed at 3.0 V and high temperature (section 7)
   * - Droop over 20 µs at 105 °C, mid-scale
     - 2 LSB
     - 0.049 LSB
     - 0.037 LSB
     - **0.077 LSB**
     - met
   * - Step sigma/mean, 20 mismatch seeds
     - 3%
     - 1.69%
     - 
     - 
     - met
   * - Pixel power at 50 Mcps
     - 150 µW
     - 220.7 µW
     - 
     - 
     - **missed**
   * - Start-up armed from both loop states
     - 1
     - 1
     - 1
     - 1
     - met
   * - Frame count error, 64 seeded arrivals
     - 1 count
     - 0.45 counts
     - 
     - 
     - met
   * - Column gain over the last 32 counts
     - at least 0.7
     - 0.815
     - **0.807**
     - 0.822
     - met
   * - Column settling at 1 µs into 2 pF, stretch
     - 0.5 LSB
     - 0.002 LSB
     - 0.0001 LSB
     - **0.013 LSB**
     - stretch, met
   * - Model against transistors, 256 counts
     - 1 LSB
     - 0.105 LSB
     - 0.163 LSB
     - **0.331 LSB**
     - met

5.2 Project rows
~~~~~~~~~~~~~~~~

The project's own rows are listed in the following table, from the same run
(extracted).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - State
   * - Rearm, 110 second-photon points, failures
     - 0
     - 0
     - 0
     - 0
     - met
   * - Rearm, largest partial OUT change
     - 2%
     - 0.38%
     - **0.59%**
     - 0.56%
     - met
   * - Step shift, 4 pixels sharing VG and VC
     - 2%
     - 0.02%
     - **0.09%**
     - 0.05%
     - met
   * - Step shift, 64 pixels firing at once, worst window
     - 2%
     - 7.9%
     - 7.2%
     - **8.3%**
     - **missed**
   * - Margin of b inside VSS − 0.2 V to VDD + 0.2 V
     - at least 0 mV
     - **29.8 mV**
     - 33.7 mV
     - 63.3 mV
     - met
   * - Window width at WIN's half level
     - 2 to 5 ns
     - 3.01 ns
     - 3.22 ns
     - **2.88 ns**
     - met
   * - Step of a second photon, dead time to 20 ns
     - 2%
     - 0.54%
     - 0.69%
     - **0.70%**
     - met
   * - First count after power-up and reset
     - 2%
     - 1.29%
     - **1.54%**
     - 1.26%
     - met
   * - VG overshoot after an 83 µA step
     - 20%
     - 0.0%
     - 0.0%
     - 0.0%
     - met
   * - VC overshoot after an 11.5 µA step
     - 20%
     - 0.0%
     - 0.0%
     - 0.0%
     - met
   * - Phase margin of the VG loop (crossover)
     - at least 45°
     - 59.7° (8.5 MHz)
     - **52.7° (9.6 MHz)**
     - 69.5° (7.0 MHz)
     - met
   * - Phase margin of the VC loop (crossover)
     - at least 45°
     - 70.0° (33 MHz)
     - **64.8° (38 MHz)**
     - 75.8° (28 MHz)
     - met
   * - Model against transistors, photons inside the dead time
     - 1 LSB
     - **0.066 LSB**
     - 0.062 LSB
     - 0.047 LSB
     - met

The drawn cells' own rows, from the same run (extracted), are a mean step of
3.20 to 4.25 mV over the first 32 counts of the pixel alone (limit 3.01 to
4.41 mV), a largest load-current error of 3.99% for the column load (limit
5%) and VG − VC of 1.284 to 1.315 V at rest for the replica (limit 1.1 to
1.5 V).

5.3 Stretch rows
~~~~~~~~~~~~~~~~

Column settling meets its stretch row at every corner with wide margin, so
nothing was tried for it. The stretch INL of 1 LSB is missed at tt and
fast_hot. The step falls by about 3% from the top of the range to the
bottom (the model's step tables in section 6 show 3.2% at tt and 3.6% at
fast_hot), which bows the staircase by about 1 LSB at mid-scale. Two
attempts were made on the schematic counter before the pixel was drawn. A
longer MNT (2/2 µm) brought the drop from 5.4% to 4.6%, and five replica
copy fingers with a smaller Cp, for a larger Vod, brought it to about 2.3%
and the INL to 0.91 to 1.13 LSB on the schematic. The drawn pixel lands at
1.00 to 1.30 LSB, and no attempt was made on it.

5.4 Curves
~~~~~~~~~~

The plots of this section and of section 6 are made by ``make plots``
(``scripts/plots.py``) from the spec folder of the run above.

The staircase at OUT and its DNL and INL at the column, from the linearity
bench of the same run (extracted), are shown below. The INL bows because the
step falls with OUT. MNT's drain follows OUT, and its drain-induced
threshold shift lowers c's end level.

.. image:: staircase.png

The mean step over 32 counts against the photon period, from the period
bench of the same run (extracted), is shown below.

.. image:: period.png

The mean step against the supply at tt is shown below. The 3.3 V points are
the period bench of the same run. The 3.0 V and 3.6 V points are the period
bench at the crossings tt_3v0 and tt_3v6, run by ``make plots``
(``signoff sim crossings/crossings.toml period``) on 2026-12-25 at commit
4dff841 (extracted).

.. image:: supply.png

6 Model
-------

The counter has a real-number SystemVerilog model (``model/counter.sv``)
whose state is OUT. It is driven by RST_N, EXP and the photon edges and
follows these equations.

* When RST_N rises, OUT takes the level that the transistors leave at the
  release of reset, because MPRST's turn-off charge is not modelled.
* Between events OUT droops as dOUT/dt = droop(OUT).
* Each quench cycle ends at the anode's 10% point F. F_line is the same
  end without the small delay that a photon in the hold-off adds; the
  quench's delay line keeps F_line's timing.
* A photon at t earlier than F − restart, in the hold-off, starts no new
  cycle. The anode sags in the hold-off below the level at which the SPAD
  is armed again, so the photon starts an avalanche that lifts the anode,
  and F becomes F_line + hold(x_run, F_line − t), where x_run says how the
  running cycle started (below).
* A later photon starts an avalanche and a new cycle. With x = t − F_line
  of the cycle before, the new cycle ends at

  F_line' = max(F_line + rearm(x) + chain(x_run, x), t + dead)

  while x lies inside rearm's table, and at t + dead past it, where the
  quench was idle. x becomes the new cycle's x_run. rearm gives the end
  of a cycle that follows one lone cycle, because the delay line starts
  again only when it has reset from the cycle before; chain adds what a
  cycle that itself followed closely leaves, and is zero past its grid.
  The quench runs whatever RST_N and EXP do.
* The avalanche takes one step, OUT becomes OUT − step(OUT), if RST_N and
  EXP are high and it comes at F + count or later, with F the end of the
  cycle before it. An earlier avalanche is lost, and its cycle still runs.

step(OUT) and droop(OUT) are tables over OUT, rearm a table over x, and
chain and hold grids over two starts, all read between their points by
straight lines and held at their edges, except that chain is zero past
its grid. dead, restart and count are single
figures. All of them come from the model bench (``model/model.tcl``, a Tcl
command bench of ``signoff/moscount.toml``), which simulates the same
extracted pixel, replica and column load as the comparison, at the same
corner, and builds the tables in these runs.

* Steps: nine short runs start with OUT set by .ic at nine levels spread
  over the range that the comparison covers, fire four windows through the
  real quench, shaper and replica at the comparison period of 20 ns and keep
  the last three. Each level gives the mean step and the mean OUT at the
  start of those windows. The first window is dropped, because it meets b
  and VC as the operating point left them rather than as a running count
  does. The operating point with OUT held low does not converge at
  slow_cold from a cold start, so each run starts from the solution of the
  run before it, and the bench checks that the operating point kept OUT at
  its level.
* Droop: nine runs hold OUT at the same levels with no photons for 4 µs and
  take the slope over the last 3 µs.
* Dead time: the mean over the kept windows of the time from the photon
  edge to the anode falling below 10% of the excess bias.
* Quench rule: short runs at mid-scale, with photon A alone ending at F_A.
  Bisection to 0.02 ns on a second photon at F_A + x finds the earliest x
  that restarts the quench (the anode's last fall comes over 2 ns after
  F_A) and the earliest that counts (OUT falls by over half a step);
  restart and count are their distances from F_A. rearm(x) is the last
  fall after a photon B at F_A + x, less F_A, at 16 points from just
  after the restart edge to 6 ns. chain(x_prev, x) puts B at F_A + x_prev
  and a photon C x after B's end, on a grid of 7 by 3 starts, and keeps
  how much later C's cycle ends than rearm(x) gives. hold(x_run, h) puts
  a photon h before the end of a cycle that started x_run after F_A
  (1.0 ns, 3.3 ns, or A alone), at 9 values of h from just outside the
  restart edge to 14.5 ns, and keeps how much later the anode falls;
  where h reaches back past the cycle's own avalanche, the photon comes
  0.5 ns after that avalanche instead.

The bench then runs the model in Icarus on three photon records and
compares its OUT with the transistors' on the same drive. The staircase is
256 counts at a 20 ns period, sampled 1 ns before each photon (row
``model``). Two burst records put photons inside the dead time, and the
larger error of the two is the own row ``model_burst``. The sequences
record holds, 100 ns apart, a pair with the second photon 5 ns after the
first, a triple with photons 7 and 14.5 ns after the first, and the
sequences 0, 11.18, 30.16, 42.09 ns; 0, 30.16, 42.09 ns; and 0, 11.9,
28.42, 40.14 ns, in the first and last of which the last photon's fate
depends on the cycles of two photons before it. The random record holds
400 arrivals with exponential gaps from 2 ns up and a 20 ns mean, from a
fixed seed, and the bench fails if the transistors took fewer than 256
counts in it. Both are sampled 1 ns before each photon that follows a gap
of 10 ns or more and 40 ns after the last, and run beside the staircase.
The LSB is the staircase's mean step. The bench exits non-zero when a
simulation fails, a measure fails, a window takes no step, the quench
rule's edges are not bracketed, a triple's second cycle ends away from its
pair's, or a table is incomplete.

The model's agreement and its tables are listed in the following table
(model against the extracted transistors, same run as section 5). The
table's ranges are read from the bench's table file.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Largest error over 256 counts (row ``model``)
     - **0.105 LSB**
     - **0.163 LSB**
     - **0.331 LSB**
   * - Error at count 256
     - 0.088 LSB
     - 0.159 LSB
     - 0.331 LSB
   * - Largest error on the burst records (row ``model_burst``)
     - **0.083 LSB**
     - **0.244 LSB**
     - **0.860 LSB**
   * - Sequences record
     - 0.060 LSB
     - 0.081 LSB
     - 0.030 LSB
   * - Random record
     - 0.083 LSB
     - 0.244 LSB
     - 0.860 LSB
   * - Counts that the transistors took in the random record
     - 268.8
     - 272.7
     - 259.7
   * - LSB, the staircase's mean step
     - 3.650 mV
     - 3.164 mV
     - 4.192 mV
   * - Table step at mid-scale
     - 3.652 mV
     - 3.167 mV
     - 4.190 mV
   * - Table step, top to bottom of the range
     - 3.705 to 3.588 mV
     - 3.208 to 3.117 mV
     - 4.246 to 4.093 mV
   * - Droop table
     - −11.5 to −8.2 V/s
     - −9.5 to −6.9 V/s
     - −20.1 to −2.7 V/s
   * - dead, photon to the anode's 10% point
     - 11.08 ns
     - 10.51 ns
     - 12.29 ns
   * - restart, before the 10% point
     - 0.57 ns
     - 0.56 ns
     - 0.60 ns
   * - count, after the 10% point
     - 0.22 ns
     - 0.25 ns
     - 0.20 ns
   * - rearm over its table, from the restart edge to 4 ns
     - 15.27 to 15.47 ns
     - 14.35 to 14.56 ns
     - 17.10 to 17.36 ns
   * - chain, largest
     - 0.12 ns
     - 0.14 ns
     - 0.14 ns
   * - hold, largest
     - 0.20 ns
     - 0.17 ns
     - 0.24 ns
   * - Bench time
     - 1587 s
     - 1629 s
     - 1522 s

So a second photon counts from 11.29 ns after the first at tt, 10.76 ns at
slow_cold and 12.49 ns at fast_hot; one from 0.56 to 0.60 ns before the 10%
point to 0.20 to 0.25 ns after it is lost but restarts the quench; and a
cycle that follows a restarted or closely counted one ends 14.3 to 17.4 ns
after the cycle before it ended. At fast_hot one photon of the random
record, 0.21 ns after the pixel's 10% point, is counted by the model and
lost by the pixel, so the model leads by one count from there; the error
of 0.860 LSB is that count less the analog error of the opposite sign.
The bench times were taken while every other bench of the CI run
shared the machine; the records run beside the staircase.

On the staircase the error keeps one sign at each corner and grows over
most of the record (at tt it peaks at 0.105 LSB between counts 160 and 192 and ends at
0.088 LSB), as a small systematic difference between the table's steps and
those of the running count would. The droop table includes the 1 TΩ that every run
puts from each node to ground for the operating point.

The model's error against the transistors over the 256 counts at the three
corners is shown below (same run).

.. image:: model.png

The model's error against the transistors on the random record at the
three corners is shown below (same run). The step at fast_hot near 8.4 µs
is the photon that the model counts and the pixel loses.

.. image:: model_random.png

A table built from a patched copy absorbs a slip in the counter itself,
because the tables are always built from the netlist that they are compared
with. The planted weak Cp reset switch (section 14) therefore moves the
model's step table rather than its error, and the period row catches it.

The model bench was run once on a copy with the weak-reset patch applied
(``signoff sim signoff/moscount.toml model --corner tt`` on 2026-12-24 at
commit 423a9f8 with ``tests/faults/weak_cp_reset.patch``, extracted). Its
table step at mid-scale moved from 3.589 to 5.287 mV, and the model still
met its row at 0.20 LSB. The step of the patched pixel also leaves the step
row's 5.0 mV.

7 Crossings
-----------

Each block's shortest bench was run outside CI at the crossings of the
ranges, on the extracted cells (``make crossings`` on 2026-12-23 at commit
933008f, rearm at commit edbce08, linearity again on 2026-12-24 at commit
a40e75c with the crossing ff, −40 °C, 3.6 V with wcs passives added). The
crossings and every figure are in
the crossings record (moscount crossings, sections 2 to 4). Three cases miss
rows there and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Crossing
     - Miss
   * - 3.0 V and high temperature, every process corner
     - At 3.0 V the quench and shaper are too slow at every process corner,
       typical included, and a 20 ns period loses counts below 105 °C as
       well. At 105 °C the dead time is 15.5 ns at ff, a 20 ns period misses
       counts at ff and ss (DNL 0.99 LSB, INL 1.99 and 3.09 LSB), a second
       photon below 20 ns is lost, and the first count after power-up is
       52% off at ss.
   * - tt, 3.0 to 3.6 V
     - The mean step over 256 counts moves by −3.2%, against the 2% that
       supply tracking was given.
   * - ff, −40 °C, 3.6 V
     - The step is 2.917 mV with bcs and 2.912 mV with wcs passives,
       inside the specification's 2.8 mV but below the 2.95 mV that the
       range keeps.

The crossings record ran tt at 3.0 V only at 27 °C. The other five
crossings of the record meet every row that their benches print.

8 Mismatch
----------

The mismatch bench runs 32 counts at tt with 20 fixed seeds, each a draw of
the kit's mismatch models on the extracted pixel, column load and replica.
The step's sigma over its mean was 1.69% against the specification's 3%
(same run as section 5, extracted). Twenty samples pass
the 3% limit with 95% confidence only if the true sigma over mean is about
2.3% or less, so 1.69% leaves some room. Vod mismatch comes from the
threshold of MNT and of the replica copies and from the IREP mirror.

9 Power
-------

The pixel's supply power at a 20 ns photon period (50 Mcps), row not
selected, is listed in the following table. It counts the pixel's current
from VDD and its share of VG, which the replica makes from VDD, and leaves
out the SPAD bias, the column load and the replica. The row is judged at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - tt
   * - Pixel power, extracted (row ``power``, same run as section 5)
     - **220.7 µW**
   * - The same deck, pixel wiring capacitors deleted (scratch run, 2026-12-23)
     - 85.2 µW
   * - Limit
     - 150 µW

The drawn pixel misses the specification's 150 µW. The same power deck run
on a copy of the extracted netlist with the pixel's wiring capacitors
deleted draws 85.2 µW, so about 135 µW goes into the drawn wiring of the 74
nets that switch once up and once down at every count (about 235 fF with
coupling counted on each side). The failure notes give the analysis. The
blocks cannot be told apart in the flat drawn pixel, so the split by block
below comes from the schematic leaves, which carry no wiring.

The split is listed in the following table, from the powersplit bench
(``signoff sim signoff/moscount.toml powersplit`` on 2026-12-24 at commit
e872840, schematic leaves without wiring). That bench has no row, so CI does
not run it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - quench
     - 43.1 µW
     - 30.3 µW
     - 61.5 µW
   * - shaper (VDD and VG)
     - 58.6 µW
     - 45.1 µW
     - 75.1 µW
   * - counter (VDD and VG)
     - 0.004 µW
     - 0.002 µW
     - 0.005 µW
   * - follower, SEL low
     - 0.0004 µW
     - 0.0003 µW
     - 0.0005 µW
   * - sum of the blocks
     - 101.7 µW
     - 75.4 µW
     - 136.6 µW

The quench with its delay line and the shaper draw nearly all of it. The
counter draws almost nothing from VDD and VG, because each count's charge
comes from C, which the reset charged, and returns to VC. The follower draws
nothing while SEL is low.

10 Column
---------

One replica and one column load serve a column of 64 pixels. Each count
returns Cp·Vod, about 3.6 fC, to VC. A column in which every pixel counts at
the full rate of 50 Mcps (3.2 Gcps a column) therefore returns about
11.5 µA to VC, and the replica's VC loop holds VC against it. The
stability bench steps VC's load by that current and VG's by 83 µA, and
neither leaves overshoot (section 5.2).

The column's behaviour is listed in the following table (extracted, same run
as section 5).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Step shift, 4 pixels sharing VG and VC at 50 Mcps
     - 0.02%
     - 0.09%
     - 0.05%
   * - Step shift of one window, 64 pixels firing at once
     - 7.9%
     - 7.2%
     - 8.3%
   * - VG overshoot, 83 µA load step
     - 0.0%
     - 0.0%
     - 0.0%
   * - VC overshoot, 11.5 µA step of returned charge
     - 0.0%
     - 0.0%
     - 0.0%
   * - VG loop phase margin
     - 59.7°
     - 52.7°
     - 69.5°
   * - VC loop phase margin
     - 70.0°
     - 64.8°
     - 75.8°

Four pixels sharing VG and VC at 50 Mcps change the step by at most
0.09%, so steady counting across a column costs little. A column
whose 64 pixels fire within the same window is the open case. Every WIN edge
draws charge from VG within the window, VG and with it VC sag while c is
being charged, and the step of that window falls. The drawn column loses
7.2 to 8.3% of a window's step against a pixel firing alone, against the
project's own 2% row (pending). In a flash-LiDAR frame this appears as a
gain error that depends on how many pixels of a column fire together. A
pixel that fires late against the other 63 (review finding D2) and a column
of 64 real pixels with VDD and VSS line resistance (D3) are not simulated.

11 Noise
--------

Transient runs carry no device noise, so the noise of the counter is an
estimate from .noise and kT/C, and the noise estimate (moscount noise
estimate, sections 1 to 4) gives the method and its checks. The figures
below come from the noise bench (``signoff sim signoff/moscount.toml noise``
on 2026-12-24 at commit e872840, extracted, with a schematic follower for the
read path). That bench has no row, so CI does not run it. Noise at OUT is
given in LSB of the step at OUT and the read noise in LSB of the step at COL
(2.94, 2.45 and 3.48 mV), both from the linearity bench of the CI run of
2026-12-24 at commit e5b4ae3 (extracted), before the replica's series
resistor. The steps at OUT of section 5 are 1.8% and 4.9% larger at tt and
slow_cold and 0.7% smaller at fast_hot, so the LSB figures here move by as
much the other way.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Estimate
     - tt
     - slow_cold
     - fast_hot
   * - Reset noise of C at OUT
     - 69.7 µV (0.019 LSB)
     - 58.6 µV (0.019 LSB)
     - 82.4 µV (0.020 LSB)
   * - Reset noise of Cp, one count, at OUT
     - 7.4 µV (0.002 LSB)
     - 6.2 µV (0.002 LSB)
     - 8.9 µV (0.002 LSB)
   * - 256 counts, at OUT
     - 119 µV (0.033 LSB)
     - 99 µV (0.033 LSB)
     - 142 µV (0.034 LSB)
   * - Read noise at COL, zero counts
     - 93 µV
     - 81 µV
     - 105 µV
   * - Total at full scale
     - 0.050 LSB
     - 0.050 LSB
     - 0.049 LSB

Each count adds the reset noise of Cp, sqrt(kT·Cc)/Cout, and the counts add
in power, so 256 counts carry 16 times the noise of one. Every estimate
stays far below the DNL row's 0.5 LSB. The kit's rppd makes its full 4kTR
in .noise.

12 Device ratings
-----------------

The kit rates sg13_hv VGS at 3.3 V. Every device whose gate swings the full
supply has L of at least 0.6 µm (nmos) or 0.5 µm (pmos). The largest VGS
magnitude of those devices, reported by the deadtime and linearity benches,
is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Supply
     - 3.3 V
     - 3.0 V
     - 3.6 V
   * - Largest VGS magnitude (same run as section 5)
     - 3.49 V
     - 3.19 V
     - **3.77 V**
   * - Kit rating
     - 3.3 V
     - 3.3 V
     - 3.3 V

The avalanche edge lifts the gate of the quench's MN2 above VDD, so the
largest VGS passes the rating at tt as well, by 0.19 V, and at fast_hot by
0.47 V. At 3.6 V every full-swing gate already sees 0.3 V more than the
rating. The rating is stated here and not designed out (review finding L7).

13 Layout
---------

The drawn cells are listed in the following table. Each is one Magic Tcl
script under ``layout/`` that places the kit's device generators. The sizes
were read from the GDS that ``make layout`` writes.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Cell
     - Width
     - Height
     - Area
     - Note
   * - pixel
     - 32.0 µm
     - 30.7 µm
     - 982.4 µm²
     - C over the transistors, its Metal5 plate on VSS
   * - colload
     - 32.0 µm
     - 21.18 µm
     - 677.8 µm²
     - one a column
   * - replica
     - 32.0 µm
     - 695.46 µm
     - 22,255 µm²
     - one a column, mostly MIM decoupling

The pixel and the column load are shown below, made by ``make pictures``
from the GDS with KLayout.

.. image:: pixel.png

.. image:: colload.png

The replica is 22 times taller than wide. Its picture (``replica.png``)
shows the transistors under the lowest MIM pieces.

.. image:: replica.png

14 Verification
---------------

Every figure of sections 5, 6, 9, 10 and 11 comes from ``signoff run`` on
``signoff/moscount.toml``, which runs each bench at the three corners on the
extracted pixel, column load and replica (Magic, capacitance only) and holds
each figure to its row. The drawn cells have their own configurations
(``signoff/pixel.toml``, ``colload.toml`` and ``replica.toml``) with the
kit's KLayout DRC deck, LVS through Netgen and one row on each cell alone.

Three planted faults, each a patch that signoff applies to a copy, must be
caught. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 22 32

   * - Fault
     - Caught by
     - Figures (tt, slow_cold, fast_hot)
   * - pixel layout script draws Cp 2.2 µm wide instead of 2.6 µm
     - LVS (``signoff/pixel.toml``)
     - refused by LVS
   * - weak_cp_reset: MNR drawn 0.3/8 µm instead of 1/0.6 µm, schematic and layout
     - period row
     - 10.7%, 9.7% and 14.0% against 5%
   * - small_vg_compensation: the replica's VG compensation capacitor drawn at a tenth of its size
     - VG loop margin
     - 16.1°, 17.9° and 14.9° against 45°

The three faults were caught in the same run as section 5. The figures of
the two circuit faults come from that run's fault runs and from
``signoff sim`` runs of each patched copy, all extracted. The small
compensation capacitor also leaves Metal5 landings that the kit's DRC
flags, which the replica's own configuration would catch too.

The measurement code has its own tests (``make test``): the DNL and INL code
against known staircases, a reversed step in both orders, and a truncated
and a garbled file, and the model against flat and sloped tables, eight
cases of the quench rule and four broken tables. Four wrong rules, each a
deliberate test bug patched into a copy of the model (every photon restarts
a fixed dead time, a lost photon starts no cycle, every cycle ends its dead
time after its avalanche, and a cycle's end without the chain and hold
terms), must each fail at least one of the eight cases; the last fails the
two cases that hang on the quench's history.

The leaf schematics were redrawn as circuits for this release. Each redrawn
netlist was compared with the one before, comment lines dropped and lines
sorted, and all six leaves and the pixel were identical device for device.

The CI run of section 5 took 2719 s of wall time on 8 cores, with the
sign-off spec stage at 2357 s and the faults at 284 s. Its simulations took
about 289 CPU-minutes by bash's time around the whole run. The longest were
the model bench at slow_cold (1629 s), tt (1587 s) and fast_hot (1522 s).
The benches that did not change took about a third of their time in the CI
run at commit 8ad9863 (linearity 670 to 725 s against 2168 to 2187 s), so
the machine sets much of these figures.

15 Open items
-------------

The items that are not met or not built are kept in ``signoff/pending``,
which CI prints. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - power
     - 220.7 µW at tt against 150 µW (section 9). A lean timing chain on VBN-starved stages drew 111.4 µW on its extracted tile but missed the tile step and window rows there, so it is not in this revision.
   * - lean_timing_chain, rows_hot_3v0
     - The lean quench and shaper, and the own rows at 105 °C and 3.0 V that come with them, are not built into this revision.
   * - column_full
     - 7.2 to 8.3% against the project's 2% (section 10), after three recorded attempts.
   * - drawn_column
     - No drawn column of 64 abutted pixels is checked by LVS; each cell is checked alone.
   * - column_skew, column_real_pixels
     - A pixel firing late against the other 63, and a column of 64 real pixels with supply line resistance, are not simulated (review findings D2 and D3).
   * - crossings
     - Three crossings miss rows (section 7), and the window latch starts in a state that the operating point picks (reset_state).
   * - INL stretch
     - 1.09 and 1.30 LSB at tt and fast_hot against 1 LSB (section 5.3). It gates nothing.
   * - quench_pmos_terminals, kit_symbol_values
     - Found while the schematics were redrawn: the quench names the VDD side of its pmos devices as drain, and the kit's MIM and rppd symbols show unevaluated value text. Neither changes a netlist.
   * - ci_cpu_budget
     - The whole CI run took about 289 CPU-minutes on the machine of section 14 (574 on the machine of the run at commit 8ad9863), against the 150 that let a 2-core machine finish inside 120 minutes.
