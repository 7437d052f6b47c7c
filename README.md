# moscount

moscount is a SPAD pixel front end for photon-counting and flash-LiDAR sensors in IHP SG13G2. Each pixel quenches and re-arms its SPAD, turns every avalanche into a fixed transfer window and counts up to 256 avalanches as charge on a MIM capacitor C of 0.85 pF (the plan's 1 pF, trimmed on the extracted step). The count is read through a source follower and a row-select switch onto a column with a 10 µA load. One replica per column holds VC one copy of the transfer device's gate-source voltage below VG, so the overdrive, and with it the step, follows neither supply nor threshold. Two local loops in the replica keep VG and VC stiff. The metering capacitor Cp returns to VG, and the window line WIN is lifted from VDD before its last part is taken from VG, so a column whose pixels fire together draws little charge from VG. Every device is sg13_hv MOS, rppd or cap_cmim, at 3.0 to 3.6 V, from −40 to 105 °C.

The pixel, the column load and the replica are drawn in Magic, and every row of the specification except the model is judged on their extracted netlists.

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
 column:  replica (VG from VDD, looped copies of MNT) ── VG, VC       colload (10 µA) on COL
          bench current IREP                                          bench current IBN
```

The pixel's ports are ANODE, RST_N, SEL, EXP, VG, VC, COL, VDD and VSS. One replica and one column load serve a column of 64 pixels, and the drawn cells share the pixel's 32 µm width, so the pixels abut into a column that the column load and the replica close below the last pixel.

## Drawn cells

Each cell is one Magic Tcl script under `layout/` that places the kit's device generators, wires them and labels every port on metal. `make layout` writes the GDS to `build/layout/`. The sizes below were read off those GDS files.

| Cell | Width | Height | Area | Note |
|---|---|---|---|---|
| pixel | 32.0 µm | 30.7 µm | 982.4 µm² | against the 1,000 µm² target; C over the transistors, its Metal5 plate on VSS |
| colload | 32.0 µm | 21.18 µm | 677.8 µm² | one a column |
| replica | 32.0 µm | 695.46 µm | 22,255 µm² | one a column; most of it is the loops' MIM decoupling, in 26 µm pieces |

![pixel](doc/pixel.png) ![colload](doc/colload.png)

The replica's picture is `doc/replica.png`. The pictures are made by `make pictures` (layout/picture.py, KLayout's Python module).

@CELLS@

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of main on @CI_DATE@ (commit @CI_COMMIT@), which ran `signoff run` on every configuration in `signoff/` with the drawn pixel, column load and replica extracted by Magic (C only). Every figure is therefore from the extracted layout; none comes from the model, which is not built. The verdict of the main configuration was SIGNOFF OPEN, because the rows listed as pending below are missed.

The specification's rows are listed in the following table (extracted, worst of the three corners in bold where a row is judged at all three).

@SPEC@

The project's own rows are listed in the following table, from the same run (extracted).

@OWN@

The peak |VGS| of the full-swing devices is reported by the deadtime and linearity benches. It reaches @VGS_FH@ V at fast_hot (@VGS_TT@ V at tt), above the kit's 3.3 V rating: the 3.6 V corner exceeds the rating by 0.3 V, and the avalanche edge lifts the gate of MN2 above VDD.

The crossings of the specification's ranges (3.0 V hot, 3.6 V cold and the opposite passive corners) were run outside CI by `make crossings`; doc/crossings.rst gives their figures and the run that made them. Three crossings miss rows and stand in the pending list.

### Open rows

@OPEN@

### CI time

@TIME@

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, Magic, Netgen, KLayout, ngspice, Python 3 with pytest, and the sign-off command `signoff`, which runs the benches on the extracted cells and judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

    make netlists layout        # leaf netlists from xschem, GDS of the three cells
    make check                  # pytest, then signoff run on every configuration, then the pending list
    make crossings JOBS=4       # the crossings, outside CI
    make pictures               # the layout pictures in doc/

One bench at one corner, on the extracted cells:

    make netlists layout && signoff sim signoff/moscount.toml linearity --corner tt

CI runs `.ci/run`, which installs what it needs and calls `make check`.
