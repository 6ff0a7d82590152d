# ughvsync

ughvsync is a 3.3 V cell library for IHP SG13G2 drawn only with the kit's thick-oxide devices
`sg13_hv_nmos` and `sg13_hv_pmos`. It serves an always-on domain that gates a switchable 3.3 V
region: sleep headers, the flip-flops and synchronisers that sequence them, and the row cells that
OpenROAD needs. Layout is generated with PDKMaster and c4m-flexcell on a canvas of the library's own.

## Commands

| command | what it does |
|---|---|
| `make` | creates `.venv` from `pyproject.toml` on first use (the pinned packages and the project's own package, editable), then writes the GDS of every cell of `[library]` to `build/gds/` and its LEF to `build/lef/` |
| `make test` | `make lib` where its sources changed, `make block`, pytest, then `signoff lock` and `signoff run signoff/ughvsync.toml` whole |
| `make block` | places, fills, powers and routes the block `pgctl` with OpenROAD into `build/block/pgctl/6_final.odb`, runs the floorplan checks after the power grid, extracts the wire parasitics into `6_final.spef` with the flow platform's OpenRCX rules, checks antennas, measures the routed wire outside the core, times the routed block at both corners with the Liberty of `make lib`, merges `6_final.gds` from the DEF and the cells' GDS and runs the kit's antenna deck on it (about 20 s); it needs `PDK_ROOT` and `FLOW_HOME` |
| `make lib` | extracts every cell, runs the budget check and characterises the cells at both corners into `build/lib/` and `build/verilog/` (about 8 minutes on 8 cores) |
| `make budget` | the CI budget check alone |
| `make views` | copies the built LEF, Liberty and Verilog models to `views/lef/`, `views/lib/` and `cells/<cell>/`, and writes each cell's datasheet and layout picture there, where signoff's rebuilt check compares them |
| `make datasheets` | writes every cell's datasheet into `build/datasheet/` from the committed Liberty and LEF, the built GDS and the header benches, for the rebuilt check (about 16 s) |
| `make row-height` | kit DRC of every cell at each height from the rule bound to 13 tracks, with and without DigiBnd (about 2 minutes on 6 cores) |
| `make study-sizing` | the header sizing study and its re-derivation (`studies/header_sizing/report.md`, about 40 s on 2 workers) |
| `make study-wakeup` | the wake-up, in-rush, droop and sleep study of the routed block's switched region for one to four trickle headers (`studies/wakeup/report.md`, about 7 min on 8 workers) |
| `make study-tau` | the resolution time constant of `ug_sync2rbp_1` beside the kit's `sg13g2_dfrbp_1` (`studies/sync_tau/report.md`, about 11 min on 8 workers) |
| `make study-buf` | the stage sizes of `ug_buf_2` swept on the hand CDL at every table load (`studies/buf_sizing/report.md`, about 3 min on 2 workers) |
| `make study-backpower` | the sleep back-power study of a held D input (`studies/sleep_backpower/report.md`, about 20 s) |
| `make template` | regenerates `template/template.toml` and the site LEF from the kit's rules and the row-height run |

The project needs `signoff`, the sign-off command installed on the machine. Only a run whose last
line is SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
which also lists every cell, view, study and block of the plan not built yet. CI (`.ci/run`) runs
`make test`.

Pinned packages: PDKMaster 0.12.1, c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, klayout 0.30.12,
numpy 2.4.6, pytest 8.4.2, liberty-parser 0.0.29 (which the tests read Liberty with) and matplotlib
3.11.2 (which draws the wake-up study's curves), all served at those versions.

## Data flow

The kit's rule values and tech LEF go into `template/derive.py`, which writes `template/template.toml`
and the site LEF (`views/lef/ug_site.lef`). The row height in the template comes from the
row-height run (`template/row_height.toml`, see `doc/row_height.rst`). Each cell's generator,
`cells/<cell>/<cell>.py`, draws the cell from the template, and `python -m ughvsync.build` runs
every generator of `[library]` and writes the LEF. Code shared by the generators (the tapless
flexcell canvas, klayout.db drawing helpers, the kit's rule values, the LEF writer and the build
loop) is the package `ughvsync` in `layout/ughvsync/`. `signoff extract` writes the netlists of
the drawn cells, which the characteriser `char/` simulates to write the Liberty files and the
`specify` values of the Verilog models.

## Cells

| cell | function | path | state |
|---|---|---|---|
| ug_dfrbp_1 | D flip-flop, async active-low reset, Q and Q_N | flexcell (`_DFFnR` topology, tapless frame, clock inverters and slave transfer PMOS at 0.89 um) and flexcell's smallest inverter (0.76 um) for Q_N, joined with klayout.db | drc, abutment, lvs, pex, lef and original pass in signoff |
| ug_tap | NWell tie to a Metal2 `VNW` pillar, substrate tie to VSS | klayout.db, because flexcell ties the well to the row rail and has no pillar | drc, abutment, lvs, pex and lef pass in signoff |
| ug_sync2rbp_1 | two D flip-flops in series, async active-low reset on both, Q | two flexcell `_DFFnR` stages (clock inverters at 0.89 um) joined with Metal2 straps | drc, abutment, lvs, pex, lef and original pass in signoff |
| ug_rstsync_1 | reset synchroniser, Q low while RESET_B is low, high on the second rising CLK edge after release | as ug_sync2rbp_1, with stage 1's D tied to VDD in Metal1 | drc, abutment, lvs, pex, lef and original pass in signoff |
| ug_hdr_x4 | PMOS sleep header, four fingers from the VDD pillar to the VDDV rail, off while SLEEP is high, SLEEP buffered to SLEEPOUT | klayout.db (`layout/ughvsync/header.py`), because flexcell joins every PMOS source to the top rail and has no pillar | drc, abutment, lvs, pex, lef and original pass in signoff |
| ug_hdr_x16 | PMOS sleep header as ug_hdr_x4 with sixteen fingers, one pillar and one SLEEP buffer | klayout.db, the x4's generator, for the same reason | every check passes in signoff |
| ug_inv_1 | inverter, Y = !A | flexcell `_Inv`, one finger of 1.21 um | every check passes in signoff |
| ug_buf_2 | buffer, X = A, first stage of one finger and output stage of two fingers, every device 1.13 um wide | flexcell `_Buf` with both stages at the widest its poly rows allow, 7 sites | every check passes in signoff |
| ug_tiehi | constant 1 on L_HI through a PMOS from VDD, its gate held at VSS by an NMOS | flexcell `_ZeroOneDecap` with only the one pin brought out | every check passes in signoff |
| ug_tielo | constant 0 on L_LO through an NMOS to VSS, its gate held at VDD by a PMOS | flexcell `_ZeroOneDecap` with only the zero pin brought out | every check passes in signoff |
| ug_nand2_1 | two-input NAND, Y = !(A & B), every device 1.21 um wide | flexcell `_Nand`, 5 sites | every check passes in signoff |
| ug_nor2_1 | two-input NOR, Y = !(A \| B), every device 1.21 um wide | flexcell `_Nor`, 5 sites | every check passes in signoff |
| ug_fill_1, ug_fill_4 | fill of 1 and 4 sites: rails, NWell, pSD and ThickGateOx | the tapless flexcell frame alone, because flexcell's own fill draws tap implants under the rails | every check passes in signoff; original does not compare cells with no device |

Flexcell draws a well tie and a substrate tie under each rail of every cell. The library is
tapless, so the canvas replaces flexcell's frame with one that keeps the implants and drops
both ties. PMOS bodies are then on the NWell alone (port `VNW`), which `ug_tap` ties to permanent
VDD. Every edge of `ug_tap` follows from the template and the kit's rules (NW.e1, NW.d1, pSD.c1,
pSD.b, pSD.d1, M1.b, Cnt and V1 rules). The pSD of the flexcell cells runs past their VDD edge,
so the tap carries a pSD band along that edge as well. Without it, two taps placed diagonally in
neighbouring flipped rows leave a pSD neck narrower than pSD.a.

The two-stage cells place two flexcell flops side by side. Other columns lie between the pins
that the stages share, so CLK, RESET_B and the node `q1` from stage 1's Q to stage 2's D are
joined by horizontal Metal2 straps through Via1 at the ends of the pin columns. The straps keep
clear of the Via1 landings of the outer pins and appear in the LEF as OBS on Metal2. Stage 2's
CLK, RESET_B and D and stage 1's Q are internal and have no pin. Which stage pins are joined,
tied or brought out is plain data at the top of each generator.

`ug_buf_2` has a first stage of one finger and an output stage of two, and every device is
1.13 um wide, the widest that flexcell's buffer leaves room for under its three poly rows. The two
output fingers need all 7 sites, so the cell cannot lose one. The first stage used to be at the least
width (0.76 um) and drove 4.52 um of gate, which made the A falling to X falling arc slower than two
`ug_inv_1` in series at 50 fF. `make study-buf` sweeps the four widths on the hand CDL, and every
device at 1.13 um gives the least mean of the rise and fall delays at 50 fF and the largest margin
on the fall edge. The extracted delays below are from `studies/buf_sizing/run.py compare`, which runs
the old cell's extracted netlist (the layout of commit a225f62, extracted and copied aside before
the new layout was built), the new one and two extracted `ug_inv_1` in one deck, with a 0.15 ns
input slew:

