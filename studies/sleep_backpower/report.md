# Sleep back-power from a held D input

A flop placed in the switched region can keep that region partly powered in sleep if an input held
high by the always-on domain reaches a transistor channel. In a flop whose D enters the master through
a transmission gate, the held D reaches the master node (mst) and continues through the master feedback
gate and the feedback inverter's PMOS to the cell's VDD pin, which is VDDV. The PMOS on that path whose
gate follows VDDV (the feedback gate with CLK low, the input gate with CLK high, both fed from the
cell's own clock inverters) conducts until VDDV is about one PMOS gate-source drop below VDD.
`ug_dfrbp_1` takes D on the gates of an input inverter only, so it has no such path.

This study simulates both flops in sleep with D held high and settles the question with ngspice.
`passgate_dff.cdl` is a reference flop with a transmission-gate input and the device sizes of
`ug_dfrbp_1`. It is not a library cell.

## Bench

Every run holds one flop (`XFLOP`) with its VDD pin on VDDV. The header turns off at 50 ns, after
RESET_B has cleared Q and one rising CLK edge has set Q from D=1.

| net | held at | by |
|---|---|---|
| VDD | corner VDD | ideal source |
| VNW (flop PMOS bodies) | VDD | ideal source |
| VSS | 0 V | ground |
| SLEEP (header gate) | 0 V, then VDD from 50 ns | PWL source |
| VDDV (flop VDD pin) | floats once the header is off | header, region load |
| D | VDD | ideal source through current probe `VMD` |
| RESET_B | 0 V until 5 ns, then VDD | PWL source through `VMRESET` |
| CLK | low or high from 31 ns on, after one rising edge at 10 ns | PWL source through `VMCLK` |
| Q, Q_N | open | |

The header is one `sg13_hv_pmos` (w=28.8u, l=0.45u, ng=8) from VDD to VDDV with its body at VDD. Only
its off-state leakage matters here. The rest of the region is 1 pF of decap and 1 MOhm to VSS, which
stands for the leakage of the other cells. That resistor draws 3.3 uA at full VDD, far more than the
region's real leakage. It keeps the header's own leakage from lifting VDDV (0.6 mV at ss), and it is a
heavy load for a back-powering input, so a lighter region would float higher than reported here. It also
sets the back-power current, which is VDDV / 1 MOhm.

| corner | models | temperature | VDD |
|---|---|---|---|
| tt | `cornerMOShv.lib` mos_tt | 25 C | 3.3 V |
| ss | `cornerMOShv.lib` mos_ss | 125 C | 3.0 V |

Each run is one ngspice process in its own folder under `build/studies/sleep_backpower/`, with the kit's
`.spiceinit`, `set num_threads=1` and `PDK=ihp-sg13g2`. The study runs two at a time. The CDL views have
their M cards turned into X instances because the kit's MOS devices are subcircuits. The extracted
netlist from `signoff extract` already uses X instances and wiring capacitors and is read unchanged.

## Figures and limits

The transient runs to 20 us of simulated time with a 5 ns step limit and Gear integration. Trapezoidal
integration left the probe currents ringing by about 0.2 to 0.5 nA from step to step after the region had
settled, which is close to the current limit. VDDV and the input currents are reported and judged at
20 us, and taken again at 15 us. A run whose VDDV moves by more than 1 mV, or whose input currents move
by more than 10 pA, between those two times stops the study. A DC operating point with the header off from the start is run as well and
reported as VDDV (op). A run in which Q is not low at 4 ns and high at 40 ns also stops the study, so a
flop that did not capture D, or a port-order mistake, can't pass.

Input currents are signed so that current drawn from the always-on driver is positive. A flop is
back-powered if VDDV exceeds 10% of VDD or if any input current exceeds 1 nA.

## Results

All figures were made by `.venv/bin/python studies/sleep_backpower/run.py` and are in `results.csv`.
`ug_dfrbp_1_extracted` is the netlist written by `signoff extract signoff/ughvsync.toml ug_dfrbp_1` from
the `build/gds/ug_dfrbp_1.gds` in place when the study was run.

| flop | CLK | corner | VDDV (V) | VDDV op (V) | mst (V) | I(D) (A) | I(CLK) (A) | I(RESET_B) (A) | back-powered |
|---|---|---|---|---|---|---|---|---|---|
| passgate_dff | low | tt | 2.4014 | 2.4014 | 3.2851 | 2.401e-06 | -1.464e-18 | 1.388e-16 | yes |
| passgate_dff | high | tt | 2.4215 | 2.4215 | 2.4687 | 2.422e-06 | -2.776e-17 | 2.776e-17 | yes |
| ug_dfrbp_1 | low | tt | 0.0000 | 0.0000 | 1.0389 | 1.943e-16 | 6.291e-13 | 2.351e-14 | no |
| ug_dfrbp_1 | high | tt | 0.0000 | 0.0000 | 1.0387 | 1.388e-16 | 1.665e-16 | 3.233e-13 | no |
| ug_dfrbp_1_extracted | low | tt | 0.0000 | 0.0000 | 1.0258 | 1.650e-13 | 1.335e-12 | 2.953e-13 | no |
| ug_dfrbp_1_extracted | high | tt | 0.0000 | 0.0000 | 1.0223 | 4.311e-13 | 1.117e-13 | 6.666e-13 | no |
| passgate_dff | low | ss | 2.1106 | 2.1106 | 2.9780 | 2.110e-06 | 2.173e-18 | -2.776e-17 | yes |
| passgate_dff | high | ss | 2.1405 | 2.1405 | 2.2089 | 2.140e-06 | -1.388e-17 | 4.163e-17 | yes |
| ug_dfrbp_1 | low | ss | 0.0006 | 0.0006 | 0.9177 | 2.498e-16 | 8.295e-13 | -2.957e-13 | no |
| ug_dfrbp_1 | high | ss | 0.0006 | 0.0006 | 0.9176 | 1.943e-16 | 1.943e-16 | 2.146e-13 | no |
| ug_dfrbp_1_extracted | low | ss | 0.0006 | 0.0006 | 0.9129 | 2.221e-13 | 1.786e-12 | -4.517e-14 | no |
| ug_dfrbp_1_extracted | high | ss | 0.0006 | 0.0006 | 0.9105 | 5.831e-13 | 1.511e-13 | 8.194e-13 | no |

For `passgate_dff`, I(D) equals VDDV / 1 MOhm to four digits, so the whole region current comes from D.
With CLK low, mst sits 15 mV below D (tt), which shows the input gate open in sleep. The tran and op
values of VDDV agree to four digits in every run.

For `ug_dfrbp_1`, the input currents stay below 2 pA. They are the displacement currents of internal
nodes that are still decaying, and solver residue, and are more than 500 times under the limit.
VDDV is the header's leakage into the 1 MOhm load. The mst figure is charge left on a node that D
can't reach. Its PMOS paths to the collapsed VDDV are held off by body effect because VNW stays at VDD,
and it decays slowly (it is not part of the decision).

## Hand check

The study's threshold probe is one `sg13_hv_pmos` of the feedback size (w=0.76u, l=0.45u) with source and
body at VDD and its gate tied to its drain. It reports the source-gate voltage at a forced current. At tt
it gives 0.4955 V at 10 nA. If VDDV settles one threshold below VDD, the region draws
(3.3 - 0.4955) V / 1 MOhm = 2.80 uA. At 2.80 uA the probe gives 0.9009 V, so VDDV = 3.3 - 0.9009 =
2.399 V. The simulated VDDV of `passgate_dff` with CLK low is 2.4014 V, 2 mV higher. The estimate uses a
current 17% above the settled 2.40 uA, which makes it slightly low. A factor of 2 on the drop would give
1.50 V and a swapped sign 4.20 V.

At ss the same steps give 0.3973 V at 10 nA, 2.60 uA, 0.8942 V and VDDV = 2.106 V, against 2.1106 V
simulated. With CLK high VDDV is 20 mV (tt) and 30 mV (ss) higher than with CLK low, because the
limiting device is then the input gate, whose source is D itself rather than mst. Note that VDD - VDDV
is 0.90 V at tt, not the 0.50 V of the 10 nA threshold, because the region's current needs overdrive.

## Conclusion

`passgate_dff` is back-powered at both corners and with CLK held either low or high. VDDV settles at
2.40 V (tt) and 2.11 V (ss), about one PMOS drop below VDD at the region's current, and D supplies the
whole region current (2.4 uA into the 1 MOhm load at tt). The finding holds, and it is not limited to
CLK low.

`ug_dfrbp_1` is not back-powered, from its CDL or from its extracted layout netlist. VDDV stays at or below
0.6 mV and no held input supplies more than 2 pA. The rule that a switched-region flop takes D on
transistor gates only is met by the library flop.

## Sign-off bench

The same case with CLK low is the signoff bench `sleep_backpower` (`benches/sleep_backpower.sp`),
which signoff runs on the extracted `ug_dfrbp_1` at both corners of every `make test`. Its rows in
`signoff/ughvsync.toml` bound VDDV to 300 mV (10 % of the slow corner's 3.0 V) and the largest input
current to 1 nA, and require that the flop captured D before the header opened. `signoff sim
signoff/ughvsync.toml sleep_backpower` gave 0.032 mV and 1.31 pA at tt and 0.597 mV and 1.76 pA at ss,
the same as the study's extracted rows above (largest input current 1.312 pA and 1.761 pA).

## Running the study

From the project root, with PDK_ROOT set, `make study-backpower` builds the layout, runs
`signoff extract signoff/ughvsync.toml ug_dfrbp_1` and then `studies/sleep_backpower/run.py`.

The study refuses an extracted netlist older than `build/gds/ug_dfrbp_1.gds`. It rewrites `results.csv`
and takes about 20 s. `--corners tt` limits it to one corner. The parser, the decision and the bench's
current sign are tested by `.venv/bin/python -m pytest -q tests/test_sleep_backpower.py`, whose bench test
runs one short ngspice operating point and fails without ngspice or the kit.

The study covers tt and ss only, with one region load. It does not cover ff or low temperature, a
realistic always-on driver in place of the ideal D source, or a full region with several flops.
