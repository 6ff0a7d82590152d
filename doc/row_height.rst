Row height
==========

The library uses 12 Metal1 tracks (5.04 um) without DigiBnd. ``make row-height`` generates
``ug_dfrbp_1`` (flexcell's ``_DFFnR`` topology on the tapless frame, with the Q_N inverter) at 12 and
13 tracks, each once plain and once with DigiBnd drawn over the cell and the NWell overhang halved,
and runs the kit's KLayout DRC deck on each (``run_drc.py --no_density --mp=2``). The result is
``template/row_height.toml``, which ``template/derive.py`` reads.

====== ========= ======== ======================== =====================
tracks height um DigiBnd  violations (LU.a, LU.b   LU.a, LU.b
                          left out)
====== ========= ======== ======================== =====================
12     5.04      no       0                        7
12     5.04      yes      0                        7
13     5.46      no       0                        7
13     5.46      yes      0                        7
====== ========= ======== ======================== =====================

LU.a and LU.b are the latch-up distances to a well or substrate tie, which a lone tapless cell
cannot meet; signoff's drc check places each row cell between taps, where they hold. The lowest
clean row is 12 tracks, and DigiBnd is not needed there. Heights under 12 tracks were not run.

The rails are 0.50 um inside the cell. At 0.35 um (two rows of Via1 cuts in a shared rail) the flop
is clean on its own, but flexcell's gate poly reaches past the row edge, and signoff's abutment
check of flipped rows gave Gat.b, Gat.b1 and Gat.d across the shared VDD rail.
``template/derive.py`` states the rule that gives 0.50 um.

Flexcell draws a well tie and a substrate tie under each rail. In an earlier scratch run at
13 tracks with 0.62 um rails and those ties left in, the deck reported Cnt.b, Cnt.d, Cnt.f, Cnt.g1,
Cnt.g2, Cnt.j, Act.c, pSD.c, pSD.i and pSD.i1 where the transistors meet the ties.
