Routed block
============

``block/smoke`` is a small hand-written structural netlist that places and
routes every row cell built so far, so that the row template is proven to
abut and route in OpenROAD before the library grows. It stands as the
``[routed]`` block of ``signoff/galder.toml`` until the adder slice
``block/ks4`` replaces it.

The netlist is one dual-rail carry stage. Two NCL2W111OF3X1 gates form the
true and false rails of the majority of a, b and c, two RNCL2W11OF2X1 gates
register them against the acknowledge, and two DAND2X1 gates, clocked by
the request, give the generate and kill terms of a and b. It is a test of
placement and routing only; no testbench drives it.

=========  =========  ===================================================
Port       Direction  Use
=========  =========  ===================================================
a_t, a_f   input      dual-rail operand a
b_t, b_f   input      dual-rail operand b
c_t, c_f   input      dual-rail carry in
req        input      request, CLK of both DAND2X1
rst_b      input      RESET_B of both RNCL2W11OF2X1
ack        input      acknowledge from the next stage, inverted by INVX1
co_t, co_f output     registered dual-rail carry
g_t        output     generate, a_t and b_t
k_t        output     kill, a_f and b_f
VPWR       inout      supply, met4 strap
VGND       inout      ground, met4 strap
=========  =========  ===================================================

==========  ==============  =============================================
Instance    Cell            Connections
==========  ==============  =============================================
u_cy_t      NCL2W111OF3X1   A a_t, B b_t, C c_t, Q cy_t
u_cy_f      NCL2W111OF3X1   A a_f, B b_f, C c_f, Q cy_f
u_ki        INVX1           A ack, Y ki
u_co_t      RNCL2W11OF2X1   A cy_t, B ki, RESET_B rst_b, Q co_t
u_co_f      RNCL2W11OF2X1   A cy_f, B ki, RESET_B rst_b, Q co_f
u_g_t       DAND2X1         CLK req, A a_t, B b_t, X g_t
u_k_t       DAND2X1         CLK req, A a_f, B b_f, X k_t
==========  ==============  =============================================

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
lef/, gds/              every cell as built in ``build/lef`` and
                        ``build/gds``
tracks.tcl              li1 and met1 tracks of ``doc/template.rst``; met2 to
                        met5 on the pitches of the kit's sky130hs platform
tapcell.tcl             TAP placement, below
pdn.tcl                 met1 followpins on the cells' rails, 1.6 um met4
                        straps at a 13.44 um pitch, supply pins on met4
lefdef.map              KLayout LEF/DEF layer map to the kit's GDS layers
======================  ===================================================

``tapcell.tcl`` puts a TAP at each end of every row and then one every 28
sites, row by row, as the template requires. OpenROAD's ``tapcell`` command
is not used, because its checkerboard treats alternate rows differently.
On a floorplan of three 52-site rows, a distance of 13.44 um left the middle
row with no TAP between its end taps, 51 sites apart. At 6.72 um every row
met the spacing, but the outer rows got a TAP every 14 sites, which leaves
no room for a 15-site cell.

Flow
----

``block/flow.tcl`` is plain OpenROAD Tcl, run by ``make block``:

1. Read the platform and the netlist, tie VPWR and VPB to VPWR and VGND
   and VNB to VGND, and mark every instance dont_touch.
2. Floorplan from the block's utilisation and aspect ratio, tracks, taps
   and the power grid, then pins on met2 and met3.
3. Global placement without timing, detailed placement, and TAP as filler.
4. Global routing and detailed routing on met1 to met4. The flow fails if
   the detailed router leaves any violation.
5. Write ``6_final.odb``, ``6_final.def``, ``6_final.v`` and the figures in
   ``block.txt``.

``block/merge_gds.py`` then streams the DEF out with KLayout, puts each
cell's own GDS in place of its LEF view, and writes ``6_final.gds``. Ports
are drawn on their metal, on the pin datatype and with a label.

The flow contains no repair, resizing, buffering, pin swapping or timing
step. TAP also fills the gaps between cells, which keeps the wells and
implants of each row whole. FILL1 is drawn now, but the smoke flow does
not place it.

OpenROAD-flow-scripts was tried on the same netlist and platform and is
not used. With no Liberty, its synthesis step stops when it writes the
SDC (STA-2141, no Liberty libraries found). With the kit's sky130hs
Liberty loaded only to satisfy that step, it stops at ``repair_timing`` in
the floorplan and at ``repair_design`` after placement (RSZ-0022, no
buffers found) and at clock tree synthesis (RSZ-0110). It reached a clean
``6_final.gds`` only after hooks redefined the flow's repair and clock tree
procedures, in about 75 s against the plain flow's few seconds. A flow that
has to be patched to keep from repairing the netlist is a poor guard of the
netlist, so ORFS waits for the cells' own Liberty.

Netlist comparison
------------------

``make block-check`` dumps, with ``block/dump.tcl``, the hand netlist as
OpenROAD links it and the final database, and ``galder blockcheck``
compares the two. It fails on any difference in ports and their
directions, instances, masters or signal connections, on an instance
that the flow added other than TAP, on a supply pin off its rail, on an
unplaced instance, and on a row without a TAP at each end or with two TAPs
more than 28 sites apart. ``signoff``'s routed check compares LVS with the
database itself, so it cannot see a netlist that the flow rewrote.

The planted fault ``block_connection_changed`` (``tests/faults/
block_connection.tcl``) moves pin B of u_co_t from ki to ack in the copy's
database, and ``make block-check`` must then report that pin. It runs as a
``[[fault]]`` of ``signoff/galder.toml``.

Results
-------

From the CI run on commit ``c245f2d``, a clean clone run as
``taskset -c 0,1 bash .ci/run`` on two cores:

===============================  ==========================================
Figure                           Value
===============================  ==========================================
die                              25.605 x 14.800 um
core                             21.120 x 6.660 um, 2 rows of 44 sites
cells                            7 (2 DAND2X1, 1 INVX1, 2 NCL2W111OF3X1,
                                 2 RNCL2W11OF2X1)
TAP instances                    15 (6 taps, 9 filler)
cell area                        116.683 um2
utilisation, taps left out       0.8295
wire                             180 um (84 um met1, 96 um met2), 48 vias
detailed routing violations      0
OpenROAD flow                    2.7 s
``make block`` on two cores      4 s, GDS stream-out included
===============================  ==========================================

The cell area checks by hand: the seven cells are 15 + 15 + 12 + 12 + 8 +
8 + 3 = 73 sites of 0.48 x 3.33 um, 116.68 um2, and the core of 21.12 x
6.66 um is 140.66 um2, which gives 0.8295.

``signoff run signoff/galder.toml`` passes the routed check (DRC in
KLayout and Magic, and LVS of the merged GDS against the database) for
INVX1, TAP, DAND2X1, RNCL2W11OF2X1 and NCL2W111OF3X1 in the same run. The
six cells not drawn yet stand on ``signoff/pending`` as
``galder:routed:CELL``, and the adder slice as ``plan:block:ks4``. Timing,
antennas and density of the block are not checked, as ``signoff`` notes.
