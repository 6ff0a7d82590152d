Static characterisation
=======================

``char/static.py`` gives the input pin capacitance, the leakage power of each state and the
internal energy of input edges for every cell with inputs. It runs ngspice on the extracted
netlists in ``build/extracted`` at both locked corners, one run a folder and one thread a run. Its
job functions return lists of jobs for ``char.pool.run_all``, and ``python -m char.static [FILE] [--cells CELL ...]`` runs all
of them and writes ``build/char/static.json``.

Every run starts with every input low, so RESET_B holds the flops in reset. Preparing edges are
straight ramps of 0.4 ns slew, 5 ns apart. The supplies come from ``char.cells.supply_lines``, and
supply power is the sum of each probe's current times its port voltage. The outputs are left
open, and so is VDDV of ``ug_hdr_x4``. Each run reads back the outputs (and ``q1`` of the two-stage
cells) and fails if any is more than 10 % of VDD from the level that the state gives.

Edge runs
---------

A capacitance or energy run moves one pin up and then down while the rest of the cell holds a
state in which neither edge moves an output, except on a combinational cell, whose output follows
the pin. Each edge starts 20 ns after the previous one has
settled, and its window runs from the start of its ramp to 10 ns after the end. The largest time
step is 20 ps.

======= ===================================================================================
pin     state of the other inputs and the stages
======= ===================================================================================
CLK     RESET_B released, D low, every stage low. ``ug_rstsync_1`` (D tied high) is clocked
        twice first, so both stages hold 1.
D       RESET_B released, CLK low, every stage low.
RESET_B in reset, CLK and D low. The rising edge releases the cell and the falling edge
        resets it again, with every stage low.
SLEEP   none. SLEEPOUT follows SLEEP, unloaded.
A, B    of ``ug_nand2_1`` and ``ug_nor2_1``: the other input at its non-controlling level (1
        for the NAND, 0 for the NOR), so Y follows the pin, unloaded.
======= ===================================================================================

The capacitance is the charge that the ideal driver delivers over the window, divided by VDD, at
an input slew of 0.4 ns. The energy of an edge is the integral of the supply power over the window,
less the mean supply power of the 10 ns before the edge times the window length. Rising and falling
energies are given separately and either can be negative, as the rising RESET_B edge is. Their
sum is the energy dissipated. For CLK of ``ug_dfrbp_1`` and ``ug_sync2rbp_1`` the same runs with D
and every stage high gave energies within 2 % of these, at 0.05 and 2.5 ns. SLEEP always moves SLEEPOUT, so the SLEEP energy includes
SLEEPOUT and the header gates that it drives, and no load.

Leakage runs
------------

A leakage run brings the cell into the state through reset, release and one rising CLK edge a
stage (D set before each edge), then sets CLK and D to their final levels. At 25 C the supply
current settles slowly after an edge. The reset state of ``ug_dfrbp_1`` was still 2 % above its
operating point 1 ms after the last edge, so power is averaged from 5 to 10 ms after the last
edge, with a largest time step of 10 us. The ``when`` of each state names the inputs in port order
and then the ff states of the Liberty groups (``IQ``, or ``IQ2`` and ``IQ1``).

================= =============================================================== =====
cell              states                                                          count
================= =============================================================== =====
``ug_dfrbp_1``    reset (CLK and D low), and released with every CLK, D and IQ    9
``ug_sync2rbp_1`` reset (CLK and D low), and released with every CLK, D, IQ2, IQ1 17
``ug_rstsync_1``  reset (CLK low), and released with every CLK and IQ2 IQ1 at 00, 7
                  01 and 11
``ug_hdr_x4``     SLEEP low and SLEEP high                                        2
``ug_hdr_x16``    SLEEP low and SLEEP high                                        2
``ug_inv_1``      A low and A high, and the same for ``ug_buf_2``                 2
``ug_nand2_1``    every state of A and B, and the same for ``ug_nor2_1``          4
``ug_tiehi``      its one state, and the same for ``ug_tielo``                    1
================= =============================================================== =====

Stage 1 of ``ug_rstsync_1`` can only load ones, so stage 2 is never high while stage 1 is low.
``cell_leakage`` is the mean of the states.

Runs
----

``planned_runs`` gives the ngspice runs a corner: one a pin for capacitance, one a state for
leakage and one a pin and slew for energy. A run of every cell at both corners took 85 s on
8 workers.

