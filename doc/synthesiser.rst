Synthesiser
===========

``galder synth CELL.spice`` turns one hand-written transistor netlist and
its options file (``CELL.toml``) into a layout on the row template of
``doc/template.rst``. Each stage is a plain function over plain data in
its own module, and the stages run in the order below. An attempt fixes
the largest finger of each row and the number of extra columns; the
stages from fold to route run once per attempt until one routes.

=======  =============================  ==============================================
Stage    Module                         Work
=======  =============================  ==============================================
Read     ``galder/netlist.py``          One ``.subckt`` with its ports and its
                                        sky130_fd_pr devices (w, l, m, SPICE unit
                                        suffixes). Supply ports in any case take the
                                        kit's spelling (VGND, VPWR, VNB, VPB). A
                                        floating gate, an unknown device, a size
                                        under the floor, a width that folds into no
                                        legal fingers (``doc/template.rst``), nf or
                                        mult other than 1, a port with no device, a
                                        ``.subckt`` with no ports, a cell without a
                                        VGND or VPWR port and a malformed line are
                                        refused with the file and line.
Fold     ``galder/layout/fold.py``      A device wider than the attempt's largest
                                        finger is split into n equal fingers of at
                                        least 0.42, snapped to 5 nm within 1% of its
                                        width. An attempt in which some device has no
                                        legal n is infeasible.
Order    ``galder/layout/order.py``     Each row's fingers, one implant at a time,
                                        form a multigraph with nets as vertices. Its
                                        Euler trail covers are opened at virtual
                                        edges (k - 1 breaks for 2k odd vertices, one
                                        more per component), and the two rows are
                                        aligned together, fewest columns first, then
                                        most gates that share a poly contact. Row
                                        orders that end alike share the best way on
                                        from each point of the alignment.
Place    ``galder/layout/place.py``     The columns become nmos, pmos, contact and
                                        implant instances, drawn through laygo2
                                        placement grids or plain gdstk with the same
                                        shapes.
Route    ``galder/layout/route.py``     A maze router on li1 and met1 tracks joins
                                        each net, with up to 40 rounds of rip-up
                                        whose history cost grows where nets cross.
                                        Each signal port then takes two li1 vertices
                                        that two met1 tracks can reach. A vertex that
                                        meets its own net's pad or strap only corner
                                        to corner, closer than li.3, is joined to it
                                        through the free vertex beside it; where none
                                        is free, or met1 meets itself so, the attempt
                                        fails.
Write    ``galder/layout/write.py``     GDS with a label on every port, a Magic
                                        ``.mag`` written by ``tech/gds2mag.tcl``, and
                                        the LEF abstract.
=======  =============================  ==============================================

A cell that fails every attempt exits 1 with the list of attempts, writes
nothing and removes its stale GDS, LEF and ``.mag``.

Options
-------

The options file holds three tables. ``[pins]`` gives each signal port's
direction, ``[logic]`` its behaviour for the characteriser
(``doc/characterisation.rst``), and ``[cell]`` the keys below. Any other
key is refused.

=================  ============  ==================================================
Key of ``[cell]``  Default       Meaning
=================  ============  ==================================================
``class``          ``core``      ``core``, ``welltap`` or ``spacer``, written into
                                 the LEF as CORE, CORE WELLTAP or CORE SPACER
``tap``            false         draw the tap of ``doc/template.rst``; the netlist
                                 holds no device
``sites``          1             width of a spacer, whose netlist holds no device;
                                 refused for any other class
``extra_columns``  3             the widest attempt, in columns beyond the
                                 narrowest order
``probes``         none          inner nets labelled on li1 for benches (Z)
=================  ============  ==================================================

A spacer (FILL1) is drawn as rails and nwell over its sites, with no
diffusion or implant.

Attempts
--------

