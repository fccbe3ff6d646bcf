Characterisation
================

``galder characterise`` writes the library's Liberty files and Verilog
models from ngspice runs on the extracted cells. It reads the netlist that
``signoff extract signoff/galder.toml CELL`` writes to
``build/extracted/CELL.spice``, which is the netlist that ``signoff``
simulates again, and the kit's combined device models
(``libs.tech/combined/sky130.lib.spice``). It never extracts a cell itself.
``make characterise`` runs it for every cell of ``cells/``, and ``make
views`` copies the results into the committed folders. Each ngspice run
covers one cell at one corner, and as each run ends a line gives the
cell, the corner, its time and the number of runs still to finish
(``characterised CELL at CORNER in N s, M left``).

===============================  ============================================
Output                           Contents
===============================  ============================================
``lib/galder_tt_025C_1v80.lib``  typical corner: tt, 1.80 V, 25 C
``lib/galder_ss_100C_1v60.lib``  slow corner: ss, 1.60 V, 100 C
``lib/galder_ff_n40C_1v95.lib``  fast corner: ff, 1.95 V, -40 C
``verilog/CELL.v``               a UDP for each output and ``specify``
                                 delays from the typical Liberty file
``cdl/galder.cdl``               every cell's netlist in the kit's CDL
                                 conventions, written by ``galder cdl``
===============================  ============================================

Each file starts with a line that names the command that wrote it. The
``[[rebuilt]]`` entries of ``signoff/galder.toml`` compare the committed
copies with the ones that the build writes.

Corners
-------

A corner's name gives the section of the kit's combined models that it
loads, its temperature and its supply (``ff_n40C_1v95``: section ff,
-40 C, 1.95 V). ``signoff/galder.toml`` lists five corners. Three of them
carry Liberty, and every check of ``signoff`` runs at all five, except
that the liberty and arcs checks need a Liberty file and the mismatch
rows run at tt only.

=============  =======  =======  ===========  ======================================
Corner         Section  Supply   Temperature  Liberty
=============  =======  =======  ===========  ======================================
tt_025C_1v80   tt       1.80 V   25 C         ``lib/galder_tt_025C_1v80.lib``
ss_100C_1v60   ss       1.60 V   100 C        ``lib/galder_ss_100C_1v60.lib``
ff_n40C_1v95   ff       1.95 V   -40 C        ``lib/galder_ff_n40C_1v95.lib``
sf_100C_1v95   sf       1.95 V   100 C        none, logic and margin rows only
fs_100C_1v60   fs       1.60 V   100 C        none, logic and margin rows only
=============  =======  =======  ===========  ======================================

The kit's section sf holds the fast nfet and the slow pfet, and fs the
slow nfet and the fast pfet, so sf_100C_1v95 is where a keeper is weakest
against a leaky stack and fs_100C_1v60 where a stack is weakest against
its keeper (``doc/margins.rst``). The fast corner is the kit's own for hold
analysis in a block. The three corners that are not in the locked
``signoff/galder.limits.toml`` are given with their section, supply and
temperature in ``signoff/galder.toml`` until the lock holds them.

Cell logic
----------

The ``[logic]`` table of ``cells/CELL.toml`` states what a cell does. A
static cell gives each output as a Liberty function (INVX1: ``Y = "!A"``).
A cell that holds state gives each output as a next-state table over its
inputs, in the order of ``inputs``, with ``H``, ``L`` and ``-`` for the
inputs and ``H``, ``L`` or ``N`` (no change) for the output. A dynamic cell
whose inputs may only rise while it evaluates names its precharge
condition, as ``signoff`` takes it.

=================  =========================  ==========  ======  ======  ============
Cell               Form                       Precharge   Arcs    Side    Leakage
                                                                  states  states
=================  =========================  ==========  ======  ======  ============
INVX1              function ``!A``                        2       2       2
INVX4              function ``!A``                        2       2       2
BUFX2              function ``A``                         2       2       2
TIEHILO            functions ``1``, ``0``                 0       0       1
DAND2X1            next-state table           ``!CLK``    4       4       8
DAND2X2            next-state table           ``!CLK``    4       4       8
RNCL2W11OF2X1      next-state table                       6       8       10
NCL2W111OF3X1      next-state table                       6       9       11
INCL1W11OF2X2      function ``!(A | B)``                  4       4       4
TAP                no logic
FILL1              no logic
=================  =========================  ==========  ======  ======  ============

