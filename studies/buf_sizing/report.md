# Stage sizes of ug_buf_2

`ug_buf_2` is flexcell's `_Buf` on the tapless canvas, 7 sites wide (3.36 x 4.20 um). The cell has
seven active columns: the first stage's output, its transistor pair, a shared VSS/VDD column, and
two output fingers with the X column between them and a VSS/VDD column at the right end. A
second output stage of two fingers needs all seven, so the cell cannot lose a site, and a third
finger would take two more. flexcell sizes each device at the canvas's least width (0.76 um) or at
the widest its three poly rows leave between the NWell edge and the rails (1.13 um). The two rows
for the input A and the row that joins the first stage's output `a_n` to the output gates stack
between the NMOS and PMOS, which is why the buffer's devices stop short of the inverter's 1.21 um.

The first stage was at 0.76 um and drove 4.52 um of gate, so the arc A falling to X falling,
through the first stage's PMOS, was slower than two `ug_inv_1` in series at 50 fF. The new cell
puts every device at 1.13 um (`drive_first=1`, `drive_second=2`), which flexcell draws in the same
7 sites.

## Sweep

`python studies/buf_sizing/run.py sweep --corner tt` runs the hand CDL with its six widths replaced,
at the typical corner, with a 0.15 ns input slew (the table slew nearest 0.2 ns) and every load of
the Liberty table. The first stage's NMOS and PMOS each take 0.76, 0.85, 0.94, 1.04 and 1.13 um,
and the output fingers' NMOS and PMOS each 0.76, 0.94 and 1.13 um (225 sizings). The widths are
bounded by what flexcell can draw in this cell. Two hand-CDL `ug_inv_1` in series are run in the
same bench. `sweep_tt.csv` holds every point. At 50 fF:

| first stage N/P (um) | output fingers N/P (um) | rise (ps) | fall (ps) | mean (ps) |
|---|---|---|---|---|
| 0.76 / 0.76 (old cell) | 1.13 / 1.13 | 315.9 | 304.4 | 310.2 |
| 1.13 / 1.13 (new cell) | 1.13 / 1.13 | 291.3 | 264.5 | 277.9 |
| 1.13 / 1.13 | 0.94 / 1.13 | 284.0 | 274.5 | 279.2 |
| 1.13 / 1.04 | 0.94 / 1.13 | 283.1 | 283.1 | 283.1 |
| two ug_inv_1 | | 417.4 | 278.9 | 348.2 |

The chosen sizing has the least mean of the two edges at 50 fF. It also has the largest margin on
the fall edge, which is the edge that decides the race with two inverters, because their rise is
slow. The sizing with the least worse edge (1.13/1.04 um first stage) is 4.2 ps slower on the fall
edge than two inverters, so it was not taken. Narrower output fingers unload the first stage and
help at light load, but they cost delay at 50 fF and above.

No sizing in the grid is faster than two inverters at 2 fF or 8 fF on both edges. The best comes
within 11.7 ps at 2 fF and 7.9 ps at 8 fF, with narrower output fingers. The buffer's first stage
is at most 1.13 um and drives at least 3.04 um of gate, where the first of two inverters is 1.21 um
and drives 2.42 um of gate, so a light load does not repay the larger output stage.

## Extracted comparison

`python studies/buf_sizing/run.py compare --old /tmp/buf-old/ug_buf_2.spice` runs the old
buffer, the new buffer and two `ug_inv_1` in series in one deck at each corner, all three from
Magic extraction (`signoff extract signoff/ughvsync.toml ug_buf_2 ug_inv_1`). The old netlist is
the extraction of the cell as drawn at commit a225f62 (generator `drive_first=0`), copied aside
before the new layout was built. It is extraction output and is not kept. Input slew 0.15 ns,
delays in ps as rise/fall (`compare.csv`):

