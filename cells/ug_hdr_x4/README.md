# ug_hdr_x4

ug_hdr_x4 is a one-row PMOS sleep header. Four sg13_hv_pmos fingers (L 0.40 um, W 1.21 um, from
the header sizing study) connect the permanent supply on the VDD pillar to the switched rail VDDV
while SLEEP is low. SLEEP passes through two inverters powered from the pillar, and the second
one drives the finger gates and SLEEPOUT, so a daisy chain of headers goes on switching while
VDDV is off. The NWell is tied to the pillar inside the cell.

| pin | layer | direction | function |
|---|---|---|---|
| SLEEP | Metal1 | input | high turns the header off |
| SLEEPOUT | Metal1 | output | SLEEP buffered, for the next header of the chain |
| VDD | Metal2 pillar | power | permanent 3.3 V, never on a rail |
| VDDV | Metal1, top rail | power | switched 3.3 V, passed along the row |
| VSS | Metal1, bottom rail | ground | ground |

The cell is 6.72 x 4.20 um (14 sites, 28.22 um2). The layout is drawn with klayout.db by
`layout/ughvsync/header.py`, and the README of the library describes its floorplan.

## DC and wake-up

Each figure comes from the testbenches `benches/hdr_dc.sp` and `benches/hdr_wake.sp`, which hold
`ug_hdr_x4` and `ug_hdr_x16` side by side. The extracted figures are from
`signoff sim signoff/ughvsync.toml BENCH` on the netlist that `signoff extract` writes with wire
resistance (`parasitics = "rc"`), and the CDL figures from the same command with `--schematic`, both
run on the cells and benches of commit bc33cb6. VDDV is loaded with 1 pF and 330 kOhm, and SLEEPOUT
with 10 fF.

The figures themselves, extracted and pre-layout at both corners with their limits, are in
[datasheet.md](datasheet.md), which `char/datasheet.py` writes from the runs of `make datasheets`.

The wake-up delay is taken at 99 % of VDD, as Appendix A.4 of the *Low Power Methodology Manual*
defines the charging time. It was taken at 90 % before, with a limit of 6.5 ns. The last 9 % of the
swing is the tail of the RC charge, about three time constants of Ron and the 1 pF load, which adds
about 4.3 ns at the slow corner, so the limit is now 11.0 ns, 10 % over the CDL's 10.03 ns.

Extraction adds 11 Ohm to Ron at the slow corner. The hand calculation is the study's finger Ron
at ss, 3.0 V and 125 C (5945 Ohm) over four, plus the pillar's two Via1 cuts in parallel at the
tech LEF's 20 Ohm each, which gives 1496.3 Ohm against 1497.2 Ohm extracted
(`tests/test_hdr_benches.py`). The CDL carries no junction areas, so its Ioff and SLEEPOUT delay
are higher than those of the extracted cell, whose drain columns are shared between fingers.

## Views

| view | file |
|---|---|
| hand CDL | `ug_hdr_x4.cdl` |
| generator | `ug_hdr_x4.py` |
| functional Verilog | `ug_hdr_x4.v.in` (SLEEPOUT follows SLEEP; the supply switch is not modelled) |
| Verilog with timing | `ug_hdr_x4.v`, written from `ug_hdr_x4.v.in` and the typical Liberty by `char/verilog.py` |
| LEF | `views/lef/ug_hdr_x4.lef` |
| Liberty | `views/lib/ughvsync_typ_3p30V_25C.lib` and `views/lib/ughvsync_slow_3p00V_125C.lib` |

The Liberty describes the header as a coarse-grain switch cell (`switch_cell_type : coarse_grain`)
with VDD as its primary power, VDDV as an internal power pin switched by SLEEP, and the buffered
SLEEP to SLEEPOUT arc. The switch path from VDD to VDDV has no timing arc, so its figures are the
ones above.