The synthesiser starts from the tallest rows, whose straps cover the
most tracks. If a cell does not route, the p row is shortened first and
then the n row, each to a largest finger that folds every device of that
row into fingers of at least 0.42. A shorter row has shorter straps, so
fewer tracks lie over its diffusion and the middle channel widens. After
the last height the cell is tried one column wider, from the tallest rows
again, up to the ``extra_columns`` of its options file (3 by default, the
fewest at which the flip-flop DFFTX1 of ``tests/regressions/`` routes).
The new empty column goes to the column edge nearest the middle of the
trouble that the same height met one column narrower, never
inside a long gate. Within an attempt, the order with the fewest columns
is routed first. Where it fails, a second order is tried, the one whose
nets side by side over each row least exceed the tracks over that row.
For INVX1 (n 0.74, p 1.12) the attempts are:

=======  ==============  ==============  ===============  =============
Attempt  Largest n       Largest p       Channel tracks   Extra columns
=======  ==============  ==============  ===============  =============
1        0.74            1.12            3 and 4          0
2        0.74            0.56            3 to 6           0
3        0.74            1.12            3 and 4          1
4        0.74            0.56            3 to 6           1
5        0.74            1.12            3 and 4          2
6        0.74            0.56            3 to 6           2
7        0.74            1.12            3 and 4          3
8        0.74            0.56            3 to 6           3
=======  ==============  ==============  ===============  =============

A 0.74 n finger has no shorter legal value, because 0.74 / 2 is under
0.42. Each attempt is a line of ``build/synth/CELL.log``, and a cell
whose every attempt fails ends with that list and writes nothing. The
line of the attempt that routes gives its rounds of rip-up and its
sites. The line of a failed attempt gives the reason of the closest of
its column orders, the one whose router gave up with the fewest nets
still crossing, the first tried among equals. An order that failed for
another reason, such as a net with no path, ranks behind every order
with crossing nets. After the reason come the nets still crossing,
gathered by nets, layer (li, m1 or mcon) and place, each place given by
its x in um and its tracks. An attempt that fails before routing, in the
fold or where no column order aligns the rows, gives that reason alone.
In the log of the full adder FAX1 of ``tests/regressions/``, attempt 13
ends as follows.

::

    column order 2 of 2 (the closest): nets still cross after 40 rounds of rip-up: A, CI;
    A and CI on m1 at x = 6 to 6.72 um, tracks 2 to 3

The log wraps no line; the example is broken in two here. The new column
of a wider attempt still goes where the narrowest order failed,
whichever order the log names.


Euler ordering against brute force
----------------------------------

``python -m galder.verify.brute`` (``make euler-check``) sets the Euler ordering
beside a brute force that tries every order and both orientations of the
transistors of a network, n! 2^n sequences, and counts the diffusion
breaks (neighbours that share no net) of each. The Euler side is the row
that the synthesiser lays out first, ``order.orders()`` at the cell's
first attempt. The networks are every two-terminal series-parallel
network of 1 to 6 transistors, enumerated as canonical trees of series
and parallel compositions (1, 2, 4, 10, 24 and 66 of them, 107 in all),
and every row of 1 to 6 fingers of the cells in ``cells/`` and
``tests/cases/``. Every mismatch is printed with both sequences. The
check fails below a match rate of 90% unless ``signoff/pending`` holds
``plan:euler:brute_force`` stating the rate reached, and it fails while
that row stands once the rate is met. A netlist that cannot be read,
folded or ordered fails the check with its file.

Placements that tie on width and shared gates are ranked by the summed
width of their rows laid out alone, which counts a break as two columns
and an implant change as one. ``test_tie_goes_to_the_order_without_a_break``
in ``tests/test_order.py`` holds the network of DOR2X1, in which two
placements of six columns tie on shared gates, and checks that its n row,
whose lvt network and standard inverter nfet meet at VGND, comes out
without a break. On a clean clone of commit ``0ff5bdb``, ``python -m
galder.verify.brute`` printed ``overall: 165 of 165 rows match, 100.0%,
against a bar of 90%``.
``tests/test_brute.py`` works out the breaks of a lone transistor (0),
three transistors meeting at one net (1), two transistors with no common
net (1) and the bridge of BRIDGE5X1 (0), and checks the brute force and
the Euler side against them.

Test cases
----------

The 24 netlists of ``tests/cases/`` were written for this project to
measure the synthesiser beyond the library. Each has its options file,
and none is a kit cell. Static gates are sized with 0.74 nfets and 1.12
pfets where one finger serves, and the X2 and X4 gates fold every
device into two or four fingers. The dynamic cases follow the library's
cells: lvt evaluate networks, 0.42 precharge and keeper pfets and the
conditional hold-low path of the NCL gates.