================= ====
cell              runs
================= ====
``ug_dfrbp_1``    27
``ug_sync2rbp_1`` 35
``ug_rstsync_1``  19
``ug_hdr_x4``     8
``ug_hdr_x16``    8
``ug_inv_1``      8
``ug_buf_2``      8
``ug_nand2_1``    16
``ug_nor2_1``     16
``ug_tiehi``      1
``ug_tielo``      1
================= ====

Results
-------

The figures are from ``python -m char.static`` on the extracted netlists. The rows of ``ug_dfrbp_1``,
``ug_sync2rbp_1`` and ``ug_rstsync_1`` are from a later run with ``--cells`` and those three cells, made
when their clock inverters were widened to 0.89 um.

Input capacitance (fF, rise and fall):

================= ======= ============== ===============
cell              pin     typ_3p30V_25C  slow_3p00V_125C
================= ======= ============== ===============
``ug_dfrbp_1``    CLK     5.192, 5.194   5.034, 5.030
``ug_dfrbp_1``    D       4.046, 4.043   3.904, 3.900
``ug_dfrbp_1``    RESET_B 5.553, 5.672   5.474, 5.595
``ug_sync2rbp_1`` CLK     12.874, 12.879 12.560, 12.550
``ug_sync2rbp_1`` D       4.062, 4.060   3.921, 3.917
``ug_sync2rbp_1`` RESET_B 13.555, 16.792 13.412, 16.435
``ug_rstsync_1``  CLK     12.875, 12.856 12.560, 12.526
``ug_rstsync_1``  RESET_B 15.497, 18.700 15.256, 18.242
``ug_hdr_x4``     SLEEP   3.158, 3.170   3.037, 3.042
================= ======= ============== ===============

Leakage (nW, least, greatest and mean of the states):

================= =============================== ===========================
cell              typ_3p30V_25C                   slow_3p00V_125C
================= =============================== ===========================
``ug_dfrbp_1``    0.002198, 0.003559, 0.002856    0.272, 0.4508, 0.3564
``ug_sync2rbp_1`` 0.003798, 0.00621, 0.005133     0.5023, 0.7895, 0.6509
``ug_rstsync_1``  0.004163, 0.00614, 0.005101     0.4907, 0.7826, 0.6471
``ug_hdr_x4``     0.0005798, 0.0005952, 0.0005875 0.05471, 0.05472, 0.05471
================= =============================== ===========================

Energy of a rising and a falling edge together (pJ, at 0.05 and 2.5 ns slew):

================= ======= ============== ===============
cell              pin     typ_3p30V_25C  slow_3p00V_125C
================= ======= ============== ===============
``ug_dfrbp_1``    CLK     0.2797, 0.6734 0.2285, 0.3916
``ug_dfrbp_1``    D       0.2703, 0.6161 0.2187, 0.3666
``ug_dfrbp_1``    RESET_B 0.0041, 0.0047 0.0037, 0.0041
``ug_sync2rbp_1`` CLK     0.5614, 1.3474 0.4588, 0.7841
``ug_sync2rbp_1`` D       0.2726, 0.6182 0.2206, 0.3683
``ug_sync2rbp_1`` RESET_B 0.2560, 0.5372 0.2076, 0.3241
``ug_rstsync_1``  CLK     0.5572, 1.3439 0.4552, 0.7808
``ug_rstsync_1``  RESET_B 0.3516, 0.9180 0.2877, 0.5227
``ug_hdr_x4``     SLEEP   0.1420, 0.3960 0.1131, 0.2208
================= ======= ============== ===============

Tests
-----

``tests/test_char_static.py`` runs the jobs on stub netlists from ``tests/cases``: 5 fF on CLK
(read within 2 % on both edges, and nothing on D), 1 MOhm from VDD to VSS (V^2/R within 1 %), and
a switch buffer that charges 100 fF from VDD when CLK is high (CV^2 on the rising edge within 2 %
at every slew, nothing on the falling edge, with the 1 MOhm leakage taken off). The reset leakage
of the extracted ``ug_dfrbp_1`` is compared at both corners with an operating point of the same
state held by DC sources, within 10 %. A missing netlist, garbled or missing ngspice output, a crash
and a measure that never triggers each fail with the run folder in the message.
