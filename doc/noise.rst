moscount noise estimate
=======================

1 Noise of the counter and the column
-------------------------------------

The count is held as charge on the integration capacitor C at OUT. MPRST
resets OUT to VDD at the start of a frame and leaves the reset noise of C on
it when it opens. Before every count MNR resets node c to VC, and when it
opens it leaves a charge noise of sqrt(kT·Cc) on c, where Cc is Cp together
with the wiring, junctions and overlaps of c. The transfer window then moves
Cp's charge onto OUT, and that charge noise with it, so each count adds
sqrt(kT·Cc)/Cout of noise at OUT. Each count has its own reset, so the
counts add in power and 256 counts carry 16 times the noise of one. The
source follower, its row-select switch and the 10 µA column load add read
noise on the 2 pF column.

Transient runs carry no device noise. Every figure in this document is
therefore an estimate, made with ngspice's .noise analysis while the reset
switches are held on and checked against kT/C, and it should be read as one.

2 Method
--------

The bench ``benches/noise.sp`` uses the rig of the other benches (supplies,
replica, column load, 2 pF column and SPAD model) and solves two operating
points. In reset, RST_N is low, so MPRST holds OUT at VDD and WIN_N is low,
which keeps MPT on and joins b to OUT. CRST is low in reset, so c is only
held when the pixel is idle, with RST_N high, CRST high and MNR holding c at
VC. The bench checks each state before it prints a figure.

The noise totals are listed in the following table, with the state and the
band over which each is integrated.

.. list-table::
   :header-rows: 1
   :widths: 16 34 18 32

   * - Figure
     - Node and state
     - Band
     - Use
   * - ``out_reset_uv``
     - OUT in reset
     - 1 Hz to 10 GHz
     - reset noise of C
   * - ``c_total_uv``
     - c when idle
     - 1 Hz to 1 THz
     - MNR's reset noise together with VC's noise
   * - ``vc_uv``
     - VC when idle
     - 1 Hz to 1 THz
     - the replica's noise on the VC line
   * - ``read_uv``
     - COL of a second follower and column load, gate at VDD
     - 1 kHz to 10 GHz
     - read noise at zero counts
   * - ``read_1hz_uv``
     - the same
     - 1 Hz to 10 GHz
     - effect of the lower limit
   * - ``read_full_uv``
     - the same, gate 0.92 V below VDD
     - 1 kHz to 10 GHz
     - read noise at full scale
   * - ``col_reset_uv``
     - COL of the pixel in reset
     - 1 kHz to 10 GHz
     - the drawn follower, with MPRST's noise added

Three points of the method are explained below.

* The MIM model has a 55 mΩ resistor in series with each plate. Above a
  node's own pole it leaves a white floor of about 30 pV/√Hz that keeps
  growing with the upper limit. Integrated to 10 THz it would add about
  95 µV to OUT. The upper limits are set two to three decades above each
  pole (about 7 MHz at OUT and 3 GHz at c, tt) to leave this floor out.
* c follows VC through MNR up to the GHz range, so c's total also holds the
  replica's noise on VC. That noise is run on its own and taken off c's
  total in power, which gives ``c_reset_uv``.
* The idle pixel's OUT floats, and its DC solution falls to VSS, which turns
  the pixel's own follower off. The read noise is therefore taken from a
  second follower (the schematic leaf, the same devices) and a second column
  load (drawn) on their own 2 pF, with the gate held by an ideal source. The
  drawn follower's path is run in reset for comparison, where it also
  carries MPRST's noise through the follower.

The node capacitances that the noise implies are kT over each total squared,
so the noise of one count referred to OUT is sqrt(kT·Cc)/Cout, which
reduces to ``out_reset_uv``² / ``c_reset_uv``. The full-scale figure is 16
times that, and ``reset_full_uv`` adds the reset noise of C in power.

Every figure below comes from
``signoff sim signoff/moscount.toml noise --corner CORNER --out /tmp/hn-CORNER``
at commit 6f59571 of branch ``noise``, on the extracted pixel, column load
and replica. The bench's second follower is the schematic leaf, as noted
above. Each run took 6.3 s (tt), 7.4 s (slow_cold) and 7.9 s (fast_hot) of
wall time.

3 Results
---------

