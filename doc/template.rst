Row template
============

Every Galder cell is one row high and a whole number of ``galder_core``
sites wide. Gates stand on a 0.48 um column pitch with the diffusion
contacts half way between them, the n row lies below a middle channel and
the p row above it, and signals are wired in li1 and met1 on a fixed grid.
The values below are held in ``tech/template.toml``, which the synthesiser
reads, and the kit rule that fixes each one is named beside it. Lengths are
in um, with y measured from the VGND edge of the row and x from the left
edge of the cell.

Site and rails
--------------

=====================  ==========================================================
Item                   Value
=====================  ==========================================================
SITE                   ``galder_core``, CLASS CORE, SYMMETRY Y, 0.48 by 3.33,
                       in ``lef/galder_site.lef``
Cell width             (gate columns + 2 + extra columns) sites
VGND rail              met1 from y = -0.24 to 0.24 over li1 from -0.085 to 0.085
VPWR rail              met1 from y = 3.09 to 3.57 over li1 from 3.245 to 3.415
met1 rail width        0.48, centred on the row edge
Rail mcons             0.17 square at x = 0.24 + 0.48k, one a site, on both rails
=====================  ==========================================================

Both rails run the full width of the cell, so abutted cells join them and
flipped rows share them.

Routing grid
------------

==================  ===============================================================
Item                Value
==================  ===============================================================
met1 tracks         horizontal at y = 0.185 + 0.37k for k = 0 to 8; tracks 0 and 8
                    lie under the rails, tracks 1 to 7 are free
met1 wire in cell   0.23 wide, so that an mcon is enclosed by 0.03 (m1.4); an mcon
                    landing is 0.29 long for the 0.06 end enclosure (m1.5)
li1 grid            vertical lines at x = 0.24k for k = 1 to 2 x sites - 1, with
                    vertices on met1 tracks 1 to 7; lines are 0.17 wide (li.1)
li1 exclusion       lines 0.24 apart leave 0.07, under the 0.17 of li.3, so two
                    neighbouring grid columns never carry different nets at the
                    same height; gaps under 0.17 within one net are filled
Gate columns        x = 0.24 + 0.48k for k = 1 to the number of gate columns
Contact columns     x = 0.48k; a strap of li1 0.17 wide covers the contacts
Rail drops          li1 from track 1 to VGND and from track 7 to VPWR
==================  ===============================================================

The contacted gate pitch of the kit is 0.43 (gate 0.15, licon 0.17 and
0.055 on each side, licon.11), so the 0.48 column pitch leaves 0.08
between a contact and a gate.

Pins
----

Signal pins are on li1. Each signal port is given two li1 vertices, one
above the other on two met1 tracks and joined to its net, where an mcon
and a met1 landing fit beside every other net of the cell. The nets are
routed first and the pins placed beside the wiring, each where it adds
the fewest vertices and rules out the fewest that other nets could use.
A port that finds no place has its place kept free from the start of the
next routing pass, and where the nets no longer route around the places
kept, a last pass keeps every pin's place first. A pin on an input often
extends its gate pad up from track 3 to track 4. The LEF pin of a signal
holds all li1, mcon and met1 of its net. An inner net that benches probe, such as the dynamic
node Z, is named in the cell's options and labelled on its li1. The
power pins VPWR and VGND are the met1 rails with their mcons, their li1 is listed as OBS,
and VPB and VNB are given on nwell and pwell. Every other li1, mcon and met1
shape of the cell is OBS, so that a block's router keeps its own mcons
clear of the cell's (``doc/block.rst``).

Wells and implants
------------------

==================  =============================================================
Layer               Extent
==================  =============================================================
nwell               y from 1.665 to 3.52, x from -0.19 to width + 0.19
nsdm                y from -0.19 to 1.665, x from 0 to width
psdm                y from 1.665 to 3.52, x from 0 to width
==================  =============================================================

The edge at y = 1.665 is the same for every cell. The wells and implants
cross the row edges by 0.19, so that flipped rows merge them. The edge
keeps the p diffusion 0.265 inside the nwell (0.18 needed, difftap.8), the
n diffusion 0.655 outside it (0.34 needed, difftap.9), and the gate
contacts 0.285 below the psdm (0.11 needed, licon.9).

