Design review
=============

Findings of the plan's design review, of the second plan review, of the block plan's review (B1 to
B5), of the block's gate-level testbench (B6), of the review of the two header chains (C1 to C4),
of a place-and-route run of the landed block (E1 to E3), of a comparison with c4m's cells and a
mutation draw (F1 to F4) and of filed issues (G1, G2),
with the fix and what covers it. "Open" means nothing in the project covers the finding yet.

===== ========= ======================================================== ================================================
id    severity  fix                                                      covered by
===== ========= ======================================================== ================================================
R1    blocker   Headers are instantiated as an explicit chain in         ``make block`` (``block/pgctl/pdn.tcl`` inserts
                ``pgctl``, and pdngen builds rails and straps only.      no power switch). The chain, count and link
                                                                         checks of ``python -m pgctl.floorplan`` and
                                                                         their cases in
                                                                         ``tests/test_floorplan_checks.py``; a PDN-0223
                                                                         or PDN-0112 in the log fails the build.
                                                                         Signoff's routed check passes the block with
                                                                         one ``ug_hdr_x4`` and two ``ug_hdr_x16``.
R2    blocker   ``VNW`` is a ``USE POWER`` LEF pin of every row cell.    ``layout/ughvsync/lef.py`` and signoff's lef
                                                                         check of every cell. ``ug_hdr_x4`` ties its
                                                                         NWell to its ``VDD`` pillar inside. Routed LVS
                                                                         of ``pgctl``, with PMOS cells in always-on and
                                                                         switched rows, passes in signoff's routed check,
                                                                         and the fault ``vnw_on_vddv`` (VNW of the
                                                                         region's flops on VDDV) is refused by the
                                                                         floorplan checks of ``make block``.
R3    serious   Macro grids of pdngen over the fixed taps and headers    ``python -m pgctl.floorplan`` fails the build on
                drop Via2 and Via3 stacks from the VDD straps onto their a pillar under no VDD strap or without a via
                pillars (``add_pdn_connect -layers {Metal2 Metal4}``).   stack, and on a PDN-0232 or PDN-0233 (cases in
                                                                         ``tests/test_floorplan_checks.py``). The fault
                                                                         ``tap_no_vdd_contact`` fails signoff's routed
                                                                         check.
R4    serious   L is chosen at tt as the shortest L within 2 % of the    ``make study-sizing`` (L 0.40 um bounded by
                peak, read at the finger width the header uses. ss and   Gat.a4, W 1.21 um), ``rederive.py`` and
                ff are reported.                                         ``tests/test_header_sizing.py``.
R5    serious   The tapcell distance is derived from LU.a with the tap   ``template/derive.py`` and
                width. Every row piece of the block holds a tap.         ``tests/test_template.py``. In the block,
                                                                         ``python -m pgctl.floorplan`` checks a tap in
                                                                         every row piece and every P+Activ and N+Activ
                                                                         within LU.a and LU.b of a tie in its own row
                                                                         (cases at 19.995 and 20.005 um), and the kit's
                                                                         DRC of the routed block runs in signoff's routed
                                                                         check.
R6    serious   Reduced tables, bounded bisections and a budget script.  ``char/`` (5 x 5 and 3 x 3 tables, bisections of
                                                                         6 steps seeded from the neighbouring point),
                                                                         ``python -m char.budget`` in ``make lib``
                                                                         scaling the measured two-core run in
                                                                         ``char/ci_runs.toml``, signoff's liberty and
                                                                         arcs checks, and ``.ci/run`` on two cores under
                                                                         ``taskset -c 6,7`` (1779 s at c0a9f39).
R7    serious   The area goal of ``ug_dfrbp_1`` is set by dffnr_x1 plus  Signoff goal ``ug_dfrbp_1.area_um2`` (64.51 of
                inv_x1, and the row moved to the lowest clean height, 10 66.0 um2), ``make row-height`` and
                tracks.                                                  ``doc/row_height.rst``.
R8    serious   Headers are extracted with RC, and the pillar cuts are   ``parasitics = "rc"`` for both headers; signoff
                fixed in the template. The block's header count follows  spec rows ``hdr_ron`` and ``hdr16_ron`` at both
                from the extracted Ron.                                  corners; extracted Ron against the hand
                                                                         calculation in ``tests/test_hdr_benches.py``
                                                                         (1497.2 against 1496.3 Ohm at ss for the x4),
                                                                         and the x16 within 5 % of a quarter of the
                                                                         x4 plus its pillar and bus (378.4 against
                                                                         382.4 Ohm). ``python -m pgctl.headers`` and
                                                                         ``tests/test_pgctl_headers.py`` for the
                                                                         counts.
R9    minor     ``make_tracks.tcl`` is generated from the template's     ``python -m pgctl.tracks`` in ``make block``.
                ``[tracks]`` table.                                      ``tests/test_block_flow.py`` finds a Via1
                                                                         landing on a Metal2 track for every signal pin
                                                                         of the routed block, and
                                                                         ``tests/test_geometry.py`` for every cell pin.
P1    serious   A flop whose D drives a pass gate can hold a sleeping    Signoff bench ``sleep_backpower`` on the
                VDDV up through its feedback PMOS. D must drive          extracted flop; ``make study-backpower`` shows
                transistor gates only, and the library flop's D drives   the pass-gate reference at 2.40 V (tt). For the
                an input inverter.                                       region, the signoff bench ``wakeup`` holds every
                                                                         input of the sleeping region high for 10 us (row
                                                                         ``region_sleep_input``, 36.3 pA at slow).
B1    blocker   The tap's pillar stops M2.b / 2 short of each row edge,  ``tests/test_geometry.py`` (tap pillar ends).
                as the header's does, and VDD straps also cross the      ``make block`` stacks taps in columns over all
                always-on VDD rail away from the pillars.                four rows without PDN-0232, and ``python -m
                                                                         pgctl.floorplan`` fails an always-on VDD rail
                                                                         piece without a via from a VDD strap (case in
                                                                         ``tests/test_floorplan_checks.py``).
B2    serious   ``sw_rst_b`` comes from ``u_swrst_0`` and ``u_swrst_1``, ``tests/test_pgctl_sim.py``: the gate-level
                so the region is reset while it is off and released two  testbench forces every ``sw_reg_*`` to X while
                edges after SLEEP_ACK falls.                             every header of both chains is off and
                                                                         requires DOUT 0 after wake-up, and a copy of
                                                                         the netlist with ``u_swrst_1``'s D tied high
                                                                         and its reset on ``rst_b`` fails it.
B3    serious   Two chains, the x4 trickle chain reaching the x16 main   ``block/pgctl/pgctl.v`` (``u_hdr_t0``,
                chain through a ``ug_sync2rbp_1``.                       ``u_mainsync``, ``u_hdr_m0``, ``u_hdr_m1``). The
                                                                         chain checks of ``python -m pgctl.floorplan``
                                                                         with their cases (chains swapped, ``u_mainsync``
                                                                         bypassed, an x4 in the main chain) in
                                                                         ``tests/test_floorplan_checks.py``; the gate-
                                                                         level testbench checks that the main chain's
                                                                         first SLEEP moves exactly two edges after the
                                                                         trickle chain's last SLEEPOUT (checks 4.3 and
                                                                         5.2), and a netlist with ``u_mainsync`` bypassed
                                                                         fails them (``tests/test_pgctl_sim.py``).
                                                                         Signoff's routed check passes both masters. The
                                                                         signoff bench ``wakeup`` shows VDDV at 95 % at
                                                                         every region cell 2.05 ns after the trickle
                                                                         SLEEP falls at slow, long before the main
                                                                         chain's SLEEP 50 ns later (row
                                                                         ``wakeup_trickle_t95``).
                                                                         The in-rush of a single chain of both masters
                                                                         was not simulated, so the comparison with it is
                                                                         not made.