From the table the characteriser starts at the first input vector that
sets every output (all inputs low for these cells) and walks every legal
single-input change. While the precharge condition is false, only the pins
that it names may fall. The walk gives the reachable states, and every
input edge that moves an output from a reachable state is an arc, once for
each side state (the values of the other inputs). The shortest walk to
each side state is the vector sequence that its deck applies before the
edge.

A cell whose outputs are functions of the inputs over the reachable states
is written as a Liberty function. DAND2X1 is one: its keeper holds X while
CLK is high, but A and B cannot fall then, so X is ``CLK & A & B`` on every
legal sequence. The NCL gates hold in reachable states (Q with one input at
1), so they are written as a ``statetable`` with the output's
``state_function`` on the internal node ``IQ``.

Arcs
----

Each timing group covers one input and one output. Where the rising and
falling edges of the output have the same side states, one group carries
both. Otherwise each edge has its own group, as for the NCL gates, whose
output rises and falls in different side states. A group's ``when`` and
``sdf_cond`` are the side states as a sum of products, left out where they
are every state of the other inputs. Each table entry is the largest delay
over the group's side states at that point, and each slew table entry the
largest slew, so a delay is that of the slowest side state. Each group has
an ``internal_power`` group with the same ``when`` and the energy of each
of its output edges, so a group with one output edge (A to X of DAND2X1)
carries that edge's energy alone.

===============  =================================================  ==============
Cell             Group (related pin, output edge, ``when``)         Side states
===============  =================================================  ==============
INVX1            A, rise and fall                                   1
DAND2X1          CLK, rise and fall, ``A & B``                      1
                 A, rise, ``CLK & B``; B, rise, ``CLK & A``         1 each
RNCL2W11OF2X1    A, rise, ``B & RESET_B``; fall, ``!B & RESET_B``   1 each
                 B, as A                                            1 each
                 RESET_B, rise, ``A & B``                           1
                 RESET_B, fall, ``A | B``                           3
NCL2W111OF3X1    A, rise, ``B & !C | !B & C``; fall, ``!B & !C``    2, 1
                 B and C, as A                                      2, 1
===============  =================================================  ==============

Tables and measurements
-----------------------

Tables are NLDM, 7 input transitions by 7 loads, the kit's own grid.
Loads are scaled by the drive in the cell's name (X2 doubles them), and
the largest load is the output's ``max_capacitance``.

==============================  ==============================================
Index                           Values
==============================  ==============================================
input transition (ns)           0.01, 0.0230506, 0.0531329, 0.122474,
                                0.282311, 0.650743, 1.5
load at X1 (pF)                 0.0005, 0.00133516, 0.00356533, 0.00952061,
                                0.0254232, 0.0678882, 0.181284
==============================  ==============================================

Delays are measured from 50% of the input to 50% of the output, and slews
from 20 to 80% of the output, with ``slew_derate_from_library`` 1. The
input is a straight ramp whose 20 to 80% time is the table's transition,
so the full ramp lasts the transition over 0.6.

=====================  ========================================================
Figure                 Measurement
=====================  ========================================================
delay, slew            in the transient of each point, after the edge
internal energy        charge from VPWR between the edge and the end of the
(``rise_power``,       window, times VDD, less the leakage of the final state
``fall_power``)        over the window, less the load's C V\ :sup:`2` where
                       the output rises; the largest over the side states
pin capacitance        charge from the input's source over the window, over
                       the swing, averaged over every edge and point of the
                       pin
leakage                power from every source (VPWR, inputs and the output
                       tie) at the operating point of each reachable state;
                       ``cell_leakage_power`` is the mean over the states
=====================  ========================================================

The bodies VPB and VNB are tied to VPWR and ground. For a leakage state
each output is tied to its state's rail through 1 ohm, so that the
operating point is the held state and not the other solution of the
keeper loop. At a held state the tie carries only leakage; a tie current
over 1 uA means that the cell does not hold that state, and the run
stops.

