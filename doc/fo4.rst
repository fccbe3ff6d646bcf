FO4 bench
=========

The FO4 bench times every cell with logic in a chain of its own kind, on
the netlists that ``signoff extract`` writes, and sets each figure beside
the nearest sky130_fd_sc_hd cell timed on the same bench. A copy of the
cell drives the input of the cell under test, and the cell under test
drives the same input of four more copies. Side inputs sit at their
enabling levels, and every copy of a dynamic cell shares its CLK or
RESET_B, so that the chain precharges and evaluates together. The cell
under test has a supply source of its own, whose charge over one rising
and one falling output edge, times VDD, is the energy per cycle.

``make`` runs the bench, ``python -m galder.views.fo4``, at tt_025C_1v80,
ss_100C_1v60 and ff_n40C_1v95 and writes ``build/fo4/fo4.csv``, and ``make fo4-check``
(``python -m galder.verify.fo4check``) sets its figures beside their
second sources. Every chain of a corner, the library's and
the neighbours', is one circuit in one ngspice process and one transient
with a largest step of 5 ps. The neighbours are extracted by ``signoff
extract signoff/reference.toml``, a configuration that lists only those
kit cells, read where the kit holds them, and that no check runs on.

=============  ====================================  ================  ====================================
Cell           Figures                               hd neighbour      Its figure beside each
=============  ====================================  ================  ====================================
INVX1, INVX4   A to Y, rise and fall                 inv_1, inv_4      the same edges
BUFX2          A to X, rise and fall                 buf_2             the same edges
INCL1W11OF2X2  A to Q, rise and fall, B = 0          nor2_2            the same edges, B = 0
DAND2X1,       evaluate: A rising, CLK = B = 1, X    and2_1, and2_2    A rising and A falling, B = 1; the
DAND2X2        rising; precharge: CLK falling, X                       fall is a different event
               falling
NCL2W111OF3X1  set: A rising last, B = 1, C = 0;     maj3_1            A rising and A falling, B = 1,
               reset: A falling last, B = C = 0                        C = 0; the fall is a different
                                                                       event
RNCL2W11OF2X1  set and reset, A last                 none
=============  ====================================  ================  ====================================

A figure that ngspice does not measure, or a delay, slew or energy of
zero or less, fails the bench and names the cell, the edge and the
corner.

Results
-------

The figures of every cell at the three corners, beside its hd neighbour, are on
the cell's datasheet page in ``doc/datasheets/``, and ``doc/datasheets/
index.rst`` sums them up. The index gives each edge on its own with its
ratio to the neighbour's, never a mean of the two, because a fast NULL
edge would hide a slow DATA edge. The DATA edge comes first: evaluate in
a domino cell, and the edge that follows the inputs rising in an NCL
gate, which is Q rising in NCL2W111OF3X1 and RNCL2W11OF2X1 and Q
falling in INCL1W11OF2X2. INVX1, INVX4 and BUFX2 carry no wave of their
own and show their slower edge at tt first. Beside each cell's leakage
the index gives its neighbour's, from the kit's Liberty of the same
corner, because inv_1 and the other hd cells pull up through
pfet_01v8_hvt and leak far less than the cells of this library. ``python -m galder.views.datasheet`` writes
the pages from ``build/fo4/fo4.csv``, the cells' files, their LEF and
their Liberty, and ``make views`` copies them, so that the
``[[rebuilt]]`` entry of ``signoff/galder.toml`` holds the committed
pages equal to a fresh build. A page lists the cell's margin rows with
their limits and benches but not their figures, so that no sign-off run
is needed to write it.

Checks
------

Each kind of figure is set beside a second source at one point, the
typical corner:

- the delay of INVX1 (both edges) and the evaluate of DAND2X1 beside the
  cell's own Liberty table, looked up at the 20 to 80 % slew of the
  bench's input edge and at four times the input's Liberty capacitance,
  within 10 %;
- the delay of inv_1 beside the kit's Liberty, the same way, within
  10 %;
