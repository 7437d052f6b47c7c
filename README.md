# moscount

moscount is a SPAD pixel front end for photon-counting and flash-LiDAR sensors in IHP SG13G2. Each pixel quenches and re-arms its SPAD, turns every avalanche into a fixed transfer window and counts up to 256 avalanches as charge on a 1 pF capacitor. The count is read through a source follower and a row-select switch onto a column with a 10 µA load. One replica per column sets the transfer device's overdrive, so the step follows neither supply nor threshold. Every device is sg13_hv MOS or cap_cmim at 3.0 to 3.6 V, from −40 to 105 °C.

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
 column:  replica (VG from VDD, diode copies of MNT) ── VG, VC        colload (10 µA) on COL
          bench current IREP                                          bench current IBN
```

The pixel's ports are ANODE, RST_N, SEL, EXP, VG, VC, COL, VDD and VSS. One replica and one column load serve a column of 64 pixels.

## Results

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Python 3 with pytest, and the sign-off command `signoff`, which judges every figure against the specification's limits. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

The main job at the typical corner (frame and linearity benches on the whole pixel, column load and replica):

    make netlists && signoff sim signoff/moscount.toml frame --corner tt && signoff sim signoff/moscount.toml linearity --corner tt

The tests (the measurement code's pytest suite, then `signoff run` whole on every configuration in `signoff/`, then the pending list):

    make check

CI runs `.ci/run`, which installs what it needs and calls `make check`.
