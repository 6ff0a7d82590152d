Row height
==========

The library uses 10 Metal1 tracks (4.20 um) without DigiBnd. This is the lowest height from the
template's rule bound (8 tracks) up to 13 tracks at which every cell of the library is clean in the
kit's KLayout DRC deck.

``make row-height`` (``template/row_height.py``) derives a trial template at each height, once
plain and once with DigiBnd drawn over the cell and the NWell overhang cut to NW.c1 under DigiBnd.
It generates every cell of ``[library]`` from that template and runs the kit's deck on each
(``run_drc.py --no_density --mp=1``, one run a worker). A generator that cannot draw a cell at a
height is recorded with its error, and that height counts as not clean. The result is
``template/row_height.toml``, from which ``template/derive.py`` takes the lowest height where all
cells are clean, and prefers the plain variant there.

The table below is the run of ``make row-height`` that produced the committed
``template/row_height.toml``. Violations leave out LU.a and LU.b, the latch-up distances to a tie,
which a lone tapless cell cannot meet. Signoff's drc check places every row cell between taps,
where they hold.

====== ========= ======= ======================================= ================= ==================================
tracks height um DigiBnd ``ug_dfrbp_1``                          ``ug_tap``        ``ug_sync2rbp_1``, ``ug_rstsync_1``
====== ========= ======= ======================================= ================= ==================================
8      3.36      no      not drawn: flexcell stops with an        1 (Act.d)         not drawn, as ``ug_dfrbp_1``
                         AssertionError in
                         ``activecolumnscell._try_unplaced``
8      3.36      yes     not drawn, as above                      1 (Act.d)         not drawn, as above
9      3.78      no      not drawn: no Via1 landing on a Metal2   0                 not drawn: the RESET_B strap comes
                         track fits pin RESET_B                                     closer than M2.b to other Metal2
9      3.78      yes     not drawn, as above                      0                 not drawn, as above
10     4.20      no      0                                        0                 0
10     4.20      yes     0                                        0                 0
11     4.62      no      0                                        0                 0
11     4.62      yes     0                                        0                 0
12     5.04      no      0                                        0                 0
12     5.04      yes     0                                        0                 0
13     5.46      no      0                                        0                 0
13     5.46      yes     0                                        0                 0
====== ========= ======= ======================================= ================= ==================================

Before the pin landings were added, the flop was drawn at 9 tracks and gave 86 violations plain
(M1.b 36, Cnt.e 17, Gat.f 12, Gat.b1 9, M1.e 8, Gat.d 2, NW.c1 2) and 84 with DigiBnd, so the
height is not clean either way.

At 10 tracks flexcell sizes the flop's output devices to fit the row (W = 0.89 um for Q and
1.21 um for Q_N, against 1.31 and 1.63 um at 12 tracks), and the hand CDL follows those widths.
The flop stays 32 sites wide, so its area falls from 77.41 to 64.51 um2. Q_N has since been
driven by flexcell's smallest inverter (0.76 um), to take gate load off Q, at the same width.

The rails are 0.50 um inside the cell. At 0.35 um (two rows of Via1 cuts in a shared rail) the flop
is clean on its own, but flexcell's gate poly reaches past the row edge, and signoff's abutment
check of flipped rows gave Gat.b, Gat.b1 and Gat.d across the shared VDD rail.
``template/derive.py`` states the rule that gives 0.50 um.

Flexcell draws a well tie and a substrate tie under each rail. In an earlier scratch run at
13 tracks with 0.62 um rails and those ties left in, the deck reported Cnt.b, Cnt.d, Cnt.f, Cnt.g1,
Cnt.g2, Cnt.j, Act.c, pSD.c, pSD.i and pSD.i1 where the transistors meet the ties. The library's
canvas (``layout/ughvsync/canvas.py``) drops both ties.