Decks
-----

One ngspice process serves one cell at one corner, with ``set
num_threads=1`` and its own run folder under
``build/characterise/CORNER/CELL/``. Loading the models is paid once per
process, and a ``.control`` script runs the leakage operating points and then, for each
arc and side state, a loop over the loads and transitions that sets the
sources' PWL vectors and the load with ``alter`` and runs one transient.
A pool of worker threads (``-j``, by default the cores that the process
may use) runs the processes, the cells with the most arcs first.

=====================  ==========================================================
Step                   Value
=====================  ==========================================================
first vector change    0.5 ns after the start, whose operating point is settled
later vector changes   one input at a time, 50 ps ramps, one settling time apart
settling time          0.5 ns, plus 40 ps per fF of load over the drive
window after the edge  the ramp, plus 0.5 ns, plus 80 ps per fF of load over the
                       drive
largest time step      the transition over 20, or 0.2 ps per fF of load over the
                       drive where that is more, kept within 3 to 10 ps
linear solver          KLU (``.options klu``)
=====================  ==========================================================

The largest time step follows the output's edge as well as the input's,
because a slow input into a small load still gives a fast output edge.

The extraction with resistance gives each net several nodes, joined by
resistors and coupled by a few hundred capacitors in the larger cells,
and at each time step ngspice's default solver, Sparse 1.3, took most of
its time to factor that matrix. KLU factors it about twice as fast and
gives the same figures to the last digit that ngspice prints. The first
vector change used to wait a whole settling time and the step floor was
1 ps. These settings, with Sparse, are kept as
``characterise.REFERENCE``, and
``tests/test_steps.py::test_two_cells_come_out_as_with_the_reference_settings``
characterises INVX1 and DAND2X1 at tt with both and holds every entry
within 1 % (``python -m galder.verify.libcompare``): a delay or slew
against itself, with 0.5 ps counted as nothing, pin capacitance and
leakage against themselves, and the rise and fall energy of an arc as
their sum, the energy of a cycle, against the largest sum of its table.
A fall energy alone is a few fJ and crosses zero. In scratch runs of a
single table point that were not kept, it moved by a quarter of itself
with the instant of the first change, the other figures of the point
staying within 0.1 %.

Processes
~~~~~~~~~

One ngspice process serves one cell at one corner. A process shared by
several cells of a corner would load the models once for them, but
ngspice offers two ways to do that and neither saves time. ``make benchmark-models``
(``benches/characterise/models.py``) times them. It was run on one core
(``taskset -c 0``), with nothing else running, on the tree committed as
``e9f7d72``:

===================================================  ========
Deck                                                 Time
===================================================  ========
INVX1, models loaded once, operating point           7.3 s
INVX1, models loaded twice in one process            27.8 s
INVX1 alone, 20 ns transient                         6.7 s
INVX1 beside four idle NCL gates, 20 ns transient    13.8 s
===================================================  ========

A second circuit sourced into the same process loads the models again,
and here took longer than two processes would. A circuit that holds
several cells simulates every one of them at every step, so a cell beside
idle ones runs as slowly as the whole circuit.

Resistance makes most processes slower. ``make benchmark-kinds``
(``benches/characterise/kinds.py``) characterises every cell with logic
at tt on its capacitance-only and on its RC netlist, both with the default
step settings, and one cell of each kind also with the reference settings,
two processes at a time. It was run under ``taskset -c 2,3`` on a clean
clone of commit ``5b063e2``, while the CI run below held two other cores
of the same machine, and its 22 processes took 604 s:

=============  ======  ================  ========  ===================
Cell           Kind    Capacitance only  RC        RC, reference
                                                   settings
=============  ======  ================  ========  ===================
INCL1W11OF2X2  static  18.1 s            30.9 s    38.2 s
DAND2X1        domino  21.7 s            27.7 s    32.9 s
RNCL2W11OF2X1  2-of-2  68.6 s            119.1 s   201.5 s
NCL2W111OF3X1  2-of-3  68.4 s            141.5 s   256.5 s
DAND2X2                22.8 s            40.3 s
INVX1                  9.2 s             8.7 s
INVX4                  10.7 s            18.0 s
BUFX2                  9.3 s             13.6 s
TIEHILO                5.9 s             7.4 s
=============  ======  ================  ========  ===================