B4    serious   The header count meets the static 10 mV drop at average  The static part: ``python -m pgctl.headers``
                current and a stated dynamic droop limit.                (one x4 and two x16 at 40 MHz, 3.80 mV). The
                                                                         dynamic part: the signoff bench ``wakeup`` at
                                                                         the slow corner, ten cycles at 40 MHz with both
                                                                         chains on (row ``droop_vddv``, 95.1 mV against
                                                                         150 mV). The main count is the floor of two, so
                                                                         no run with one main header fewer is required.
B5    minor     The checks name headers and switched-row taps; the       ``block/pgctl/floorplan.tcl``.
                headers' global-connection rule comes first; no header   ``tests/test_floorplan_checks.py``: a header in
                name starts with ``sw_``.                                a switched row passes and one in an always-on
                                                                         row fails.
B6    serious   A SLEEP_REQ pulse that breaks the handshake can switch   Cases 10 to 13 of ``block/pgctl/tb_pgctl.v``
                every header off while ``sw_rst_b`` is high.             (requests of one to four edges, each followed by
                ``u_swclr``, a NOR2 of ``sleep`` and ``rst``, resets     a full sleep) pass with and without
                ``u_swrst_0`` and ``u_swrst_1``, so ``sw_rst_b`` falls   ``-gspecify``, and copies of the netlist with
                at S+1 with ``sleep``, and ``u_iso`` with ``u_dout``     ``u_swclr`` A tied low, with ``u_swrst_0`` and
                holds DOUT low while ``sw_rst_b`` is low.                ``u_swrst_1`` reset by ``rst_b``, or with
                                                                         ``u_iso`` B tied high fail them
                                                                         (``tests/test_pgctl_sim.py``). The floorplan
                                                                         checks refuse any other net out of the region
                                                                         (``tests/test_floorplan_checks.py``).
