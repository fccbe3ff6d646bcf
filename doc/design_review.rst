Design review
=============

Each row of the architecture's design review is listed here with the
project's fix and the test or run that covers it. A row whose part is not
built yet names that part, and the part stands on ``signoff/pending``
until it lands. Tests are under ``tests/``; "signoff run" means
``signoff run signoff/galder.toml`` as CI runs it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 26 38

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Hold with inputs at 0 V: a missing keeper is never caught, because
       an off precharge pfet leaks more than an off lvt stack
     - serious
     - Low inputs of the hold vector sit at 0.2 VDD; NCL gates hold with
       one input at 1
     - Spec rows ``hold_*`` in signoff run, benches
       ``benches/hold_CELL.sp`` (``doc/margins.rst``), the mismatch row
       ``hold_mismatch_DAND2X1`` and the fault ``dand2x1_keeper_removed``,
       which must fail ``spec:hold_DAND2X1``. ``make margin-check`` sets
       the DAND2X1 figure beside the keeper and stack currents of
       operating-point runs. DAND2X2 has the same rows and benches
       (``benches/hold_DAND2X2.sp``).
   * - 2
     - Folding to fingers under 0.42 um, which have no model
     - serious
     - Fold picks n with 0.42 <= W / n <= the largest finger, snaps to
       5 nm within 1% and marks the attempt infeasible when no n fits
     - ``test_fold.py`` (0.80 against 0.74, the 0.74 nfet against a
       0.70 attempt, 0.42 and 0.415 fingers); pex of every built cell in the
       signoff run
   * - 3
     - The flow's buffering, resizing and pin swapping rewrite the hand
       netlist of the block unnoticed
     - serious
     - Every instance dont_touch. The block flow is plain OpenROAD Tcl
       with no repair, resizing, buffering, pin swapping or timing step
       (``doc/block.rst`` says why ORFS is not used).
     - ``make block-check`` in CI compares the final database of the
       adder slice ``block/ks4`` with its netlist, with unit tests in
       ``tests/test_blockcheck.py`` and the planted fault
       ``block_connection_changed`` in signoff run. ``make block-tb``
       runs the slice's testbench on the netlist that OpenROAD writes
       from the final database as well as on the hand netlist.
   * - 4
     - A whole signoff run of the 24 cases fails whatever the layouts
     - serious
     - ``signoff/cases.toml`` runs with ``--only drc,lvs,pex,lef,original``
       and a project grader fails CI below 20 clean cells
     - ``make cases-check`` in CI: ``signoff run signoff/cases.toml``
       with those five checks, graded by ``python -m galder.cases grade``
       (``doc/synthesiser.rst``), with unit tests in
       ``tests/test_cases.py`` (19 and 20 clean cases with and without
       the pending row, a report without its drc or lvs section, a
       garbled report, a case that did not synthesise).
   * - 5
     - Euler break count: INVX1's n graph given one break where brute
       force finds none
     - serious
     - A component with 2k odd vertices needs k - 1 breaks; separate
       components add one each
     - ``test_order.py`` (one transistor and a series pair give 0, stars
       with 4 and 6 odd vertices give 1 and 2, two components give 1).
       ``make euler-check`` in CI sets the Euler ordering beside brute
       force on the 107 series-parallel networks of up to six
       transistors and on every such row of ``cells/`` and
       ``tests/cases/`` (``doc/synthesiser.rst``), with unit tests in
       ``tests/test_brute.py``.
   * - 6
     - One ngspice process per table point breaks the CI budget
     - serious
     - One process per cell and corner, sweeping its points in a
       ``.control`` loop
     - ``galder characterise`` runs one ngspice process for each cell and
       corner (``doc/characterisation.rst``); its time on two cores is in
       ``doc/ci.rst``.
   * - 7
     - NULL wave against an unconditional hold-low device: Q never falls
     - serious
     - Spec row release
     - Spec rows ``release_*`` and ``release_reset_RNCL2W11OF2X1`` at
       -40, 25 and 100 C in signoff run, benches
       ``benches/release_CELL.sp`` with each input falling last.
       ``make margin-check`` sets the RNCL2W11OF2X1 figure beside the
       charge of Z over the precharge stack's current.
   * - 8
     - A failed synthesis keeps the last good layout, which a planted
       fault's rebuild then judges
     - minor
     - A failed cell exits non-zero and removes its stale GDS, LEF and
       .mag; sources and committed views are never touched
     - ``test_write.py`` (a layout that fails every attempt and an
       unreadable netlist both exit 1 and leave no output of the cell)
   * - 9
     - li1 lines 0.24 apart are 0.07 from each other, under the 0.17
       rule
     - minor
     - The li1 grid has a 0.24 step and neighbouring columns never carry
       different nets at one height; gaps inside a net are filled
     - drc and abutment of every built cell in the signoff run;
       ``test_route.py`` for the spacing test that each routed cell
       passes before it is written
   * - 10
     - p and n trails chosen apart order the same gates differently and
       cost columns
     - minor
     - The trails of both rows are searched together and scored by
       columns, then by shared gates
     - ``test_order.py`` (the two-finger NOR2: 5 columns apart, 4
       together, every column shared). INCL1W11OF2X2 as built has three
       pfet and two lvt nfet fingers on each input, and drc, lvs and
       abutment pass on it in signoff run.
   * - 11
     - A 0.42/0.15 DAND2X1 keeper switches past the 200 ps contention
       limit
     - minor
     - Keeper L >= 0.3 um
     - The DAND2X1 keeper is 0.42 by 0.5 and the NCL keepers 0.42 by
       0.63. Spec rows ``contention_*`` in signoff run, benches
       ``benches/contention_CELL.sp`` with every order of the inputs, the
       mismatch row ``contention_mismatch_DAND2X1`` and the fault
       ``dand2x1_keeper_widened`` (1.0 by 0.15), which must fail
       ``spec:contention_DAND2X1``. ``make margin-check`` sets the DAND2X1
       figure beside a second deck, ``benches/margins/``
       ``second_contention_DAND2X1.sp``. The DAND2X2 keeper is 0.42 by
       0.63, chosen by its sizing study with contention within 80 % of
       the limit (``doc/cells.rst``), and ``contention_DAND2X2`` runs in
       signoff run.
   * - 12
     - Dynamic cells are wider than the hs cells of the same function
     - minor
     - No area limit; widths are measured and set beside the hs cells
     - Widths of all eleven cells from the committed LEF beside the hs
       cells, with the summed ratio, in ``doc/cells.rst``, held to both
       LEFs by ``test_widths.py``. The datasheets are pending
       (``plan:datasheet:*``).
   * - 13
     - Release against an unconditional hold-low is slow at tt and never
       happens at -40 C
     - serious
     - The hold-low path is conditional on the inputs (and RESET_B);
       release and hold_low run at -40, 25 and 100 C
     - Hold-low paths of ``cells/RNCL2W11OF2X1.spice`` and
       ``cells/NCL2W111OF3X1.spice``; spec rows ``release_*`` and
       ``hold_low_*`` at -40, 25 and 100 C in signoff run
       (``doc/margins.rst``).
   * - 14
     - Retry shortens a 0.74 um nfet into illegal fingers, and the wider
       attempt inherits the short diffusion
     - serious
     - Shortened widths come from W / n values legal for every device,
       the p row first; the wider attempt restarts from the tallest rows
     - ``test_route.py`` (the INVX1 schedule, and a cell with a 0.74
       nfet whose first route fails and whose later attempt routes with
       every finger legal), ``test_fold.py`` and ``test_dynamic.py``
       (``legal_widths``, with lvt devices too). In the cases' run,
       AOI21X2, OAI21X2 and BRIDGE5X1 route only at their second attempt,
       with the p row shortened (``build/cases/synth/CASE.log``).
   * - 15
     - RNCL2W11OF2X1 had no charge-sharing row
     - serious
     - RNCL2W11OF2X1 joins the charge_sharing row
     - Spec rows ``charge_sharing_z_RNCL2W11OF2X1`` and
       ``charge_sharing_out_RNCL2W11OF2X1`` in signoff run, bench
       ``benches/charge_sharing_RNCL2W11OF2X1.sp``.
   * - 16
     - The hold_low vector asserted reset on RNCL2W11OF2X1
     - minor
     - RESET_B = 1 in hold_low
     - ``benches/hold_low_RNCL2W11OF2X1.sp`` holds RESET_B at 1; spec
       row ``hold_low_RNCL2W11OF2X1`` in signoff run.
   * - 17
     - Model loading takes 8 to 14 s for each ngspice process
     - minor
     - The plan quotes 7 to 14 s and the measured time goes into
       ``doc/ci.rst``
     - A deck that loads the combined models and the extracted
       NCL2W111OF3X1 and runs one operating point, timed with
       ``/usr/bin/time`` on 2026-12-21 while the other core was busy,
       took 4.7 s at tt and 5.7 s at ss, under the plan's range. The
       whole characterisation's time is in ``doc/ci.rst``.
   * - 18
     - nf=2 or mult=2 would be read at the wrong size
     - minor
     - The reader refuses nf and mult other than 1, naming the file and
       line
     - ``test_read.py`` (nf=2 and mult=2 fail, nf=1 and mult=1 pass)
   * - 19
     - Checked and found sound: the CLK and A swap is caught by logic,
       a keeper that never lets Z fall fails contention
     - none
     - none
     - The fault ``dand2x1_clk_a_swapped`` must fail logic in the signoff
       run, and ``rncl2w11of2x1_reset_a_swapped`` likewise. The fault
       ``dand2x1_keeper_widened`` leaves Z high at both corners, so the
       contention measure finds no crossing and the row fails as not
       measured.
   * - 20
     - hold_low with the hold-low path missing passes when the low
       inputs sit at 0.2 VDD
     - minor
     - The other data inputs of hold_low are at 0 V, as in use; a
       planted fault removes the hold-low path from RNCL2W11OF2X1
     - The study in the sizing decks (``doc/cells.rst``) shows the case
       at the sizes chosen: with B at 0.2 VDD the cell without its path
       keeps Z under the limit, with B at 0 V it fails. Spec row
       ``hold_low_RNCL2W11OF2X1`` with the other input at 0 V, and the
       fault ``rncl2w11of2x1_hold_low_removed``, which must fail it.
   * - 21
     - Domino outputs report NULL before their inputs do, so the next
       evaluate can take an old operand
     - serious
     - Four-phase order: the request falls before the operands and
       rises only after completion has seen every domino data input and
       every output at 0; completion covers the domino inputs
     - ``make completion-check`` (``python -m galder.completion``, unit
       tests in ``tests/test_completion.py``) and the planted fault
       ``completion_fanin`` in signoff run; the testbench of
       ``make block-tb`` checks at every fall of done that each operand
       rail is at 0.