On the RC netlists the processes take 1.3 to 2.1 times as long as on the
capacitance-only ones, NCL2W111OF3X1 the longest, and INVX1 no longer.
The reference settings take 1.2 to 1.8 times as long as the default, the
NCL gates the most.

The benchmark then projects the characterisation of the plan's 21 cells,
19 of them with logic, at three corners, which is 57 processes. It takes
each corner as long as tt, and each of the ten cells not built yet (an X4
drive or a set version, listed in ``benches/characterise/kinds.py``) as
fast as the built cell of its kind, and halves the sum for two processes
at a time. It counts ngspice processes only, not the extraction or the
CDL that the plan's budget line of 22 minutes (1320 s) also covers.

=================  ===========  ===========  ====================
Netlists           Nine cells   Ten cells    Two processes at a
                   built        not built    time
=================  ===========  ===========  ====================
capacitance only   704 s        1461 s       1082 s
RC                 1222 s       2707 s       1964 s
=================  ===========  ===========  ====================

The projection fits the budget on the capacitance-only netlists and
exceeds it by 644 s, or 49 %, on the RC netlists.

In the CI run of commit ``5b063e2`` (CI times), on two cores, the
characterisation step took 620 s, against 413 s in the capacitance-only
run of commit ``600ead8`` that CI times gives. Its 27 processes, two at a
time, took:

=============  ======  ======  ======
Cell           tt      ss      ff
=============  ======  ======  ======
NCL2W111OF3X1  135 s   130 s   137 s
RNCL2W11OF2X1  124 s   134 s   116 s
DAND2X2        41 s    36 s    37 s
DAND2X1        31 s    31 s    29 s
INCL1W11OF2X2  25 s    26 s    25 s
INVX4          14 s    13 s    14 s
BUFX2          13 s    12 s    19 s
INVX1          10 s    9 s     9 s
TIEHILO        7 s     7 s     7 s
=============  ======  ======  ======

They add up to 1191 s, against 1200 s for three times their tt figures,
so the projection's first assumption holds for the nine cells built.

The characteriser refuses its own results where they cannot be right, and
names the cell and corner:

- a measurement that ngspice did not print, an output line it cannot
  read, a missing table point, or ngspice exiting with an error;
- an output that is not within 10% of its rail just before the edge or at
  the end of the window;
