Adder slice
===========

``block/ks4/ks4.v`` is a hand-written structural netlist of a 4-bit
dual-rail Kogge-Stone adder slice with completion detection. It uses
every row cell of the library, is placed and routed by the plain OpenROAD
flow of ``block/flow.tcl``, and is the ``[routed]`` block of
``signoff/galder.toml``. A rail pair (t, f) is 1 at (1, 0), 0 at (0, 1)
and NULL at (0, 0).

==============================================  =========  ==================================================
Port                                            Direction  Meaning
==============================================  =========  ==================================================
a_t[3:0], a_f[3:0], b_t[3:0], b_f[3:0]          input      operands, dual rail
ci_t, ci_f                                      input      carry in, dual rail
req                                             input      request: rises to start a DATA wave, falls to
                                                           start a NULL wave; CLK of every DAND2
reset_b                                         input      active-low reset, RESET_B of every RNCL2W11OF2X1
s_t[3:0], s_f[3:0], co_t, co_f                  output     sum and carry out, dual rail
done                                            output     1 when every output pair holds DATA, 0 when every
                                                           output pair and every operand rail is NULL
VPWR, VGND                                      inout      supply and ground, on the met4 straps
==============================================  =========  ==================================================

Logic
-----

The slice works on the generate, kill and propagate of each bit (g, k,
p), which are exclusive in a DATA wave. Every OR below joins exclusive
terms, so it is drawn as INCL1W11OF2X2 followed by an inverter, and every
AND of two signals that do not come from the operands is a C-element
(RNCL2W11OF2X1), which holds its output until both inputs return to
NULL.

=====  ========================================  ==========================================================
Stage  Cells                                     Function
=====  ========================================  ==========================================================
1      16 DAND2, clocked by req                  the four minterms of each bit: g = a.b, k = !a.!b, a.!b and
                                                 !a.b; the half sum a ^ b is the pair (p, e) with
                                                 p = a.!b + !a.b and e = g + k
2      2 NCL2W111OF3X1                           carry out of bit 0, c0 = maj(a0, b0, ci), on each rail
3      prefix level 1, span 2                    c1 = (g1, k1) + p1.c0, and (G, K, P) of bits 2:1 and 3:2
4      prefix level 2, span 4                    c2 = (G21, K21) + P21.c0 and co = c3 = (G32, K32) + P32.c1
5      sums                                      s_t = p.c_f + e.c_t and s_f = p.c_t + e.c_f, with c the
                                                 carry into the bit (ci for bit 0)
6      completion                                the valid signal t + f of the five output pairs and the
                                                 eight operand pairs, joined by a tree of C-elements
=====  ========================================  ==========================================================

Folding the carry in into bit 0 with the 2-of-3 gate leaves the prefix
tree two levels deep for four carries. The generate and kill of bits 1
to 3 feed three loads each and take DAND2X2. INVX4 drives co_t and co_f,
which leave the slice, and BUFX2 drives done.

The root of the completion tree is NCL2W111OF3X1 with its input C held at
0 by the LO output of TIEHILO, which makes it a C-element of the operand
half and the output half. It needs no reset input of its own, because
both halves reset to 0. The slice has no other constant, so this is the
only use of TIEHILO, and its HI output is left unconnected.

=============  =========  =====  ==========
Cell           Instances  Sites  Sites used
=============  =========  =====  ==========
INCL1W11OF2X2  39         8      312
RNCL2W11OF2X1  39         12     468
INVX1          37         3      111
DAND2X1        10         8      80
DAND2X2        6          9      54
NCL2W111OF3X1  3          15     45
INVX4          2          6      12
BUFX2          1          5      5
TIEHILO        1          4      4
total          138                1091
=============  =========  =====  ==========