=================  ==========================================================
Case               What it brings
=================  ==========================================================
NAND3X1            static NAND of three inputs
NOR3X1             static NOR of three inputs, a p stack of three
AOI21X1            and-or-invert of three inputs
OAI21X1            or-and-invert of three inputs
AOI22X1            and-or-invert of four inputs, 8 devices
OAI22X1            or-and-invert of four inputs, 8 devices
NAND4X1            a stack of four nfets in series
NAND2X2            NAND2 at X2, every device folded in two
NOR2X2             NOR2 at X2, every device folded in two
AOI21X2            AOI21 at X2, every device folded in two
OAI21X2            OAI21 at X2, every device folded in two
NAND2X4            NAND2 at X4, every device folded in four
NOR2X4             NOR2 at X4, every device folded in four
XOR2X1             exclusive OR with both inputs inverted inside, 12 devices
MUX2X1             2-to-1 multiplexer with its select and output inverted
                   inside, 12 devices
BRIDGE5X1          a bridge pull-down and its dual pull-up, neither
                   series-parallel
DOR2X1             footed domino OR of two inputs
DAND3X1            footed domino AND of three inputs, a stack of four
NCL2W211OF3X1      NCL threshold 2 with weights 2, 1, 1
NCL3W211OF3X1      NCL threshold 3 with weights 2, 1, 1
RNCL2W211OF3X1     NCL threshold 2 with weights 2, 1, 1 and an active-low reset
SNCL3W211OF3X1     NCL threshold 3 with weights 2, 1, 1 and an active-high set
                   that cuts off the precharge stack
DOR3KX1            domino OR of three inputs with a 0.42 by 1.0 keeper
AND2MVX1           lvt NAND2 (lvt pfets at 0.35 long) and a standard output
                   inverter, so that both rows mix lvt and standard devices
=================  ==========================================================

``make cases`` lays out every case with ``python -m galder.verify.cases synth``,
each in a process of its own, so that one that fails or crashes costs only
itself. It writes ``build/cases/`` and ``build/cases/synth/summary.csv``
with the status, width, attempts, time and largest resident memory of each
case. ``make cases-check`` runs ``signoff run signoff/cases.toml --only
drc,lvs,pex,lef,original`` and ``python -m galder.verify.cases grade``, which
reads ``build/signoff/cases/report.json``. A case is clean when it has
items in drc and lvs and all of them pass. Every failing item of a case,
in any of the five checks, is printed under it, and a case that did not
synthesise is printed with the last line that ``galder synth`` wrote. The
grade fails below 20 clean cases unless ``signoff/pending`` holds the row
``plan:cases:clean`` stating the count reached (for example ``19 of
24``), and it fails while that row stands once 20 are clean. A report
that is missing, is not JSON or lacks the drc or lvs section fails the
grade.

Results
-------

The table comes from the clean-clone CI run on commit ``b0c656a``, held
to two cores, in which ``make cases-check`` found all 24 cases clean in
drc and lvs, and in pex, lef and original too. Three cases routed only at
their second attempt, with the p row shortened, and each case's attempts
are in ``build/cases/synth/CASE.log``. Times are wall-clock
seconds of each case's own process, two running at a time.

=================  =======  =====  ========  =======
Case               drc+lvs  Sites  Attempts  Seconds
=================  =======  =====  ========  =======
NAND3X1            clean        5         1      1.8
NOR3X1             clean        5         1      1.7
AOI21X1            clean        5         1      1.9
OAI21X1            clean        5         1      1.7
AOI22X1            clean        6         1      1.9
OAI22X1            clean        6         1      2.7
NAND4X1            clean        6         1      2.0
NAND2X2            clean        6         1      1.9
NOR2X2             clean        6         1      1.9
AOI21X2            clean       11         2      6.7
OAI21X2            clean       10         2      5.8
NAND2X4            clean       10         1      3.2
NOR2X4             clean       10         1      2.3
XOR2X1             clean        9         1      2.1
MUX2X1             clean        9         1      2.0
BRIDGE5X1          clean       12         2      9.2
DOR2X1             clean        8         1      2.1
DAND3X1            clean        9         1      2.1
NCL2W211OF3X1      clean       12         1      2.4
NCL3W211OF3X1      clean       12         1      2.2
RNCL2W211OF3X1     clean       14         1      7.5
SNCL3W211OF3X1     clean       14         1      2.6
DOR3KX1            clean        9         1      2.1
AND2MVX1           clean        8         1      1.9
=================  =======  =====  ========  =======

