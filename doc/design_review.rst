Design review
=============

Findings of the plan's design review and of the second plan review, with the fix and what covers
it. "Open" means nothing in the project covers the finding yet.

===== ========= ======================================================== ================================================
id    severity  fix                                                      covered by
===== ========= ======================================================== ================================================
R1    blocker   Headers are instantiated as an explicit chain in         Open: the block is not built.
                ``pgctl``, and pdngen builds rails and straps only.
R2    blocker   ``VNW`` is a ``USE POWER`` LEF pin of every row cell.    ``layout/ughvsync/lef.py`` and signoff's lef
                                                                         check of ``ug_tap`` and the three flops.
                                                                         ``ug_hdr_x4`` ties its NWell to its ``VDD``
                                                                         pillar inside. Routed LVS is open.
R3    serious   A floorplan script drops via stacks onto tap and header  Open: the block is not built.
                pillars.
R4    serious   L is chosen at tt as the shortest L within 2 % of the    ``make study-sizing`` (L 0.40 um bounded by
                peak, read at the finger width the header uses. ss and   Gat.a4, W 1.21 um), ``rederive.py`` and
                ff are reported.                                         ``tests/test_header_sizing.py``.
R5    serious   The tapcell distance is derived from LU.a with the tap   ``template/derive.py`` and
                width.                                                   ``tests/test_template.py``. The block check is
                                                                         open.
R6    serious   Reduced tables, bounded bisections and a budget script.  ``char/`` (5 x 5 and 3 x 3 tables, bisections of
                                                                         6 steps seeded from the neighbouring point),
                                                                         ``python -m char.budget`` in ``make lib``, and
                                                                         signoff's liberty and arcs checks.
R7    serious   The area goal of ``ug_dfrbp_1`` is set by dffnr_x1 plus  Signoff goal ``ug_dfrbp_1.area_um2`` (64.51 of
                inv_x1, and the row moved to the lowest clean height, 10 66.0 um2), ``make row-height`` and
                tracks.                                                  ``doc/row_height.rst``.
R8    serious   Headers are extracted with RC, and the pillar cuts are   ``parasitics = "rc"`` for ``ug_hdr_x4``; signoff
                fixed in the template.                                   spec row ``hdr_ron`` at both corners; extracted
                                                                         Ron against the hand calculation in
                                                                         ``tests/test_hdr_benches.py`` (1497.2 against
                                                                         1496.3 Ohm at ss). The block's header count is
                                                                         open.
R9    minor     ``make_tracks.tcl`` is generated from the template.      Open: the block is not built. Every cell pin has
                                                                         a Via1 landing on a Metal2 track
                                                                         (``tests/test_geometry.py``).
P1    serious   A flop whose D drives a pass gate can hold a sleeping    Signoff bench ``sleep_backpower`` on the
                VDDV up through its feedback PMOS. D must drive          extracted flop. ``make study-backpower`` shows
                transistor gates only, and the library flop's D drives   the pass-gate reference at 2.40 V (tt). The
                an input inverter.                                       region run waits for ``pgctl``.
===== ========= ======================================================== ================================================