The 1091 sites of 0.48 x 3.33 um are 1743.85 um2, the cell area that the
flow reports. The longest path from an input to done passes 18 cells, as
``make completion-check`` printed on a clean clone of commit ``0ff5bdb``.
In ``ks4.v`` they are u_ptf2, u_p2n and u_p2 (p2), u_pk21, u_k21n and
u_k21 (K21), u_c2fn and u_c2f (c2_f), u_st3p, u_st3n and u_st3 (s_t[3]),
u_vs3n and u_vs3 (its valid signal), and u_ds23, u_ds, u_dout, u_droot
and u_done of the completion tree. The latency table under Results
gives 17 cells because ``block/latency.tcl`` counts the cells of the
path that OpenSTA finds slowest, while the completion check counts the
path with the most cells whatever its delay, and the two are different
paths.

Four-phase order
----------------

A DAND2 output falls as soon as req falls, whatever its inputs, so the
outputs alone could report NULL while an operand rail still holds its
DATA value, and the next evaluate would then discharge the dynamic node
on the old operand. The slice therefore keeps one order:

1. req rises, then the operands rise to DATA, so that every domino input
   rises while CLK is high.
2. done rises when every output pair holds DATA.
3. req falls, then the operands fall to NULL.
4. done falls when every output pair and every operand rail is NULL.
   Every DAND2 A and B input of the slice is an operand rail, so the
   completion tree observes the eight operand pairs.
5. req rises again only after done has fallen.

``make completion-check`` runs ``python -m galder.block.completion`` on
``ks4.v``. The completion tree of done is the part of its fan-in that
drives nothing else. The check fails, naming the net, when an output
port or a net on a data input of a cell with a CLK pin is not an input of
that tree, and it also fails on a netlist line that it cannot read. The
planted fault ``completion_fanin`` (``tests/faults/
ks4_completion_fanin.patch``) replaces the valid gate of operand b[3] by
an inverter of b_f[3], so that b_t[3] drops out of the tree, and the
check must then print ``completion: b_t[3] drives u_g3/B and u_pft3/B but
is not observed by the completion tree of done``. It runs as a
``[[fault]]`` of ``signoff/galder.toml``.

Testbench
---------

``block/ks4/ks4_tb.v`` drives the slice through the library's Verilog
models, with their specify delays, in Icarus Verilog
(``iverilog -g2012 -gspecify``). After reset it runs every operand pair,
a and b from 0 to 15 with carry in 0 and 1, through one DATA wave and one
NULL wave in the order above, 1024 waves in all. The rails of each wave
move one at a time in an order drawn from a fixed seed, and one rail of
each wave, a different one from wave to wave, moves 5 ns after the rest.

The testbench stops with a non-zero exit on the first miss and prints the
operands, the wave and the time. It checks:

- the sum and carry out of every DATA wave;
- that no output pair is ever (1, 1);
- that no output pair leaves DATA before the NULL wave, changes its DATA
  value, or leaves NULL before the next DATA wave;
- that done rises only in a DATA wave with every output pair at DATA, and
  falls only in a NULL wave with every output pair and every operand rail
  at 0;
- that done rises and falls within 200 ns of the wave's last rail.

``make block-tb`` runs it on ``block/ks4/ks4.v`` and on
``build/block/ks4/6_final.v``, which OpenROAD writes from the final
database, and fails unless both runs print ``ks4_tb: 1024 waves
checked``. ``tests/test_block_tb.py`` applies
``tests/faults/ks4_sum_rail_swapped.patch`` to a copy of the slice, which
swaps the drivers of s_t[2] and s_f[2], and the testbench must then stop
at the first wave (a = b = 0, carry in 0) on a wrong sum.

Platform
--------

``make platform`` writes the run-time platform to ``build/platform/``. Its
technology LEF is the kit's 3.33 um technology LEF
(``$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef``, read where it
lies) with two additions made by ``galder platform``: the ``galder_core``
SITE, and MASTERSLICE layers ``nwell`` and ``pwell``, which carry the cells'
VPB and VNB pins and which that file lacks. Nothing of the kit is copied
into the repository.

======================  ===================================================
File                    Contents
======================  ===================================================
galder.tlef             technology LEF, as above
template.tcl            site, site width, row height and tap spacing from
                        ``tech/template.toml``
lef/, gds/, lib/        every cell as built in ``build/lef``, ``build/gds``
                        and ``build/lib``
rc.tcl                  layer and via resistance and capacitance of
                        OpenROAD-flow-scripts' sky130hs platform
                        (``setRC.tcl``), for the latency
