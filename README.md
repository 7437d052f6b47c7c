# moscount

moscount is a SPAD pixel front end for photon-counting and flash-LiDAR sensors in IHP SG13G2. Each pixel quenches and re-arms its SPAD, turns every avalanche into a fixed transfer window and counts up to 256 avalanches as charge on a MIM capacitor C of 0.85 pF (the plan's 1 pF, trimmed on the extracted step). The count is read through a source follower and a row-select switch onto a column with a 10 µA load. One replica per column holds VC one copy of the transfer device's gate-source voltage and a fixed resistor drop below VG, so the overdrive, and with it the step, follows neither supply nor threshold, and the resistor's share, which barely moves with temperature, narrows the step's spread from cold to hot. Two local loops in the replica keep VG and VC stiff. The replica also makes VBN, the gate voltage of a 4 µA copy, on a column track of its own, for the current-starved timing stages of the next pixel revision; the pixel of this revision does not use it yet. The metering capacitor Cp returns to VG, and the window line WIN is lifted from VDD before its last part is taken from VG, so a column whose pixels fire together draws little charge from VG. Every device is sg13_hv MOS, rppd or cap_cmim, at 3.0 to 3.6 V, from −40 to 105 °C.

The pixel, the column load and the replica are drawn in Magic, and every row of the specification is judged on their extracted netlists. A real-number SystemVerilog model of the counter follows the extracted transistors within 0.331 LSB over 256 counts, and within 0.860 LSB on photons inside the dead time, among them 400 random arrivals over 256 counts, at every corner (CI run named under Results). The datasheet is `doc/datasheet.rst`.

## Block diagram

```
          VHV ── SPAD (bench model)
                   │ ANODE
 ┌─────────────────┴──────────────────────── pixel ─────────────────────────────┐
 │ quench ──PULSE──▶ shaper ──WIN, WIN_N, CRST──▶ counter ──OUT──▶ follower ──┼──▶ COL
 │ feedback quench,  one-shot window,              MPT, MNT, MNR,     MNSF,     │
 │ retriggered       WIN lifted from VDD,          Cp to VG, C,       MNSEL     │
 │ recharge          then VG; gated by EXP         MPRST                        │
 │                         ▲ VG, RST_N             ▲ VG, VC, RST_N    ▲ SEL      │
 └─────────────────────────┼───────────────────────┼─────────────────────────────┘
 column:  replica (VG from VDD, looped copies of MNT) ── VG, VC, VBN  colload (10 µA) on COL
          bench current IREP                                          bench current IBN
```

The pixel's ports are ANODE, RST_N, SEL, EXP, VG, VC, COL, VDD and VSS. One replica and one column load serve a column of 64 pixels, and the drawn cells share the pixel's 32 µm width. The pixels abut into a column. The column load and the replica do not close it by abutment, because the column load carries no VG, VC or VDD track and the replica no COL track, so those nets, and VGD to VG and VCD to VC, are wired above the cells.

## Drawn cells

Each cell is one Magic Tcl script under `layout/` that places the kit's device generators, wires them and labels every port on metal. `make layout` writes the GDS to `build/layout/`. The sizes below were read off those GDS files.

| Cell | Width | Height | Area | Note |
|---|---|---|---|---|
| pixel | 32.0 µm | 30.7 µm | 982.4 µm² | against the 1,000 µm² target; C over the transistors, its Metal5 plate on VSS |
| colload | 32.0 µm | 21.18 µm | 677.8 µm² | one a column |
| replica | 32.0 µm | 695.46 µm | 22,255 µm² | one a column; most of it is the loops' MIM decoupling, in 26 µm pieces, with the VBN mirror and its 10 pF of MOS decoupling under the lower pieces |

![pixel](doc/pixel.png) ![colload](doc/colload.png)

The replica's picture is `doc/replica.png`. The pictures are made by `make pictures` (layout/picture.py, KLayout's Python module).

Each drawn cell also has a configuration of its own (kind analog, with the locked analog limits) that runs the kit's KLayout DRC deck, LVS through Netgen, a C-only extraction and one row on that cell alone. In the CI run named under Results all three printed SIGNOFF PASS, and the pixel's planted layout fault (tests/faults/cp_layout_size.patch, Cp drawn at the wrong size) was caught by LVS. Their rows are listed in the following table (extracted).