| corner | load | old ug_buf_2, rise / fall | new ug_buf_2, rise / fall | two ug_inv_1, rise / fall |
|---|---|---|---|---|
| typ_3p30V_25C | 2 fF | 135.1 / 186.5 ps | 108.8 / 157.3 ps | 89.2 / 131.7 ps |
| typ_3p30V_25C | 8 fF | 159.6 / 208.3 ps | 132.5 / 176.4 ps | 131.1 / 155.7 ps |
| typ_3p30V_25C | 20 fF | 203.1 / 239.2 ps | 176.0 / 203.6 ps | 212.4 / 191.8 ps |
| typ_3p30V_25C | 50 fF | 310.1 / 295.9 ps | 283.3 / 254.9 ps | 412.4 / 272.2 ps |
| typ_3p30V_25C | 120 fF | 558.3 / 402.3 ps | 531.7 / 357.1 ps | 874.8 / 455.8 ps |
| slow_3p00V_125C | 50 fF | 462.0 / 426.6 ps | 428.9 / 357.6 ps | 642.5 / 375.5 ps |

The new cell is faster than the old one at every load, and faster than two inverters at 50 and
120 fF at both corners. Its input capacitance rises from 4.73 to 5.94 fF and its leakage from 1.20
to 1.32 pW at typ_3p30V_25C (`make lib`). At 2, 8 and 20 fF its fall edge is slower than two
inverters at both corners, and so is its rise edge at 2 fF, and at 8 fF in the extracted run at
typ_3p30V_25C. Its first stage can be no wider than 1.13 um and drives at least 3.04 um of gate,
where the first of two inverters drives 2.42 um, and no sizing in the sweep closes the gap at 2 or
8 fF. The Liberty of `make lib` agrees with the new cell's extracted figures to 0.1 ps.
`tests/test_buf_sizing.py` compares the committed Liberty's buffer with the sum of two inverter arcs
at each load, with the light loads as expected failures. With an input slew of 2.5 ns at the
typical corner, and of 1 ns or more at the slow corner, the fall edge at 50 fF is also slower than
two inverters, by at most 15.2 ps. The miss stands in `signoff/pending` as
`review:buf_2_light_load`, and `studies/buf_sizing/report.md` has both corners, every slew and the
sweep.

The header `ug_hdr_x4` is drawn with klayout.db from the template, the kit's rules and the finger
L and W of the header sizing study (`studies/header_sizing/choice.toml`). Its top rail is VDDV,
which the four fingers drive through drain columns that run up into it. Their source columns end
on a Metal1 source bus below the Activ, and the bus carries the template's Via1 cuts up to the
VDD pillar on Metal2, which stands over the middle source column. The pillar stops M2.b short of
the row edges, because a tap's pillar in the next row runs to its own edge. An NWell tie at the
right end joins the bus, so the NWell is on the pillar's VDD inside the cell. The two buffer
inverters sit at the left end. Their PMOS sources reach the bus on a Metal1 wire under the rail,
and the second inverter drives SLEEPOUT and the poly bus that joins the four gates. The cell is
14 sites wide, where the study's area model allowed 16, because the buffer shares the NWell half
with the fingers and the pillar takes no width of its own. `ug_hdr_x16` comes from the same
generator with sixteen fingers. Its array needs 33 sites, and the generator rounds every header up
to an even count, so it is 34 sites wide (the study's model allowed 35). `cells/ug_hdr_x16/README.md`
compares its Ron and Ion per unit area with the x4's.

### CLK to Q of ug_dfrbp_1

The flop stage is flexcell's `_DFFnR` with the two clock inverters at the full width that its four
poly rows leave (0.89 um), where flexcell draws them at 0.76 um. Each of `clk_n` and `clk_buf` runs
across the whole stage in poly and Metal1 and carries about 4.7 fF of wire besides its gates, more
than half of it to nets that switch the other way (1.2 fF between the two clock nets and 0.8 fF
from `clk_n` to CLK), so their drive sets much of CLK to Q. The two-stage cells use the same stage.
`ug_dfrbp_1` also draws the PMOS of its slave transfer gate at 0.89 um, which speeds the rising
slave node and so the falling Q. The two-stage cells keep it at 0.76 um, because it adds drain to
the master loop node `y` whose resolution `studies/sync_tau` measures. Q_N comes from flexcell's
smallest inverter (0.76 um) on Q, so Q carries 1.37 um2 of gate where it carried 1.78 um2. None of
this changes a cell's width. The flop's Liberty at `typ_3p30V_25C` shows the cost. CLK takes
5.19 fF where it took 4.79 fF, CLK to Q_N rising at 50 fF takes 0.888 ns where it took 0.736 ns,
and the setup time of a falling D at 0.4 ns is 0.458 ns where it was 0.428 ns.

`studies/clk_to_q/run.py` (`make study-clkq`) measures CLK to Q in one ngspice run at tt, 3.3 V and
25 C, with 10 fF on Q, Q_N open and straight input ramps of 0.2 ns from 0 to 100 % (0.16 ns from
10 to 90 %). Delays run from CLK at 50 % to Q at 50 %. The c4m schematic is exported with
PDKMaster at run time, and the old CDL is read from git at commit a225f62. The table is
`studies/clk_to_q/results.csv` from one run of `make study-clkq BEFORE_EXTRACTED=...` with the
extraction of commit a225f62's layout, which was kept from that commit's build and is not committed.

| flop | netlist | rise (ps) | fall (ps) |
|---|---|---|---|
| c4m `dffnr_x1` | schematic from PDKMaster | 418 | 317 |
| `ug_dfrbp_1` | CDL at a225f62 | 478 | 337 |
| `ug_dfrbp_1` | CDL | 442 | 315 |
| `ug_dfrbp_1` | extracted at a225f62 | 544 | 363 |
| `ug_dfrbp_1` | extracted | 503 | 336 |

The extracted flop is 42 ps (8 %) faster rising and 27 ps (7.5 %) faster falling than before. It is
still 85 ps slower rising and 19 ps slower falling than c4m's `dffnr_x1` schematic, so it misses the
aim of matching that schematic at both edges. Hand runs of the same bench on edited copies of the old
extraction (not kept) point to two-finger clock inverters as the change that would close most of the
gap, together with a Q_N driven from a second inverter on the slave node, so that Q carries only its
pin. The second inverter alone slows the falling Q, because its gate loads the slave node, which only
the transfer gate drives. Neither fits in the cell. Counted in flexcell's active columns (0.415 um
apart, 36 of which fit in 32 sites), the two-finger clock inverters need four more columns, and the
inverter pair for Q_N five columns and a diffusion break where the present Q_N inverter takes three.
The stage itself takes 33. Every other device of the stage that was tried at full width either broke flexcell's
placement or widened the stage by a site.

