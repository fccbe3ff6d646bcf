Cells
=====

The library holds eleven cells on the 3.33 um row of ``doc/template.rst``.
The netlists are in ``cells/``, and each cell's options file beside its
netlist gives its pin directions and its logic. Models are the kit's
``sky130_fd_pr__`` devices, and widths and lengths are in um. A device
wider than the largest finger of its row (0.74 for an nfet, 0.685 for an
lvt nfet, 1.12 for a pfet) is drawn as equal fingers, given in the tables
as the count times the finger width.

=============  ==================  ==============================================  =======
Cell           Pins                Function                                        Style
=============  ==================  ==============================================  =======
INVX1          A, Y                Y = !A                                          static
INVX4          A, Y                Y = !A                                          static
BUFX2          A, X                X = A                                           static
TIEHILO        HI, LO              HI = 1, LO = 0                                  static
TAP                                ntap to VPWR, ptap to VGND
FILL1                              rails and nwell, one site
DAND2X1        A, B, CLK, X        X = CLK & A & B, held while CLK is high         dynamic
DAND2X2        A, B, CLK, X        as DAND2X1, twice the drive                     dynamic
RNCL2W11OF2X1  A, B, RESET_B, Q    2-of-2 NCL with reset                           dynamic
NCL2W111OF3X1  A, B, C, Q          2-of-3 NCL                                      dynamic
INCL1W11OF2X2  A, B, Q             Q = !(A | B), lvt pull-down                     static
=============  ==================  ==============================================  =======

Every cell also has the supply pins VPWR and VGND, and every cell with
devices the body pins VPB and VNB, which TAP ties in a block.

Static cells
------------

INVX1 and INVX4 are inverters, INVX4 with four fingers of each of INVX1's
devices. BUFX2 is an input inverter driving an output inverter of twice
INVX1's drive, through the inner net AN.

=====  ======  ===================  =========  ==========  ====
Cell   Device  Role                 Model      W           L
=====  ======  ===================  =========  ==========  ====
INVX1  XMN     pull-down            nfet_01v8  0.74        0.15
INVX1  XMP     pull-up              pfet_01v8  1.12        0.15
INVX4  XMN     pull-down            nfet_01v8  4 x 0.74    0.15
INVX4  XMP     pull-up              pfet_01v8  4 x 1.12    0.15
BUFX2  XMN1    input inverter, AN   nfet_01v8  0.64        0.15
BUFX2  XMP1    input inverter, AN   pfet_01v8  0.97        0.15
BUFX2  XMN2    output inverter, X   nfet_01v8  2 x 0.74    0.15
BUFX2  XMP2    output inverter, X   pfet_01v8  2 x 1.12    0.15
=====  ======  ===================  =========  ==========  ====

TIEHILO ties HI to 1 and LO to 0 through its two devices, so that no gate
that it feeds is wired to a rail. XMP, gated by LO, pulls HI up, and XMN,
gated by HI, pulls LO down. The pair settles to that state from power-up,
because no other state is held: nothing pulls LO up and nothing pulls HI
down. The kit's conb_1 does the same with two poly resistors, which the
synthesiser does not draw.

=======  ======  ============  =========  ====  ====
Cell     Device  Role          Model      W     L
=======  ======  ============  =========  ====  ====
TIEHILO  XMP     HI, gate LO   pfet_01v8  0.42  0.15
TIEHILO  XMN     LO, gate HI   nfet_01v8  0.42  0.15
=======  ======  ============  =========  ====  ====

INCL1W11OF2X2 is the inverted 1-of-2 NCL gate, a NOR2 of twice INVX1's
drive. Q falls when A or B rises, and rises when both are 0. The pull-down
pair is lvt, as the evaluate networks of the dynamic gates are, so that
the DATA edge (Q falling) is the fast one. The two networks are
complementary, so Q is driven in every state and the gate needs no
keeper.

=============  ======  ===============  =============  ========  ====
Cell           Device  Role             Model          W         L
=============  ======  ===============  =============  ========  ====
INCL1W11OF2X2  XMPA    pull-up, A       pfet_01v8      3 x 1.12  0.15
INCL1W11OF2X2  XMPB    pull-up, B       pfet_01v8      3 x 1.12  0.15
INCL1W11OF2X2  XMNA    pull-down, A     nfet_01v8_lvt  2 x 0.64  0.15
INCL1W11OF2X2  XMNB    pull-down, B     nfet_01v8_lvt  2 x 0.64  0.15
=============  ======  ===============  =============  ========  ====

