CI times
========

``.ci/run`` installs the Debian packages and the virtual environment,
builds the cells, characterises them, places and routes the block, runs
``make test`` (the unit tests, the block's netlist comparison,
``signoff run signoff/galder.toml`` whole, then the margin comparison of
``make margin-check``) and prints ``signoff/pending``. It prints the time
of each step.

The times below come from one run on commit ``03dca87``: a clean clone,
started as ``env HOME= taskset -c 0,1 bash .ci/run`` on an 8-core machine
held to two cores, on 2026-12-21. The Debian packages were already
installed, so that step only checked them, and pip downloaded every
Python package afresh. Other work ran on the remaining cores during the
run. The times of the spec and faults groups are those that ``signoff``
printed for them; ``make margin-check`` was timed afterwards on the same
clone, again held to two cores.

===================================  ==============  ===============================
Step                                 Budget          Measured on two cores
===================================  ==============  ===============================
set-up: Debian packages              3 min with the  6 s
                                     environment
set-up: virtual environment                          28 s
synthesis of the five cells, .mag    5 min           13 s
characterisation, two corners, with  8 min           303 s (eight ngspice
extraction and the CDL                               processes, two at a time)
block place and route (smoke)        6 min with the  9 s
                                     testbench
unit tests                           3 min           39.5 s (243 tests, as
                                                     pytest reports)
block netlist comparison,            20 min          155 s (the rest of the 195 s
signoff run galder and the margin                    of ``make test``)
comparison
of which: margin benches                             78 s (17 rows at their
(signoff's spec group)                               corners and temperatures, and
                                                     60 mismatch samples)
of which: faults                                     42 s (six faults, three of
                                                     them margin rows)
of which: margin comparison                          27 s (three ngspice runs)
whole run                            60 min          554 s
===================================  ==============  ===============================

Earlier clean-clone runs, before the margin benches, took 214 s (commit
``189a31c``) and 345 s (commit ``09987df``) in all, with characterisation
at 121 and 237 s. The spread of characterisation over the three runs,
121 to 303 s, was not looked into, and the machine's load from outside
the runs was not measured.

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

The steps of the plan that do not exist yet have no time: the FO4
benches, the adder slice and its testbench, and the run of
``signoff/cases.toml``. Each is measured on two cores in the change that
first runs it. ``make sizing`` and ``make sizing-extracted`` are design
runs and not part of CI.