tracks.tcl              li1 and met1 tracks of ``doc/template.rst``; met2 to
                        met5 on the pitches of the kit's sky130hs platform
tapcell.tcl             TAP placement, below
pdn.tcl                 met1 followpins on the cells' rails, 1.6 um met4
                        straps at a 13.44 um pitch, supply pins on met4
lefdef.map              KLayout LEF/DEF layer map to the kit's GDS layers
======================  ===================================================

``tapcell.tcl`` puts a TAP at each end of every row and then one every 28
sites, row by row, as the template requires. OpenROAD's ``tapcell`` command
is not used, because its checkerboard spaces alternate rows differently,
so that a distance that keeps the rows with the fewest taps within 28
sites puts the taps of the others twice as close. Its trials were run in
a scratch folder and are not committed.

The cells' LEF views carry their mcon cuts, in the pin of their net or as
obstructions. Without them the detailed router dropped its own mcon onto
a cell's li1 0.07 um from the cell's mcon. ``signoff run --only routed``
found that as ct.2 (KLayout) and mcon.2 (Magic) in the slice routed with
the earlier LEF views, a run on the working tree before commit
``66e5dd6`` that is not committed.

Flow
----

``block/flow.tcl`` is plain OpenROAD Tcl, run by ``make block`` with two
threads:

1. Read the platform and the netlist, tie VPWR and VPB to VPWR and VGND
   and VNB to VGND, and mark every instance dont_touch.
2. Floorplan at 50% utilisation and an aspect ratio of 1, tracks, taps
   and the power grid, then pins on met2 and met3.
3. Global placement without timing, detailed placement, and FILL1 in
   every gap.
4. Global routing and detailed routing on met1 to met4. The flow fails if
   the detailed router leaves any violation.
5. Write ``6_final.odb``, ``6_final.def``, ``6_final.v`` and the figures in
   ``block.txt``.
6. Read the Liberty of every corner, estimate the parasitics from the
   global routes with the layer values of ``rc.tcl``, and write the
   latency to done in ``latency.txt`` (``block/latency.tcl``).

``block/merge_gds.py`` then streams the DEF out with KLayout, puts each
cell's own GDS in place of its LEF view, and writes ``6_final.gds``. Ports
are drawn on their metal, on the pin datatype and with a label.

The flow contains no repair, resizing, buffering, pin swapping or
timing-driven step, and reads the Liberty only after the final database
is written, so that no step can act on it.

The plain flow is kept now that the cells have Liberty. Without Liberty,
OpenROAD-flow-scripts stopped when it wrote the SDC, and with the kit's
sky130hs Liberty loaded only to pass that step it stopped at
``repair_timing``, ``repair_design`` and clock tree synthesis, and reached
a clean ``6_final.gds`` only after hooks redefined those procedures.
Those runs, on the seven-cell block that came before the slice, were made
in a scratch folder and are not committed. The cells' own Liberty
would take it past the SDC, but each of its repair, buffering and
pin-swapping steps would then act on the slice and would have to be
turned off one by one, while the plain flow has none of them. ORFS was
not run again on the slice.

The latency is the longest path from any input to done that OpenSTA
finds, with a 100 ps transition on every input and 5 fF on every output:
to the rise of done for the DATA wave and to its fall for the NULL wave.
OpenSTA times a C-element's output from its latest input, as the cell
switches, but an OR from its latest input too, where the cell switches
on its first, so the figures are an upper bound.

Netlist comparison
------------------

``make block-check`` dumps, with ``block/dump.tcl``, the hand netlist as
OpenROAD links it and the final database, and ``galder blockcheck``
compares the two. It fails on any difference in ports and their
directions, instances, masters or signal connections, on an instance
that the flow added other than TAP and FILL1, on a supply pin off its
rail, on an unplaced instance, and on a row without a TAP at each end or
with two TAPs more than 28 sites apart. ``signoff``'s routed check
compares LVS with the database itself, so it cannot see a netlist that
the flow rewrote.