XMPA lies between VPWR and pa and XMPB between pa and Q.

Tap and filler
--------------

TAP is one site with an ntap tied to VPWR and a ptap tied to VGND, and its
place in a row is set by the tap distance of ``doc/template.rst``. FILL1
is one site of rails and nwell with no device, diffusion or implant, and
fills the gaps that placement leaves. Its LEF class is CORE SPACER. The
implants of the cells on either side end at their own edges, so a gap of
one site leaves 0.48 between them, above the 0.38 spacing of nsdm and
psdm. Neither cell has logic or timing. Both stand in the Liberty files
with area and supply pins only, and their Verilog modules have no ports,
so that a netlist with physical cells still reads. The signoff
configuration gives each a reason in place of the logic and arcs checks.

Dynamic cells
-------------

DAND2X1, DAND2X2, RNCL2W11OF2X1 and NCL2W111OF3X1 are keeper-based dynamic
cells. Each has one dynamic node, Z, from which an output inverter drives
the output. A pfet network pulls Z high, a network of lvt nfets pulls it
low, and a keeper pfet gated by the output holds it high while both
networks are off.

DAND2X1
~~~~~~~

DAND2X1 is a footed domino AND2, X = CLK & A & B. While CLK is low, XMPC
precharges Z and the foot is off. While CLK is high, Z discharges through
the stack when A and B are both 1, and the keeper holds it high
otherwise. A and B must rise monotonically while CLK is high. The output
inverter is skewed toward the rising edge of X.

======  ==========================  =============  ====  ====
Device  Role                        Model          W     L
======  ==========================  =============  ====  ====
XMPC    precharge, CLK              pfet_01v8      0.42  0.15
XMPK    keeper, X                   pfet_01v8      0.42  0.5
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.42  0.15
XMNB    evaluate, B, sa to sb       nfet_01v8_lvt  0.42  0.15
XMNF    foot, CLK, sb to VGND       nfet_01v8_lvt  0.42  0.15
XMPO    output inverter             pfet_01v8      1.12  0.15
XMNO    output inverter             nfet_01v8      0.42  0.15
======  ==========================  =============  ====  ====

DAND2X2
~~~~~~~

DAND2X2 is DAND2X1 with twice the output drive. The larger output
inverter loads Z, so the evaluate stack, the precharge pfet and the
keeper length are sized for it (see Sizing).

======  ==========================  =============  ========  ====
Device  Role                        Model          W         L
======  ==========================  =============  ========  ====
XMPC    precharge, CLK              pfet_01v8      1.12      0.15
XMPK    keeper, X                   pfet_01v8      0.42      0.63
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.64      0.15
XMNB    evaluate, B, sa to sb       nfet_01v8_lvt  0.64      0.15
XMNF    foot, CLK, sb to VGND       nfet_01v8_lvt  0.64      0.15
XMPO    output inverter             pfet_01v8      2 x 1.12  0.15
XMNO    output inverter             nfet_01v8      2 x 0.42  0.15
======  ==========================  =============  ========  ====

RNCL2W11OF2X1
~~~~~~~~~~~~~

RNCL2W11OF2X1 is a 2-of-2 NCL gate with an active-low reset. Q is 0 while
RESET_B is 0, becomes 1 when A and B are both 1, becomes 0 when both are
0, and holds otherwise. The series pfets of A and B precharge Z in the
NULL wave, and the stack of A and B over the RESET_B foot discharges it.
The hold-low path (XMNQ in series with XMNHA or XMNHB, through the foot)
holds Z low after a set while one input is still 1. It opens when both
inputs are 0 and during reset, so it never fights the precharge stack or
the reset pull-up XMPR.

======  ==========================  =============  ====  ====
Device  Role                        Model          W     L
======  ==========================  =============  ====  ====
XMPA    precharge, A, VPWR to pa    pfet_01v8      1.12  0.15
XMPB    precharge, B, pa to Z       pfet_01v8      1.12  0.15
XMPR    reset pull-up, RESET_B      pfet_01v8      0.64  0.15
XMPK    keeper, Q                   pfet_01v8      0.42  0.63
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.64  0.15
XMNB    evaluate, B, sa to sf       nfet_01v8_lvt  0.64  0.15
XMNF    foot, RESET_B, sf to VGND   nfet_01v8_lvt  0.64  0.15
XMNQ    hold low, Q, Z to hq        nfet_01v8      0.42  0.3
XMNHA   hold low, A, hq to sf       nfet_01v8      0.42  0.15
XMNHB   hold low, B, hq to sf       nfet_01v8      0.42  0.15
XMPO    output inverter             pfet_01v8      1.12  0.15
XMNO    output inverter             nfet_01v8      0.74  0.15
======  ==========================  =============  ====  ====