| corner | load | old ug_buf_2 | new ug_buf_2 | two ug_inv_1 | new faster on both edges |
|---|---|---|---|---|---|
| typ_3p30V_25C | 2 fF | 135.1 / 186.5 | 108.8 / 157.3 | 89.2 / 131.7 | no |
| typ_3p30V_25C | 8 fF | 159.6 / 208.3 | 132.5 / 176.4 | 131.1 / 155.7 | no |
| typ_3p30V_25C | 20 fF | 203.1 / 239.2 | 176.0 / 203.6 | 212.4 / 191.8 | no |
| typ_3p30V_25C | 50 fF | 310.1 / 295.9 | 283.3 / 254.9 | 412.4 / 272.2 | yes |
| typ_3p30V_25C | 120 fF | 558.3 / 402.3 | 531.7 / 357.1 | 874.8 / 455.8 | yes |
| slow_3p00V_125C | 2 fF | 184.3 / 263.1 | 153.4 / 213.1 | 135.5 / 173.1 | no |
| slow_3p00V_125C | 8 fF | 223.1 / 296.3 | 190.5 / 242.0 | 201.5 / 207.9 | no |
| slow_3p00V_125C | 20 fF | 292.8 / 342.7 | 259.6 / 282.4 | 329.3 / 260.3 | no |
| slow_3p00V_125C | 50 fF | 462.0 / 426.6 | 428.9 / 357.6 | 642.5 / 375.5 | yes |
| slow_3p00V_125C | 120 fF | 851.9 / 581.2 | 818.7 / 504.9 | 1367.2 / 630.1 | yes |

The new buffer is faster than the old one at every load and both edges, and faster than two
inverters at 50 and 120 fF. At 2, 8 and 20 fF its fall edge is slower than two inverters at both
corners, and so is its rise edge at 2 fF, and at 8 fF at typ_3p30V_25C. The run exits with an
error for that reason. The old buffer's figures agree with the committed Liberty of that cell to
0.1 ps at 50 fF, so the bench measures as the characteriser does.

## Liberty

`python studies/buf_sizing/run.py liberty` reads `views/lib/` and sums two `ug_inv_1` arcs at
every slew and load of the buffer's tables: the first inverter loaded by the inverter's input
capacitance, and its output transition taken as the second inverter's input slew. Outside a table
the value is extrapolated linearly. `liberty.csv` holds every point, and
`tests/test_buf_sizing.py` checks the 0.15 ns row at both corners. On the Liberty of `make lib`
after this change, at 0.15 ns (ps, rise/fall):

| corner | load | ug_buf_2 | two ug_inv_1 | buffer faster on both edges |
|---|---|---|---|---|
| typ_3p30V_25C | 2 fF | 108.8 / 157.3 | 92.1 / 133.5 | no |
| typ_3p30V_25C | 8 fF | 132.6 / 176.3 | 133.1 / 157.4 | no |
| typ_3p30V_25C | 20 fF | 176.0 / 203.6 | 214.3 / 192.7 | no |
| typ_3p30V_25C | 50 fF | 283.3 / 254.9 | 414.1 / 272.1 | yes |
| typ_3p30V_25C | 120 fF | 531.7 / 357.1 | 876.3 / 455.6 | yes |
| slow_3p00V_125C | 2 fF | 153.5 / 213.1 | 137.1 / 178.0 | no |
| slow_3p00V_125C | 8 fF | 190.5 / 242.0 | 203.0 / 211.9 | no |
| slow_3p00V_125C | 20 fF | 259.6 / 282.4 | 330.6 / 261.2 | no |
| slow_3p00V_125C | 50 fF | 428.9 / 357.6 | 643.3 / 373.2 | yes |
| slow_3p00V_125C | 120 fF | 818.7 / 504.9 | 1367.6 / 634.2 | yes |

The buffer's own figures equal those of the extracted comparison to 0.1 ps. The test lists the
six slower rows as expected failures. Over the other slews of the table the pattern is the same at
2 to 20 fF and at 120 fF. At 50 fF the fall edge is also slower than two inverters with a 2.5 ns
input slew at the typical corner (901.9 against 888.6 ps) and with 1 and 2.5 ns at the slow corner
(625.7 against 625.1 ps, 986.0 against 970.8 ps).
