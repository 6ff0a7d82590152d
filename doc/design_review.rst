Design review
=============

Findings of the plan's design review and of the second plan review, with the fix and what covers it.
"Open" means nothing in the project covers the finding yet.

===== ========= ================================================================ =====================================
id    severity  fix                                                              covered by
===== ========= ================================================================ =====================================
R1    blocker   headers instantiated as an explicit chain in ``pgctl``; pdngen   open (block not built)
                builds rails and straps only
R2    blocker   ``VNW`` as a ``USE POWER`` LEF pin of every row cell             ``layout/ughvsync/lef.py``; signoff
                                                                                 lef of both cells; routed LVS open
R3    serious   floorplan script drops via stacks onto tap and header pillars    open (block not built)
R4    serious   L chosen at tt, shortest within 2 % of the peak, read at the     ``make study-sizing`` (L 0.40 um, bounded
                finger width the header uses; ss and ff reported                 by Gat.a4, W 1.21 um), ``rederive.py``,
                                                                                 ``tests/test_header_sizing.py``
R5    serious   tapcell distance derived from LU.a with the tap width            ``template/derive.py``,
                                                                                 ``tests/test_template.py``; block open
R6    serious   reduced tables, bounded bisections, budget script                open (characteriser not built)
R7    serious   area goal of ``ug_dfrbp_1`` set by dffnr_x1 plus inv_x1;       signoff goal ``ug_dfrbp_1.area_um2``
                the row moved to the lowest clean height, 10 tracks              (64.51 of 66.0 um2); ``make
                                                                                 row-height``, ``doc/row_height.rst``
R8    serious   headers extracted with RC; pillar cuts fixed in the template     open (header not built)
R9    minor     ``make_tracks.tcl`` generated from the template                  open (block not built)
P1    serious   a flop whose D drives a pass gate can hold a sleeping VDDV up    signoff bench ``sleep_backpower`` (VDDV and
                through its feedback PMOS; D must drive gates only, and the      input current of the extracted flop in
                library flop's D drives an input inverter                        sleep); ``make study-backpower`` shows
                                                                                 the pass-gate reference at 2.40 V (tt);
                                                                                 the region run waits for ``pgctl``
===== ========= ================================================================ =====================================