Diffusion rows
--------------

==============================  ======================================
Item                            Value
==============================  ======================================
n row                           from y = 0.27 up, tallest finger 0.74
p row                           down from y = 3.05, tallest finger 1.12
Gate poly                       0.15 wide, end caps 0.13 (poly.8), from
                                y = 0.14 to 3.18
Diffusion past an end contact   0.145 (0.06 licon enclosure, licon.5c)
Diffusion past a gate           at least 0.25 (poly.7)
Break between strips            two empty gate columns (difftap.3)
==============================  ======================================

A finger narrower than its row sits against the rail side of the row, so
that the channel stays as tall as the attempt allows. Where two fingers of
unequal width share a contact, the wider stops 0.25 past its own gate,
which leaves 0.08 to the poly of the narrower one (poly.4). Diffusion
contacts are 0.17 square at a 0.34 pitch (licon.2), centred in the room
that their strap may take: from y = 0.255 to 1.01 in the n row, which
keeps the strap 0.17 off the VGND rail and 0.155 below a gate pad on the
neighbouring column, and from y = 1.92 to 3.075 in the p row, which keeps
it 0.17 off track 4 and off the VPWR rail. Where a centred stack would
leave its strap short of every routing vertex, as a single contact in a
0.42 finger does, the stack moves by the least amount that puts one
vertex under the strap.

Fingers of one strip share their diffusion. A strip may hold an empty
column, over which the diffusion runs on with no gate, and two strips
whose end nets are the same net join in this way rather than break.

Gate contacts
-------------

A gate column has at most one poly contact, centred at y = 1.33, which
is 0.035 above track 3. The raise lets li1 on track 2 pass a pad on the
neighbouring column at the li.3 spacing, so that the n straps reach two
tracks. An mcon on track 3 still lies inside the pad. Its licon is 0.17
square, the poly pad is 0.27 wide and 0.33 tall (licon.8, licon.8a) and
the li1 over it is 0.17 wide and 0.33 tall (li.5), from y = 1.165 to
1.495. One npc band covers every poly contact of the cell with 0.1 to
spare, from y = 1.145 to 1.515. The contact lies 0.235 above the tallest
n finger (0.19 needed, licon.14) and 0.515 below the tallest p finger
(0.235 needed, licon.9 with psdm.5a). An n finger and a p finger in one
column share the contact and so must have the same gate.

Long gates
----------

A gate longer than 0.15 takes ``ceil((L + 0.33) / 0.48)`` gate columns,
so that each of its edges stays at least 0.165 from its contact column,
as a 0.15 gate does and as the 0.25 diffusion overhang of poly.7 needs
where a narrower neighbour shares the contact. An L of 0.3 to 0.63 takes
two columns and one of 0.635 to 1.11 takes three.

=====================  ==================================================
Item                   Value
=====================  ==================================================
Contact column         the middle column of the span, or the left one of
                       the two middle columns
Gate position          centred between its contacts, or moved just enough
                       to cover the 0.15 strip of its contact column
Poly                   the gate with its 0.13 end caps, and a 0.15 strip
                       from it to the poly pad
Other columns          free for the other row's gates, except where the
                       long poly comes nearer than 0.21 (poly.2) to their
                       pads; that happens only for n fingers wider than
                       0.52
=====================  ==================================================

Threshold implants
------------------

Low-threshold devices (``_lvt``) lie under lvtn and high-threshold ones
(``_hvt``) under hvtp. One rectangle covers each run of neighbouring
fingers of one implant in a strip, enclosing every gate by 0.18
(lvtn.4b). Where the implant changes inside a strip, the two gates are
one empty column apart: their channels are then 0.81 apart against the
0.415 of Magic's lvtn.3b, and the lvtn keeps 0.63 from the other gate
against the 0.18 of lvtn.3a in the KLayout deck.

An implanted finger stands back from the rail side of its row, so that
its implant ends 0.19 inside the row edge and flipped rows keep their
implants 0.38 apart (lvtn.2). In the n row the finger takes part of that
height back on the channel side: its gate may run up to y = 1.055, which
is 0.19 below the poly licons (licon.14) and 0.09 below their npc band
(npc.4), where a finger of the full row stops at 1.01.

