Margin benches
==============

The noise and timing margins of the dynamic cells are rows of the
specification, judged by ``signoff`` on the netlists that ``signoff
extract`` writes from the layouts. Each row of each cell has its own deck,
``benches/ROW_CELL.sp``, named by the ``[[bench]]`` entries of
``signoff/galder.toml``. The rows and their limits are in the locked
``signoff/galder.limits.toml``, and ``signoff`` runs every deck at the
five corners of ``doc/characterisation.rst`` (Corners), and hold_low and
release also at -40, 25 and 100 C at each corner.

A deck instantiates the cell by name, supplies it from ``{vdd}`` and
probes the dynamic node as ``v(xdut.z)``, the net labelled Z in the
layout. Inputs are straight ramps of 166.7 ps from rail to rail, which is
100 ps from 20 to 80 %, and each output carries 5 fF (10 fF on DAND2X2). A
delay runs from the 0.5 VDD point of the input that switches last to the
0.5 VDD point of Z. Where a row has more than one vector, the deck runs
one instance of the cell for each vector in the same transient, prints
each vector's figure, and prints the worst of them under the name that the
row reads. Voltages are printed as fractions of VDD and delays in ps.

Vectors
-------

In hold and hold_low the named input is the one held at 1, in release it
is the one that falls last, and in contention the last letter is the
input that rises last, 1 ns after the first. The decks of DAND2X2 are
those of DAND2X1 on the other cell, whose stack has the same order.

==================  =============  =================  ===================================================
Bench               Cell           Vectors            Sequence
==================  =============  =================  ===================================================
hold                DAND2X1        one                CLK rises with A = B = 0.2 VDD; Z from the end of
                                                      the CLK edge for 1 ms
hold                RNCL2W11OF2X1  a, b               reset, RESET_B rises, then one input rises with the
                                                      other at 0.2 VDD; Z for 1 ms
hold                NCL2W111OF3X1  a, b, c            from NULL, one input rises with the other two at
                                                      0.2 VDD; Z for 1 ms
hold_low            RNCL2W11OF2X1  a, b               reset, set by A and B, then the other input falls to
                                                      0 V with RESET_B = 1; Z from the set for 1 ms
hold_low            NCL2W111OF3X1  a, b, c            set by all three, then the other two fall to 0 V;
                                                      Z from the set for 1 ms
release             RNCL2W11OF2X1  a, b, reset        set, then the inputs fall 2 ns apart; and a set
                                                      cleared by RESET_B falling with A = B = 1
release             NCL2W111OF3X1  a, b, c            set by all three, two fall, the last 2 ns later
charge_sharing      DAND2X1        a                  evaluate with A and B, both fall, precharge, CLK
                                                      rises, then A alone onto the discharged sa
charge_sharing      RNCL2W11OF2X1  a                  a DATA wave, B falls 2 ns before A, then A alone
                                                      onto the discharged sa
charge_sharing      NCL2W111OF3X1  a, b               a DATA wave on all three, NULL, then A alone onto
                                                      sa or B alone onto sb
contention          DAND2X1        ab, ba             CLK high, then the two inputs
contention          RNCL2W11OF2X1  ab, ba             RESET_B high after reset, then the two inputs
contention          NCL2W111OF3X1  ab, ba, ac, ca,    from NULL, two inputs, the third at 0
                                   bc, cb
==================  =============  =================  ===================================================

The charge-sharing window starts once precharge (or the NULL wave) has
restored Z, and charge_sharing_out is the greatest output over the same
window. In RNCL2W11OF2X1 and NCL2W111OF3X1 the input that rises alone
also turns off the top pfet of the precharge stack, and Z stays joined
through the other pfets to the stack's inner nodes, which hold their
charge. Z therefore loses less than 0.4 % of VDD in both cells, against
2.4 % in DAND2X1, whose precharge pfet is off throughout.

Results
-------

The figures below come from the ``signoff run signoff/galder.toml`` of
CI on a clean clone of commit ``65f0c71``, on two cores, on 2026-12-21
(``build/signoff/galder/spec/values.csv``). Every row of the four cells
is met. The rows of DAND2X1 and the NCL gates are unchanged from the
run at commit ``03dca87``. Voltage rows are in VDD and delay rows in ps.

