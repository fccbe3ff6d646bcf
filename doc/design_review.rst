Design review
=============

Each row of the architecture's design review is listed here with the
project's fix and the test or run that covers it. A row whose part is not
built yet says so and names the row of ``signoff/pending`` that stands
for that part, where the list has one. Tests are under ``tests/``;
"signoff run" means ``signoff run signoff/galder.toml`` as CI runs it.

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
       with those five checks, graded by ``python -m galder.verify.cases grade``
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
       LEFs by ``test_widths.py``. Each datasheet page in
       ``doc/datasheets/`` gives the cell's width beside its hs twin.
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
     - No committed run times the model loading alone. Each ngspice
       process of the characterisation prints its time, model loading
       included, and CI times gives those of the CI run on commit
       ``600ead8``.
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
     - ``make completion-check`` (``python -m galder.block.completion``, unit
       tests in ``tests/test_completion.py``) and the planted fault
       ``completion_fanin`` in signoff run; the testbench of
       ``make block-tb`` checks at every fall of done that each operand
       rail is at 0.
   * - 22
     - The FO4 bench sets a dynamic cell beside its hd neighbour, but
       DAND2's precharge and NCL2W111OF3X1's reset have no edge in
       and2_1 or maj3_1, and INCL1W11OF2X2 has no set edge, so a
       datasheet build would stop or print a wrong figure
     - serious
     - Each figure names the neighbour's edge and side levels, or none.
       Precharge and reset stand beside the neighbour's falling edge as
       a different event, INCL1W11OF2X2 is benched as a static cell, the
       neighbour's deck is built from its extracted ports, and a bench
       that finds no named edge fails.
     - ``make`` runs the bench described in FO4 bench, with the table's
       neighbours and edges, and ``tests/test_fo4.py`` fails a bench
       that finds no named edge and names the cell, edge and corner. Each
       datasheet page in ``doc/datasheets/`` shows the figures beside the
       neighbour's.
   * - 23
     - A sizing study could judge its points only by redoing signoff's
       substitution and judging or by copies of the margin decks that
       drift, and two corners alone miss the -40 C runs of hold_low and
       release
     - serious
     - Each point's throw-away configuration carries the cell's bench
       and spec rows and runs ``signoff run POINT.toml --only spec``,
       and the study ranks the points from spec/values.csv at every
       corner and temperature that the rows name.
     - Not built yet (``plan:sizing:study``). The decks of ``make
       sizing``, ``make sizing-extracted`` and ``make sizing-study`` are
       the project's own copies of the margin vectors, run outside CI
       (Cells, Sizing and Margins).
   * - 24
     - The FO4 benches, a two-point study and a second spec run for the
       datasheets add about 94 ngspice starts and take the plan's total
       past 60 minutes
     - serious
     - The FO4 decks of one corner share one ngspice process. The
       committed datasheet lists the margin rows and limits without
       their figures, so the spec group runs once in CI and the PDF
       takes the figures afterwards. The study has a budget line of its
       own.
     - The FO4 benches of a corner run in one ngspice process, and the
       datasheet pages list margin rows and limits without figures; CI
       times gives the bench its measured line, and ``make datasheets``
       writes the PDF with the figures of the same run (FO4 bench, PDF
       datasheets). The sizing study is not built yet
       (``plan:sizing:study``).
   * - 25
     - Energy per cycle had no hand calculation or second simulation, so
       a bench that integrated one edge only would halve every figure
       and nothing would fail, because signoff's arcs check sees only
       the Liberty energy
     - serious
     - Energy per cycle is set beside the hand figure (C_load + C_own)
       V^2 within 25 %, which fails a factor of 2.
     - ``test_hand_figures.py`` sets the Liberty energy of INVX1 at the
       fastest transition of the tt table beside that hand figure, at
       the smallest load
       (``test_inverter_energy_matches_switched_capacitance``) and at
       68 fF within 10 %
       (``test_inverter_energy_at_a_large_load_matches_switched_capacitance``),
       with C_own holding the devices' channel charge at Y
       (Characterisation, Energy beside the hand figure), and
       fails an energy booked on the wrong edge
       (``test_inverter_energy_edges_at_a_large_load``). ``make
       fo4-check`` sets the bench's energy per cycle of INVX1 beside the
       same hand figure (FO4 bench, Checks), with the tolerance just
       either side tested in ``tests/test_fo4.py``.
   * - 26
     - The sizing study's mismatch clause pointed at rows that the
       margin specification did not have
     - minor
     - The hold and contention rows of DAND2X1 with 30 mismatch samples
       join the margin specification.
     - Spec rows ``hold_mismatch_DAND2X1`` and
       ``contention_mismatch_DAND2X1`` in signoff run (Margin benches,
       Mismatch). The study that reads them is not built yet
       (``plan:sizing:study``).
   * - 27
     - The two-point study in CI would overwrite the committed study
       results
     - minor
     - The study in CI writes under ``build/``.
     - Not built yet (``plan:sizing:study``). ``make sizing-study`` is a
       design run outside CI and writes the committed
       ``benches/sizing/results_dand2x2_study.txt``.
   * - 28
     - A datasheet written straight into ``doc/datasheets/`` would be
       compared with itself by ``[[rebuilt]]``
     - minor
     - Datasheets are built into ``build/datasheets/`` and copied by
       ``make views``.
     - The ``[[rebuilt]]`` entry of ``doc/datasheets/*.rst`` against
       ``build/datasheets/*.rst`` in signoff run. The PDF of ``make
       datasheets`` is written into ``build/datasheets/`` and not
       committed.
   * - 29
     - FO4 loads held at their enabling levels never precharge after the
       first evaluate
     - minor
     - The driver and the loads share the cell's CLK or RESET_B.
     - The FO4 bench, which ``make`` runs, and
       ``tests/test_fo4.py::test_deck_chains_share_their_clock_and_reset``.
   * - 30
     - Set by a pfet gated by S in series with the precharge stack puts
       four series pfets in the NULL wave of the 2-of-3 gate, whose
       release at the slow-pfet corner then passes 400 ps at any
       practical header width
     - serious
     - Set is taken at the output stage, Q = !(Z and SET_B), with a
       NAND2 in place of the output inverter and nothing added to the
       precharge path. The set row judges Q within 200 ps of both SET_B
       edges.
     - Not built yet (``plan:later:SNCL2W11OF2X1`` and
       ``plan:later:SNCL2W111OF3X1``). The set row comes with those
       cells.
   * - 31
     - SINCL1W11OF2X2 with its foot and its parallel pfet gated by S =
       !SET_B is wrong in both modes: Q = 1 in every input state with
       SET_B = 1, and Q = !(A or B) with SET_B = 0
     - serious
     - Both are gated by SET_B itself, Q = !((A or B) and SET_B), with
       no inverter.
     - Not built yet (``plan:later:SINCL1W11OF2X2``). The logic check of
       the cell comes with it.
   * - 32
     - The skewed corners were named the wrong way round. In the kit's
       combined models sf has the fast nfet and the slow pfet, so the
       corner meant for contention was the easiest, and the worst hold
       corner of the NCL gates was not run.
     - minor
     - The skewed corners are sf_100C_1v95 for hold and fs_100C_1v60 for
       contention, each named by the section of the models that it
       loads.
     - Every spec row at sf_100C_1v95 and fs_100C_1v60 in signoff run,
       and logic there; the worst corner of each row is in Margin
       benches, Worst corner.
   * - 33
     - An NCL+ gate drawn as the exact dual has its threshold network in
       pfet_01v8_lvt, which has no model or legal drawing under L 0.35,
       its nfet keeper at the pfet keeper's size is 4 to 10 times
       stronger, and with the NCL gate's sizes Z never switches
     - serious
     - The threshold network is pfet_01v8 and the keeper an nfet
       lengthened to 1.0 as a start, with the sizes from the sizing
       study.
     - Not built yet (``plan:later:NCLP2W111OF3X1``, with its sizes from
       ``plan:sizing:study``). Its margin rows and the keeper-removed
       fault on NCLP2W111OF3X1 come with the cell. The least length of
       an lvt pfet gate is in Row template, Threshold implants.
   * - 34
     - A third Liberty corner, five margin corners and 21 cells take
       characterisation to 17 to 24 minutes at one ngspice process per
       cell and corner, and the plan's CI table past 60 minutes
     - serious
     - One ngspice process serves several cells of a corner, and the
       table is redone from lines measured on two cores, each new line
       in the issue that first runs it. The plan has since gone back to
       one process per cell and corner (Characterisation).
     - CI times sets the plan's budgets beside the lines measured on two
       cores in the CI run on commit ``600ead8``, with three Liberty
       corners and five margin corners, in which characterisation runs
       one ngspice process per cell and corner. The plan now keeps
       one process per cell and corner, on the benchmark in
       Characterisation, Processes, which found that sharing a process
       saves nothing, and the later cells stand on ``signoff/pending`` as
       the ``plan:later:*`` rows.
   * - 35
     - A figure of the plan set the release at the slow-pfet corner
       beside the wrong baseline, so that the corner seemed to add far
       more than it does
     - minor
     - Corrected in the margin specification.
     - None. The row corrects a figure of the plan. The skewed corners
       run in signoff run (row 32).
   * - 36
     - An X4 output inverter on the precharge stack of X1 takes the
       release of NCL2W111OF3X1 past its limit at the slow-pfet corner
     - minor
     - The X4 cells are sized again by the study, with the precharge
       widths on its grid.
     - Not built yet (``plan:later:DAND2X4``,
       ``plan:later:RNCL2W11OF2X4`` and ``plan:later:NCL2W111OF3X4``,
       with their sizes from ``plan:sizing:study``). The release rows of
       the X4 NCL gates come with those cells.
   * - 37
     - hold_high of an NCL+ gate with its hold path removed fails only
       at -40 C, because at 25 and 100 C the off pfets hold Z up by
       themselves
     - minor
     - The row keeps its run at -40 C, and the plan says why.
     - Not built yet (``plan:later:NCLP2W111OF3X1``). The hold_high row
       comes with the NCL+ gates.
   * - 39
     - Every simulated figure came from capacitance-only extraction,
       signoff's default, which its help states to be 9 to 14 % fast, so
       a shorter strap or a run moved onto li1 would simulate as before
     - serious
     - parasitics = "rc" in every configuration that extracts a cell,
       the hd reference included.
     - ``signoff/galder.toml``, ``signoff/reference.toml``, and the
       cases', regressions' and probes' configurations set
       ``parasitics = "rc"`` since commit ``5b063e2``, and every
       Liberty file, Verilog model and datasheet was rebuilt from the RC
       netlists. The CI run of ``5b063e2`` passed every check of signoff
       run, every margin row included, and the FO4 bench's hand checks.
       The figures with resistance stand beside the earlier ones in FO4
       bench, Margin benches, Characterisation and the adder slice's
       page. The li1 issue, which compares margins and NULL edges again,
       is not built yet.
   * - 40
     - The index's slower edge of a static cell would put the NULL edge of
       INCL1W11OF2X2 (Q rising, 0.71 x nor2_2) first and hide its DATA
       edge (Q falling, 1.05 x), and a mean of the two edges hides a
       slow set behind a fast reset
     - serious
     - The DATA edge follows the wave: inputs rising in an NCL gate,
       falling in an NCL+ gate, evaluate in a domino cell. Only INVX1,
       INVX4, BUFX2 and TIEHILO show their slower edge first.
     - The index ``doc/datasheets/index.rst`` gives each edge on its own
       with its ratio, the DATA edge first (FO4 bench, Results).
       ``tests/test_datasheet.py::test_index_puts_a_slow_data_edge_first``
       gives NCL2W111OF3X1 a set at 1.2 x maj3_1 and a reset at 0.6 x,
       with the two edges in both orders, and
       ``test_slower_edge_of_a_cell_without_a_wave`` picks INVX1's slower
       edge in both orders.
   * - 41
     - The characterisation budget was scaled by cells, not by ngspice
       processes, and the ten later cells add 30 processes
     - serious
     - The time is projected per process and kind on RC netlists, and
       the characteriser is made faster until the projection fits the
       line.
     - ``make benchmark-kinds`` times one process of each cell at tt on
       its capacitance-only and RC netlists and one cell of each kind
       with the earlier step settings. KLU, an earlier first vector
       change and a 3 ps step floor made the 2-of-2 and 2-of-3 gates
       1.7 to 1.8 times faster, and ``tests/test_steps.py`` holds two
       cells within 1 % of the earlier settings. The projection from the
       CI run of ``5b063e2``, 1919 s on two cores against 1320 s, does not
       fit, and stands on ``signoff/pending`` as
       ``plan:characterise:budget`` (CI times).
