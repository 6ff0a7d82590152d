# ug_hdr_x16

ug_hdr_x16 is the main sleep header of the library. It is drawn by the same generator as
`ug_hdr_x4` (`layout/ughvsync/header.py`, klayout.db) with sixteen sg13_hv_pmos fingers of the
header sizing study's L 0.40 um and W 1.21 um, which connect the permanent supply on the VDD pillar
to the switched rail VDDV while SLEEP is low. One SLEEP buffer of two inverters, powered from the
pillar, drives the sixteen gates and SLEEPOUT, so a daisy chain of headers goes on switching while
VDDV is off. The NWell is tied to the pillar at the right end of the cell, and the pillar stands over
the middle source column of the array.

| pin | layer | direction | function |
|---|---|---|---|
| SLEEP | Metal1 | input | high turns the header off |
| SLEEPOUT | Metal1 | output | SLEEP buffered, for the next header of the chain |
| VDD | Metal2 pillar | power | permanent 3.3 V, never on a rail |
| VDDV | Metal1, top rail | power | switched 3.3 V, passed along the row |
| VSS | Metal1, bottom rail | ground | ground |

The cell is 16.32 x 4.20 um (34 sites, 68.54 um2). The array alone needs 33 sites, and the cell is
rounded up to an even count like every cell of the library. The buffer is the x4's, so SLEEPOUT
drives four times the gate load and switches about twice as slowly. The slower gate edge also
slows the turn-on of the fingers, which limits the in-rush current.

## DC and wake-up

The figures come from `benches/hdr_dc.sp` and `benches/hdr_wake.sp`, which hold both headers. The
extracted figures are from `signoff sim signoff/ughvsync.toml BENCH` on the netlist that
`signoff extract` writes with wire resistance (`parasitics = "rc"`), and the CDL figures from the
same command with `--schematic`, both run on the cells and benches of commit bc33cb6. VDDV is
loaded with 4 pF and 82.5 kOhm, four times the x4's load, and SLEEPOUT with 10 fF.

The figures themselves, extracted and pre-layout at both corners with their limits, are in
[datasheet.md](datasheet.md), which `char/datasheet.py` writes from the runs of `make datasheets`.

The limits follow from the x4's. Ron may be a quarter of the x4's 1630 Ohm plus the wiring that the
x16 does not divide by four (below), and Ioff four times the x4's 0.15 nA. The x16 has a quarter of
the x4's Ron and four times its load, so the RC charge of VDDV is the same and the wake-up limit is
the x4's 11.0 ns plus the difference of the two SLEEPOUT limits. The SLEEPOUT limit keeps the x4's
room over its pre-layout delay, 0.75 / 0.649 times the x16's 1.408 ns.

| target | typ_3p30V_25C | slow_3p00V_125C | met |
|---|---|---|---|
| extracted Ron against a quarter of the x4's extracted Ron plus 8.1 Ohm, within 5 % | 229.4 against 233.4 Ohm (-1.7 %) | 378.4 against 382.4 Ohm (-1.0 %) | yes |
| Ion per unit area, 10 mV over the extracted Ron and the cell area, at least the x4's | 0.636 against 0.393 uA/um2 | 0.386 against 0.237 uA/um2 | yes |

## Pillar and source bus

The fingers, their contacts and their drain and source columns are four times as many as the x4's,
so their resistance divides by four exactly. The pillar does not, and the source bus and the VDDV rail
grow with the array. The hand calculation of the difference takes the tech LEF's 20 Ohm for each
Via1 cut and 0.135 Ohm per square for Metal1. The bus (0.37 um high) and the rail (0.50 um inside the
cell) are taken as lines fed at the pillar and at the VDDV pin in the middle of the cell, with each
column drawing its share of the current, and each resistance is the one that dissipates the same
power.

| part | ug_hdr_x4 | ug_hdr_x16 | x16 less a quarter of x4 |
|---|---|---|---|
| pillar, two Via1 cuts in parallel | 10.0 Ohm | 10.0 Ohm | 7.50 Ohm |
| source bus, columns 1.56 um apart | 0.071 Ohm | 0.374 Ohm | 0.356 Ohm |
| VDDV rail, drain columns 1.56 um apart | 0.105 Ohm | 0.290 Ohm | 0.263 Ohm |
| total | | | 8.12 Ohm |

So the x16's Ron limit is 1630 / 4 + 8.1 = 415.6 Ohm. Extraction adds 6.8 Ohm to the x16's CDL Ron
and 10.9 Ohm to the x4's at either corner. The tech LEF's values are those of the high-resistance
variant of the kit's Magic extraction rules, while signoff extracts with the typical ones (9 Ohm a
Via1 cut, 0.110 Ohm per square of Metal1). The extracted pillar is then 4.5 Ohm, and the extracted
x16 lies 1 to 2 % below the hand figure. `tests/test_hdr_benches.py` computes the difference again
from the generator's geometry and compares both headers' extracted Ron at the slow corner.

## Views

| view | file |
|---|---|
| hand CDL | `ug_hdr_x16.cdl` |
| generator | `ug_hdr_x16.py` |
| functional Verilog | `ug_hdr_x16.v.in` (SLEEPOUT follows SLEEP; the supply switch is not modelled) |
| Verilog with timing | `ug_hdr_x16.v`, written from `ug_hdr_x16.v.in` and the typical Liberty by `char/verilog.py` |
| LEF | `views/lef/ug_hdr_x16.lef` |
| Liberty | `views/lib/ughvsync_typ_3p30V_25C.lib` and `views/lib/ughvsync_slow_3p00V_125C.lib` |

The Liberty describes the header as a coarse-grain switch cell (`switch_cell_type : coarse_grain`)
with VDD as its primary power, VDDV as an internal power pin switched by SLEEP, and the buffered
SLEEP to SLEEPOUT arc.