- a slew of zero or less, or a delay at which the output would have
  crossed before the input began to move (more negative than half the
  input's full ramp, which is the 20 to 80 % transition over 0.6);
- a leakage state that the cell does not hold;
- a table transition outside 0.01 to 1.5 ns or a load outside the X1 range
  times the drive;
- a cell with more than one output that holds, because the statetable
  writer takes one internal node;
- a corner whose name does not parse, or whose section the kit's combined
  models do not have;
- a Liberty file whose header (``nom_voltage``, ``nom_temperature``, the
  operating conditions and the VPWR and VPB voltage maps) does not hold
  the supply and temperature of the corner in its library name, checked
  on every file as it is written.

An extracted netlist that is missing, empty or without the cell's
``.subckt`` stops the run before any simulation, and the Liberty files and
Verilog models of the run are removed, so that no stale file is left.

Results
-------

The figures below are read from the Liberty files of commit ``65f0c71``,
written by ``make characterise`` on the capacitance-only netlists, and
the RC delays from those that the CI run of commit ``5b063e2`` wrote on
the RC netlists, which are the committed files of that commit.
Capacitances are at the typical corner (the slow corner's are 1 to 3%
lower). The delay is the slowest table entry of the cell's arcs at the
``specify`` point, 0.122 ns and 9.5 fF times the drive (19 fF for the X2
cells, 38 fF for INVX4).

===============  =============================  ===============  ===============  ===============
Cell             Input capacitance, tt (fF)      Mean leakage,    Slowest delay,   Slowest delay,
                                                 tt / ss (nW)     tt / ss (ps)     RC, tt / ss
                                                                                   (ps)
===============  =============================  ===============  ===============  ===============
INVX1            A 2.78                         0.265 / 1.42     108 / 128        114 / 134
INVX4            A 10.91                        1.06 / 5.68      106 / 124        115 / 134
BUFX2            A 2.65                         0.775 / 4.16     153 / 199        162 / 210
TIEHILO                                         under 0.001
DAND2X1          CLK 1.53, A 0.84, B 0.85       0.471 / 2.51     238 / 343        255 / 364
DAND2X2          CLK 2.55, A 1.15, B 1.14       0.996 / 5.32     189 / 280        209 / 310
RNCL2W11OF2X1    A 3.57, B 4.19, RESET_B 2.05   0.516 / 2.91     255 / 349        278 / 378
NCL2W111OF3X1    A 4.84, B 5.10, C 5.10         0.218 / 1.44     303 / 425        331 / 458
INCL1W11OF2X2    A 6.96, B 7.32                 0.580 / 3.60     140 / 174        150 / 185
===============  =============================  ===============  ===============  ===============

On the RC netlists the input capacitances move by at most 0.02 fF and
the mean leakage by at most 0.03 %, so the table gives them once. The
slowest delays grow by 5 to 11 %, most in DAND2X2.

Both devices of TIEHILO are on, so no channel leaks between its rails.
In ``signoff run signoff/galder.toml --only liberty,logic,arcs`` on the
same files of ``65f0c71``, liberty, logic and arcs passed every item of
the nine cells with logic at both corners; each arc was simulated again at
one table point, with three leakage states, the pin capacitances and one
energy sum per output. In the CI run of commit ``5b063e2`` the three
checks passed every item on the RC files at their corners.

FO4 beside the kit
------------------

``make fo4-liberty`` (``doc/fo4.rst``, From the Liberty files) checks each
Liberty corner against the kit's. OpenSTA takes the FO4 delay of INVX1
from the project's Liberty file and of sky130_fd_sc_hd__inv_1 from the
kit's file of the same corner, on the chain of the FO4 bench. ``make
fo4-schematic`` (``benches/fo4/inverter_schematic.py``) runs the same
chain on both cells' schematics in ngspice with the combined models, so
that the two cells are compared on one set of models. The figures are the
mean of the rising and falling delay, from both targets run on the tree
of commit ``4ea8fcd``, whose Liberty was characterised on the
capacitance-only netlists (C). The RC columns take the same OpenSTA
points on the Liberty files of the CI run of commit ``5b063e2``, whose
``make fo4-liberty`` printed the rise and fall of each.

=============  ==========  ==========  ==============  =====  =====  ==========  ==========  =====
Corner         INVX1,      INVX1,      inv_1,          Ratio  Ratio  INVX1,      inv_1,      Ratio
               Liberty C   Liberty RC  kit's Liberty   C      RC     schematic   schematic
=============  ==========  ==========  ==============  =====  =====  ==========  ==========  =====
tt_025C_1v80   64.5 ps     71.3 ps     64.5 ps         1.00   1.11   49.9 ps     59.4 ps     0.84
ss_100C_1v60   87.6 ps     95.2 ps     105.3 ps        0.83   0.90   67.2 ps     82.6 ps     0.81
ff_n40C_1v95   53.6 ps     59.9 ps     46.3 ps         1.16   1.30   42.5 ps     52.7 ps     0.81
=============  ==========  ==========  ==============  =====  =====  ==========  ==========  =====

The ratio at ff_n40C_1v95 does not sit near the tt ratio, and the cause
is in the kit's Liberty files rather than in the new corner. On one set of
models the two schematics keep a ratio of 0.81 to 0.84 at all three
corners. INVX1's Liberty delay, characterised on the extracted netlist,
stays 26 to 30% above its schematic delay at every corner on the
capacitance-only netlist, and 41 to 43 % above it on the RC one. The kit's
Liberty delay of inv_1 is 9% above its schematic delay at tt, 27% above
it at ss and 12% below it at ff. The rising edge, which inv_1 drives
through a pfet_01v8_hvt, gives most of that: 58.2 ps in the kit's ff file
against 76.3 ps on the schematic. The kit's Liberty corners therefore
spread wider than the combined models' sections do, and a ratio to the
kit's Liberty moves with the corner for that reason alone.

Energy beside the hand figure
-----------------------------

``tests/test_hand_figures.py`` sets INVX1's internal energy at the
fastest transition beside a hand figure, (C_load + C_own) V\ :sup:`2`,
at the smallest load within 25 % and at 68 fF within 10 %. C_own is
built from the extracted netlist and the kit's model parameters: the
wiring to the supplies, the wiring to A counted twice, the drain
junctions, the gate-drain overlaps and the channel charge that each
device holds at Y while it is on, half of C_ox W L (VDD - V_t). The last
part was missing at first, and the internal energy at 68 fF came out at
1.34 times the hand figure.

``make energy-cycle`` (``benches/characterise/energy_cycle.py``) shows
where the charge goes. It runs INVX1's RC extraction at tt through one
output cycle with the characteriser's 0.01 ns input, step settings and
windows, at 0.5 fF and 67.8882 fF, and takes the charge at Y from the
models' terminal charges, their overlap and junction capacitances and
the extracted capacitors. The cell's own charge is VPWR's charge over the
cycle less C_load V. From its run on a clean clone of commit
``8644b67``:

==========================================  ========  ===========  ==========
Part (fC)                                   0.5 fF    67.8882 fF   Hand
==========================================  ========  ===========  ==========
wiring to the supplies                      0.570     0.570        0.570
wiring to A, counted twice                  0.194     0.194        0.194
junctions                                   1.622     1.620        1.622
overlaps                                    0.944     0.944        0.955
channel charge at Y                         1.204     1.204        1.197
reverse conduction of the device turning    -0.653    -0.025
off
rest (the measure and the balance at Y)     -0.041    -0.005
own charge                                  3.841     4.502        4.538
==========================================  ========  ===========  ==========

The capacitor parts agree with the hand figure within 1.2 %. With Y at
its rail an on device's channel charge is split evenly between its ends.
The half at the rail is drawn from that rail and given back to it, and
the half at Y, 0.771 fC in the pfet and 0.436 fC in the nfet, is charge
that VPWR supplies over each rise. At 67.8882 fF, Y stays within 11 mV of
its rail through the input edge, and the own charge is the hand figure
within 1 %. At 0.5 fF the fast input edge drives Y 224 mV below VGND on
the rise and 257 mV above VPWR on the fall, and the device that is
turning off carries 0.653 fC back from its own rail, which VPWR then
does not supply. That share depends on the load and on how long the
device stays on during the ramp, so the hand figure leaves it out and
the small load keeps the wider tolerance. The windows play no part: VPWR
moves 0.001 fC or less outside them, and the leakage taken off over them
is 0.003 fJ or less.

Verilog and CDL
---------------

Each output is a UDP. An output whose next-state table has rows that
hold is a sequential UDP from that table, even where its Liberty entry is
a function, so DAND2X1's model keeps X while CLK is high and the NCL
gates keep Q. Any other output is a combinational UDP from its truth
table. TIEHILO has no inputs, so its module assigns the constants
instead, and the modules of TAP and FILL1 have no ports. The ``specify`` block has one path for each input and output. Its
rise and fall delays are the typical Liberty file's entries at transition
index 3 and load index 3 (0.122 ns, 9.5 fF at X1), the larger over the
path's groups. A path with one output edge only (A to X of DAND2X1) has a
single delay.

``galder cdl`` writes ``cdl/galder.cdl`` from ``cells/CELL.spice`` as the
kit's ``sky130_fd_sc_hd.cdl`` has its cells: ``.SUBCKT``, a ``*.PININFO``
line with the supplies as inputs, and ``M`` cards with the kit's short
model names, ``m`` and ``mult``. The kit's ``sa``, ``sb``, ``sd``,
``area`` and ``perim`` come from the drawn layout and are left out. A
unit test reads the file with netgen.

What is not characterised
-------------------------

The cells have no setup, hold, recovery or removal constraints in
Liberty. DAND2X1's rule that A and B only rise while CLK is high is given
to ``signoff`` as the precharge condition, and the block's four-phase
order keeps it; it is not a Liberty constraint. Input edges that move no
output (A falling while CLK is low, or an NCL input that the gate holds
against) have no energy table. There is no CCS or noise data, and no
``max_transition`` on outputs.