## Datasheets

Every cell has a one-page `cells/<cell>/datasheet.md` and a layout picture `layout.svg`, both written
by `python -m char.datasheet` and never edited by hand. The datasheet gives the function as the Liberty
states it, the pins with their direction, capacitance at `typ_3p30V_25C` and related supplies, the size
beside the nearest `sg13g2_stdcell` cell, delay and transition at 0.4 ns and 8, 20 and 50 fF at both
corners, the constraints and pulse widths of the sequential cells with CLK to Q at 10 fF, leakage and
the internal energy of the main arc. Each figure is read from the committed Liberty and marked as a
table point or an interpolation. A tie, fill or tap states what it drives and holds instead. A header's
datasheet is its DC table of Ron, Ioff, wake-up delay (SLEEP falling to VDDV at 99 %) and SLEEP to
SLEEPOUT, pre-layout and extracted at both corners, from four `signoff sim` runs of `hdr_dc` and
`hdr_wake` that `make datasheets` keeps under `build/datasheet/bench/`. The picture is drawn from the
GDS with matplotlib and its pin labels, with a fixed hash salt and no date, so a rebuilt picture equals
the committed one. The generator fails on a missing Liberty cell, table, GDS, pin label or bench
figure and then writes nothing.

## Verilog models

The functional model of each cell is kept in `cells/<cell>/<cell>.v.in`, a single module that
ends in `endmodule` and holds neither a `timescale` nor a `specify` block.
`python -m char.verilog LIBERTY` reads the typical Liberty with liberty-parser and writes
`cells/<cell>/<cell>.v` for every cell of the Liberty that has such a model. The written file
starts with a line that names the generator and the Liberty, then `timescale 1ns / 1ps` and the
module, with a `specify` block placed before `endmodule`. It must not be edited by hand.
`--cells` limits the run to the named cells and `--out` writes the cell folders under another
folder. Every model is built before the first file is written, so a failing run changes nothing.

| Liberty | specify |
|---|---|
| `combinational` arc | `(A => Y) = (rise, fall);` |
| `rising_edge` or `falling_edge` arc | `(posedge CLK => (Q : D)) = (rise, fall);` |
| `clear` or `preset` arc with one output edge | `(negedge RESET_B => (Q : 1'b0)) = fall;` |
| `setup_*` and `hold_*` | `$setuphold(posedge CLK, D, setup, hold);` |
| `recovery_*` and `removal_*` | `$recrem(posedge RESET_B, posedge CLK, recovery, removal);` |
| `min_pulse_width`, `min_pulse_width_high` and `min_pulse_width_low` | `$width(posedge CLK, high);` and `$width(negedge CLK, low);` |

Each value is the middle entry of its table, in ns: entry [2][2] of a 5x5 delay table and
[1][1] of a 3x3 constraint table. For an even count of index points the lower of the two middle
ones is taken. An arc with one table gets a single delay. A check with rise and fall tables
takes the larger limit and covers both edges of the data pin, while one with a single table
names that edge. The data source of a clocked path is the input or constant that the cell's
`ff` stages lead back to (`D` for `ug_sync2rbp_1`, `1'b1` for `ug_rstsync_1`). The edge of a
clear or preset path follows from the arc's `timing_sense` and its one output edge.

The run fails with a message naming the cell, pin and arc on an arc with no delay or constraint
table, a table whose values do not match its index, a conditional arc (`when` or `sdf_cond`), a
negative delay, and any timing type not in the table above. A cell of the Liberty that has no
functional model is listed and not written.

The paths carry no polarity operators, because Yosys's `read_verilog` without `-specify`
refuses `-:` and `+=>`. Note that Yosys with `-specify` refuses `$width`. Icarus Verilog applies
the path delays only when run with `-gspecify`, and signoff's logic check runs without it.

## Characterisation

The package `char/` characterises every cell at both locked corners (`typ_3p30V_25C`: tt,
3.3 V, 25 C and `slow_3p00V_125C`: ss, 3.0 V, 125 C) on the netlists that `signoff extract` writes
to `build/extracted/`, which are the netlists that signoff's arcs check simulates again. `make lib`
extracts the cells, runs the budget check, then `python -m char`, which writes
`build/lib/ughvsync_<corner>.lib`, and `python -m char.verilog`, which writes the Verilog models
with their `specify` values into `build/verilog/`. `make views` copies both to `views/lib/` and
`cells/<cell>/`, where signoff's rebuilt check compares them with a new build.

Every ngspice run has its own folder under `build/char/`, a copy of the kit's `.spiceinit` with
one thread, and the kit's `cornerMOShv.lib` section of its corner. The runs are spread over a pool
of `nproc` workers, and every search has a fixed count of steps. An input is a straight ramp whose
20 to 80 % time is the table's slew. Delays are taken at 50 % of VDD and slews from 20 to 80 %,
as the Liberty header states. Delay runs take a largest time step of 5 ps, because a 20 ps step reads
an output edge of a few tens of ps several per cent slow. A flop's runs from 20 fF on take 20 ps, because
its edges there take over 130 ps and its settling phases make up most of the run.

| table | index | values |
|---|---|---|
| delay, slew and energy | input slew x output load | 0.05, 0.15, 0.4, 1.0, 2.5 ns x 0.002, 0.008, 0.02, 0.05, 0.12 pF |
| setup, hold, recovery, removal | related pin slew x constrained pin slew | 0.05, 0.4, 2.5 ns each |
| input pin energy | input slew | as delay |