==================================  =======  =======  =======  =======  =======  =======  ==========
Row                                 tt -40   tt 25    tt 100   ss -40   ss 25    ss 100   Limit
==================================  =======  =======  =======  =======  =======  =======  ==========
hold_DAND2X1                                 0.99984                             0.99995  >= 0.9
hold_DAND2X2                                 0.99976                             0.99991  >= 0.9
hold_RNCL2W11OF2X1                           0.99938                             0.99924  >= 0.9
hold_NCL2W111OF3X1                           0.99919                             0.99882  >= 0.9
hold_low_RNCL2W11OF2X1              0.0040   0.0038   0.0029   0.0048   0.0047   0.0039   <= 0.1
hold_low_NCL2W111OF3X1              0.0311   0.0351   0.0357   0.0303   0.0391   0.0439   <= 0.1
release_RNCL2W11OF2X1               163.1    148.7    134.3    248.4    217.9    190.0    <= 400
release_reset_RNCL2W11OF2X1         163.7    150.6    137.6    250.9    218.7    190.3    <= 400
release_NCL2W111OF3X1               207.7    190.0    172.6    326.7    285.5    249.3    <= 400
charge_sharing_z_DAND2X1                     0.98235                             0.97572  >= 0.7
charge_sharing_out_DAND2X1                   0.0012                              0.0020   <= 0.1
charge_sharing_z_DAND2X2                     0.97837                             0.97280  >= 0.7
charge_sharing_out_DAND2X2                   0.0009                              0.0015   <= 0.1
charge_sharing_z_RNCL2W11OF2X1               0.99932                             0.99883  >= 0.7
charge_sharing_out_RNCL2W11OF2X1             0.0019                              0.0029   <= 0.1
charge_sharing_z_NCL2W111OF3X1               0.99793                             0.99664  >= 0.7
charge_sharing_out_NCL2W111OF3X1             0.0021                              0.0031   <= 0.1
contention_DAND2X1                           80.0                                135.4    <= 200
contention_DAND2X2                           76.1                                119.2    <= 200
contention_RNCL2W11OF2X1                     90.1                                144.4    <= 200
contention_NCL2W111OF3X1                     86.2                                135.2    <= 200
==================================  =======  =======  =======  =======  =======  =======  ==========

On the RC netlists the CI run of commit ``5b063e2``, a clean clone on two
cores on 2026-12-21, gave the figures below from the same file, and it
passed ``spec``, so every row still holds. Resistance slows the release
rows by 7 to 11 % and the contention rows by 3 to 10 %. It moves hold by
less than 0.0001 VDD and the charge-sharing Z by at most 0.001 VDD, and
raises the charge-sharing output by at most 0.0011 VDD and hold_low of
NCL2W111OF3X1 by at most 0.0062 VDD.

==================================  =======  =======  =======  =======  =======  =======
Row                                 tt -40   tt 25    tt 100   ss -40   ss 25    ss 100
==================================  =======  =======  =======  =======  =======  =======
hold_DAND2X1                                 0.99985                             0.99991
hold_DAND2X2                                 0.99974                             0.99989
hold_RNCL2W11OF2X1                           0.99941                             0.99929
hold_NCL2W111OF3X1                           0.99923                             0.99888
hold_low_RNCL2W11OF2X1              0.0039   0.0034   0.0030   0.0046   0.0042   0.0038
hold_low_NCL2W111OF3X1              0.0373   0.0395   0.0396   0.0348   0.0428   0.0458
release_RNCL2W11OF2X1               180.1    164.4    149.0    269.9    236.9    206.9
release_reset_RNCL2W11OF2X1         176.5    162.4    148.7    267.3    233.0    202.9
release_NCL2W111OF3X1               225.9    207.2    189.1    348.8    305.4    267.5
charge_sharing_z_DAND2X1                     0.98135                             0.97487
charge_sharing_out_DAND2X1                   0.0019                              0.0026
charge_sharing_z_DAND2X2                     0.97760                             0.97225
charge_sharing_out_DAND2X2                   0.0017                              0.0022
charge_sharing_z_RNCL2W11OF2X1               0.99946                             0.99904
charge_sharing_out_RNCL2W11OF2X1             0.0026                              0.0036
charge_sharing_z_NCL2W111OF3X1               0.99822                             0.99699
charge_sharing_out_NCL2W111OF3X1             0.0032                              0.0038
contention_DAND2X1                           84.7                                141.6
contention_DAND2X2                           83.5                                127.9
contention_RNCL2W11OF2X1                     94.0                                149.2
contention_NCL2W111OF3X1                     91.2                                141.4
==================================  =======  =======  =======  =======  =======  =======

