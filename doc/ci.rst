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

The times below come from one run on commit ``e9f7d72``: a clean clone,
started with an empty HOME and ``taskset -c 0,1 bash .ci/run`` on an
8-core machine held to two cores, on 2026-12-21, while runs of the FO4
bench under development took one of the other cores. The Debian packages
were already installed, so that step only checked them, and pip
downloaded every Python package afresh. The times of the spec and faults
groups are those that ``signoff`` printed for them, the synthesis times
of the cases and the regression cases are those that ``python -m
galder.verify.cases synth`` printed, the testbench times are those that
``make block-tb`` printed, and the brute-force line is the one that
``python -m galder.verify.brute`` printed. The budgets are those of the
plan's table (Build and CI), which are set for 21 cells, three Liberty
corners and five margin corners; its synthesis line counts extraction
too, which this build does in the characterisation step.

===================================  ==============  ===============================
Step                                 Budget          Measured on two cores
===================================  ==============  ===============================
set-up: Debian packages              3 min with the  6 s
                                     environment
set-up: virtual environment                          28 s
synthesis of the eleven cells, the   4 min, with     230 s
24 cases, the seven regression       extraction
cases and the probe cell, .mag
of which: the 24 cases                               38 s (two at a time)
of which: the regression cases                       163 s (two at a time, FAX1
                                                     failing every attempt)
characterisation, three Liberty      15 min          641 s (27 ngspice processes,
corners, with extraction and the                     two at a time)
CDL
block place and route of the slice   6 min with the  19 s, of which the OpenROAD
                                     testbench       flow 17.7 s
block testbench                                      0.41 s on the hand netlist and
                                                     0.61 s on the routed one
unit tests, with the Euler           3 min           67.1 s (497 tests, as
comparison                                           pytest reports) and 9.7 s
                                                     for the comparison
block netlist comparison,            12 min          about 220 s (the 336 s of
testbench and completion check,                      ``make test`` less the other
FO4 through OpenSTA, signoff run                     lines)
galder and the margin comparison
of which: margin benches                             119 s (21 rows at five
(signoff's spec group)                               corners and their
                                                     temperatures, and 60
                                                     mismatch samples at tt)
of which: faults                                     77 s (seven faults, three of
                                                     them margin rows)
signoff run cases and regressions    2 min           15 s and 10 s
--only drc,lvs,pex,lef,original
signoff run probes --only                            12 s
drc,lvs,abutment
whole run                            53 min          1260 s
===================================  ==============  ===============================

The third Liberty corner took characterisation from 442 s (two corners,
on ``7cc2ef4``) to 641 s, and the three new margin corners took the spec
group from 116 s to 119 s. The synthesis step is close to the plan's
budget: its 230 s leave 10 s of the 240 s of the budget, before
extraction, which the budget counts too, is added. FAX1 alone runs every
attempt to its end, 40 rounds of rip-up each, because it is a listed miss
on ``signoff/pending``. ``python -m galder.verify.cases synth`` starts the
largest cases first, so that FAX1 runs beside the other six instead of
after them. On ``df9cea5`` the step took 255 s.

Each ngspice process of the characterisation prints its time as it ends.
In that run NCL2W111OF3X1 took 83 to 84 s at each of the three corners,
RNCL2W11OF2X1 77 to 139 s, DAND2X1, DAND2X2 and INCL1W11OF2X2 43 to 56 s,
and the static cells 7 to 29 s.

Characterisation takes more than twice as long as with the first five
cells (183 s on commit ``b0c656a``), because nine cells with logic now
run at each corner.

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
1130 s (commit ``7cc2ef4``, with the slice and two Liberty corners) in
all, with characterisation at 121, 237, 303, 183, 360, 446, 427, 407 and
442 s. With the same eleven cells and two corners, characterisation took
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

The FO4 bench came after that run. In the CI run on commit ``0d285f5``,
on two cores in the same way, it took 60.4 s for its 15 benches at tt
and ss, one ngspice process a corner, against the plan's 2 min, and the
whole run took 1083 s. The fast corner was added to the bench after that
run. It runs in the unit-test and signoff step, because
``make`` builds the datasheets from it. The sizing study does not exist
yet and has no time; it is measured on two cores in the change that
first runs it. ``make sizing``, ``make sizing-extracted``, ``make
sizing-static`` and ``make sizing-study`` are design runs and not part of
CI.