| figure | definition |
|---|---|
| delay and slew | one run per table point and arc, both output edges in one run; a clear or preset arc is taken with CLK low and with CLK high, and the slower one is kept; a combinational cell has one arc per input, taken with the other inputs at the only levels that let it move the output, so no `when` is written |
| internal energy | the supply energy in the edge's window, less the static power before it over the window, and for a rising output less VDD times the charge the load took in the window |
| pin capacitance | charge over swing of a 0.4 ns ramp, rise and fall, the other inputs of a gate at their non-controlling level (`doc/char_static.rst`) |
| leakage | static power from every supply, per state, 5 to 10 ms after the last edge, every input state of a combinational cell (`doc/char_static.rst`) |
| setup, hold, recovery, removal | the least offset between the two edges, 50 % to 50 %, at which the expected output edge still comes with under 1 % push-out of its delay and no glitch, against a run with the edges far apart, with 2 fF on every output; removal keeps Q low with its glitch grown by under 1 % of VDD; the two-stage cells are judged on stage 1's output `q1` (`char/constraints.py`) |
| minimum pulse width | the shortest CLK high or low pulse, or RESET_B low pulse, after which the output edge it causes comes in the same way, with 0.05 ns edges and 2 fF on every output |

Signoff's arcs check simulates most Liberty figures again, but its note lists some that it leaves out.
It does not simulate the setup, hold, recovery and removal tables or the leakage of `ug_sync2rbp_1`,
or the internal energy of Q and the recovery and removal of RESET_B of `ug_rstsync_1`.
`tests/test_second_simulation.py` compares each of these with a second ngspice run on the extracted
netlist at one table point of the typical Liberty. Its decks are written for that point from the
templates `tests/cases/second_*.sp`, not by `char/`. Each of the eight constraint tables is searched
again on the characteriser's criterion (stage 1's `q1` with under 1 % push-out and no glitch) by
12 halvings of a window from -1 to 3 ns, and must agree within 10 %. The energy of Q rising on CLK at
0.4 ns and 0.02 pF must agree within 10 %. The leakage of the least and the greatest `when` state of
`ug_sync2rbp_1` is taken from an operating point started at the node voltages that a transient leaves
in that state, and must agree within 35 %. The arcs check takes one grid point of each delay and
slew table, so the test also runs the fall of Q_N on CLK of `ug_dfrbp_1` at 0.05 ns and 0.002 pF,
the fastest flop edge, with a largest step of 1 ps. Its transition must agree within 5 % of the
simulated value or 2 ps, the bound of the arcs check. The test also requires copies of the Liberty
to fail with the compared value doubled and with the two edges' tables swapped (recovery with
removal for RESET_B, Q's rising energy on CLK with its falling energy on RESET_B, Q_N's rising
transition with its falling one, and the values of the two leakage states). The whole file took 192 s on one
core (`taskset -c 5 .venv/bin/python -m pytest -q tests/test_second_simulation.py`).

The budget script `python -m char.budget` counts the planned ngspice runs by kind and times one run of
each kind on the machine (a delay run as the mean of a two-stage clock run at each load, because the
time step follows the load), and from these it estimates `.ci/run` on `nproc` cores, with 8 minutes for
its other stages. Those run times follow the load on the machine, so for one plan of runs the two-core
estimate moved between 32.6 and 72.1 minutes. The two-core figure therefore comes from a measured run.
`char/ci_runs.toml` holds the stage times of whole `.ci/run` runs on a clean clone with an empty HOME,
pinned with `taskset`, and the runs that their characterisation planned. The script scales the lib
stage of the newest run of each core count by the planned work now against then, so a change that makes
each run slower at the same count, such as a finer time step, needs a new measured run. It fails when either
figure passes 60 minutes. On two cores (`taskset -c 6,7`, a clean clone of 5234f94 with an empty HOME)
`.ci/run` took 2600 s: venv 33 s, lib 1453 s (990 jobs on 2 workers in 1423 s) and test 1114 s, with
SIGNOFF PASS at its end. The estimate from the run times in that run was 55.7 minutes.

## The block pgctl

`pgctl` is a power-gate controller built from the library's cells. `make block` places and routes it,
and signoff's `routed` check runs the kit's DRC and LVS on its GDS. Its netlist `block/pgctl/pgctl.v` is written by hand.
`u_rstsync` releases the controller reset `rst_b`, and `u_reqsync` takes SLEEP_REQ to `sleep`. The
region is supplied through two chains of headers. `sleep` drives the trickle chain, one `ug_hdr_x4`
(`u_hdr_t0`), which charges VDDV first when the region wakes. Its SLEEPOUT `trickle_off` reaches the
main chain two clock edges later through `u_mainsync`, whose Q `main_sleep` drives two `ug_hdr_x16`
(`u_hdr_m0`, `u_hdr_m1`). The main chain's last SLEEPOUT `main_off` is taken by `u_acksync` to
SLEEP_ACK. `u_mainsync` and `u_acksync` are never reset (their RESET_B is held high by
`u_tiehi_sync`), because their inputs are already synchronous to CLK and a reset of them while the
region sleeps would turn both chains on at once into a discharged VDDV. The switched region holds six flops `sw_reg_0` to `sw_reg_5` from DIN to the clamp `u_iso` and `u_dout` on DOUT. Their
reset `sw_rst_b` comes from `u_swrst_0` and `u_swrst_1`, which `u_swclr` clears at once on a request
or a controller reset, so the region is held in reset while it is off and released two clock edges
after AWAKE rises. `u_clkbuf` buffers CLK into the region's clock `sw_clk`.
It stands in the always-on rows, so the region's current is that of the six flops alone. `u_awake`
inverts SLEEP_ACK to AWAKE. `u_ready` takes its D from `u_tiehi` and `u_rev` from `u_tielo`, and both
are reset by `rst_b`, so READY rises on the first rising edge after `rst_b` is released and REV0 reads 0.

| port | direction | domain | function |
|---|---|---|---|
| CLK | input | always-on | controller and region clock |
| RESET_B | input | always-on | asynchronous reset, active low |
| SLEEP_REQ | input | asynchronous | high asks for the region to be switched off |
| SLEEP_ACK | output | always-on | high once every header of both chains is off, low once every header is on; defined from the fourth rising CLK edge after power-up |
| DIN, DOUT | input, output | switched | ends of the region's register chain; DOUT is clamped low while the region is reset |
| AWAKE | output | always-on | complement of SLEEP_ACK |
| READY | output | always-on | low in reset, high from the first rising edge after the controller reset is released |
| REV0 | output | always-on | revision bit, reads 0 |

SLEEP_REQ and SLEEP_ACK form a four-phase handshake, in which the requester holds SLEEP_REQ until
SLEEP_ACK equals it. The region is cleared as soon as the synchronised request rises. `u_swclr`, a
NOR2 of `sleep` and the inverted controller reset `rst`, resets `u_swrst_0` and `u_swrst_1`, so
`sw_rst_b` falls asynchronously, and the clamp `u_iso` and `u_dout` holds DOUT low while `sw_rst_b`
is low. With the edge S sampling a rising SLEEP_REQ, or W a falling one, the events come in this
order:

| edge | sleep | wake |
|---|---|---|
| S+1 or W+1 | `sleep` rises, `swclr_b` and `sw_rst_b` fall at once and DOUT is clamped low; the trickle chain turns off | `sleep` falls and `swclr_b` rises; the trickle chain turns on and charges VDDV |
| S+3 or W+3 | `main_sleep` rises and the main chain turns off | `main_sleep` falls and the main chain turns on |
| S+5 or W+5 | SLEEP_ACK rises and AWAKE falls | SLEEP_ACK falls and AWAKE rises |
| W+7 | | `sw_rst_b` rises, two edges after AWAKE, and DOUT follows the region |