Regression cases
----------------

The review of commit ``9308a3b`` ran netlists that the project had never
seen. ``galder synth`` wrote one layout that broke li.c2 and said
nothing, and found no layout for a flip-flop or for a static NCL gate.
The netlists of ``tests/regressions/`` were written for this project
after it, each with its options file; none is a kit cell.

=================  =======  ==================================================
Case               Devices  What it brings
=================  =======  ==================================================
AOI22X2            8        and-or-invert of four inputs at X2, every device
                            folded (n 1.3, p 2.0)
OAI22X2            8        or-and-invert of four inputs at X2, every device
                            folded
MAJ3X2             12       majority of three as a mirror network, inputs
                            folded (n 1.26, p 2.0), and an X2 output inverter
DFFX1              24       master-slave flip-flop: a clocked inverter into
                            the master, a transmission gate into the slave,
                            clocked inverters keeping both
DFFTX1             24       master-slave flip-flop with a transmission gate
                            into each latch, 0.42 to 1.0
TH23X1             20       static 2-of-3 NCL gate with hysteresis: set
                            A(B + C) + BC and hold Q(A + B + C) in nfets,
                            their series-parallel dual in pfets
FAX1               28       mirror full adder: a carry stage and a sum stage,
                            each a network and its mirror, and two output
                            inverters
=================  =======  ==================================================

``make regressions`` lays them out as ``make cases`` lays out the test
cases, each in a process of its own, and prints each case's time as it
ends. ``make regression-check`` runs ``signoff run
signoff/regressions.toml --only drc,lvs,pex,lef,original`` and ``python
-m galder.verify.cases grade --each``. A case is clean when it was laid out and
every item of it passes in all five checks. One that is not clean fails
the step unless ``signoff/pending`` holds the row
``plan:regression:CASE`` with its reason, and the row of a clean case
fails too.

In the clean-clone CI run of commit ``df9cea5``, held to two cores, six
cases were clean in all five checks. FAX1 is a listed miss: none of its
16 attempts routes. Times are wall-clock seconds of each case's own
process, two running at a time, and each case's attempts are in
``build/regressions/synth/CASE.log``.

=================  ===========  =====  ========  =======
Case               Five checks  Sites  Attempts  Seconds
=================  ===========  =====  ========  =======
AOI22X2            clean           15         3     15.0
OAI22X2            clean           16         3     14.7
MAJ3X2             clean           26         4     32.8
DFFX1              clean           19         5     26.6
DFFTX1             clean           21        13     58.9
TH23X1             clean           17         5     37.8
FAX1               miss                      16    175.9
=================  ===========  =====  ========  =======

DFFTX1 routes only with three extra columns, which is why three is now
the default. No attempt routes FAX1. The nearest leave two nets
crossing at the tallest rows: in the ninth and tenth (two extra columns)
B and sb on li1 at x = 3.6 to 4.08 um, tracks 3 to 4, and in the 13th
and 14th (three extra columns) A and CI on met1 at x = 6 to 6.72 um,
tracks 2 to 3. Every gate column holds a poly contact in the middle
band, and li1 of another net cannot pass the contact column beside one
(0.07 from its pad), so most nets that cross between the rows do so in
met1, where A, B and CI also run along the cell to the pads of both
stages. An edited copy of its
options file with ``extra_columns = 6``, laid out by ``galder synth`` on
a clean clone of commit ``0ff5bdb``, routes at the 25th attempt in 24
sites. The regression case keeps the default.