| Cell | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pixel | Mean step over the first 32 counts | 3.01 to 4.41 mV | 3.69 mV | 3.20 mV | 4.25 mV |
| colload | Largest load-current error, COL from 0.5 V to VDD − 1 V | 5% | 3.62% | 3.12% | 3.99% |
| replica | VG − VC at rest | 1.1 to 1.5 V | 1.306 V | 1.284 V | 1.315 V |


## Results

Every figure below comes from one run, unless another is named: `.ci/run` on a clean clone of main on 2026-12-25 at commit 4dff841, which ran `signoff run` on every configuration in `signoff/` with the drawn pixel, column load and replica extracted by Magic (C only). Every figure is therefore from the extracted layout; the two model rows compare the model with the extracted transistors. The verdict of the main configuration was SIGNOFF OPEN, because the rows listed as open below are missed. The datasheet gives the same figures with their curves.

The specification's rows are listed in the following table (extracted, worst of the three corners in bold where a row is judged at all three).

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| Mean step over 256 counts | 2.8 to 5.0 mV | 3.65 mV | **3.16 mV** | 4.19 mV | met |
| DNL at the column, 20 ns period | 0.5 LSB | 0.033 LSB | **0.038 LSB** | 0.029 LSB | met at the three corners, missed at 3.0 V and high temperature (datasheet, section 7) |
| INL at the column, endpoint fit | 1.5 LSB | 1.09 LSB | 1.00 LSB | **1.30 LSB** | met at the three corners, missed at 3.0 V and high temperature (datasheet, section 7) |
| INL, stretch | 1.0 LSB | 1.09 LSB | 1.00 LSB | **1.30 LSB** | stretch, missed at tt and fast_hot |
| Dead time | 15 ns | 11.05 ns | 10.49 ns | **12.27 ns** | met at the three corners, missed at 3.0 V and high temperature (datasheet, section 7) |
| Step change, 20 to 200 ns period | 5% | **0.128%** | 0.075% | 0.070% | met at the three corners, missed at 3.0 V and high temperature (datasheet, section 7) |
| Droop over 20 µs at 105 °C, mid-scale | 2 LSB | 0.049 LSB | 0.037 LSB | **0.077 LSB** | met |
| Step sigma/mean, 20 fixed mismatch seeds | 3% | 1.69% |  |  | met |
| Pixel power at 50 Mcps | 150 µW | 220.7 µW |  |  | missed, pending |
| Start-up armed from both loop states | at least 1 | 1 | 1 | 1 | met |
| Frame count error, 64 seeded arrivals | 1 count | 0.45 counts |  |  | met |
| Column gain, last 32 counts | at least 0.7 | 0.815 | **0.807** | 0.822 | met |
| Column settling at 1 µs into 2 pF, stretch | 0.5 LSB | 0.002 LSB | 0.0001 LSB | **0.013 LSB** | stretch, met |
| Model against transistors over 256 counts | 1 LSB | 0.105 LSB | 0.163 LSB | **0.331 LSB** | met |

The project's own rows are listed in the following table, from the same run (extracted).

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| Rearm, 110 second-photon points, failures | 0 | 0 | 0 | 0 | met |
| Rearm, largest partial OUT change | 2% | 0.38% | **0.59%** | 0.56% | met |
| Step shift, 4 pixels sharing VG and VC | 2% | 0.02% | **0.09%** | 0.05% | met |
| Step shift, 64 pixels firing at once, worst window | 2% | 7.9% | 7.2% | **8.3%** | missed, pending |
| Margin of node b inside VSS − 0.2 V to VDD + 0.2 V | at least 0 mV | **29.8 mV** | 33.7 mV | 63.3 mV | met |
| Window width at WIN's half level | 2 to 5 ns | 3.01 ns | 3.22 ns | **2.88 ns** | met |
| Step of a second photon, dead time to 20 ns | 2% | 0.54% | 0.69% | **0.70%** | met |
| First count after power-up and reset | 2% | 1.29% | **1.54%** | 1.26% | met |
| VG overshoot after an 83 µA step | 20% | 0.0% | 0.0% | 0.0% | met |
| VC overshoot after an 11.5 µA step | 20% | 0.0% | 0.0% | 0.0% | met |
| Phase margin of the VG loop (crossover) | at least 45° | 59.7° (8.5 MHz) | **52.7° (9.6 MHz)** | 69.5° (7.0 MHz) | met |
| Phase margin of the VC loop (crossover) | at least 45° | 70.0° (33 MHz) | **64.8° (38 MHz)** | 75.8° (28 MHz) | met |
| Model against transistors, photons inside the dead time, with 400 random arrivals | 1 LSB | 0.083 LSB | 0.244 LSB | **0.860 LSB** | met |