The planted fault ``block_connection_changed`` (``tests/faults/
block_connection.tcl``) moves pin B of u_pc3t from c1_t to c1_f in the
copy's database, and ``make block-check`` must then report that pin. It
runs as a ``[[fault]]`` of ``signoff/galder.toml``.

``block/smoke``, the seven-cell block that stood as ``[routed]`` before
the slice, is taken out. It used five of the row cells, all of which the
slice uses, and a second block would only add a second flow run to CI.

Results
-------

From the CI run on commit ``7cc2ef4``, a clean clone run as
``taskset -c 2,3 bash .ci/run`` on two cores (``doc/ci.rst``):

==============================  ==========================================
Figure                          Value
==============================  ==========================================
die                             63.055 x 63.055 um
core                            58.560 x 56.610 um, 17 rows of 122 sites
cells                           138, by master as counted above
TAP and FILL1 instances         102 and 881
cell area                       1743.854 um2
utilisation, taps left out      0.5260
wire                            3622 um, 782 vias
detailed routing violations     0
OpenROAD flow, two threads      29.0 s
``make block`` on two cores     31 s, GDS stream-out included
testbench                       0.68 s on ``ks4.v``, 0.61 s on
                                ``6_final.v``, 1024 waves each
==============================  ==========================================

The core of 58.56 x 56.61 um is 3315.1 um2, and the 1743.854 um2 of
cells in it give 0.5260.

The latency depends on the Liberty, and so on the extraction that the
cells were characterised on. With the cells' capacitance-only Liberty
(C), the tt and ss figures come from the CI run on ``7cc2ef4`` and the ff
figures from the CI run on commit ``e9f7d72``, which added the fast
corner's Liberty and gave the same tt and ss figures. With the RC
Liberty, all three come from ``build/block/ks4/latency.txt`` of the CI
run of commit ``5b063e2``, whose layout figures above were the same.
Every path passes 17 cells.

=============  =====  ==========  ===========  ==========  ===========
Corner         Wave   Latency, C  Start, C     Latency,    Start, RC
                                               RC
=============  =====  ==========  ===========  ==========  ===========
tt_025C_1v80   DATA   2426.3 ps   a_t[2]       2703.2 ps   req
tt_025C_1v80   NULL   2547.8 ps   req          2822.4 ps   req
ss_100C_1v60   DATA   3711.0 ps   req          4024.8 ps   req
ss_100C_1v60   NULL   3716.8 ps   req          4028.6 ps   req
ff_n40C_1v95   DATA   1822.8 ps   a_t[2]       2069.4 ps   a_t[2]
ff_n40C_1v95   NULL   1922.3 ps   req          2160.8 ps   req
=============  =====  ==========  ===========  ==========  ===========

Resistance lengthens every path by 8 to 14 %.

The testbench gives a second figure of the same kind. Its specify
delays are the tt Liberty's at transition index 3 and load index 3
(Characterisation, Verilog and CDL), and it prints the longest time from
a wave's last rail to the edge of done. Carry in is 0 in each of the
longest waves below.

=============================  ================================  ================================
Run                            Longest DATA wave                 Longest NULL wave
=============================  ================================  ================================
C, ``7cc2ef4``                 2.643 ns (a = 6, b = 9), 9%       2.606 ns (a = 10, b = 12), 2%
                               above OpenSTA's tt figure         above OpenSTA's tt figure
RC, ``5b063e2``                2.869 ns (a = 10, b = 5), 6%      2.827 ns (a = 10, b = 12), 0.2%
                               above OpenSTA's tt figure         above OpenSTA's tt figure
=============================  ================================  ================================

The two agree to well within a factor of 2 on both netlists, but the
DATA and NULL figures lie too close together for the comparison to show
the two edges exchanged. ``tests/test_latency.py`` runs
``block/latency.tcl`` on the built database and checks that both corners
give both waves, the slow corner the slower, and that a platform without
Liberty and an output with no path each fail.

``signoff run signoff/galder.toml`` passes the routed check in the same
run: the slice uses every row cell, and its merged GDS is clean in
KLayout's and Magic's DRC and matches the database in LVS. Timing,
antennas and density of the block are not checked, as ``signoff`` notes.
