# moscount

moscount is a SPAD pixel front end for photon-counting and flash-LiDAR sensors in IHP SG13G2. Each pixel quenches and re-arms its SPAD, turns every avalanche into a fixed transfer window and counts up to 256 avalanches as charge on a 1 pF capacitor. The count is read through a source follower and a row-select switch onto a column with a 10 µA load. One replica per column holds VC one copy of the transfer device's gate-source voltage below VG, so the overdrive, and with it the step, follows neither supply nor threshold. Two local loops in the replica keep VG and VC stiff. Every device is sg13_hv MOS or cap_cmim at 3.0 to 3.6 V, from −40 to 105 °C.

## Block diagram

```
          VHV ── SPAD (bench model)
                   │ ANODE
 ┌─────────────────┴──────────────────────── pixel ─────────────────────────────┐
 │ quench ──PULSE──▶ shaper ──WIN, WIN_N, CRST──▶ counter ──OUT──▶ follower ──┼──▶ COL
 │ feedback quench,  one-shot window,              MPT, MNT, MNR,     MNSF,     │
 │ retriggered       gated by EXP                  Cp, C, MPRST       MNSEL     │
 │ recharge                ▲ VG                    ▲ VC  ▲ RST_N      ▲ SEL      │
 └─────────────────────────┼───────────────────────┼─────────────────────────────┘
 column:  replica (VG from VDD, looped copies of MNT) ── VG, VC       colload (10 µA) on COL
          bench current IREP                                          bench current IBN
```

The pixel's ports are ANODE, RST_N, SEL, EXP, VG, VC, COL, VDD and VSS. One replica and one column load serve a column of 64 pixels.

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of main on 2026-12-23 (commit babf02e), which ran `signoff run signoff/moscount.toml` with the schematics of every cell, the kit's junction areas and estimated wire loads. No figure comes from an extracted layout or from the model yet, because neither is built. The verdict of that run was SIGNOFF OPEN, and its wall time was 1469 s on 8 cores.

The specification's rows are listed in the following table (schematic, worst of the three corners in bold where a row is judged at all three).

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| Mean step over 256 counts | 2.8 to 5.0 mV | 3.74 mV | **3.09 mV** | 4.46 mV | met |
| DNL at the column, 20 ns period | ±0.5 LSB | 0.05 LSB | **0.42 LSB** | 0.04 LSB | met |
| INL at the column, endpoint fit | ±1.5 LSB | 0.91 LSB | 0.93 LSB | **1.13 LSB** | met |
| INL stretch | ±1.0 LSB | 0.91 LSB | 0.93 LSB | **1.13 LSB** | stretch, missed at fast_hot |
| Dead time | 15 ns | 7.12 ns | 6.57 ns | **8.13 ns** | met |
| Step change, 20 to 200 ns period | 5% | **0.036%** | 0.022% | 0.017% | met |
| Droop over 20 µs at 105 °C, mid-scale | 2 LSB | 0.006 LSB | 0.0005 LSB | **0.031 LSB** | met |
| Step sigma/mean, 20 mismatch seeds | 3% | 1.39% | | | met |
| Pixel power at 50 Mcps | 150 µW | 108.6 µW | | | met |
| Start-up armed from both loop states | 1 | 1 | 1 | 1 | met |
| Frame count error, 64 seeded arrivals | 1 count | 0.13 counts | | | met |
| Column gain, last 32 counts | at least 0.7 | 0.815 | **0.808** | 0.821 | met |
| Column settling at 1 µs into 2 pF | 0.5 LSB | 0 LSB (as printed) | 0 LSB (as printed) | 0.002 LSB | stretch, met |
| Model against transistors | 1 LSB | | | | not built, pending |

The project's own rows are listed in the following table, from the same run.

| Row | Limit | tt | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| Rearm, 110 second-photon points, failures | 0 | 0 | 0 | 0 | met |
| Step shift, 4 pixels sharing VG and VC | 2% | 0.36% | 0.30% | **0.39%** | met |
| Step shift, 64 pixels firing at once | 2% | 8.7% | 7.7% | **9.2%** | missed, pending |
| Margin of node b inside VSS − 0.2 V to VDD + 0.2 V | at least 0 | **70 mV** | 79 mV | 71 mV | met |
| Window width at WIN's half level | 2 to 5 ns | 3.38 ns | 3.65 ns | 3.18 ns | met |
| Step of a second photon, dead time to 20 ns | 2% | 0.24% | 0.45% | **0.75%** | met |
| VG overshoot after an 83 µA step | 20% | 0% | 0% | 0% | met |
| VC overshoot after an 11.5 µA step | 20% | 0% | 0% | 0% | met |

The peak |VGS| of the full-swing devices is reported by the deadtime and linearity benches. It reaches 3.82 V at fast_hot (3.54 V at tt), above the kit's 3.3 V rating, because the 3.6 V corner exceeds the rating by 0.3 V and the avalanche edge lifts the gate of MN2 above VDD.

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with pytest, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job at the typical corner (frame and linearity benches on the whole pixel, column load and replica):

    make netlists && signoff sim signoff/moscount.toml frame --corner tt && signoff sim signoff/moscount.toml linearity --corner tt

The tests (the measurement code's pytest suite, then `signoff run` whole on every configuration in `signoff/`, then the pending list):

    make check

CI runs `.ci/run`, which installs what it needs and calls `make check`.
