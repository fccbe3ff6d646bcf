CI times
========

``.ci/run`` installs the Debian packages (Icarus Verilog among them where
it is missing) and the virtual environment, builds the cells, the
synthesiser's test cases, the regression cases and the probe cells,
characterises the cells, places and routes the adder slice, runs ``make
test`` (which first runs the FO4 bench and writes the datasheets, then
the unit tests, the slice's netlist comparison, its testbench and
its completion fan-in test, the FO4 comparisons and checks, ``signoff run
signoff/galder.toml`` whole, the
margin comparison, the graded runs of ``signoff/cases.toml`` and
``signoff/regressions.toml``, the run of ``signoff/probes.toml`` and the
Euler comparison) and prints ``signoff/pending``. It prints the time of
each step.

The regression cases of ``tests/regressions`` are graded each on its
own by ``make regression-check``. A regression case is clean when it was
laid out and every item of it passes in drc, lvs, pex, lef and original.
One that is not clean fails the step unless ``signoff/pending`` holds the
row ``plan:regression:CASE`` with its reason, and a row of a clean case,
or of a name that is not a case of ``signoff/regressions.toml``, fails
too.

Since commit ``5b063e2`` every cell is extracted with resistance as well
as capacitance. The times below come from two runs, each on a clean
clone, started with an empty HOME and ``taskset -c 0,1 bash .ci/run`` on
an 8-core machine held to two cores, on 2026-12-21: commit ``600ead8``,
the last with capacitance-only extraction, while characterisation trials
of a scratch clone ran on two to four of the other cores, and commit
``5b063e2``, with resistance, while ``make benchmark-kinds`` ran on two
of the other cores. The Debian packages were already installed, so that
step only checked them, and pip downloaded every Python package afresh.
The times of the logic, arcs, spec and faults groups are those that
``signoff`` printed for them (the groups run side by side), the
synthesis times of the cases and the regression cases are those that
``python -m galder.verify.cases synth`` printed, the FO4 bench's is the
one that it printed, the testbench times are those that ``make
block-tb`` printed, and the whole ``signoff run`` of galder is the time
that ``make signoff`` printed. The budgets are those of the plan's table
(Build and CI), which are set for 21 cells, three Liberty corners and
five margin corners.

===================================  ==========  ===================  ===================
Step                                 Budget      ``600ead8``,         ``5b063e2``, with
                                                 capacitance only     resistance
===================================  ==========  ===================  ===================
set-up (Debian packages, virtual     2 min       4 s and 29 s         3 s and 23 s
environment)
unit tests, Euler against brute      3 min       64.8 s (595 tests)   131.8 s (659 tests)
force
synthesis of the eleven cells, the   5 min       182 s                216 s
24 cases, the seven regression
cases and the probe cell, .mag
of which: the 24 cases                           28 s                 35 s
of which: the regression cases                   130 s                158 s
characterisation, three Liberty      22 min      413 s                620 s
corners, with extraction and the
CDL (27 ngspice processes)
FO4 benches, one ngspice process     3 min       79.4 s               150.4 s
per corner
PDF datasheets of the eleven cells                                        10.5 s (``8644b67``)
two-point sizing study of DAND2X1    5 min       not built            not built
block place and route of the         3 min       17 s                 19 s
slice, block testbench
signoff run galder (every check at   10 min      165 s                285 s
every corner, faults)
of which: logic                                  60 s                 88 s
of which: arcs                                   78 s                 102 s
of which: margin benches (spec)                  106 s                189 s
of which: faults                                 57 s                 94 s
signoff run cases, regressions and   2 min       12 s, 8 s and 9 s    21 s, 12 s and 11 s
probes
whole run                            55 min      1084 s               1609 s
===================================  ==========  ===================  ===================

The cases and regression cases are laid out two at a time, FAX1 failing
every attempt. The margin benches are 23 rows at five corners and their
temperatures, and 60 mismatch samples at tt, and the faults are seven,
three of them margin rows. The block line is the OpenROAD flow (15.8 s
and 17.1 s) and the testbench on the hand and routed netlists (0.50 and
0.58 s, then 0.50 and 0.38 s). The unit tests of ``5b063e2`` include
``tests/test_steps.py``, which characterises INVX1 and DAND2X1 twice.

The PDF datasheets came after those runs. ``make datasheets`` took
10.5 s in the CI run of commit ``8644b67``, run in the same way while
``make energy-cycle`` and the build it needs ran on two other cores; the
plan's table gives it no line of its own.