The worst vector of each row at tt and ss, from the run logs of the same
capacitance-only run:

==================================  ===============================================================
Row                                 Worst vector
==================================  ===============================================================
hold                                A at 1 in both NCL gates
hold_low_RNCL2W11OF2X1              A held, B fallen; B held stays under 0.001
hold_low_NCL2W111OF3X1              A held, B and C fallen; B held stays under 0.007, C held under
                                    0.002
release_RNCL2W11OF2X1               A last (248.4 ps at ss -40), B last 223.6 ps
release_NCL2W111OF3X1               A last (326.7 ps at ss -40), B last 307.5 ps, C last 257.9 ps
contention_DAND2X1                  B last at ss (135.4 against 127.9 ps), A last at tt (80.0
                                    against 79.7 ps)
contention_DAND2X2                  B last at both corners (119.2 against 113.1 ps at ss, 76.1
                                    against 75.8 ps at tt)
contention_RNCL2W11OF2X1            B last (144.4 ps at ss), A last 121.8 ps
contention_NCL2W111OF3X1            B after A (135.2 ps at ss); B after C is the fastest, 101.6 ps
==================================  ===============================================================

and from the run logs of the CI run of commit ``5b063e2`` on the RC
netlists, where the worst vectors of hold of NCL2W111OF3X1 and of
contention of DAND2X1 at tt change:

==================================  ===============================================================
Row                                 Worst vector
==================================  ===============================================================
hold                                A at 1 in both NCL gates, except C at 1 in NCL2W111OF3X1 at tt
                                    (A at 1 within 0.0001 VDD of it)
hold_low_RNCL2W11OF2X1              A held, B fallen; B held stays under 0.001
hold_low_NCL2W111OF3X1              A held, B and C fallen; B held stays under 0.008, C held under
                                    0.002
release_RNCL2W11OF2X1               A last (269.9 ps at ss -40), B last 240.7 ps
release_NCL2W111OF3X1               A last (348.8 ps at ss -40), B last 324.9 ps, C last 270.7 ps
contention_DAND2X1                  B last at both corners (141.6 against 132.7 ps at ss, 84.7
                                    against 83.7 ps at tt)
contention_DAND2X2                  B last at both corners (127.9 against 119.5 ps at ss, 83.5
                                    against 81.3 ps at tt)
contention_RNCL2W11OF2X1            B last (149.2 ps at ss), A last 125.0 ps
contention_NCL2W111OF3X1            B after A (141.4 ps at ss); B after C is the fastest, 105.1 ps
==================================  ===============================================================

The slowest input to fall last is the one whose pfet is nearest VPWR,
because the stack's inner nodes are then still low and charge together
with Z. At ss the slowest input to rise last is the one lower in the
evaluate stack, which must also pull down the inner node above it, charged
from Z when the upper input rose.

Worst corner
------------

Every row holds at all five corners on both netlists. The worst corner
of each row below is read from ``build/signoff/galder/spec/values.csv``
of the CI run on commit ``e9f7d72`` for the capacitance-only netlists (C)
and of the CI run of commit ``5b063e2`` for the RC netlists (the least
figure of a row with a lower limit, the greatest of one with an upper
limit, over every corner and temperature; the mismatch rows run at tt
only and are left out).