The spacing error came from a net that meets its own gate pad corner to
corner. DFFX1's netlist and options file, copied from
``tests/regressions/`` and laid out by ``galder synth`` on a clean clone
of commit ``3522895``, before the fix, give one such gap in li1, closer
than li.3, at x = 3.0, y = 1.54. It is the only one that
``route.corner_gaps`` of commit ``0ff5bdb`` finds in the merged li1 of
that GDS. There a net joins its gate pads in two neighbouring gate
columns on track 3, and leaves upward from the contact column between
them on track 4. The second pad's li1 ends at y = 1.495 and the wire's
starts at 1.58, so their corners are 0.07 apart in x and 0.085 in y,
0.11 in all. The router kept nets apart but not a net from itself, and
the fill of each net's wiring grows it by half the spacing and shrinks
it again, which parts two corners that face each other on a diagonal
as it found them. The router now joins such a vertex to its pad through
the free vertex beside it, and ``route.corner_gaps`` fails the attempt
where no vertex is free (Route in the table above).
``test_corner_gap_within_one_polygon`` in ``tests/test_route.py`` holds
these shapes of DFFX1 and the gap between the two corners, and
``test_corner_gap_counts_the_diagonal`` holds the corners just either
side of li.3.

Synthesis time
--------------

The plan's aim is a cell in seconds. Commit ``1354482`` brought two
changes that cut the time of every regression case, by almost three in
the fastest and by five in the slowest. The alignment of two row orders
shares what it has worked out with every other pair whose rows end alike
(``order.Alignments``), and the router keeps count of the nets that hold
each resource as it rips up and routes, instead of searching every net
for each step of its maze.

The times below are wall-clock seconds of ``galder synth`` on clean
clones of commit ``3522895``, before the changes, and of commit
``1354482``. Commit ``3522895`` has no ``tests/regressions/``, so both
clones read the netlists and options files of ``1354482``. Each clone
laid out one case at a time on a core of its own (``taskset``),
``3522895`` on core 6 and ``1354482`` on core 7, and the two started
each case together. A build ran on all eight cores beside them, and the
one-minute load average, the two clones included, stayed between 2.4
and 8.3.

=================  ===========  ===========
Case               ``3522895``  ``1354482``
=================  ===========  ===========
OAI22X2            25.3         9.3
AOI22X2            42.8         12.8
MAJ3X2             84.2         24.3
DFFX1              71.3         20.0
TH23X1             141.9        27.1
=================  ===========  ===========

Each case routed at the same attempt, in the same rounds of rip-up and
in the same sites, under both commits. Most of what is left goes to
attempts that fail, each ending after 40 rounds of rip-up, so a cell
that routes at its first attempt takes a few seconds and one that needs
extra columns takes tens.

The two clones also laid out their own eleven library cells and 24 test
cases, whose netlists and options files are the same at both commits.
In a KLayout comparison every pair of GDS files came out the same,
polygon for polygon, with an empty XOR of the merged shapes of the two
flattened top cells on every layer. Four of the five regression cases
are the same in the same way. DFFX1 differs in one polygon of li1, at
the gap described in Regression cases above, where commit ``1354482``
joins the net's wiring to its own pad.

Mutants
-------

