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
XMPA    precharge, A, VPWR to pa    pfet_01v8      0.74  0.15
XMPB    precharge, B, pa to Z       pfet_01v8      0.74  0.15
XMPR    reset pull-up, RESET_B      pfet_01v8      0.42  0.15
XMPK    keeper, Q                   pfet_01v8      0.42  0.5
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.5   0.15
XMNB    evaluate, B, sa to sf       nfet_01v8_lvt  0.5   0.15
XMNF    foot, RESET_B, sf to VGND   nfet_01v8_lvt  0.5   0.15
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
XMPA    precharge, A, VPWR to pa    pfet_01v8      1.12  0.15
XMPB    precharge, B, pa to pb      pfet_01v8      1.12  0.15
XMPC    precharge, C, pb to Z       pfet_01v8      1.12  0.15
XMPK    keeper, Q                   pfet_01v8      0.42  0.5
XMNA    evaluate, A, Z to sa        nfet_01v8_lvt  0.5   0.15
XMNAB   evaluate, B, sa to VGND     nfet_01v8_lvt  0.5   0.15
XMNAC   evaluate, C, sa to VGND     nfet_01v8_lvt  0.5   0.15
XMNB    evaluate, B, Z to sb        nfet_01v8_lvt  0.5   0.15
XMNBC   evaluate, C, sb to VGND     nfet_01v8_lvt  0.5   0.15
XMNQ    hold low, Q, Z to hq        nfet_01v8      0.42  0.3
XMNHA   hold low, A, hq to VGND     nfet_01v8      0.42  0.15
XMNHB   hold low, B, hq to VGND     nfet_01v8      0.42  0.15
XMNHC   hold low, C, hq to VGND     nfet_01v8      0.42  0.15
XMPO    output inverter             pfet_01v8      1.12  0.15
XMNO    output inverter             nfet_01v8      0.74  0.15
======  ==========================  =============  ====  ====

Sizing
------

Keepers and hold-low nfets are 0.42 wide. The keepers are at L 0.5 and
XMNQ at L 0.3, so that each long gate takes two gate columns. XMNQ is
kept short within those columns, because a longer gate couples more of
the fall of Q into Z and slows the release. The output inverters keep
the drive of INVX1, skewed toward the rising output in DAND2X1.

Evaluate widths from 0.42 to 0.64 and precharge widths from 0.64 to 1.12
were tried. Each cell takes the narrowest that keeps every delay in the
tables below within three quarters of its limit, which leaves a third of
growth for the difference between the lumped estimate and the extracted
layout. Every device fits in one finger.

Margins
-------

The figures are design runs on the schematic with a lumped capacitance,
not the signoff benches. They come from ``make sizing`` run on 2026-12-20
at commit 4da2269, which also writes them to
``benches/sizing/results.txt``. Each cell has one deck for ss at 1.60 V
and one for tt at 1.80 V, and each deck runs every vector at -40, 25 and
100 C. Only hold_low and release are required at all three
temperatures, and the other rows at ss 100 C and tt -40 C.

The schematic has no junction or wire capacitance. As an estimate of the
layout, the benches add 1.5 fF from Z to ground, 0.3 fF on each internal
node of the pfet, nfet and hold-low stacks, and a 5 fF load on the
output. The extraction replaces this estimate in signoff. Inputs are
straight ramps of 100 ps from 20 to 80 %. A delay runs from the 0.5 VDD
point of the input that switches last to that of Z, and Z is probed on
the cell's own net.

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
Every figure meets its limit. The slowest are the release of
NCL2W111OF3X1 with A last (294 ps) and the reset release of
RNCL2W11OF2X1 (274 ps), both at ss and -40 C, and the contention of
DAND2X1 and RNCL2W11OF2X1 with B last (137 ps at ss and 100 C).

DAND2X1:

======================  ======  ======  =====  ======  ======  =====  ======  ==========
Row                     Vector  ss -40  ss 25  ss 100  tt -40  tt 25  tt 100  Limit
======================  ======  ======  =====  ======  ======  =====  ======  ==========
``hold``                ab      1.600   1.600  1.600   1.800   1.800  1.800   >= 0.9 VDD
``charge_sharing``      a       1.545   1.542  1.544   1.747   1.745  1.746   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001  0.001   0.001   0.001  0.001   <= 0.1 VDD
``contention``          ab      103     117    137     73      81     92      <= 200 ps
``contention``          ba      97      110    127     73      80     90      <= 200 ps
``function``            steps   0       0      0       0       0      0       = 0
======================  ======  ======  =====  ======  ======  =====  ======  ==========

RNCL2W11OF2X1:

======================  ======  ======  =====  ======  ======  =====  ======  ==========
Row                     Vector  ss -40  ss 25  ss 100  tt -40  tt 25  tt 100  Limit
======================  ======  ======  =====  ======  ======  =====  ======  ==========
``hold``                a       1.599   1.599  1.598   1.799   1.799  1.798   >= 0.9 VDD
``hold``                b       1.600   1.600  1.600   1.800   1.800  1.799   >= 0.9 VDD
``hold_low``            a       0.000   0.001  0.001   0.000   0.001  0.001   <= 0.1 VDD
``hold_low``            b       0.000   0.000  0.000   0.000   0.000  0.000   <= 0.1 VDD
``release``             ab      229     197    170     149     136    122     <= 400 ps
``release``             ba      263     228    197     170     154    139     <= 400 ps
``release``             reset   274     244    216     184     169    154     <= 400 ps
``charge_sharing``      a       1.586   1.587  1.588   1.783   1.785  1.789   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001  0.001   0.001   0.001  0.001   <= 0.1 VDD
``contention``          ab      105     119    137     75      85     96      <= 200 ps
``contention``          ba      95      105    119     71      78     86      <= 200 ps
``function``            steps   0       0      0       0       0      0       = 0
======================  ======  ======  =====  ======  ======  =====  ======  ==========

NCL2W111OF3X1:

======================  ======  ======  =====  ======  ======  =====  ======  ==========
Row                     Vector  ss -40  ss 25  ss 100  tt -40  tt 25  tt 100  Limit
======================  ======  ======  =====  ======  ======  =====  ======  ==========
``hold``                a       1.598   1.598  1.598   1.799   1.798  1.797   >= 0.9 VDD
``hold``                b       1.599   1.599  1.599   1.799   1.799  1.797   >= 0.9 VDD
``hold``                c       1.600   1.600  1.600   1.800   1.800  1.798   >= 0.9 VDD
``hold_low``            a       0.001   0.001  0.002   0.001   0.001  0.002   <= 0.1 VDD
``hold_low``            b       0.000   0.001  0.001   0.000   0.000  0.001   <= 0.1 VDD
``hold_low``            c       0.000   0.000  0.000   0.000   0.000  0.000   <= 0.1 VDD
``release``             a       294     258    226     193     177    160     <= 400 ps
``release``             b       281     245    213     184     168    151     <= 400 ps
``release``             c       226     193    164     147     132    118     <= 400 ps
``charge_sharing``      a       1.583   1.583  1.588   1.781   1.785  1.789   >= 0.7 VDD
``charge_sharing``      b       1.597   1.597  1.598   1.796   1.797  1.798   >= 0.7 VDD
``charge_sharing_out``  a       0.001   0.001  0.001   0.001   0.001  0.001   <= 0.1 VDD
``charge_sharing_out``  b       0.002   0.002  0.002   0.001   0.002  0.002   <= 0.1 VDD
``contention``          ab      99      112    130     74      82     93      <= 200 ps
``contention``          ba      93      104    118     72      79     88      <= 200 ps
``contention``          ac      86      94     104     62      68     75      <= 200 ps
``contention``          ca      81      87     95      60      65     70      <= 200 ps
``contention``          bc      87      95     106     63      68     76      <= 200 ps
``contention``          cb      81      87     95      60      65     70      <= 200 ps
``function``            steps   0       0      0       0       0      0       = 0
======================  ======  ======  =====  ======  ======  =====  ======  ==========

hold_low without the hold-low path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The hold_low vector holds its low inputs at 0 V, the level they have in
use. A study in the same run shows what a vector at 0.2 VDD would miss.
``make sizing`` writes a copy of RNCL2W11OF2X1 without XMNQ, XMNHA and
XMNHB under ``build/sizing/``, and ``benches/sizing/rncl2w11of2x1_study.spice``
sets it with A and B at 1, lets B fall with A held at 1 and runs for
1 ms at ss, 1.60 V and 100 C. The time of Q is taken at its 0.5 VDD
point, from that of B.

=======================  ================  ========  ========
Cell                     B after the set   Z max     Q falls
=======================  ================  ========  ========
hold-low path removed    0.2 VDD           0.084 V   never
hold-low path removed    0 V               1.612 V   6.13 us
intact                   0 V               0.001 V   never
=======================  ================  ========  ========

With B at 0.2 VDD, the lvt nfet of B leaks enough to keep the unheld Z
at 0.084 V, under the 0.16 V limit, so a hold_low vector at 0.2 VDD would
pass a cell without its hold-low path. With B at 0 V, the leakage of the off
pfets pulls the same Z to VDD and Q falls 6.13 us after B, while the
intact cell holds Z at 1 mV or less.

Widths
------

Given after layout.