The estimates at the three corners are listed in the following table
(extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Reset noise of C at OUT
     - 69.7 µV
     - 58.6 µV
     - 82.4 µV
   * - Reset noise of Cp at c, VC's noise taken off
     - 656 µV
     - 558 µV
     - 764 µV
   * - Noise at c with VC's noise
     - 714 µV
     - 618 µV
     - 817 µV
   * - Replica's noise on VC
     - 282 µV
     - 266 µV
     - 291 µV
   * - One count's reset noise of Cp, at OUT
     - 7.41 µV
     - 6.16 µV
     - 8.89 µV
   * - 256 counts, at OUT
     - 119 µV
     - 98.6 µV
     - 142 µV
   * - 256 counts and the reset of C, at OUT
     - 138 µV
     - 115 µV
     - 164 µV
   * - Read noise at COL, zero counts
     - 93.1 µV
     - 80.9 µV
     - 105 µV
   * - Read noise at COL, from 1 Hz
     - 97.4 µV
     - 84.7 µV
     - 110 µV
   * - Read noise at COL, full scale
     - 91.1 µV
     - 78.8 µV
     - 104 µV
   * - COL of the drawn pixel in reset
     - 99.8 µV
     - 86.9 µV
     - 113 µV

The same figures in LSB are listed in the following table. Noise at OUT is
divided by the mean step at OUT (``step_mv``) and noise at COL by the mean
step at COL (``col_step_mv``). Both steps come from
``signoff sim signoff/moscount.toml linearity --corner CORNER --out /tmp/hn-lin-CORNER``
on the cells of the same commit (extracted), which took 10 min 50 s, 11 min 25 s and
9 min 58 s of wall time. The total adds the OUT and COL columns in power, as
for a single read of a full count with no reset level subtracted.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Step at OUT
     - 3.586 mV
     - 3.017 mV
     - 4.220 mV
   * - Step at COL
     - 2.937 mV
     - 2.448 mV
     - 3.484 mV
   * - Reset noise of C
     - 0.019 LSB
     - 0.019 LSB
     - 0.020 LSB
   * - One count's reset noise of Cp
     - 0.0021 LSB
     - 0.0020 LSB
     - 0.0021 LSB
   * - 256 counts
     - 0.033 LSB
     - 0.033 LSB
     - 0.034 LSB
   * - Read noise, zero counts
     - 0.032 LSB
     - 0.033 LSB
     - 0.030 LSB
   * - Total at full scale
     - 0.050 LSB
     - 0.050 LSB
     - 0.049 LSB

Every estimate stays below 0.06 LSB rms, small against the 0.5 LSB limit of
the DNL row.

4 Checks
--------

4.1 kT/C by hand
~~~~~~~~~~~~~~~~

The bench reads the MIM plates alone (a small-signal run on a lone
cap_cmim of each size) and prints kT/C for them. The kit's model gives
1.5 fF/µm² and 40 aF/µm of edge, with the area term 10% higher at wcs
(slow_cold) and 10% lower at bcs (fast_hot). The plates, the capacitances
implied by the .noise totals and the kT/C of the plates are listed in the
following table (extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - C plate
     - 846.3 fF
     - 930.4 fF
     - 762.3 fF
   * - Cout from the .noise total
     - 852.6 fF
     - 936.7 fF
     - 768.2 fF
   * - Cp plate
     - 7.09 fF
     - 7.77 fF
     - 6.42 fF
   * - Cc from the .noise total
     - 9.64 fF
     - 10.34 fF
     - 8.94 fF
   * - kT/C of the C plate
     - 70.0 µV
     - 58.8 µV
     - 82.8 µV
   * - kT/C of the Cp plate
     - 764 µV
     - 644 µV
     - 902 µV
   * - One count, plates alone
     - 6.41 µV
     - 5.37 µV
     - 7.60 µV

The extracted netlist adds 12.6 fF of wiring to OUT and 1.8 fF to c, before
the junctions and overlaps of the devices. The implied capacitances lie
closer to the plates than that, because devices other than the reset switch
also put noise on each node. In a per-device breakdown of the tt run (the
run folder's deck rerun with ``ngspice -b`` and one summary point), MPRST's
channel alone gave 69.0 µV at OUT, or 869.5 fF, and MNR's channel alone gave
623 µV at c, or 10.67 fF. Those values agree with the plates plus the
wiring and device capacitance. With them the count figure at tt would be
7.65 µV rather than 7.41 µV, 3% higher, which is within what this estimate
claims. The schematic run at tt (``--schematic``, otherwise the same
command) gave 70.2 µV at OUT and 6.84 µV for one count.

4.2 Switches fully on
~~~~~~~~~~~~~~~~~~~~~

Some kits' switches give negative thermal noise when fully on, so .noise
reads low or returns nan. The bench therefore requires every spectrum to
stay above zero and every total to be finite, and prints no figure
otherwise. It also runs MNR's device (1/0.6 µm, gate at VDD, source at
1.6 V) and MPRST's device (0.3/1 µm, gate at VSS, source at VDD) alone on an
ideal 1 pF capacitor. The ratio of their noise to kT/C was 1.0098 and
1.0025 at tt, 1.0085 and 1.0020 at slow_cold, and 1.0110 and 1.0030 at
fast_hot. The sg13_hv devices therefore make positive thermal noise, about
1% above kT/C for the nmos and 0.3% above for the pmos.

4.3 Poly resistors
~~~~~~~~~~~~~~~~~~

rppd is used in the shaper's window timer RT (0.5/196 µm, drawn as 14
segments of 14 µm) and in the replica (R1, RZG and RZC). The bench runs one
rppd of RT's size at zero bias and compares its noise density at 1 kHz
with 4kTR, R being read from a small-signal run. The ratio was 1.0000 at
all three corners (R = 99.7 kΩ at tt, 108.6 kΩ at slow_cold and 91.1 kΩ at
fast_hot), so the kit's rppd makes its full thermal noise in .noise. Its
flicker noise needs a current and was not checked.

5 Not included
--------------

The following were left out of the estimate.

* The noise that MNT leaves on c as it leaves strong inversion at the end
  of each window, which sets how much of c's charge reaches OUT. It may be
  of the same order as the reset noise of c and was not estimated.
* The replica's noise on VC and VG as it enters each count. VC's noise at c
  is 282 µV at tt, mostly below the VC loop's crossover of about 36 MHz, so
  it is shared by neighbouring counts and by every pixel of the column
  rather than being independent from count to count.
* Flicker noise in the read path below 1 kHz. Moving the lower limit to
  1 Hz raises the read noise by about 4.6%. The reset switches carry no DC
  current and make no flicker noise.
* Charge injection and clock feedthrough of MPRST and MNR, which are
  offsets rather than noise, and the shot noise of OUT's leakage during the
  hold.
* The SPAD's own noise (dark counts and afterpulsing), photon shot noise,
  and whatever samples COL after the column load.