- the energy per cycle of INVX1 beside (C_load + C_own) V^2, within
  25 %, with C_load four times the input's Liberty capacitance and C_own
  one input's, the self-load of an inverter taken as equal to its input
  capacitance.

A check that misses passes only while ``signoff/pending`` holds its row,
``plan:fo4:check:CELL:FIGURE``, stating how far apart the two figures
are, and a row of a check that is met fails.

The figures on the capacitance-only netlists (C) come from the CI run on
commit ``0d285f5``, and those on the RC netlists from the CI run of commit
``5b063e2``:

======================  ====================  ========  ========  =====  ========  ========  =====  ===========
Figure                  Second source         Bench,    Source,   Apart  Bench,    Source,   Apart  Verdict
                                              C         C         C      RC        RC        RC
======================  ====================  ========  ========  =====  ========  ========  =====  ===========
INVX1 rise              own Liberty           71.1 ps   74.6 ps   4.6%   79.4 ps   83.3 ps   4.6%   pass
INVX1 fall              own Liberty           51.7 ps   50.8 ps   1.9%   56.9 ps   56.1 ps   1.3%   pass
DAND2X1 evaluate        own Liberty           131.7 ps  135.9 ps  3.1%   151.1 ps  156.0 ps  3.1%   pass
inv_1 rise              kit's Liberty         95.2 ps   73.8 ps   29.0%  102.5 ps  74.3 ps   37.9%  listed miss
inv_1 fall              kit's Liberty         52.8 ps   54.7 ps   3.3%   57.0 ps   55.8 ps   2.1%   pass
INVX1 energy per cycle  (C_load + C_own) V^2  43.71 fJ  45.02 fJ  2.9%   43.74 fJ  45.11 fJ  3.0%   pass
======================  ====================  ========  ========  =====  ========  ========  =====  ===========

Resistance slows every edge of the bench by 8 to 15 %, and the project's
Liberty, characterised on the same netlists, moves with it, so its three
checks stay as close as before. The kit's Liberty of inv_1 moves only
because the bench's slower driving copy gives a slower input edge at which
it is read. The energy per cycle hardly moves, because resistance
changes when the charge flows but not how much flows.

The rise of inv_1 is the listed miss on both netlists, 37.9 % apart on
the RC netlist against 29.0 % on the capacitance-only one. Its fall
agrees with the kit's Liberty, and inv_1 pulls its output up through a pfet_01v8_hvt. In
``make fo4-schematic``, run on a clean clone of commit ``0ff5bdb``, even
its schematic with the combined models and no wiring rises in 78.8 ps at
tt on the same chain, slower than the kit's Liberty at the bench's point
in either run, so the kit's Liberty and the combined models part on
that pull-up.

PDF datasheets
--------------

``make datasheets`` (``python -m galder.views.pdf``), run by ``make
test`` after ``signoff run``, writes ``build/datasheets/CELL.pdf`` for
every cell: the facts of its page, the worst figure of each margin row
over its corners and temperatures beside its limit, read from
``build/signoff/galder/spec/values.csv``, the layout of
``build/gds/CELL.gds`` drawn by KLayout with the kit's layer properties
(``tech/draw_cells.py``), and the Liberty delay of each FO4 figure's arc
at tt against load, at the table transition nearest the bench's input
slew, beside the neighbour's from the kit's Liberty, with the FO4 load
marked. A margin row that the run does not hold at every corner, a
figure that cannot be read, or a layout that KLayout cannot draw fails
the step and names the cell. The PDFs carry no dates, so a rebuild gives
the same files, and they are not committed.

From the Liberty files
----------------------

``make fo4-liberty`` (``python -m galder.verify.fo4sta``) takes the same
FO4 point from the Liberty files through OpenSTA, each cell from the
project's Liberty and its neighbour from the kit's Liberty of the same
corner, because that is the delay that a block sees. The chain is the
bench's, the side inputs are held by case analysis, and each figure is
the delay that OpenSTA computes for one arc of the cell under test. An
arc that OpenSTA does not report fails and names the cell, the edge and
the corner.