NCL2W111OF3X1
~~~~~~~~~~~~~

NCL2W111OF3X1 is a 2-of-3 NCL gate. Q becomes 1 when two or more inputs
are 1, becomes 0 when all three are 0, and holds otherwise. The series
pfets of A, B and C precharge Z in the NULL wave, and the evaluate
network A (B + C) + B C discharges it. The hold-low path is XMNQ in
series with any of XMNHA, XMNHB and XMNHC, and it opens when every input
is 0.

======  ==========================  =============  ====  ====
Device  Role                        Model          W     L
======  ==========================  =============  ====  ====
XMPA    precharge, A, VPWR to pa    pfet_01v8      1.6   0.15
XMPB    precharge, B, pa to pb      pfet_01v8      1.12  0.15
XMPC    precharge, C, pb to Z       pfet_01v8      1.12  0.15
XMPK    keeper, Q                   pfet_01v8      0.42  0.63
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.55  0.15
XMNAB   evaluate, B, sa to VGND     nfet_01v8_lvt  0.55  0.15
XMNAC   evaluate, C, sa to VGND     nfet_01v8_lvt  0.55  0.15
XMNB    evaluate, B, Z to sb        nfet_01v8_lvt  0.55  0.15
XMNBC   evaluate, C, sb to VGND     nfet_01v8_lvt  0.55  0.15
XMNQ    hold low, Q, Z to hq        nfet_01v8      0.42  0.3
XMNHA   hold low, A, hq to VGND     nfet_01v8      0.42  0.15
XMNHB   hold low, B, hq to VGND     nfet_01v8      0.42  0.15
XMNHC   hold low, C, hq to VGND     nfet_01v8      0.42  0.15
XMPO    output inverter             pfet_01v8      0.74  0.15
XMNO    output inverter             nfet_01v8      0.74  0.15
======  ==========================  =============  ====  ====

Sizing
------

The cells are sized in SPICE with the decks under ``benches/sizing/``.
INVX1 has no deck. Its devices are one finger each at the largest width
of their rows, 0.74 for the nfet and 1.12 for the pfet, and TAP and FILL1
hold no device. The decks of INVX4, BUFX2 and INCL1W11OF2X2 and the study
of DAND2X2 run at the slow corner, ss at 1.60 V. Each holds the candidate
sizes as parametrised copies of the cell beside the netlist of
``cells/``, and its collector applies the choice rule and marks the
candidate that the cell carries. The deck of TIEHILO runs its one size.
The decks of DAND2X1, RNCL2W11OF2X1 and NCL2W111OF3X1 hold no candidates.
They run the margin vectors on the cell's own netlist at ss and tt
(Margins below), and the rule of DAND2X1 and the NCL gates below is
applied to those figures.
The figures of the static cells and of DAND2X2 below come from ``make
sizing-static`` and ``make sizing-study``, run on 2026-12-21 at commit
65f0c71.

Static cells
~~~~~~~~~~~~

``make sizing-static`` runs ``benches/sizing/CELL_ss.spice`` for INVX4,
BUFX2, INCL1W11OF2X2 and TIEHILO on the schematic netlists at 100 and
-40 C, and ``benches/sizing/static.py`` writes
``benches/sizing/results_static.txt``. In the FO4 chain the cell is driven
by a copy of itself and drives four copies on A, with B at 0 V for
INCL1W11OF2X2. BUFX2 is timed instead from the input of an INVX1 that
drives A to X, which drives four BUFX2 of the same size, so that a larger
input inverter pays for its own load. Every net between cells carries
3 fF of wire and each inner net (AN, pa) 0.3 fF. The input at the head
of the chain is a 100 ps ramp from 20 to 80 %, and delays run from 50 %
to 50 %. A candidate's slower edge is the slower of rise and fall at both
temperatures, which at 1.60 V is the pfet edge at -40 C. The rule takes
the narrowest candidate, in sites and then in fingers, whose slower edge
is within 10 % of the fastest candidate's, and the faster of two that tie
on both.

