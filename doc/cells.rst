Dynamic cells
=============

DAND2X1, RNCL2W11OF2X1 and NCL2W111OF3X1 are keeper-based dynamic cells.
Each has one dynamic node, Z, from which an output inverter drives the
output. A pfet network pulls Z high, a network of lvt nfets pulls it low,
and a keeper pfet gated by the output holds it high while both networks
are off. The netlists are in ``cells/``. Models are the kit's
``sky130_fd_pr__`` devices, and widths and lengths are in um.

DAND2X1
-------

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

RNCL2W11OF2X1
-------------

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
-------------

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

The sizes are set on the extracted netlist. Each delay (release and
contention) is held within 80 % of its limit, 320 ps and 160 ps, at
every point that the decks run, and every other row must meet its limit
in both modes of the decks. Among the sizes that do, the narrowest cell
is taken. The release of NCL2W111OF3X1 with A last is the exception: it
takes 82 % of its limit, so that the cell stays 15 sites wide.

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
XMPA first charges pa and pb, and XMPC then charges Z with its source at
pb, which stayed near 1.3 V at ss and -40 C in the trials below. Until Q
falls, XMNQ is on, so Z also carries hq and the channel of XMNQ. XMPA is therefore the
device to widen, and it is drawn as two fingers of 0.8. From a total of
1.7 on, the router needs two extra columns, and 2.24 in 17 sites is only
a little faster in the trials below, so XMPA stays at 1.6 and the cell at
15 sites. A second
finger on XMPB or XMPC does not pay. With XMPA folded as well, every
combination tried fails routing in every attempt. On its own, a folded
XMPB adds to pa and pb, and a folded XMPC adds its drain to Z. The
output inverter loads Z, so XMPO is narrowed to 0.74, at the cost of
drive on the rising Q. The evaluate nfets are at 0.55, because at 0.5
the contention with B last comes close to its 160 ps and wider ones add
junction capacitance to Z.

The trials below ran the release and contention vectors of the
extracted decks with the keeper at 0.63, on 2026-12-20 and 2026-12-21 on
the working tree over commit 50b4343, except the last line, which is the
run of the figures below. The release has A last at ss and -40 C, the
contention B last at ss and 100 C, and both are in ps. The last line
holds the sizes of this document.

====  ====  ====  ========  ====  =====  =======  ==========
XMPA  XMPB  XMPC  Evaluate  XMPO  Sites  Release  Contention
====  ====  ====  ========  ====  =====  =======  ==========
1.12  1.12  1.12  0.5       1.12  15     371      164
1.6   1.12  1.12  0.5       1.12  15     341      152
1.6   1.12  1.12  0.5       0.64  15     327      147
1.12  2.24  1.12  0.55      0.74  17     380      162
1.12  1.12  1.5   0.55      0.74  15     364      158
2.24  1.12  1.12  0.55      1.12  17     327      147
2.24  1.12  1.12  0.5       0.64  17     311      157
2.24  1.12  1.12  0.55      0.74  17     317      144
1.6   1.12  1.12  0.55      0.74  15     327      135
====  ====  ====  ========  ====  =====  =======  ==========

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
output. Inputs are straight ramps of 100 ps from 20 to 80 %. A delay
runs from the 0.5 VDD point of the input that switches last to that of
Z, and Z is probed on the cell's own net.

The figures below come from both targets, run on 2026-12-21 at commit
2ace15e with the sizes of this document and the layouts built from them.

Vectors
~~~~~~~

The vector of a row is named by its inputs. In hold and hold_low the
named input is the one at 1, in release it is the one that falls last,
and in contention the first letter rises 1 ns before the second.
charge_sharing_out is the largest output over the charge_sharing window.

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

Widths are the SIZE of each LEF in ``lef/`` at commit 2ace15e, in sites
of 0.48, beside the sky130_fd_sc_hs cell of the same function from the
hs LEF of OpenROAD-flow-scripts' sky130hs platform. Both libraries have
the 3.33 row and the 0.48 site. RNCL2W11OF2X1 has no hs cell of its
function.

=============  =====  =====================  ========
Cell           Sites  sky130_fd_sc_hs cell   Sites
=============  =====  =====================  ========
INVX1          3      inv_1                  3
TAP            1      tapvpwrvgnd_1          1
DAND2X1        8      and2_1                 5
RNCL2W11OF2X1  12     none
NCL2W111OF3X1  15     maj3_1                 8
=============  =====  =====================  ========

The dynamic cells are wider than their static twins by the keeper, which
takes two columns at its length, the hold-low path of the NCL gates, the
empty column between an lvt gate and a standard gate in one diffusion,
and an empty site column at each cell edge that the 0.48 contact grid
leaves.