==================================  ==================  ===========  ==================  ===========  ==========
Row                                 Worst corner, C     Figure, C    Worst corner, RC    Figure, RC   Limit
==================================  ==================  ===========  ==================  ===========  ==========
hold_DAND2X1                        sf_100C_1v95        0.99880 VDD  sf_100C_1v95        0.99870 VDD  >= 0.9
hold_DAND2X2                        sf_100C_1v95        0.99799 VDD  sf_100C_1v95        0.99788 VDD  >= 0.9
hold_RNCL2W11OF2X1                  sf_100C_1v95        0.99060 VDD  sf_100C_1v95        0.99000 VDD  >= 0.9
hold_NCL2W111OF3X1                  sf_100C_1v95        0.98308 VDD  sf_100C_1v95        0.98231 VDD  >= 0.9
hold_low_RNCL2W11OF2X1              ss_100C_1v60 -40 C  0.0048 VDD   sf_100C_1v95 -40 C  0.0047 VDD   <= 0.1
hold_low_NCL2W111OF3X1              ss_100C_1v60 100 C  0.0439 VDD   ss_100C_1v60 100 C  0.0458 VDD   <= 0.1
release_RNCL2W11OF2X1               ss_100C_1v60 -40 C  248.4 ps     ss_100C_1v60 -40 C  269.9 ps     <= 400
release_NCL2W111OF3X1               ss_100C_1v60 -40 C  326.7 ps     ss_100C_1v60 -40 C  348.8 ps     <= 400
release_reset_RNCL2W11OF2X1         ss_100C_1v60 -40 C  250.9 ps     ss_100C_1v60 -40 C  267.3 ps     <= 400
charge_sharing_z_DAND2X1            ss_100C_1v60        0.97572 VDD  ss_100C_1v60        0.97487 VDD  >= 0.7
charge_sharing_out_DAND2X1          ss_100C_1v60        0.0020 VDD   ss_100C_1v60        0.0026 VDD   <= 0.1
charge_sharing_z_DAND2X2            fs_100C_1v60        0.97279 VDD  fs_100C_1v60        0.97203 VDD  >= 0.7
charge_sharing_out_DAND2X2          ss_100C_1v60        0.0015 VDD   ss_100C_1v60        0.0022 VDD   <= 0.1
charge_sharing_z_RNCL2W11OF2X1      fs_100C_1v60        0.99870 VDD  fs_100C_1v60        0.99897 VDD  >= 0.7
charge_sharing_out_RNCL2W11OF2X1    ss_100C_1v60        0.0029 VDD   ss_100C_1v60        0.0036 VDD   <= 0.1
charge_sharing_z_NCL2W111OF3X1      fs_100C_1v60        0.99585 VDD  fs_100C_1v60        0.99630 VDD  >= 0.7
charge_sharing_out_NCL2W111OF3X1    ss_100C_1v60        0.0031 VDD   ss_100C_1v60        0.0038 VDD   <= 0.1
contention_DAND2X1                  fs_100C_1v60        135.4 ps     fs_100C_1v60        141.9 ps     <= 200
contention_DAND2X2                  ss_100C_1v60        119.2 ps     fs_100C_1v60        128.3 ps     <= 200
contention_RNCL2W11OF2X1            ss_100C_1v60        144.4 ps     ss_100C_1v60        149.2 ps     <= 200
contention_NCL2W111OF3X1            ss_100C_1v60        135.2 ps     ss_100C_1v60        141.4 ps     <= 200
==================================  ==================  ===========  ==================  ===========  ==========

The weakest keeper against a leaky stack is at sf_100C_1v95, where hold is
lowest for all four cells on both netlists. The release rows stay slowest
at ss and -40 C. Contention of DAND2X1 and the charge sharing of three
cells are worst at fs_100C_1v60, where the stack is weakest against the
keeper and the precharge. Resistance moves two worst corners, each to a
corner that the RC run puts within 0.4 ps or 0.0001 VDD of the former
one: contention of DAND2X2 from ss_100C_1v60 to fs_100C_1v60, and
hold_low of RNCL2W11OF2X1 at -40 C from ss_100C_1v60 to sf_100C_1v95.

Mismatch
--------

The hold and contention rows of DAND2X1 also run as
``hold_mismatch_DAND2X1`` and ``contention_mismatch_DAND2X1``, with 30
mismatch samples at tt and the seeds that ``signoff`` fixes (1 to 30).
Every sample passes on both netlists, so neither row is on
``signoff/pending``. The capacitance-only figures (C) are from the CI run
on commit ``03dca87``, and the RC figures from the CI run of commit
``5b063e2``.

===========================  ========  ========================  =========  ==========
Row                          Netlists  Range over 30 samples     Worst      Limit
===========================  ========  ========================  =========  ==========
hold_mismatch_DAND2X1        C         0.99983 to 0.99985 VDD    sample 13  >= 0.9 VDD
hold_mismatch_DAND2X1        RC        0.99984 to 0.99985 VDD    sample 30  >= 0.9 VDD
contention_mismatch_DAND2X1  C         78.2 to 84.8 ps           sample 10  <= 200 ps
contention_mismatch_DAND2X1  RC        83.0 to 89.0 ps           sample 30  <= 200 ps
===========================  ========  ========================  =========  ==========

Faults
------