C1    serious   ``u_mainsync`` and ``u_acksync`` are never reset (their  ``block/pgctl/pgctl.v`` (``u_tiehi_sync``). The
                RESET_B comes from ``u_tiehi_sync``), so a controller    gate-level testbench asserts RESET_B while the
                reset while the region sleeps turns the trickle chain on region sleeps, with CLK running and stopped
                at once and the main chain two edges after CLK runs.     (cases 8 and 9), and copies of the netlist with
                                                                         either synchroniser reset by ``rst_b`` fail them
                                                                         (``tests/test_pgctl_sim.py``). The signoff bench
                                                                         ``wakeup`` gives the in-rush of that case (row
                                                                         ``wakeup_reset_inrush``, 0.973 mA at typ).
C2    serious   The testbench forces the region to X while every header  ``tests/test_pgctl_sim.py``: the X-forcing
                of both chains is off, not while SLEEP_ACK is high, and  monitor follows the header gates in every
                a request that breaks the four-phase handshake is        case, and cases 10 to 13 check the moves of
                stated behaviour. A request of n < 4 edges releases      ``sleep``, ``swclr_b``, ``sw_rst_b``, DOUT and
                ``sw_rst_b`` at S+3+n, and SLEEP_ACK, high for n         SLEEP_ACK and the forcing windows for each
                periods from S+5, resets the region again from S+7 to    request length.
                S+7+n.
C3    blocker   A sleeping region's VDDV floats near VDD, so it is       The signoff bench ``wakeup`` (rows
                judged by the current it draws from VDD and from its     ``region_sleep_vdd``, 0.839 nA against 1.818 nA
                held inputs, and VDDV is reported.                       at slow, and ``region_sleep_input``);
                                                                         ``studies/wakeup/report.md`` reports VDDV, 3330
                                                                         mV at typ after 10 us for a region that enters
                                                                         sleep from the on state.
C4    serious   The status flops with their ties and the clock buffer    Signoff's routed check, which wants every
                stay, and ``u_tiehi_sync`` is a second real tie.         library cell in the block, in every CI run.