A request that breaks the handshake, one that n = 1 to 3 edges sample, still leaves the region reset
before it is clocked on state that a power cut destroyed, and DOUT low while it is reset. The region
is released at S+3+n, before SLEEP_ACK rises, and SLEEP_ACK is then high for n periods from S+5,
which resets the region a second time from S+7 to S+7+n through AWAKE. Both are stated behaviour. A
request of four edges holds the region in reset from S+1 to S+11. The testbench gave these moves:

| edges sampled | `swclr_b` low | `sw_rst_b` low | SLEEP_ACK high | every header off |
|---|---|---|---|---|
| 1 | S+1 to S+2 | S+1 to S+4, S+7 to S+8 | S+5 to S+6 | never |
| 2 | S+1 to S+3 | S+1 to S+5, S+7 to S+9 | S+5 to S+7 | never |
| 3 | S+1 to S+4 | S+1 to S+6, S+7 to S+10 | S+5 to S+8 | S+3 to S+4 |
| 4 | S+1 to S+5 | S+1 to S+11 | S+5 to S+9 | S+3 to S+5 |
| held until SLEEP_ACK rises, released at W = S+6 | S+1 to S+7 | S+1 to S+13 | S+5 to S+11 | S+3 to S+7 |
 A controller reset while the region
sleeps turns the trickle chain on at once, because it clears `u_reqsync`, and the main chain two
edges after CLK runs. SLEEP_ACK then falls only once the main chain is on. The two unreset
synchronisers start in an unknown state at power-up, so the main chain is on from the second rising
CLK edge and SLEEP_ACK low from the fourth.

`u_iso` is an always-on NAND2 whose A input floats while VDDV is off. With B low its series NMOS is
off and its B PMOS holds Y high, so the floating gate draws no crowbar current. Dedicated isolation
cells belong to the next release.

The trickle chain holds one `ug_hdr_x4`, the least count that meets the trickle and in-rush limits of
the wake-up study below. The main count
is the least, and never below two, that keeps the static drop across both chains within 10 mV at
`slow_3p00V_125C`. The region is stated to run at 40 MHz with an activity of 0.1 on D, Q and Q_N.
From the slow Liberty energies and leakage of `ug_dfrbp_1` that gives 23.34 uA. The extracted
headers' Ron of 1497 Ohm (`ug_hdr_x4`) and 378.4 Ohm (`ug_hdr_x16`) from one run of
`benches/hdr_dc.sp` give 7.05 mV with one main header and 3.92 mV with two, so the floor of two
holds. `python -m pgctl.headers` computes these figures, writes them to `block/pgctl/headers.md` and
fails when either of the netlist's counts differs. The dynamic droop is judged by the wake-up study.

The floorplan has four rows of 270 sites (129.60 x 16.80 um core, 131.52 x 18.48 um die, 2430.5 um2).
The die margin is 0.96 um at the sides and 0.84 um at the top and bottom, the least that keeps each
0.72 um pin (the least Metal2 and Metal3 area at 0.20 um width) outside the core and the routing
tracks on the cells' grid. `initialize_floorplan` snaps the core corner to a whole row height from the
origin, so the core starts at y = 4.20 um and the die at y = 3.36 um. The VSS via stacks on the two
outer rails reach 0.35 um beyond the core on Metal2, where `place_pins` does not see them, so no pin
is placed within 0.62 um of a VSS strap's centre on the top and bottom edges.
`block/pgctl/placement.tcl` fixes the taps and headers. Taps stand in five columns 60 sites apart in
every row. The trickle header sits at the left end of row 2, and the two main headers stand one above
the other in the middle of the last gap of rows 2 and 3, so one VDD strap serves both of their pillars
and the other six gaps of the region take the six region flops. The latch-up check wants each Activ shape
wholly within 20 um of one tie, and 60 sites is the widest pitch at which every cell passes wherever
it is placed (19.815 um at worst). The 58 sites between two taps take one synchroniser or one flop.
Every other cell is placed by `global_placement` and `detailed_placement` inside the group of its
voltage domain, with the pins placed between two global placements, and `filler_placement` then
closes the rows with `ug_fill_4` and `ug_fill_1`. The placer's report goes to `2_place.log`. The
switched region `SW` is rows 2 and 3, created with `create_voltage_domain` after `initialize_floorplan`,
so its outer rails are VSS and its shared rail is VDDV. The always-on cells fill 73 % of the free sites
of rows 0 and 1, and the region's flops 44 % of those of rows 2 and 3.

| row | orientation | supply rail | fixed cells, by site from the left | placed cells |
|---|---|---|---|---|
| 3 | MX | VDDV (bottom) | sw_tap 14, 74, 134, 194, u_hdr_m1 208, sw_tap 254 | `sw_reg_*`, fills |
| 2 | R0 | VDDV (top) | u_hdr_t0 0, sw_tap 14, 74, 134, 194, u_hdr_m0 208, sw_tap 254 | `sw_reg_*`, fills |
| 1 | MX | VDD (bottom) | tap 14, 74, 134, 194, 254 | always-on cells, fills |
| 0 | R0 | VDD (top) | tap 14, 74, 134, 194, 254 | always-on cells, fills |

pdngen draws the Metal1 rails of both domains and vertical Metal4 straps: VDD over every tap and header
pillar column, VSS elsewhere. The header columns cross the always-on VDD rail where no pillar is. Macro
grids over the taps and headers drop Via2 and Via3 stacks onto their Metal2 pillars, each limited to
two rows of two cuts (`add_pdn_connect -max_rows 2`). A stack of the full pillar height would leave a
Metal3 pad about 3.6 um tall in each 4.20 um row, so that no horizontal Metal3 track could cross a
pillar column. The core grid's
straps get vias only to its own rails, so the flow copies the VSS via stacks of the region's bottom
rail onto its top rail. Global connections take the headers' rule first, then `sw_*` VDD to VDDV,
every VNW to VDD, every other VDD to VDD and VSS to VSS. A fill's supply follows from its position
alone, so the flow then moves the VDD pin of every fill inside the region to VDDV.

| strap | centre, um from the left core edge (0.96 um wide) |
|---|---|
| VDD over header pillars | 4.06 (trickle), 108.58 (main) |
| VDD over tap columns | 7.20, 36.00, 64.80, 93.60, 122.40 |
| VSS | 16.80, 26.40, 45.60, 55.20, 74.40, 84.00, 103.20, 112.80 |

`make_tracks` is written from the template's `[tracks]` table by `python -m pgctl.tracks`. Pins are
placed on Metal2 and Metal3, and TritonRoute routes Metal2 to Metal5. No clock tree is built: CLK has
eight sinks, and `sw_clk` six.

`block/pgctl/wires.py`, run by `openroad -python` on `6_final.odb`, writes the centre line of every
routed signal segment to `6_wires.json`, and `python -m pgctl.outside` sums the length that lies outside
the core into `6_wires.rpt`. It fails the build when more than 2 % of the routed length lies outside,
or on a missing or garbled record. The pin stubs across the margins account for most of what remains.

| run | die | routed | outside the core |
|---|---|---|---|
| `make block` at a225f62, 8-cut stacks on the pillars | 134.40 x 25.20 um | 1051.89 um | 437.73 um (41.6 %), 386.10 um of it on Metal3 |
| `make block` with the 2 x 2 stacks, the margins above and the cells of this tree | 131.52 x 18.48 um | 894.98 um | 3.30 um (0.37 %) |