Three planted faults are patches under ``tests/faults/``, and ``signoff``
simulates the one row that each must fail on the patched cell after
``make cells``. The figures on the capacitance-only netlists are from the
faults check of the CI run on commit ``03dca87``, and those on the RC
netlists from the faults check of the CI run of commit ``5b063e2``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Fault
     - Change
     - Must fail
     - Figure on the faulted cell, capacitance only
     - Figure on the faulted cell, RC
   * - ``dand2x1_keeper_removed``
     - XMPK deleted
     - ``spec:hold_DAND2X1``
     - -0.0047 VDD at tt, 0.0059 at ss (intact: 0.99984 and 0.99995)
     - -0.0049 VDD at tt, 0.0059 at ss (intact: 0.99985 and 0.99991)
   * - ``dand2x1_keeper_widened``
     - XMPK 1.0 by 0.15 instead of 0.42 by 0.5
     - ``spec:contention_DAND2X1``
     - no crossing at either corner (intact: 80.0 and 135.4 ps)
     - no crossing at either corner (intact: 84.7 and 141.6 ps)
   * - ``rncl2w11of2x1_hold_low_removed``
     - XMNQ, XMNHA and XMNHB deleted
     - ``spec:hold_low_RNCL2W11OF2X1``
     - 0.44 VDD at -40 C, 1.0004 to 1.0026 at 25 and 100 C (intact: at
       most 0.0048)
     - 0.44 VDD at -40 C, 1.0005 to 1.0026 at 25 and 100 C (intact: at
       most 0.0046)

With the widened keeper, Z of DAND2X1 stops at 1.375 V at tt and 1.357 V
at ss on the capacitance-only netlist, and at 1.315 V at tt and 1.324 V
at ss on the RC one, above the 0.5 VDD crossing that the row measures.
These levels come from the fault's own contention decks as ``signoff``
wrote them in each run, rerun in ngspice with a minimum of Z in place of
the crossing, in scratch runs whose edited decks were not kept. Without the hold-low path, Z of RNCL2W11OF2X1 rises to
0.44 VDD within the 1 ms at -40 C and to VDD at 25 and 100 C, at both
corners and on both netlists.

Hand comparisons
----------------

``signoff`` judges these figures but does not say whether a bench
measures what its row means. ``make margin-check``, which CI runs after
``signoff run``, therefore sets one figure of each kind beside a hand
calculation or a second simulation (``galder/verify/margins.py``, decks in
``benches/margins/``). It reads the figure from
``build/signoff/galder/spec/values.csv``, simulates the extracted
netlists in ``build/extracted/`` with the combined models in
``build/margins/``, and fails on a missing file, a garbled line, an
ngspice error or a figure outside its tolerance.

=========================  ==========  ==========  ==========  ==========  ==========  ==========  =================================================
Figure                     Point       Bench, C    Hand, C     Bench, RC   Hand, RC    Tolerance   Method
=========================  ==========  ==========  ==========  ==========  ==========  ==========  =================================================
hold_DAND2X1               ss, 100 C   0.999954    0.999986    0.999906    0.999985    0.005 VDD   operating points with Z forced: where the keeper's
                                                                                                   current and the precharge pfet's leakage meet the
                                                                                                   stack's leakage
contention_DAND2X1         ss, 100 C   135.38 ps   135.36 ps   141.61 ps   141.59 ps   5 %         a second deck written apart from the bench
release_RNCL2W11OF2X1      ss, -40 C   248.4 ps    249.1 ps    269.9 ps    265.8 ps    30 %        half the input ramp (83.3 ps) plus the charge of Z
                                                                                                   from 0 to 0.5 VDD over the precharge stack's current
=========================  ==========  ==========  ==========  ==========  ==========  ==========  =================================================

A halved or complemented hold figure lies far outside the tolerance.
The tolerance is also meant to fail a bench that took the greatest Z for
the least, which holds only while the CLK edge lifts Z by more than the
tolerance, and no committed run measures that lift. The same operating
points without the keeper settle Z at 0.025 V (0.016 VDD) on both
netlists, far under the limit, as the keeper-removed fault does. That
level is printed but not compared, because the fault's layout is not the
intact one.

The release calculation integrates C(V)/I(V) over Z from 0 to 0.5 VDD,
with C from an AC run at 1 MHz and I from an operating point at each of
17 forced voltages, A = B = 0, RESET_B = 1 and Q held at 1. It takes the
stack as off until the input reaches 0 and leaves out the charge of the
inner node pa. The comparison runs at ss and -40 C only, and no
committed run sets the calculation beside the bench at the other five
points of the row.

The capacitance-only figures (C) of the table are those that the CI run
on commit ``03dca87`` printed, and the RC figures those that the CI run of
commit ``5b063e2`` printed. On RC the release calculation comes out 1.5 %
under the bench, where it was 0.3 % over it.
