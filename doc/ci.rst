CI times
========

``.ci/run`` installs the Debian packages and the virtual environment,
builds the cells, characterises them, places and routes the block, runs
``make test`` (the unit tests, the block's netlist comparison, then
``signoff run signoff/galder.toml`` whole) and prints
``signoff/pending``. It prints the time of each step.

The times below come from one run on commit ``189a31c``: a clean clone,
started as ``taskset -c 0,1 bash .ci/run`` with an empty HOME on an 8-core
AMD EPYC machine held to two cores, on 2026-12-21. The Debian
packages were already installed, so that step only checked them, and pip
downloaded every Python package afresh.

===================================  ==============  ===========================
Step                                 Budget          Measured on two cores
===================================  ==============  ===========================
set-up: Debian packages              3 min with the  3 s
                                     environment
set-up: virtual environment                          15 s
synthesis of the five cells, .mag    5 min           7 s
characterisation, two corners, with  8 min           121 s (eight ngspice
extraction and the CDL                               processes, two at a time)
block place and route (smoke)        6 min with the  4 s
                                     testbench
unit tests                           3 min           19.2 s (206 tests, as
                                                     pytest reports)
block netlist comparison and
signoff run galder                   20 min          45 s (the rest of the 64 s
                                                     of ``make test``; three
                                                     faults included)
whole run                            60 min          214 s
===================================  ==============  ===========================

A second clean-clone run, on commit ``09987df`` (which changes only
DAND2X1's Verilog model and the docs), took 345 s in all and 237 s for
characterisation, with every other step also slower than in the table
(the virtual environment 27 s, synthesis 13 s). The machine's load from
outside the run was not measured, so the table keeps the first run and
this run is the spread to expect.

Characterisation is also measured on its own, outside CI, by ``make
benchmark-characterise``, which characterises every cell at both corners
in a scratch build folder and samples the memory of its processes. On the
same clone, held to two cores with ``taskset -c 0,1``, it gave:

==================================  ==========
Figure                              Value
==================================  ==========
wall time                           144.7 s
peak resident memory, all processes 212 MB
peak resident memory, one ngspice   77 MB
==================================  ==========

The benchmark took 24 s longer than the CI step. The difference was not
looked into; the benchmark's own sampler, which reads ``/proc`` ten times
a second, runs on the same two cores.

The steps of the plan that do not exist yet have no time: the FO4 and
margin benches, the adder slice and its testbench, and the run of
``signoff/cases.toml``. Each is measured on two cores in the change that
first runs it. ``make sizing`` and ``make sizing-extracted`` are design
runs and not part of CI.
