# ughvsync

ughvsync is a 3.3 V cell library for IHP SG13G2 drawn only with the kit's thick-oxide devices
`sg13_hv_nmos` and `sg13_hv_pmos`. It serves an always-on domain that gates a switchable 3.3 V
region: sleep headers, the flip-flops and synchronisers that sequence them, and the row cells that
OpenROAD needs. Layout is generated with PDKMaster and c4m-flexcell on a canvas of the library's own.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv` from the pinned packages on first use, writes every cell's GDS to `build/gds/` and its LEF to `build/lef/` |
| `make views` | copies the built LEF to `views/lef/`, where signoff's rebuilt check compares them |
| `make row-height` | runs the kit DRC on the flop at 12 and 13 tracks, with and without DigiBnd (a few minutes) |
| `make template` | regenerates `template/template.toml` and the site LEF from the kit's rules and the row-height run |
| `make test` | pytest, then `signoff lock` and `signoff run signoff/ughvsync.toml` whole |

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
which also lists every cell, view, study and block of the plan not built yet. CI (`.ci/run`) runs
`make test`.

Pinned packages: PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout 0.30.12,
numpy 2.4.6 and pytest 8.4.2, all served at those versions.

## Cells

| cell | function | path | state |
|---|---|---|---|
| ug_dfrbp_1 | D flip-flop, async active-low reset, Q and Q_N | flexcell (`_DFFnR` topology, tapless frame) and a flexcell inverter for Q_N, joined with klayout.db | drc, abutment, lvs, pex, lef and original pass in signoff |
| ug_tap | NWell tie to a Metal2 `VNW` pillar, substrate tie to VSS | klayout.db (`layout/tap.py`), because flexcell ties the well to the row rail | drc, abutment, lvs, pex and lef pass in signoff |

Flexcell draws a well tie and a substrate tie under each rail of every cell. The library is
tapless, so `layout/canvas.py` replaces flexcell's frame with one that keeps the implants and drops
both ties. PMOS bodies are then on the NWell alone (port `VNW`), which `ug_tap` ties to permanent VDD.

## Area

| cell | ughvsync | goal | nearest sg13g2_stdcell cell (context only) |
|---|---|---|---|
| ug_dfrbp_1 | 77.41 um2 (15.36 x 5.04 um, signoff lvs) | 88.48 um2 | sg13g2_dfrbp_1 |
| ug_tap | 4.84 um2 (0.96 x 5.04 um, signoff lvs) | 5.53 um2 | none (the kit's cells are tapped) |