The region reset is launched by `u_swrst_1` on CLK and must be released after the buffered `sw_clk`
edge at the region flops plus their removal time. OpenSTA on the netlist with the slow Liberty and no
wire parasitics (`sta -no_splash -exit block/pgctl/sta.tcl`, 40 MHz clock, 0.4 ns input slews) gives a
removal slack of 0.70 ns at `sw_reg_0` (1.23 ns from CLK to `sw_rst_b` against 0.35 ns through
`u_clkbuf` and 0.18 ns of removal time). The region clear `swclr_b` is released through `u_swclr`
from `sleep` (the Q of `u_reqsync`) or from `rst_b` through `u_rstinv`, both launched on CLK.

| endpoint | removal slack | from | recovery slack | from |
|---|---|---|---|---|
| `u_swrst_0` RESET_B | 0.63 ns | `u_reqsync`, 0.88 ns | 23.51 ns | `u_rstsync`, 1.45 ns |
| `u_swrst_1` RESET_B | 0.63 ns | `u_reqsync`, 0.88 ns | 23.51 ns | `u_rstsync`, 1.45 ns |

The main chain from `u_mainsync` Q through both x16 to `u_acksync` D takes 2.60 ns, a setup slack
of 22.01 ns, and the path through the trickle chain to `u_mainsync` D 1.18 ns. These figures are
from the netlist before layout.

`make block` times the routed database `6_final.odb` with the wire parasitics of `6_final.spef` in
OpenSTA (`block/pgctl/routed_sta.tcl`, run by `openroad`, with the Liberty of `make lib`), once with
each corner's Liberty. CLK is a propagated 40 MHz clock and every input has a 0.4 ns transition. DIN
has an input delay of 40 % of the period, which also serves its hold check. SLEEP_ACK, AWAKE, READY,
REV0 and DOUT each have an output delay of 40 % of the period and a load of 0.05 pF. SLEEP_REQ and
RESET_B are asynchronous to CLK, so their paths into `u_reqsync` D and `u_rstsync` RESET_B are false
paths, and the run fails if either port reaches any other endpoint. The run writes the worst slack of
every endpoint to `7_sta_typ.rpt` and `7_sta_slow.rpt`, and `python -m pgctl.slack` fails the build
on a negative slack, a kind of check that a report leaves out, or a missing or garbled report. A
`make block` run on the tree of this section gave:

| corner | setup | hold | recovery | removal |
|---|---|---|---|---|
| typ_3p30V_25C | 13.63 ns, DOUT from `u_swrst_1` | 0.44 ns, `sw_reg_5` D from `sw_reg_4` | 23.89 ns, `u_swrst_0` RESET_B from `u_rstsync` | 0.53 ns, `sw_reg_5` RESET_B from `u_swrst_1` |
| slow_3p00V_125C | 12.83 ns, DOUT from `u_swrst_1` | 0.68 ns, `sw_reg_5` D from `sw_reg_4` | 23.18 ns, `u_swrst_0` RESET_B from `u_rstsync` | 0.84 ns, `sw_reg_5` RESET_B from `u_swrst_1` |

The worst setup path, from `u_swrst_1` through `u_iso` and `u_dout` to DOUT, arrives 2.17 ns after CLK
at `slow_3p00V_125C`. The slowest path between registers, the main chain from `u_mainsync` to
`u_acksync`, leaves a setup slack of 21.93 ns, so it needs about 3.07 ns. The header count and the
wake-up study assume the stated 40 MHz. Note that DIN must be held until 0.38 ns after CLK at the slow
corner (a hold slack of 9.62 ns against its 10 ns input delay), because `sw_clk` lags CLK through
`u_clkbuf`.

Every cell LEF gives the gate area (GatPoly over Activ) and the source and drain Activ area on the net
of each signal pin, computed by `layout/ughvsync/lef.py` from the drawn layout by following Metal2,
Via1, Metal1, Cont and GatPoly from the pin label. They are written in the form of the kit's
`sg13g2_stdcell` LEF (`ANTENNADIFFAREA`, then `ANTENNAMODEL OXIDE1` and `ANTENNAGATEAREA`). The
thick-oxide gates are declared OXIDE1, because the tech LEF gives antenna rules for that model only.
A pin with no gate or no diffusion on its net has no statement for it. `make block` runs OpenROAD's
`check_antennas` on the routed database (report `6_antenna.rpt`) and fails on any violating net, on an
input pin without gate area, or when no net is routed. It then runs the kit's KLayout antenna deck on
`6_final.gds` (`run_drc.py --antenna_only`, into `build/block/pgctl/antenna/`, about 3 s), judged by
`python -m pgctl.antenna`. Both found no violation on the current block, whose worst net is DIN at a
cumulative ratio of 5.80 against 200 on Metal3 (`check_antennas -verbose` on the `6_final.odb` of the
run of the slack table above). Signoff's own drc check does not run antenna rules.