=============  =========================  =======  =====  ===========  ============
Cell           Candidate                  Fingers  Sites  Slower edge  Over fastest
=============  =========================  =======  =====  ===========  ============
INVX4          p 3 x 0.985 (2.96)         7        6      107.9 ps     19.1 %
INVX4          p 3 x 1.12 (3.36)          7        6      101.7 ps     12.2 %
INVX4          p 4 x 0.94                 8        6      96.9 ps      7.0 %
INVX4          p 4 x 1.00                 8        6      94.5 ps      4.3 %
INVX4          p 4 x 1.12, chosen         8        6      90.6 ps      0
BUFX2          AN 0.42 / 0.64             6        5      238.3 ps     3.9 %
BUFX2          AN 0.52 / 0.79             6        5      231.2 ps     0.8 %
BUFX2          AN 0.64 / 0.97, chosen     6        5      229.4 ps     0
BUFX2          AN 0.74 / 1.12             6        5      230.6 ps     0.6 %
INCL1W11OF2X2  p 2 x 1.12 each            8        6      220.9 ps     26.0 %
INCL1W11OF2X2  p 3 x 1.12 each, chosen    10       8      190.6 ps     8.7 %
INCL1W11OF2X2  p 4 x 1.12 each            12       10     175.3 ps     0
=============  =========================  =======  =====  ===========  ============

The nfets of INVX4 stay at 4 x 0.74, the largest n finger, and those of
INCL1W11OF2X2 at 2 x 0.64 lvt each, the largest lvt finger when they were
sized (the template has since drawn lvt fingers up to 0.685). Their falling edges
are well under the rising ones (59.0 against 81.5 ps for INVX4 and 94.8
against 157.5 ps for INCL1W11OF2X2, both at 100 C), so the candidates
vary the pfets. The rise of INCL1W11OF2X2 goes through two pfets in series, which
is why its pfets have three fingers where its nfets have two. Three of
the BUFX2 candidates lie within 1 % of each other, so its input inverter
is chosen by the rule rather than by a clear optimum.

TIEHILO keeps the smallest devices, 0.42 by 0.15. Its deck loads HI and
LO with ten INVX1 inputs and 3 fF each and ramps VPWR from 0 to 1.60 V in
1 us. HI and LO settle within 1 % of their rails 0.99 us and 0.61 us
after the ramp starts at 100 C, and 0.99 us and 0.94 us at -40 C, and
from 2 to 10 us they stay within 1 uV of them. In the first 2 us LO
rises as far as 462 mV at 100 C and 652 mV at -40 C. The deck does not
measure the supply level at which the two outputs part.

DAND2X2
~~~~~~~