The unit-test and signoff step took 439 s in all on ``600ead8`` and
728 s on ``5b063e2``, of which the lines above account for most. Its
other parts (the slice's netlist comparison, the completion check, the
FO4 comparisons, the OpenSTA figures, the margin comparison and the
Euler comparison) print no time of their own.

With resistance, characterisation of the 27 processes took 1191 s of
processor time, from 7 s (TIEHILO) to 137 s (NCL2W111OF3X1 at ff) a
process. Taking each of the ten later cells of the plan as long as the
built cell of its kind at each corner (INCL1W11OF2X2 for the three
static cells, DAND2X1 for DAND2X4, RNCL2W11OF2X1 for the three 2-of-2
cells and NCL2W111OF3X1 for the three 2-of-3 cells) adds 2647 s, and the
57 processes of 21 cells come to 1919 s on two cores against the
1320 s of the budget line. The step stands on ``signoff/pending`` as
``plan:characterise:budget``. Characterisation, Processes, gives the
per-kind benchmark and what was done to the characteriser.

The synthesis step takes 216 s of its 300 s. FAX1 alone runs every
attempt to its end, 40 rounds of rip-up each, because it is a listed
miss on ``signoff/pending``. ``python -m galder.verify.cases synth``
starts the largest cases first, so that FAX1 runs beside the other six
instead of after them.

Each ngspice process of the characterisation prints its time as it ends.
In the run of ``600ead8`` RNCL2W11OF2X1 took 64 to 100 s at the three
corners, NCL2W111OF3X1 71 to 73 s, DAND2X1, DAND2X2 and INCL1W11OF2X2 20
to 33 s, and the static cells 6 to 11 s, 794 s in all. In the run of
commit ``e9f7d72`` the same 27 processes took 641 s on two cores. The
difference between the two runs was not looked into.

The margin comparison's own time is not printed in CI. It took 27 s in an
earlier run (commit ``03dca87``).

The cases' synthesis is also the benchmark of the synthesiser. In the
run on ``65f0c71`` its two workers laid out the 24 cases in 57 s. The
cases' own times added up to 113.4 s, from 2.1 s (OAI21X1) to 13.3 s
(RNCL2W211OF3X1), and the largest resident set of any one process of a
case, Magic included, was 92 MB. Each case's figures are in
``build/cases/synth/summary.csv`` and in the results table of
``doc/synthesiser.rst``. No limit is set on them.

Earlier clean-clone runs took 214 s (commit ``189a31c``), 345 s (commit
``09987df``), 554 s (commit ``03dca87``, with the margin benches),
431 s (commit ``b0c656a``, with the cases), 802 s (commit ``65f0c71``,
with eleven cells), 902 s (commit ``84c2f79``, with the probe cell),
1170 s (commit ``1354482``, with the regression cases laid out in the
order given, 250 s of synthesis for them), 1037 s (commit ``df9cea5``,
with the seven-cell block ``block/smoke`` in place of the slice) and
1130 s (commit ``7cc2ef4``, with the slice and two Liberty corners),
1260 s (commit ``e9f7d72``, with the third Liberty corner and five
margin corners) and 1076 s (commit ``6c2ce69``) in all, with
characterisation at 121, 237, 303, 183, 360, 446, 427, 407, 442, 641 and
389 s. With the same eleven cells and two corners, characterisation took
360 s on ``65f0c71``, 446 s on ``84c2f79``, 407 s on ``df9cea5`` and
442 s on ``7cc2ef4``. The spread between runs was not
looked into, and the machine's load from outside the runs was not
measured.

Characterisation is also measured on its own, outside CI, by ``make
benchmark-characterise``, which characterises every cell at both corners
in a scratch build folder and samples the memory of its processes. On the
clone of ``189a31c``, held to two cores with ``taskset -c 0,1``, it gave:

===================================  ==========
Figure                               Value
===================================  ==========
wall time                            144.7 s
peak resident memory, all processes  212 MB
peak resident memory, one ngspice    77 MB
===================================  ==========

The benchmark took 24 s longer than the CI step of that run (121 s). The difference was not
looked into; the benchmark's own sampler, which reads ``/proc`` ten times
a second, runs on the same two cores.

Earlier runs of the FO4 bench took 60.4 s for its 15 benches at tt and
ss (commit ``0d285f5``), before the fast corner was added. It runs in the
unit-test and signoff step, because ``make`` builds the datasheets from
it. The sizing study does not exist yet and has no time; it is measured
on two cores in the change that first runs it. ``make sizing``, ``make
sizing-extracted``, ``make sizing-static`` and ``make sizing-study`` are
design runs and not part of CI.