`python -m pgctl.floorplan` checks the database after the power grid, before routing, and fails the
build naming the instance or net. `block/pgctl/facts.py`, run by `openroad -python`, first writes what
the checks need from the database as JSON. The build fails on a header count or order of either chain
other than the netlist's, a trickle chain from `u_reqsync` Q to `u_mainsync` D that holds anything but
`ug_hdr_x4`, a main chain from `u_mainsync` Q to `u_acksync` D that holds anything but `ug_hdr_x16`, a
header on neither chain, a link of either chain (its start and end nets included) without exactly one
driver and one load, except the trickle chain's start net, which must have exactly the two loads
SLEEP of the first trickle header and `u_swclr` A, a missing `u_swclr` (`ug_nor2_1`) or `u_rstinv`
(`ug_inv_1`) or either of another master, a `u_swclr` B not on `u_rstinv` Y, a `u_swclr` Y whose net
has another driver or any load besides RESET_B of `u_swrst_0` and `u_swrst_1`, an acknowledge net SLEEP_ACK with other than one driver and the single load
`u_awake` A, an AWAKE net with other than one driver and the single load `u_swrst_0` D, a missing
`u_iso` or `u_dout` or either one inside region SW or in its group, a `u_iso` whose A is not driven
by the Q of exactly one `sw_` flop or whose B is not on that flop's reset, a `u_dout` that does not
take `u_iso` Y to DOUT, any other net driven by an `sw_` instance that has a load outside the region
(an always-on pin or a block output), a region edge that is not a VSS rail, an
`sw_` instance or header outside the region or any other instance in it except a fill, a fill across
the region's edge, a rail VDD pin on the wrong supply, a pillar or VNW pin not on VDD, an always-on
VDD rail piece without a via from a VDD strap, a pillar under no VDD strap, a row piece without a tap, a P+Activ or N+Activ farther
than LU.a or LU.b from a tie in its own row (from the cells' GDS), and a PDN-0223, PDN-0112, PDN-0232 or
PDN-0233 in the PDN log. A fill is a master of LEF class CORE SPACER, and only a fill may have no Activ.
Header pins are left out of the rule on nets that leave the region, because the link check already
holds every chain link to one driver and its listed loads.

`tests/test_pgctl_sim.py` runs the gate-level testbench `block/pgctl/tb_pgctl.v` with the cells'
Verilog models in Icarus Verilog, with and without `-gspecify`. It covers reset with the clock stopped,
a sleep request and a wake request with their acknowledge latency of five rising edges from the edge
that samples SLEEP_REQ, the region reset at S+1 and its release two edges after AWAKE rises, the main
chain switching exactly two edges after the trickle chain on both, short requests, a controller reset
while the region sleeps with CLK running and with CLK stopped, a wake-up of a region whose state was
lost, and requests that one, two, three and four edges sample, each followed by a full sleep and
wake. Because `u_mainsync` and `u_acksync` have no reset, the plusarg `+powerup` sets their four
flops at time 0, and the test runs all 16 power-up states without delays and the states 0000 and
1111 with `-gspecify`. The checks of SLEEP_ACK and AWAKE start once SLEEP_ACK is defined. A monitor
forces every `sw_reg_*` to X whenever every header of both chains is off. DOUT and `sw_rst_b` are
sampled at every falling CLK edge and at every check point, and every case ends with three counts
that must be zero: DOUT at X, DOUT not 0 while `sw_rst_b` is not high, and region flops on X state at
a rising `sw_clk` edge while `sw_rst_b` is not low. AWAKE must be the complement of SLEEP_ACK at every
check point, READY must follow `rst_b` by one rising edge, and REV0 must read 0 at every falling
edge. Copies of the netlist with `u_swclr` A tied low, with `u_swrst_0` and `u_swrst_1` reset by
`rst_b`, or with `u_iso` B tied high fail the testbench. Icarus does not support timing checks, so
the `-gspecify` runs apply the path delays but not setup, hold, recovery or removal. The flop model
takes its reset on the falling RESET_B edge, so a region state forced to X while `sw_rst_b` is
already low stays X until the next `sw_clk` edge, and only the clamp holds DOUT low in that time.

## Wake-up, in-rush and droop of the switched region

`studies/wakeup` simulates the switched region of the routed block at transistor level, as Appendix A.4
of the *Low Power Methodology Manual* does with its Figures A-11 to A-13. The netlists of
`signoff extract` for the three headers and the six region flops are placed as in the routed DEF, one
instance a cell. The VDDV rail and the two VSS rails of the region are resistor ladders from the DEF's
followpin shapes, with the via stacks of the VSS straps and of the header pillars, at the tech LEF's
sheet and cut resistances. Each signal net of the region carries its total capacitance from the SPEF
that `make block` writes with the flow platform's OpenRCX rules. The VDDV rail is 17.5 Ohm from end to
end, as one strip of its width and length and as the sum of the ladder alike. Taps and fills have no devices and are left out, and so are the
resistance of the Metal4 straps and the always-on rows. Two VSS straps that cross the main headers get no
via stack from pdngen, so the VSS rails there are fed from the neighbouring straps.

`make study-wakeup` (`python -m wakeup.run`, 72 ngspice runs on 8 workers in 6.7 min) sweeps the trickle
count from one to four x4 headers, placed in parallel at `u_hdr_t0`, at both locked corners and at ff,
3.6 V and -40 C (reported only). It writes `studies/wakeup/sweep.csv`, the curves `vddv.svg` and
`current.svg` and `studies/wakeup/report.md`, which gives every run and figure. The signoff bench
`wakeup` (`python -m wakeup.bench`, six runs a corner, 0.63 min a corner with four workers) runs the same
experiments with the netlist's trickle count on the extracted netlists. With Nt = 1, from the study run
of the current tree:

| figure | definition | typ_3p30V_25C | slow_3p00V_125C | limit |
|---|---|---|---|---|
| `wakeup.trickle_t95_ns` | trickle SLEEP falling to VDDV at 95 % at every region cell, main chain off | 1.58 ns | 2.05 ns | 25 ns |
| `wakeup.t99_ns` | trickle SLEEP falling to the last crossing of VDDV through 99 % at every region cell, with the main SLEEP 50 ns after the trickle's | 50.4 ns | 2.89 ns | reported |
| `wakeup.inrush_ma` | peak current from VDD into every header during wake-up, SW_CLK stopped | 0.744 mA | 0.401 mA | 2 mA at typ |
| `wakeup.reset_inrush_ma` | the same after a controller reset while asleep, CLK running | 0.973 mA | 0.549 mA | 2 mA at typ |
| `wakeup.main_step_mv` | largest VDDV step as the main chain turns on | 33.0 mV | 29.6 mV | reported |
| `droop.vddv_min_mv` | VDD less the least VDDV over ten cycles at 40 MHz, both chains on | 105 mV | 95.1 mV | 150 mV at slow |
| `region_sleep.vdd_na` | current from VDD asleep, inputs held high, 10 us after VDDV was at 0 V | 0.0033 nA | 0.839 nA | 1.818 nA at slow |
| `region_sleep.input_pa` | largest current of a held region input then | 0.34 pA | 36.3 pA | 1000 pA |
| `region_sleep.vddv_mv` | VDDV then | 1.6 mV | 304 mV | reported |

Every count from one to four meets the trickle and in-rush limits at the locked corners (four draw
1.99 mA at typ), so Nt is one. A wake-up with CLK running, as the block has, is covered by
`wakeup.reset_inrush_ma` (0.973 mA at typ). At typ the main chain's turn-on step (33.0 mV) takes VDDV
back under 99 %, so `t99` there ends after the main SLEEP. The trickle chain alone reaches 99 % in
2.08 ns. At ff two or more trickle headers pass 2 mA, and the report gives those figures. The region
is small, so the trickle header charges it in about 2 ns, far inside the 50 ns of the trickle phase,
and the droop meets its limit without decoupling cells. `ug_decap_4` and
`ug_decap_8` are therefore not built. A region that enters sleep from the on state floats near VDD
(3330 mV at typ and 2995 mV at slow after 10 us). The sleep run from 0 V takes the limited currents,
because every header then sees its whole VDS and every held input its largest bias. VDDV in that run is
still rising by about 30 mV a microsecond at the slow corner after 10 us, so it is not the balance of
header and region leakage.

## Synchroniser resolution time

`studies/sync_tau` measures the resolution time constant tau of stage 1 of `ug_sync2rbp_1` on its
extracted netlist. D moves at an offset dt from the rising CLK edge, with the characteriser's 0.4 ns
ramps. A bisection of 43 steps finds the balance offset dt0 for each D edge, and a sweep of |dt - dt0|
from 1e-12 to 1e-20 s on both sides gives the time from CLK to the last 50 % crossing of `q1`. The line
t = t_c0 - tau ln|dt - dt0| is fitted to the points more than twice the nominal delay that resolve
before CLK falls. A second method takes tau from the small-signal loop of the latch at its balance point.
`make study-tau` (1166 ngspice runs) gives:

| flop | corner | tau (ps) | T0 (s) | log10 MTBF (s), 10 MHz clock, 1 MHz data, 100 ns | second method (ps) |
|---|---|---|---|---|---|
| ug_sync2rbp_1 | typ_3p30V_25C | 72.2 | 1.34e-9 | 598 | 78.0 |
| ug_sync2rbp_1 | slow_3p00V_125C | 110.0 | 3.06e-9 | 390 | 119.8 |
| sg13g2_dfrbp_1 | typ, 1.2 V, 25 C | 64.0 | 1.02e-9 | 675 | 70.4 |
| sg13g2_dfrbp_1 | slow, 1.08 V, 125 C | 116.1 | 6.07e-10 | 370 | 127.7 |

`ug_sync2rbp_1` misses the stretch row `sync2_tau` (at most 60 ps), which stands in `signoff/pending`.
Because `q1` balances at 58 % of the supply, its 50 % crossing reads tau 5 to 8 % lower than the latch
node itself (76.3 ps at the typical corner). The signoff bench `sync2_tau` (`python -m sync_tau.bench`,
108 runs a corner) prints both, as `tau_ps` and `tau_latch_ps`, and the stretch row judges `tau_ps`.
`studies/sync_tau/report.md` has the fits, the tolerance check and the ff corner.

## Area

The figures are signoff's `CELL.area_um2` from `make test` at 10 tracks (4.20 um). The kit's
`sg13g2_stdcell` cells are 1.2 V thin-oxide cells on a 3.78 um row and are given as context only.

| cell | ughvsync | goal | nearest sg13g2_stdcell cell (context only) |
|---|---|---|---|
| ug_dfrbp_1 | 64.51 um2 (15.36 x 4.20 um) | 66.0 um2 | sg13g2_dfrbp_1, 52.62 um2 (13.92 x 3.78 um) |
| ug_tap | 4.03 um2 (0.96 x 4.20 um) | 4.42 um2 | none (the kit's cells are tapped) |
| ug_sync2rbp_1 | 116.93 um2 (27.84 x 4.20 um) | 123.87 um2 | none (two sg13g2_dfrbpq_1 take 97.98 um2) |
| ug_rstsync_1 | 116.93 um2 (27.84 x 4.20 um) | 123.87 um2 | none (two sg13g2_dfrbpq_1 take 97.98 um2) |
| ug_hdr_x4 | 28.22 um2 (6.72 x 4.20 um) | none stated | none (the kit has no header cell) |
| ug_hdr_x16 | 68.54 um2 (16.32 x 4.20 um) | none stated | none (the kit has no header cell) |
| ug_inv_1 | 6.05 um2 (1.44 x 4.20 um) | 8.85 um2 | sg13g2_inv_1, 5.44 um2 (1.44 x 3.78 um) |
| ug_buf_2 | 14.11 um2 (3.36 x 4.20 um) | 17.70 um2 | sg13g2_buf_2, 9.07 um2 (2.40 x 3.78 um) |
| ug_tiehi | 6.05 um2 (1.44 x 4.20 um) | 8.85 um2 | sg13g2_tiehi, 7.26 um2 (1.92 x 3.78 um) |
| ug_tielo | 6.05 um2 (1.44 x 4.20 um) | 8.85 um2 | sg13g2_tielo, 7.26 um2 (1.92 x 3.78 um) |
| ug_nand2_1 | 10.08 um2 (2.40 x 4.20 um) | 13.27 um2 | sg13g2_nand2_1, 7.26 um2 (1.92 x 3.78 um) |
| ug_nor2_1 | 10.08 um2 (2.40 x 4.20 um) | 13.27 um2 | sg13g2_nor2_1, 7.26 um2 (1.92 x 3.78 um) |
| ug_fill_1 | 2.02 um2 (0.48 x 4.20 um) | 4.42 um2 | sg13g2_fill_1, 1.81 um2 (0.48 x 3.78 um) |
| ug_fill_4 | 8.06 um2 (1.92 x 4.20 um) | 17.70 um2 | sg13g2_fill_4, 7.26 um2 (1.92 x 3.78 um) |

## Benches

Signoff runs each bench on the extracted netlists at both corners of the specification. The
figures below are the worst over the corners, from one `signoff run signoff/ughvsync.toml --only spec -v`
of the current tree (`cells/ug_hdr_x4/datasheet.md` and `cells/ug_hdr_x16/datasheet.md` have both
corners and the pre-layout values of the header rows). The header rows hdr_wake and hdr16_wake take
SLEEP falling to VDDV at 99 % of VDD, as Appendix A.4 of the *Low Power Methodology Manual* defines
the charging time. The x4's wake-up limit was 6.5 ns at 90 %, and the slow RC tail of the last 9 %
moved it to 11.0 ns.

| row | bench | limit | result |
|---|---|---|---|
| rstsync_assert_no_clock | `benches/rstsync.sp` | at most 2.0 ns | 0.726 ns |
| rstsync_release_edge | `benches/rstsync.sp` | exactly 2 edges | 2 edges, at both releases |
| sleep_backpower_vddv | `benches/sleep_backpower.sp` | at most 300 mV | 0.595 mV |
| sleep_backpower_input_current | `benches/sleep_backpower.sp` | at most 1000 pA | 1.79 pA |
| sleep_backpower_sync2_vddv | `benches/sleep_backpower_sync2.sp` | at most 300 mV | 0.688 mV |
| sleep_backpower_sync2_input_current | `benches/sleep_backpower_sync2.sp` | at most 1000 pA | 3.39 pA |
| hdr_ron | `benches/hdr_dc.sp` | at most 1630 Ohm | 1497.2 Ohm |
| hdr_ioff | `benches/hdr_dc.sp` | at most 0.15 nA | 0.101 nA |
| hdr_wake | `benches/hdr_wake.sp` | at most 11.0 ns | 10.07 ns |
| hdr_sleepout | `benches/hdr_wake.sp` | at most 0.75 ns | 0.593 ns |
| hdr16_ron | `benches/hdr_dc.sp` | at most 415.6 Ohm | 378.4 Ohm |
| hdr16_ioff | `benches/hdr_dc.sp` | at most 0.6 nA | 0.404 nA |
| hdr16_wake | `benches/hdr_wake.sp` | at most 11.9 ns | 10.33 ns |
| hdr16_sleepout | `benches/hdr_wake.sp` | at most 1.63 ns | 1.169 ns |
| wakeup_trickle_t95 | `python -m wakeup.bench` | at most 25 ns | 2.05 ns |
| wakeup_inrush | `python -m wakeup.bench` | at most 2.0 mA at typ | 0.744 mA, SW_CLK stopped |
| wakeup_reset_inrush | `python -m wakeup.bench` | at most 2.0 mA at typ | 0.973 mA |
| droop_vddv | `python -m wakeup.bench` | at most 150 mV at slow | 95.1 mV |
| region_sleep_vdd | `python -m wakeup.bench` | at most 1.818 nA at slow | 0.839 nA |
| region_sleep_input | `python -m wakeup.bench` | at most 1000 pA | 36.3 pA |

The fault `tests/faults/rstsync_one_stage.patch` feeds stage 2 of `ug_rstsync_1` from VDD in the
CDL and the generator, and signoff's faults check finds that it fails `rstsync_release_edge`.
The fault `tests/faults/vdd_on_shared_rail.patch` draws the header's middle source column, which
carries the pillar's VDD, up into the VDDV rail in the generator alone, and signoff finds that it
fails `lvs` of `ug_hdr_x4`.
The fault `tests/faults/tap_no_vdd_contact.patch` removes every contact of the tap's NWell tie, and
`make block` routes the block again with it. Signoff's routed check then finds the always-on rows'
PMOS bodies on a floating NWell. The fault `tests/faults/vnw_on_vddv.patch` puts the VNW pin of every
switched flop on VDDV in the block's global connections, and the floorplan checks of `make block`
refuse it.