``make sizing-study`` runs ``benches/sizing/dand2x2_study.spice`` at 100
and -40 C on a parametrised copy of DAND2X2 with the diffusion areas of
its layout and 1.5 fF on Z, and ``benches/sizing/dand2x2_study.py``
writes ``benches/sizing/results_dand2x2_study.txt``. The cell is loaded
by four A inputs of the same sizes and 3 fF of wire. The evaluate delay
runs from CLK rising to X rising and the precharge delay from CLK falling
to X falling, with A and B at 1, and the slower of the two at both
temperatures is the figure to minimise. Contention and hold run as in the
margin decks. The rule keeps the points whose contention is within 80 %
of its 200 ps limit and whose hold meets 0.9 VDD, takes those within 5 %
of the fastest, and of these the narrowest (precharge width plus the
three evaluate widths, then the keeper's columns), then the fastest.

=========  ========  ======  ===========  ==========  ==========================
Precharge  Evaluate  Keeper  Slower edge  Contention  Verdict
=========  ========  ======  ===========  ==========  ==========================
any        0.42      any     273 to 329   160 to 188  contention over 160 ps
0.42       0.64      0.63    363          112         pass
0.64       0.64      0.63    273          113         pass
0.84       0.64      0.63    226          114         pass
1.12       0.64      0.50    206          118         pass, within 5 %
1.12       0.64      0.63    205          116         chosen
1.12       0.64      1.00    208          115         pass, within 5 %
=========  ========  ======  ===========  ==========  ==========================

Delays are in ps. Up to a precharge of 0.84 the precharge edge is the
slower one, because Z carries the doubled output inverter. At 1.12, the
largest single pfet finger, evaluate is the slower edge (205 ps at 100 C
against 193 ps for precharge at -40 C). A 0.42 stack misses the contention bound with every
precharge and keeper. The keeper length barely moves either edge, and
0.63 is the longest that fits in two columns. Hold reads 1.600 V on
every point where it ran, which includes the weakest keeper with the
widest stack. The wider precharge pfet adds to the CLK pin's load, which
the rule does not weigh.

DAND2X1 and the NCL gates
~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes are set on the extracted netlist. Each delay (release and
contention) is held within 80 % of its limit, 320 ps and 160 ps, at
every point that the decks run, and every other row must meet its limit
in both modes of the decks. Among the sizes that do, the narrowest cell
is taken. The release of NCL2W111OF3X1 with A last is the exception. At
the sizes kept, which hold the cell at 15 sites, it takes 82 % of its
limit at ss and -40 C in the run of ``make sizing-extracted`` at commit
``65f0c71`` (``benches/sizing/results_extracted.txt``).

Keepers and hold-low nfets are 0.42 wide. A gate of length L takes
ceil((L + 0.33) / 0.48) columns, so 0.63 is the longest gate that fits
in two. The keepers of the NCL gates are at that length, which weakens
them against the evaluate network at no cost in area. XMNQ stays at 0.3,
the shortest allowed for it, because its channel is
charged with Z during a release and a longer gate slows it. The output
inverters of DAND2X1 and RNCL2W11OF2X1 keep the drive of INVX1, skewed
toward the rising output in DAND2X1. DAND2X1 keeps every size, because
its slowest contention on the extracted netlist is already within 80 %
of the limit.

The release of NCL2W111OF3X1 with A falling last is the slowest row.
XMPA first charges pa and pb, and XMPC then charges Z from pb. Until Q
falls, XMNQ is on, so Z also carries hq and the channel of XMNQ. XMPA is
therefore the device that is widened, to 1.6 drawn as two fingers of
0.8. XMPB and XMPC stay single fingers of 1.12, because a folded XMPB
adds junctions to pa and pb and a folded XMPC adds its drain to Z. The
output inverter loads Z, so XMPO is narrowed to 0.74, at the cost of
drive on the rising Q. The evaluate nfets are at 0.55, which keeps the
contention with B last within 80 % of its limit without the junction
capacitance that wider ones add to Z. The figures of these sizes are
the extracted rows of NCL2W111OF3X1 under Margins.

In RNCL2W11OF2X1, XMPR alone charges Z in the reset release, so it is
widened to 0.64. The precharge pair is at 1.12, the largest single pfet
finger, and the evaluate stack, three in series with B in the middle, is
at 0.64, the largest lvt finger. The cell stays 12 sites wide.

Margins
-------

The figures are design runs, not the signoff benches, whose figures are
in ``doc/margins.rst``. Each cell has one
deck for ss at 1.60 V and one for tt at 1.80 V, and each deck runs every
vector at -40, 25 and 100 C. Only hold_low and release are required at
all three temperatures, and the other rows at ss 100 C and tt -40 C.

The decks run in two modes and are shared between them. ``make sizing``
runs them on the schematic netlists of ``cells/`` and writes
``benches/sizing/results.txt``. ``make sizing-extracted`` runs them on
``build/extracted/CELL.spice``, which ``signoff extract`` writes from the
layout, and writes ``benches/sizing/results_extracted.txt``. Make writes
a ``netlist.inc`` into each run folder, which names the netlist and sets
the lumped estimate. The schematic has no junction or wire capacitance,
so in that mode the benches add 1.5 fF from Z to ground and 0.3 fF on
each internal node of the pfet, nfet and hold-low stacks. In the
extracted mode the estimate is zero. Both modes put a 5 fF load on the
output, and 10 fF on that of DAND2X2. Inputs are straight ramps of 100 ps from 20 to 80 %. A delay
runs from the 0.5 VDD point of the input that switches last to that of
Z, and Z is probed on the cell's own net.

The figures below come from both targets, run on 2026-12-21 on the
netlists and layouts of commit 65f0c71, with the sizes of this document.

Vectors
~~~~~~~

The vector of a row is named by its inputs. In hold and hold_low the
named input is the one at 1, in release it is the one that falls last,
and in contention the first letter rises 1 ns before the second.
charge_sharing_out is the largest output over the charge_sharing window.
DAND2X2 runs the vectors of DAND2X1.

=============  ==================  ========  ==============================================
Cell           Row                 Vectors   Sequence
=============  ==================  ========  ==============================================
DAND2X1        ``hold``            ab        precharge, then CLK high with A and B at
                                             0.2 VDD for 1 ms
DAND2X1        ``charge_sharing``  a         evaluate with A and B, A and B fall,
                                             precharge, CLK rises, then A rises alone
                                             onto the discharged sa
DAND2X1        ``contention``      ab, ba    CLK high, then the two inputs
RNCL2W11OF2X1  ``hold``            a, b      reset, then one input at 1 and the other at
                                             0.2 VDD for 1 ms
RNCL2W11OF2X1  ``hold_low``        a, b      set by A and B, then the other input to 0 V
                                             for 1 ms
RNCL2W11OF2X1  ``release``         ab, ba    set, then the inputs fall 2 ns apart
RNCL2W11OF2X1  ``release``         reset     set, then RESET_B falls with A and B at 1
RNCL2W11OF2X1  ``charge_sharing``  a         a DATA wave, B falls before A, then A rises
                                             alone onto the discharged sa
RNCL2W11OF2X1  ``contention``      ab, ba    RESET_B high, then the two inputs
NCL2W111OF3X1  ``hold``            a, b, c   NULL, then one input at 1 and the other two
                                             at 0.2 VDD for 1 ms
NCL2W111OF3X1  ``hold_low``        a, b, c   set by all three, then the other two to 0 V
                                             for 1 ms
NCL2W111OF3X1  ``release``         a, b, c   set by all three, the other two fall, then
                                             the last 2 ns later
NCL2W111OF3X1  ``charge_sharing``  a, b      a DATA wave on all three, NULL, then A alone
                                             onto sa or B alone onto sb
NCL2W111OF3X1  ``contention``      ab to cb  two inputs in each order, the third at 0
=============  ==================  ========  ==============================================

The function row runs one sequence per cell and counts the samples at
which the output differs from the function above. DAND2X1 is sampled at
the end of each precharge and evaluate for AB = 00, 01, 10 and 11, with
X held at 1 after the inputs fall and held at 0 during a long evaluate
with A alone. RNCL2W11OF2X1 runs 20 steps of 3 ns that pass through every
input combination in both held states and assert reset with each input
combination. NCL2W111OF3X1 runs 17 steps of 3 ns through all eight input
combinations, each single input from NULL and from DATA.

Figures
~~~~~~~

Voltages are in V and delays in ps. VDD is 1.60 V at ss and 1.80 V at tt.
Every figure meets its limit in both modes. On the extracted netlist the
slowest are the release of NCL2W111OF3X1 with A last and the reset
release of RNCL2W11OF2X1, both at ss and -40 C, and the contention with
B last of both NCL gates at ss and 100 C. The lumped estimate of the
schematic mode is optimistic by about a third on the release, so the
schematic figures can rank sizes but not judge them.

DAND2X1, extracted:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                ab      1.600   1.600   1.600   1.800   1.800   1.800   >= 0.9 VDD
``charge_sharing``      a       1.562   1.560   1.561   1.769   1.768   1.769   >= 0.7 VDD
``charge_sharing_out``  a       0.002   0.003   0.003   0.002   0.002   0.003   <= 0.1 VDD
``contention``          ab      102     116     135     71      80      91      <= 200 ps
``contention``          ba      97      110     128     72      80      90      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

DAND2X1, schematic:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                ab      1.600   1.600   1.600   1.800   1.800   1.800   >= 0.9 VDD
``charge_sharing``      a       1.545   1.542   1.544   1.747   1.745   1.746   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001   0.001   0.001   0.001   0.001   <= 0.1 VDD
``contention``          ab      103     117     137     73      81      92      <= 200 ps
``contention``          ba      97      110     127     73      80      90      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

DAND2X2, extracted:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                ab      1.600   1.600   1.600   1.800   1.800   1.800   >= 0.9 VDD
``charge_sharing``      a       1.557   1.555   1.556   1.762   1.761   1.763   >= 0.7 VDD
``charge_sharing_out``  a       0.002   0.002   0.002   0.001   0.002   0.002   <= 0.1 VDD
``contention``          ab      95      105     119     69      76      85      <= 200 ps
``contention``          ba      91      100     113     69      76      84      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

DAND2X2, schematic:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                ab      1.600   1.600   1.600   1.800   1.800   1.800   >= 0.9 VDD
``charge_sharing``      a       1.550   1.545   1.548   1.748   1.747   1.749   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001   0.001   0.001   0.001   0.001   <= 0.1 VDD
``contention``          ab      89      98      110     65      71      79      <= 200 ps
``contention``          ba      85      93      103     64      70      78      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

RNCL2W11OF2X1, extracted:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                a       1.599   1.599   1.599   1.799   1.799   1.798   >= 0.9 VDD
``hold``                b       1.600   1.600   1.600   1.800   1.800   1.798   >= 0.9 VDD
``hold_low``            a       0.001   0.001   0.001   0.000   0.001   0.001   <= 0.1 VDD
``hold_low``            b       0.000   0.000   0.000   0.000   0.000   0.000   <= 0.1 VDD
``release``             ab      224     195     169     146     134     121     <= 400 ps
``release``             ba      248     218     190     163     149     134     <= 400 ps
``release``             reset   251     219     190     164     151     138     <= 400 ps
``charge_sharing``      a       1.599   1.598   1.598   1.799   1.799   1.799   >= 0.7 VDD
``charge_sharing_out``  a       0.003   0.004   0.005   0.003   0.003   0.004   <= 0.1 VDD
``contention``          ab      111     126     144     81      90      102     <= 200 ps
``contention``          ba      98      109     122     73      80      88      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

RNCL2W11OF2X1, schematic:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                a       1.599   1.598   1.598   1.799   1.799   1.798   >= 0.9 VDD
``hold``                b       1.600   1.600   1.600   1.800   1.800   1.798   >= 0.9 VDD
``hold_low``            a       0.001   0.001   0.001   0.000   0.001   0.001   <= 0.1 VDD
``hold_low``            b       0.000   0.000   0.000   0.000   0.000   0.000   <= 0.1 VDD
``release``             ab      166     145     125     114     103     93      <= 400 ps
``release``             ba      196     172     150     133     121     109     <= 400 ps
``release``             reset   205     178     155     139     127     116     <= 400 ps
``charge_sharing``      a       1.593   1.593   1.594   1.790   1.792   1.795   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.002   0.002   0.001   0.001   0.002   <= 0.1 VDD
``contention``          ab      90      100     114     66      73      83      <= 200 ps
``contention``          ba      80      87      95      59      64      71      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

NCL2W111OF3X1, extracted:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                a       1.599   1.599   1.599   1.799   1.799   1.797   >= 0.9 VDD
``hold``                b       1.600   1.599   1.599   1.800   1.799   1.797   >= 0.9 VDD
``hold``                c       1.600   1.600   1.600   1.800   1.800   1.797   >= 0.9 VDD
``hold_low``            a       0.002   0.002   0.004   0.001   0.001   0.002   <= 0.1 VDD
``hold_low``            b       0.000   0.001   0.001   0.000   0.000   0.001   <= 0.1 VDD
``hold_low``            c       0.000   0.000   0.000   0.000   0.000   0.000   <= 0.1 VDD
``release``             a       327     286     249     208     190     173     <= 400 ps
``release``             b       308     267     232     196     178     161     <= 400 ps
``release``             c       258     221     189     163     147     132     <= 400 ps
``charge_sharing``      a       1.598   1.596   1.595   1.797   1.796   1.796   >= 0.7 VDD
``charge_sharing``      b       1.599   1.599   1.599   1.800   1.799   1.799   >= 0.7 VDD
``charge_sharing_out``  a       0.003   0.004   0.004   0.003   0.003   0.004   <= 0.1 VDD
``charge_sharing_out``  b       0.004   0.004   0.005   0.003   0.004   0.004   <= 0.1 VDD
``contention``          ab      106     119     135     78      86      97      <= 200 ps
``contention``          ba      99      110     123     75      82      91      <= 200 ps
``contention``          ac      94      103     114     67      73      81      <= 200 ps
``contention``          ca      88      94      102     65      69      75      <= 200 ps
``contention``          bc      92      101     112     66      72      80      <= 200 ps
``contention``          cb      87      94      102     64      69      75      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

NCL2W111OF3X1, schematic:

======================  ======  ======  ======  ======  ======  ======  ======  ==========
Row                     Vector  ss -40  ss 25   ss 100  tt -40  tt 25   tt 100  Limit
======================  ======  ======  ======  ======  ======  ======  ======  ==========
``hold``                a       1.598   1.598   1.598   1.799   1.798   1.796   >= 0.9 VDD
``hold``                b       1.599   1.599   1.598   1.799   1.799   1.796   >= 0.9 VDD
``hold``                c       1.600   1.600   1.600   1.800   1.800   1.797   >= 0.9 VDD
``hold_low``            a       0.001   0.002   0.002   0.001   0.001   0.001   <= 0.1 VDD
``hold_low``            b       0.000   0.001   0.001   0.000   0.000   0.000   <= 0.1 VDD
``hold_low``            c       0.000   0.000   0.000   0.000   0.000   0.000   <= 0.1 VDD
``release``             a       255     223     194     167     152     137     <= 400 ps
``release``             b       244     213     185     161     146     132     <= 400 ps
``release``             c       196     168     143     129     116     104     <= 400 ps
``charge_sharing``      a       1.588   1.588   1.591   1.786   1.789   1.793   >= 0.7 VDD
``charge_sharing``      b       1.595   1.596   1.597   1.795   1.796   1.798   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001   0.001   0.001   0.001   0.001   <= 0.1 VDD
``charge_sharing_out``  b       0.002   0.002   0.002   0.002   0.002   0.002   <= 0.1 VDD
``contention``          ab      90      100     114     67      74      83      <= 200 ps
``contention``          ba      85      93      103     65      71      78      <= 200 ps
``contention``          ac      79      85      93      56      61      67      <= 200 ps
``contention``          ca      74      78      84      53      57      61      <= 200 ps
``contention``          bc      79      86      94      57      61      68      <= 200 ps
``contention``          cb      74      78      84      53      57      61      <= 200 ps
``function``            steps   0       0       0       0       0       0       = 0
======================  ======  ======  ======  ======  ======  ======  ======  ==========

hold_low without the hold-low path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold_low vector holds its low inputs at 0 V, the level they have in
use. A study in the schematic run shows what a vector at 0.2 VDD would
miss. ``make sizing`` writes a copy of RNCL2W11OF2X1 without XMNQ, XMNHA
and XMNHB under ``build/sizing/``, and
``benches/sizing/rncl2w11of2x1_study.spice`` sets it with A and B at 1,
lets B fall with A held at 1 and runs for 1 ms at ss, 1.60 V and 100 C.
The study runs on the schematic only. The time of Q is taken at its
0.5 VDD point, from that of B.

=======================  ================  ========  ========
Cell                     B after the set   Z max     Q falls
=======================  ================  ========  ========
hold-low path removed    0.2 VDD           0.103 V   never
hold-low path removed    0 V               1.607 V   3.55 us
intact                   0 V               0.001 V   never
=======================  ================  ========  ========

With B at 0.2 VDD, the lvt nfet of B leaks enough to keep the unheld Z
at 0.103 V, under the 0.16 V limit, so a hold_low vector at 0.2 VDD would
pass a cell without its hold-low path. With B at 0 V, the leakage of the off
pfets pulls the same Z to VDD and Q falls 3.55 us after B, while the
intact cell holds Z at 1 mV or less.

Widths
------

Widths are the SIZE of each LEF in ``lef/`` at commit 65f0c71, in sites
of 0.48, beside the sky130_fd_sc_hs cell of the same function and drive
from the hs LEF of OpenROAD-flow-scripts' sky130hs platform. Both
libraries have the 3.33 row and the 0.48 site. RNCL2W11OF2X1 has no hs
cell of its function. ``tests/test_widths.py`` reads this table and
compares it with both LEFs.

=============  =====  ====================  =====  =====
Cell           Sites  sky130_fd_sc_hs cell  Sites  Ratio
=============  =====  ====================  =====  =====
INVX1          3      inv_1                 3      1.00
INVX4          6      inv_4                 5      1.20
BUFX2          5      buf_2                 5      1.00
TIEHILO        4      conb_1                3      1.33
TAP            1      tapvpwrvgnd_1         1      1.00
FILL1          1      fill_1                1      1.00
DAND2X1        8      and2_1                5      1.60
DAND2X2        9      and2_2                5      1.80
RNCL2W11OF2X1  12     none
NCL2W111OF3X1  15     maj3_1                8      1.88
INCL1W11OF2X2  8      nor2_2                5      1.60
=============  =====  ====================  =====  =====

Summed over the ten cells with an hs twin, the cells take 60 sites
against 41, a ratio of 1.46.

The dynamic cells are wider than their static twins by the keeper, which
takes two columns at its length, the hold-low path of the NCL gates, the
empty column between an lvt gate and a standard gate in one diffusion,
and an empty site column at each cell edge that the 0.48 contact grid
leaves. INVX4 takes one site more than inv_4 for the same four gate
columns. INCL1W11OF2X2 takes three more than nor2_2, because its series
pfets have three fingers each where nor2_2 has two, which the sizing deck
chose for the rising edge. TIEHILO draws its two devices in separate
columns, because their gates differ, where conb_1 uses two poly
resistors.