==================  ========================  ===============================
Row                 Implanted finger          Tallest implanted finger
==================  ========================  ===============================
n                   from y = 0.37 up          0.685 (0.055 less than the row)
p                   down from y = 2.96        1.03 (0.09 less than the row)
==================  ========================  ===============================

A cell attempt that shortens a row shortens its implanted fingers by the
same amount, and a device is folded against the limit of its own
implant. An lvt pfet gate must be at least 0.35 long (poly.1b), and the
reader refuses a shorter one.

The probe cell ``tests/probes/NAND2LVTX1`` holds lvt fingers of the
tallest implanted height in both rows, 0.685 n and 1.03 p, and ``make
probe-check`` judges it in drc, lvs and abutment beside INVX1, DAND2X1
and TAP (``signoff/probes.toml``).

Widths that cannot be drawn
---------------------------

A device is drawn as equal fingers, each between the 0.42 floor and the
tallest finger of its row, so a width above that finger and below two
floors (0.84) cannot be folded. The reader refuses such a width, naming
the device, its model and the widths that can be drawn.

======================  ==============  ===================================
Device                  Tallest finger  Widths refused
======================  ==============  ===================================
nfet_01v8               0.74            over 0.74 and under 0.84
nfet_01v8_lvt           0.685           over 0.685 and under 0.84
pfet_01v8, _hvt, _lvt   1.12, 1.03      none
======================  ==============  ===================================

An lvt finger of the full n row, 0.74, ends no higher than y = 1.055,
so it starts at 0.315 or lower and needs its lvtn to within 0.135 of the
row edge (lvtn.4b). No drawing of that lvtn is legal wherever a block
places the cell, which is why the limit stands:

* Standing back 0.135 leaves 0.325 to the implant of a flipped row that
  stands back 0.19, and 0.27 to one that stands back 0.135, against the
  0.38 of lvtn.2.
* Reaching the row edge, so that it merges with the implant of the
  flipped row, is legal only where the two overlap by 0.38 or more or lie
  0.38 or more apart. Cells sit at any site, so implants of flipped rows
  can meet corner to corner or overlap by 0.03, which the kit's KLayout
  deck flags as lvtn.1a and lvtn.2, and an implant at the edge lies 0.19
  from one that stands back in the other row.
* A band of lvtn along the whole rail, as a library draws an implant
  that every cell carries, would lie 0.08 from the standard n gates of
  the flipped row, which start 0.27 from the edge, against the 0.18 of
  lvtn.3a.

``tests/test_implant_rules.py`` runs the kit's KLayout deck on the first
two arrangements and on the library's own, which it finds clean.

TAP
---

TAP is one site wide and holds no device. Its pins are VGND and VPWR, and
its schematic ``cells/TAP.spice`` has only those ports.

=============  ===========================================================
Shape          Extent
=============  ===========================================================
ptap           x from 0.135 to 0.345, y from 0.32 to 1.16, two licons,
               strapped in li1 down to VGND
ntap           x from 0.135 to 0.345, y from 2.17 to 3.01, two licons,
               strapped in li1 up to VPWR
nsdm           y from -0.19 to 0.19 and from 2.045 to 3.14
psdm           y from 0.19 to 1.285 and from 3.14 to 3.52
nwell          as in every cell
=============  ===========================================================

Tap licons have 0.12 of tap beyond them in y (licon.7). No implant lies
between y = 1.285 and 2.045, so the corners of the TAP implants stay 0.38
from the opposite implant of a neighbour (nsdm.1, psdm.1). Two TAPs side
by side keep their taps 0.27 apart (difftap.3).

Tap spacing in a block
----------------------

No diffusion may lie more than 15 from a tap of its well (LU.2 and LU.3).
A block places a TAP at each end of every row and between them at most
every 28 sites (13.44), which keeps every diffusion of the row within
13.44 of a tap.
The block platform's ``tapcell.tcl`` places them so (``doc/block.rst``),
and ``make block-check`` fails a row that breaks the spacing.