The peak VGS magnitude of the full-swing devices is reported by the deadtime and linearity benches. It reaches 3.77 V at fast_hot and 3.49 V at tt, above the kit's 3.3 V rating, because the avalanche edge lifts the gate of MN2 above VDD and the 3.6 V corner exceeds the rating by 0.3 V.

The crossings of the specification's ranges were run outside CI by `make crossings`; doc/crossings.rst gives their figures and the run that made them. Three crossings miss rows and stand in the pending list.

### Model

`model/counter.sv` is a real-number SystemVerilog model of the counter. Its state is OUT, with the end F of the running quench cycle (the anode's 10% point) and F_line, the same end without the delay that a photon in the hold-off adds. OUT droops by droop(OUT) between events. A photon at t earlier than `restart` before F, in the hold-off, starts no new cycle, but its avalanche lifts the sagging anode, so F becomes F_line + hold(x_run, F_line − t). A later photon starts a new cycle that ends at max(F_line + rearm(x) + chain(x_run, x), t + dead), with x = t − F_line of the cycle before and x_run the x at which that cycle started, and at t + dead once x passes rearm's table; it takes step(OUT) if it comes `count` or more after F. The command bench `model/model.tcl` builds the step and droop tables from short runs of the same extracted pixel, replica and column load at the same corner (OUT set by `.ic` at nine levels, four windows at 20 ns, the last three kept), and the quench rule from 78 to 80 single, pair and triple runs at mid-scale (restart and count bisected to 0.02 ns, rearm at 16 points, chain on 7 by 3 starts, hold on 3 by 9 points). It runs the model in Icarus and compares it with the transistors on a 256-count staircase (row `model`) and on two burst records (own row `model_burst`): the sequences record (a pair, a triple and three sequences whose last photon hangs on the cycles before it) and the random record (400 arrivals from a fixed seed, gaps from 2 ns up with a 20 ns mean, 259.7 to 272.7 counts on the transistors). The random record runs beside the staircase. In the run above restart came out as 0.56 to 0.60 ns before F, count 0.20 to 0.25 ns after it, and rearm 14.3 to 17.4 ns over the three corners; the bench took 1522 to 1629 s while the rest of CI shared the machine. At fast_hot one photon of the random record, 0.21 ns after the pixel's 10% point, is counted by the model and lost by the pixel, so the model leads by one count from there, and the analog error of the opposite sign keeps its largest error under 1 LSB. Its agreement is in the tables above and in the datasheet, section 6.

### Faults

Three planted faults, each a patch under `tests/faults/` that signoff applies to a copy, were caught in the run above: Cp drawn at the wrong size in the pixel's layout script (LVS), the Cp reset switch MNR drawn 0.3/8 µm instead of 1/0.6 µm (period row, 9.7 to 14.0% against 5%), and the replica's VG compensation capacitor drawn at a tenth of its size (VG loop margin, 14.9 to 17.9° against 45°). The weak reset switch also moves the model's step table at mid-scale from 3.589 to 5.287 mV at tt (`signoff sim` of the model bench on a patched copy of commit 423a9f8, 2026-12-24, extracted), while the model still follows the patched pixel within 0.20 LSB.

### Noise and power split

The reset noise of C and Cp is an estimate from .noise and kT/C, because transient runs carry no device noise (doc/noise.rst). At full scale the reset noise of C, 256 counts of Cp's reset noise and the read noise together come to 0.049 to 0.050 LSB rms at the three corners (`signoff sim` of the noise bench, 2026-12-24, commit e872840, extracted). The pixel's 101.7 µW at tt on the schematic leaves splits into 43.1 µW for the quench and 58.6 µW for the shaper, with the counter and the deselected follower near zero (`signoff sim` of the powersplit bench, same commit, schematic). CI does not run these two benches, because no row uses them.

### Open rows

`signoff/pending` lists every row that is missed and every part of the specification not built yet; CI prints it after the runs. The missed rows of the main configuration are:

- **power**: 220.7 µW at tt against 150 µW (extracted; 101.7 µW on the schematic). The same deck on a copy of the extracted netlist without its wiring capacitors draws 85.2 µW, so about 235 fF of drawn wiring on the nets that switch every count costs 135 µW. The first attempt, a lean timing chain on VBN-starved stages with the pixel redrawn for it, drew 111.4 µW on its extracted tile, but the tile's step spread over the corners (2.63 to 4.23 mV over 32 counts) and its window (5.1 to 6.3 ns) missed rows that this pixel meets, so it is not in this revision (doc/failures.rst, section 7; review findings G1 to G8 in doc/design_review.rst, section 8).
- **column_full**: the worst single window of a column whose 64 pixels fire at once is 7.2 to 8.3% off a pixel firing alone (extracted), against 2%. It was 1.6% at tt on the schematic after three recorded attempts; the extracted pixel draws more charge from VG inside the window.

Also pending: the lean timing chain and the own rows at 105 °C and 3.0 V that come with it; the crossings at 3.0 V and high temperature, where the quench and shaper are too slow at every process corner, typical included (dead time 15.5 ns at ff and 105 °C, a 20 ns period missing counts), the step's move of −3.2% from 3.0 to 3.6 V at tt, and the step of 2.91 to 2.92 mV at ff, −40 °C, 3.6 V, inside the specification's 2.8 mV but below the 2.95 mV that the range keeps (doc/crossings.rst); the window latch's state in reset, which the operating point picks and which moves b's margin at that crossing; the stretch INL; two column cases that no bench covers yet; a drawn column of abutted pixels checked by LVS, which is not built; and two findings from the schematic redraw that change no netlist.

In the run above the pixel's tile bench reached its operating point only through ngspice's transient fallback, which signoff notes because a node may then float or be unsettled; b and the window latch are held only by leakage in an idle pixel, and the latch's state in reset stands in the pending list (`reset_state`).

### CI time

The CI run above took 2719 s of wall time on 8 cores. bash's time around each `signoff run` gave the CPU time in the following table (user and system time of every simulation that signoff waited for).

| Configuration | CPU-minutes | Wall time |
|---|---|---|
| moscount (spec and faults) | 284.9 | 2642 s |
| pixel | 2.9 | 61 s |
| colload | 0.2 | 6 s |
| replica | 0.3 | 6 s |
| whole run | 288.5 | 2719 s |

`scripts/ci_time.py` sums the run folders by stage from their file times, which counts waiting on a shared machine as well: cells 3.4, spec 269.8 and faults 19.1 CPU-minutes. The benches that did not change took about a third of their time in the CI run at commit 8ad9863 (linearity 670 to 725 s against 2168 to 2187 s), so the machine sets much of these figures; the model bench grew by its random record and quench-rule runs. The whole run is nearly twice the 150 CPU-minutes that let a 2-core machine finish inside 120 minutes, so it stands in the pending list (`ci_cpu_budget`). The model, linearity and rearm benches may take an hour each, because linearity and rearm passed signoff's default 30 minutes in the CI run at commit c886051 on this machine. The five longest single simulations are listed in the following table.

| Bench | Corner | Time |
|---|---|---|
| model | slow_cold | 1629 s |
| model | tt | 1587 s |
| model | fast_hot | 1522 s |
| rearm | slow_cold | 1122 s |
| rearm | tt | 1120 s |

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, Netgen, KLayout, ngspice, Icarus Verilog, Tcl, Python 3 with pytest, and the sign-off command `signoff`, which runs the benches on the extracted cells and judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. `make plots` also needs matplotlib.

    make netlists layout        # leaf netlists from xschem, GDS of the three cells
    make check                  # pytest, then signoff run on every configuration, then the pending list
    make crossings JOBS=4       # the crossings, outside CI
    make pictures               # the layout pictures in doc/
    make plots SPECRUN=DIR      # the datasheet curves in doc/, from the spec folder of a signoff run

One bench at one corner, on the extracted cells:

    make netlists layout && signoff sim signoff/moscount.toml linearity --corner tt

CI runs `.ci/run`, which installs what it needs and calls `make check`.