E1    serious   The pillars' via stacks are limited to two rows of two   ``python -m pgctl.outside`` in ``make block``
                cuts (``add_pdn_connect -max_rows 2``), so horizontal    fails when more than 2 % of the routed signal
                Metal3 tracks cross every pillar column, and the die     wire lies outside the core (437.73 of 1051.89 um
                margin is cut to 0.96 um at the sides and 0.84 um at the before, 3.30 of 894.98 um after), with cases in
                top and bottom, with no pin where a VSS via stack on an  ``tests/test_pgctl_outside.py``; the floorplan
                outer rail reaches beyond the core.                      checks still find a stack on every pillar;
                                                                         signoff's routed check (DRC and LVS) passes, and
                                                                         it refused a first try whose AWAKE pin landed on
                                                                         a VSS via stack.
E2    serious   Every cell LEF gives ANTENNAGATEAREA and ANTENNADIFFAREA ``tests/test_lef_antenna.py``; ``make block``
                from the drawn layout; ``make block`` runs               (no violation on the current block).
                ``check_antennas`` and the kit's antenna deck on the
                routed GDS.
E3    serious   ``make block`` times the routed block with its SPEF at   ``python -m pgctl.slack`` with its cases in
                both corners at 40 MHz and fails on a negative setup,    ``tests/test_pgctl_slack.py``; the slacks of the
                hold, recovery or removal slack.                         current block in the README.
F1    serious   ``ug_dfrbp_1`` CLK to Q: clock inverters of the shared   ``studies/clk_to_q/run.py`` (``make study-
                stage and the flop's slave transfer PMOS at 0.89 um, the clkq``) and ``tests/test_clk_to_q.py``. Open for
                smallest Q_N inverter, no wider cell. Extracted 503/336  the aim: ``review:dfrbp_clk_to_q`` in
                ps from 544/363 ps against c4m dffnr_x1's 418/317 ps; a  ``signoff/pending``.
                Q_N from the slave node and two-finger clock inverters
                do not fit in 32 sites.
F2    minor     ``ug_buf_2`` with every device at 1.13 um, the widest    ``studies/buf_sizing`` and
                flexcell's buffer draws in 7 sites. Faster than two      ``tests/test_buf_sizing.py`` (light loads as
                ``ug_inv_1`` at 50 and 120 fF, slower at 2 to 20 fF.     listed misses). Open for the light loads:
                                                                         ``review:buf_2_light_load``.
F3    serious   Figures that signoff's arcs check does not simulate      ``tests/test_second_simulation.py``, with
                again (constraints and leakage of ``ug_sync2rbp_1``,     doubled and swapped copies of the Liberty that
                energy of Q and RESET_B recovery and removal of          must fail.
                ``ug_rstsync_1``) are compared with a second simulation
                at one table point.
F4    minor     Four mutation survivors of a random draw (sync_tau       A test of each in ``tests/test_sync_tau.py``,
                ``measure``, the budget's one-core record, the bench     ``tests/test_char_budget.py``,
                line after the title, ``clock : true`` from the Liberty  ``tests/test_pgctl_headers.py``,
                writer) and a test that needed ``make lib``'s netlists.  ``tests/test_char_liberty.py``;
                                                                         ``tests/test_char_static.py`` extracts what it
                                                                         needs.
G1    serious   Flop delay arcs up to 8 fF are characterised at the 5 ps ``tests/test_second_simulation.py``, a 1 ps run
                largest step of the gate arcs. At 20 ps the fall of Q_N  of that point.
                at 2 fF read 8.7 % slow.
G2    minor     The README states the 2 fF load of the constraint runs,  README, Characterisation and Wake-up, in-rush
                that ``t99`` is the last 99 % crossing, and that         and droop, from ``studies/wakeup/sweep.csv``.
                ``wakeup.inrush_ma`` is taken with SW_CLK stopped.
===== ========= ======================================================== ================================================