Each mutant is a patch under ``tests/mutants/`` whose second line names
the test that kills it, and ``test_mutant_is_killed`` in
``tests/test_mutants.py`` copies the package, runs the killing test on
the copy, applies the patch and runs the test again, which must then
fail. The first four came from a draw of 30 mutants of ``galder/*.py``
(comparisons, bounds, and/or, min/max) whose seed and list are not
committed, and each now has a test that kills it:

======================  =====================================  ==============================================
Mutant                  Change                                 Killed by
======================  =====================================  ==============================================
route_conflict_buckets  ``Grid._conflicts`` files each         ``test_vertex_holds_the_resources_within_``
                        resource in one bucket fewer on its    ``spacing``: every resource closer than the
                        right                                  spacing rule to a used vertex is held
subckt_no_ports         ``netlist.read`` refuses a             ``test_read.py::test_subckt_without_ports_``
                        ``.subckt`` line with a name and no    ``is_refused``
                        ports as one without a name
ripup_rounds            ``Router.run`` stops one rip-up round  ``test_rip_up_gives_up_after_its_rounds``
                        early
threshold_suffix        ``template.threshold`` gives hvtp      ``test_hvt_pfet_lies_under_hvtp``
                        only to a model ending in both
                        ``_hvt`` and ``_lvt``
======================  =====================================  ==============================================

Two more mutants of that draw have no patch. Each turns comparisons at
the row edge from ``<`` and ``>`` into ``<=`` and ``>=``, and by the
template's dimensions no shape that the synthesiser draws lies where the
two differ:

- In ``synth.pin_shapes`` the comparisons differ only for a VGND or VPWR
  met1 shape that ends exactly on the row edge. The met1 rails run from
  -0.24 to 0.24 and from 3.09 to 3.57, routed met1 lies between 0.44 and
  2.89, and the 0.20 gap between a rail and track 1 or 7 is wider than
  the 0.14 that ``route.closed`` fills.
- In ``Grid.terminals``, where they join an li1 shape to its rail, they
  differ only for an li1 shape that ends exactly at y = 0 or 3.33. The
  router sees the li1 rails (each 0.17 across the row edge), contact
  straps that stay at or above 0.255 in the n row and at or below 3.075
  in the p row, and gate pads in the middle of the row. TAP, whose straps
  do end on the row edges, is never routed.

No committed run builds the layouts with either mutant applied.

A second draw, with seed 20261221, took 40 mutants over every module of
``galder/`` at commit ``f0126ac``. Twelve outlived both the unit tests
and a rebuild judged by ``signoff``. Eight of them now have a patch under
``tests/mutants/``:

=========================  ===================================  ==================================================
Mutant                     Change                               Killed by
=========================  ===================================  ==================================================
platform_tap_spacing_or    the tap spacing check needs both a   ``test_platform.py::test_tap_spacing_must_be_``
                           non-integer and a value under two    ``two_or_more_whole_sites``
cover_merge_tail           a merged implicant copies the bits   ``test_logic.py::test_cover_keeps_the_inputs_``
                           after the merged input from the      ``after_a_merged_one``
                           wrong offset
unateness_not_positive     a pin that is not positive unate is  ``test_logic.py::test_xor_input_and_unused_``
                           called negative unate                ``input_are_non_unate``
cdl_wrap_at_width          a CDL line of exactly 70 characters  ``test_cdl.py::test_line_of_exactly_the_width_``
                           is wrapped                           ``is_not_wrapped``
route_pin_reach_max        a kept pin is costed by the          ``test_route.py::test_kept_pin_lands_on_its_``
                           farthest vertex of its net, not the  ``own_shape``
                           nearest
route_lost_other_net       a pin's room leaves out the          ``test_route.py::test_pin_room_counts_the_``
                           vertices beside another net's shape  ``vertices_beside_another_net``
place_narrower_equal       two touching fingers of equal width  ``test_place.py::test_equal_fingers_each_``
                           each stop 0.25 past their gate       ``enclose_their_shared_contact``
place_rect_distance_min    ``rect_distance`` takes the least    ``test_place.py::test_rect_distance_is_the_``
                           of its x terms                       ``shortest_gap``
=========================  ===================================  ==================================================

The merged diffusion of ``place_narrower_equal`` is the same as without
it, because the short reach still ends 0.085 past the shared contact's
centre. Each finger's own rectangle in the GDS is what changes: neither
encloses the shared contact by the 0.06 of licon.5c on its own.

The other four, of which the two step clamps are two, cannot change any
output:

- ``Arc`` in ``galder/views/logic.py`` made mutable. No code mutates, hashes or
  orders an ``Arc``, and its equality is the same either way.
- The step clamps of ``galder/views/characterise.py`` with ``<=`` for ``<`` and
  ``>=`` for ``>``. Each clamp sets ``tmax`` to the bound that it compares
  with, so a tie gives the same step under either comparison.
- The default of ``Options.tap`` in ``galder/layout/synth.py`` made true. The
  only caller, ``options_for``, always passes ``tap`` from the options
  file, where it defaults to false.

The review's next draw, with seed 20261222, took 40 mutants over every
module of ``galder/`` at commit ``9308a3b``. Twelve outlived the unit
tests, ``make all`` and ``make test``. Eleven of them now have a patch
under ``tests/mutants/``:

====================================  ====================================  ==================================================
Mutant                                Change                                Killed by
====================================  ====================================  ==================================================
place_vertical_gap_min                ``rect_distance`` takes the least of  ``test_place.py::test_rect_distance_is_the_``
                                      its y terms                           ``shortest_gap``
place_track_on_strap_edge             a track centred on a strap's lower    ``test_place.py::test_track_on_the_strap_edge_``
                                      edge is not over the strap            ``is_covered``
place_one_track_as_range              an attempt with one track over a row  ``test_place.py::test_attempt_names_one_track_``
                                      names it as a range                   ``or_a_range``
route_pin_middle_track                a kept pin's tie-break measures the   ``test_route.py::test_kept_pin_takes_the_pair_``
                                      pair's middle from track 5, not 4     ``farthest_from_track_4``
route_kept_pin_group                  a kept pin off its shape is joined    ``test_route.py::test_kept_pin_off_its_shape_``
                                      by every resource but its li1         ``is_a_group_to_join``
route_own_cuts                        a pin's own cuts are its routed       ``test_route.py::test_pin_landing_keeps_the_``
                                      resources other than mcons            ``mcon_spacing_to_its_own_cut``
cdl_message_and_or                    the message for two devices of one    ``test_cdl.py::test_devices_that_share_a_card_``
                                      CDL card reads "or"                   ``name_are_refused``
characterise_state_without_power      the error for a leakage state with    ``test_characterise.py::test_state_without_``
                                      no power is misspelt                  ``power``
characterise_state_without_leakage    the error for an edge whose end       ``test_characterise.py::test_state_after_an_``
                                      state has no leakage is misspelt      ``edge_without_leakage``
logic_trailing_space_or               a space after the last name of an     ``test_logic.py::test_space_after_the_last_``
                                      expression is refused                 ``name``
template_mutable                      ``Template`` is declared mutable, so  ``test_template.py::test_the_shared_template_``
                                      a caller could rebind the values of   ``cannot_be_rebound``
                                      the one that ``load`` caches for all
====================================  ====================================  ==================================================

The twelfth, ``>=`` for ``>`` in the CDL line wrap, is the mutant that
``cdl_wrap_at_width`` already holds.

The review's third draw, with seed 20261223, took 40 mutants over every
module of ``galder/`` at commit ``0ff5bdb``. The unit tests killed 26.
Eight of the survivors change only a comment, a message, a docstring,
the frozen flag of a dataclass that is never hashed, or the size of a
worker pool. Two more survived ``make all`` and ``make test`` as well,
and four were caught only there. Each of those six now has a patch and
a unit test:

====================================  ====================================  ==================================================
Mutant                                Change                                Killed by
====================================  ====================================  ==================================================
netlist_control_line_inside_subckt    a ``.param`` or ``.include`` inside   ``test_read.py::test_control_line_inside_``
                                      a ``.subckt`` is taken in silence     ``subckt_is_refused``
template_floor_finger_empty           a row whose largest finger is the     ``test_finger_floor.py::test_largest_finger_at_``
                                      width floor draws no width            ``the_width_floor_gives_that_one_width``
fo4_energy_window_other_figure        the FO4 bench's charge window opens   ``test_fo4.py::test_charge_window_spans_the_``
                                      and closes at one instant             ``cycle_of_the_two_energy_edges``
place_gate_left_max                   a long gate is pushed to the right    ``test_place.py::test_long_gate_stays_inside_``
                                      of its span, off its poly contact     ``its_span_over_its_poly_contact``
margins_ngspice_status_equal          the margin comparison's deck run      ``test_margins.py::test_deck_run_fails_when_``
                                      fails on exit 0 and passes an error   ``ngspice_exits_non_zero``
fo4check_invx1_fall_as_rise           INVX1's fall check reads the          ``test_fo4.py::test_own_inverter_checks_read_``
                                      ``cell_rise`` table                   ``each_edge_from_its_own_table``
====================================  ====================================  ==================================================

The test of ``template_floor_finger_empty`` found that a template whose
largest finger equals the width floor sent ``template.drawable_widths``
into an endless loop. It now gives that one width, and a wider device
in such a row is refused, although whole multiples of the floor would
fold.
