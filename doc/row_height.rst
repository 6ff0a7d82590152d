Row height
==========

The generated flop (flexcell's ``_DFFnR`` topology on the tapless frame of ``layout/canvas.py``, 0.48 um
placement grid, hv devices with 0.76 um minimum width) was run through the kit's KLayout DRC deck
(``run_drc.py --no_density --mp=4``) at two row heights. These runs were made from a scratch copy of the
generator during this issue's work; the script that repeats them and the DigiBnd variants is not written
yet (``plan:row_height_run`` in ``signoff/pending``).

====== ========= ============ ========================================
tracks height um rail um      rules violated
====== ========= ============ ========================================
13     5.46      0.62         LU.a, LU.b
12     5.04      0.62         LU.a, LU.b
12     5.04      0.35         LU.a, LU.b
====== ========= ============ ========================================

LU.a and LU.b are the latch-up distances to a well or substrate tie, which a lone tapless cell cannot
meet. signoff's drc check places row cells between taps. With flexcell's rail ties left in, 13 tracks
gave Cnt.b, Cnt.d, Cnt.f, Cnt.g1, Cnt.g2, Cnt.j, Act.c, pSD.c, pSD.i and pSD.i1 where the transistors
meet the ties, so the tapless frame is also what makes the 0.48 um grid clean.
The flop without Q_N is 13.92 um (29 sites) wide at both heights.

The library takes 12 tracks. Its rails are 0.50 um inside the cell, which is wider than the
0.35 um of the table because at 0.35 um flexcell's gate poly reaches past the row edge. In
signoff's abutment check, flipped rows then gave Gat.b, Gat.b1 and Gat.d across the shared VDD
rail. ``template/derive.py`` states the rule. With 0.50 um rails and the Q_N inverter,
``ug_dfrbp_1`` (15.36 um wide) passes signoff's drc between taps and its abutment check
(``make test``). Runs without DigiBnd only; 11 and 10 tracks were
generated but not checked.
