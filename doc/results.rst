Results
=======

This page collects what has been measured on the library's extracted cells,
and answers the library's question for the first release: does a full adder
with fewer transistors than the kit's ``sky130_fd_sc_hd__fa_1`` beat it once
extracted? Each figure names the command and the commit that made it.

The answer
----------

No. In the paper's own test bench, on netlists extracted with wire
resistance, none of the three adders reaches the kit's ``fa_1`` in area or
PDP at either corner. Only the CCMOS 28T matches it in delay, 4% slower at tt
and 5% faster at ss. The 16-transistor SS16T draws the least power
of the three, about the kit's, but it is three to four times slower, and at
ss its outputs have not settled when the next input arrives. The
26-transistor hybrid is the slowest, and at ss it gives wrong sums. The
28-transistor mirror adder is correct and full swing everywhere, and comes
closest, at 1.6 times the kit's PDP at tt.

The kit's ``fa_1`` is itself a mirror adder of 28 transistors. Our CCMOS 28T
is the same circuit under the paper's sizing rule and our layout, so its 4%
more delay and 51% more power at tt are what that rule and a layout 2.7 times
the kit's area cost. The lower-count adders then lose more on top of that,
through the threshold that their pass devices lose.

What the numbers do not answer: every cell here is sized by one rule, the
paper's, with no tuning for PDP, while the kit's cell is sized by its own
designers; and our layouts take 1.4 to 2.7 times the kit's area, which adds
wire to every node. A tuned, tighter SS16T might narrow the gap in
power, but its delay comes from the threshold that its multiplexers lose,
which sizing and layout do not remove.

The paper bench
---------------

``benches/paper.sp`` puts each adder in the test environment of the Simulation
Setup section of "A New Full Swing Full Adder Based on New Logic Approach":
every input through two inverters of the sizing rule, 10 fF on each output,
and all 27 assignments of 100, 50 and 25 MHz to A, B and CIN, 40 ns each, with
0.25 ns edges that start together. A delay runs from the first crossing, at
the cell's own pins, of the event before an output's crossing. Power is the
supply's, cell and input inverters together, over all patterns. Sign-off runs
it on our adders (``signoff run signoff/sumplace.toml``, spec check) and
``make kit-paper`` runs it on the kit's ``fa_1``, extracted with resistance by
``signoff extract signoff/kit.toml``. Both at commit c0a2901:

================== ===== ======= ========= ========= ========= ========= ============= ============= =======
cell               n     um2     corner    delay     power     PDP       COUT swing    SUM swing     wrong
================== ===== ======= ========= ========= ========= ========= ============= ============= =======
kit fa_1           28    20.02   tt        0.688 ns  12.37 uW  8.52 fJ   100.0 / 0.0   100.0 / 0.0   0
kit fa_1           28    20.02   ss        1.170 ns  9.74 uW   11.40 fJ  100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          28    53.80   tt        0.714 ns  18.68 uW  13.35 fJ  100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          28    53.80   ss        1.109 ns  14.74 uW  16.35 fJ  100.0 / 0.0   100.0 / 0.0   0
26T hybrid         26    47.55   tt        3.335 ns  19.19 uW  63.98 fJ  100.0 / 0.0   100.0 / 0.0   0
26T hybrid         26    47.55   ss        6.499 ns  14.31 uW  93.03 fJ  100.0 / 0.0   -0.1 / 100.1  26
SS16T              16    27.53   tt        2.680 ns  13.23 uW  35.47 fJ  92.6 / 0.0    98.6 / 0.1    0
SS16T              16    27.53   ss        3.789 ns  9.49 uW   35.97 fJ  70.4 / 0.6    95.7 / 12.0   0
================== ===== ======= ========= ========= ========= ========= ============= ============= =======

``n`` is the transistor count, the kit's from its netlist, and ``um2`` the
cell's area from its LEF. Delay is the worst over all patterns, and PDP is the
average power times it. Each swing is the output's lowest 1 and highest 0 over
all patterns, sampled just before every event, as a percentage of VDD. The
sign-off holds every
adder to no wrong output and to 10% of each rail at both corners. Five of
those rows fail at ss and stand in ``signoff/pending`` with their figures:

* the 26T gives 26 wrong outputs at ss, because its SUM takes up to 6.5 ns to
  fall after A falls with B and CIN low, longer than the 5 ns between edges,
  while its XOR node waits for the feedback pair;
* SS16T's COUT reaches only 70% of VDD, and its SUM's highest 0 is 12%, at the
  instant the next event arrives at ss: slow edges from the weak levels that
  its multiplexers pass, not a lasting loss of level.

The PDP rows are stretch rows against the kit's fa_1 at tt and gate nothing.

Two figures of the bench have a second method in ``tests/paper_second_test.py``,
which runs the bench on the CCMOS 28T at tt. At commit c0a2901:

* the delay of SUM rising after A alone falls, at 15 ns of pattern
  a100_b50_cin25, is 0.702 ns in the bench and 0.686 ns in the Liberty's
  table of that arc at A's measured slew of 0.096 ns into 10 fF (within 10%);
* the power of pattern a100_b25_cin25 is 17.7 uW in the bench against 21.0 uW
  from the loads' C V^2, the Liberty's internal energies of its output edges
  and the input inverters' charge (within 30%).

The paper bench on schematics
-----------------------------

``make paper-schematic`` runs the same bench on each adder's schematic, which
has no wiring, and on the kit's ``fa_1`` as the kit's library netlist gives it.
At commit 57fd752, four runs at once:

================== ========= ========= ========= ========= ============= ============= =======
cell               corner    delay     power     PDP       COUT swing    SUM swing     wrong
================== ========= ========= ========= ========= ============= ============= =======
kit fa_1           tt        0.443 ns  9.34 uW   4.14 fJ   100.0 / 0.0   100.0 / 0.0   0
kit fa_1           ss        0.704 ns  7.28 uW   5.12 fJ   100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          tt        0.361 ns  12.49 uW  4.52 fJ   100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          ss        0.555 ns  9.81 uW   5.44 fJ   100.0 / 0.0   100.0 / 0.0   0
26T hybrid         tt        1.243 ns  11.81 uW  14.68 fJ  100.0 / 0.0   100.0 / 0.0   0
26T hybrid         ss        2.284 ns  9.38 uW   21.42 fJ  100.0 / 0.0   100.0 / 0.0   0
SS16T              tt        1.705 ns  9.54 uW   16.26 fJ  98.7 / 0.0    99.2 / 0.0    0
SS16T              ss        2.454 ns  6.78 uW   16.63 fJ  97.9 / 0.1    99.6 / 0.7    0
================== ========= ========= ========= ========= ============= ============= =======

On its schematic every adder is correct and within 10% of each rail at both
corners. The wiring of the layouts is what fails the 26T and SS16T at ss. The
26T's worst delay grows from 2.28 ns to 6.50 ns once extracted, and SS16T's
from 2.45 ns to 3.79 ns. The extraction costs the kit's ``fa_1`` 55% in delay
at tt and 66% at ss, and our CCMOS 28T, at 2.7 times its area, 98% and 100%.

The pass-device study
---------------------

``benches/pass_study.py`` (README, section Benches) looks for the fewest
devices of a cell to move from ``pfet_01v8_hvt`` to ``pfet_01v8`` or from
``nfet_01v8`` to ``nfet_01v8_lvt`` so that the cell meets the paper bench's
sign-off rows at tt and ss on its extracted netlist, on its schematic and in a
chain of four schematics. The extracted netlists are those of the committed
layouts, with the models exchanged on the devices that each schematic device
became. Unchanged, they give the figures of the first table on this page, for
example the 26T's 6.499 ns and 26 wrong outputs at ss. The candidates are the devices for which ``sumplace check-sizing``
allows a second flavour, as ``tests/cases/study/`` holds them: eleven in each
cell. The 0.60 um NMOS of the 26T's transmission gate, XMN6, and of SS16T's
carry multiplexer, XMN_COUT_MUX, take no ``nfet_01v8_lvt``. The hvt version has
every candidate at its default flavour, so SS16T's two multiplexer PMOS count as
changes.

``make pass-study JOBS=4`` ran both cells at commit e6b309e with the
default bound of three changes, with ``STUDY_GENERATOR`` naming a generator
that prints the flavour fields and ``STUDY_EXTRACTED`` a folder of those
netlists. The 26T needs one change. Three single changes
pass every case, XMP1, XMP2 and XMP3, with worst delays at ss on the extracted
cell of 3.742, 3.703 and 2.720 ns, so the study chooses XMP3, the feedback PMOS
that pulls ``hb`` up as ``h`` falls. The other eight single changes leave the
26 wrong outputs or, for XMP6, 6.

============= ========== ========= ========= ========= ============= ============= =======
case          variant    delay     power     PDP       COUT swing    SUM swing     wrong
============= ========== ========= ========= ========= ============= ============= =======
extracted ss  hvt        6.499 ns  14.31 uW  93.03 fJ  100.0 / 0.0   -0.1 / 100.1  26
extracted ss  XMP3       2.720 ns  16.16 uW  43.93 fJ  100.0 / 0.0   100.0 / 0.0   0
extracted tt  hvt        3.335 ns  19.19 uW  63.98 fJ  100.0 / 0.0   100.0 / 0.0   0
extracted tt  XMP3       1.662 ns  19.48 uW  32.37 fJ  100.0 / 0.0   100.0 / 0.0   0
schematic tt  hvt        1.243 ns  11.81 uW  14.68 fJ  100.0 / 0.0   100.0 / 0.0   0
schematic tt  XMP3       0.628 ns  12.06 uW  7.57 fJ   100.0 / 0.0   100.0 / 0.0   0
schematic ss  hvt        2.284 ns  9.38 uW   21.42 fJ  100.0 / 0.0   100.0 / 0.0   0
schematic ss  XMP3       1.019 ns  9.99 uW   10.18 fJ  100.0 / 0.0   100.0 / 0.0   0
chain tt      hvt        1.243 ns  40.13 uW  49.89 fJ  100.0 / 0.0   100.0 / 0.0   0
chain tt      XMP3       0.783 ns  39.78 uW  31.14 fJ  100.0 / 0.0   100.0 / 0.0   0
chain ss      hvt        2.283 ns  31.06 uW  70.92 fJ  100.0 / 0.0   100.0 / 0.0   0
chain ss      XMP3       1.234 ns  32.81 uW  40.49 fJ  100.0 / 0.0   100.0 / 0.0   0
============= ========== ========= ========= ========= ============= ============= =======

The chain's power covers four adders and eighteen inverters, and its swings are
those of the last COUT and the last SUM.

No variant of SS16T with three changes or fewer passes every case, and
``make pass-study`` ends with exit code 1. Its nearest variant,
XMP_COUT_INV+XMP_COUT_MUX+XMP_SUM_MUX, misses only on the extracted cell at ss,
where SUM's highest 0 is 12.05% of VDD. The committed SS16T, XMP_COUT_MUX+XMP_SUM_MUX
here, gives the 70.4% and 12.0% of the sign-off's table above. With
``python3 benches/pass_study.py sumplace__fa_ss16t_1 --bound 4 --jobs 4`` on the
same candidates and netlists, two variants of four changes pass the extracted
cell and the schematic at both corners and the chain at tt. They are the three
changes above with XMN_SUM_MUX or XMN_SUM_INV as ``nfet_01v8_lvt``. Both fail
the chain at ss, whose last COUT still stands at 80.7% and 82.3% of VDD when a
0 is due. Its slowest fall, when A and CIN fall together with B high, comes
5.5 ns after the event and so after the next one, and the last COUT is wrong 11
times. SS16T therefore needs at least five changes, and a run with
``--bound 5`` decides which. The faster of the two, with XMN_SUM_MUX, beside
the hvt version:

============= ========== ========= ========= ========== ============= ============= =======
case          variant    delay     power     PDP        COUT swing    SUM swing     wrong
============= ========== ========= ========= ========== ============= ============= =======
extracted ss  hvt        11.659 ns 8.80 uW   102.56 fJ  9.4 / 0.6     26.2 / 12.2   85
extracted ss  four       2.897 ns  10.10 uW  29.25 fJ   99.5 / 8.8    93.7 / 0.1    0
extracted tt  hvt        12.551 ns 13.52 uW  169.68 fJ  11.7 / 0.0    33.1 / 0.1    90
extracted tt  four       2.003 ns  14.10 uW  28.24 fJ   98.3 / 0.6    98.6 / 0.0    0
schematic tt  hvt        6.768 ns  10.89 uW  73.71 fJ   35.5 / 0.0    43.3 / 0.0    76
schematic tt  four       1.512 ns  10.03 uW  15.17 fJ   99.5 / 0.3    99.2 / 0.0    0
schematic ss  hvt        6.885 ns  6.40 uW   44.05 fJ   31.3 / 0.1    42.1 / 0.7    69
schematic ss  four       2.049 ns  7.14 uW   14.63 fJ   99.9 / 1.7    99.6 / 0.0    0
chain tt      hvt        11.550 ns 37.89 uW  437.63 fJ  0.0 / 0.0     41.4 / 100.0  222
chain tt      four       2.674 ns  35.10 uW  93.86 fJ   98.8 / 0.4    98.9 / 0.0    0
chain ss      hvt        10.714 ns 22.67 uW  242.93 fJ  0.0 / 39.8    34.0 / 100.0  205
chain ss      four       5.505 ns  25.30 uW  139.26 fJ  98.3 / 80.7   97.4 / 0.1    11
============= ========== ========= ========= ========== ============= ============= =======

``four`` stands for XMN_SUM_MUX+XMP_COUT_INV+XMP_COUT_MUX+XMP_SUM_MUX. With
every candidate at its default, SS16T gives wrong outputs in every case, as the
logic check found before its multiplexer PMOS became ``pfet_01v8``
(doc/topologies.rst). The COUT inverter's PMOS as ``pfet_01v8`` lifts COUT's
lowest 1 on the extracted cell at ss from 70.4% to 99.5%, but its highest 0
rises from 0.6% to about 9%, close to the 10% row.

Each run has one thread, and four ran at once on a machine that other work
shared. The 26T took 755 s for 32 runs of 80 s on average, SS16T 2327 s for
237 runs of 38 s with a bound of three, and 6768 s for 577 runs of 46 s with a
bound of four.

The header
----------

``benches/switch.sp`` draws 100 uA from VVPWR with SLEEP low, and measures the
leakage from VPWR with SLEEP high and VVPWR held at VGND (second review,
case 4). Sign-off holds the droop to 5% of VDD at each corner and the leakage
to a limit set beforehand as 5% of the leakage of the ripple block's twelve
adders at tt, so that the switch gives back at most a twentieth of what
gating saves. At commit c0a2901:

========= ============ =============== ============= ==================
corner    droop        from resistance leakage off   limit on leakage
========= ============ =============== ============= ==================
tt        52.3 mV 2.9% 53.5 mV         0.030 nW      0.076 nW
ss        67.3 mV 4.2% 70.0 mV         0.021 nW      0.076 nW
========= ============ =============== ============= ==================

The droop agrees with the on-resistance of a DC sweep times 100 uA, and the
leakage with the Liberty's SLEEP-high state (``tests/switch_test.py``).

What the margins cost
---------------------

Every cell is drawn at the rule table's values, a 0.010 um margin above the
kit's minima on spacing, enclosure and extension, and also at the plain
minima. ``reports/margins.md`` gives both:

========================= ============ ============== ===================== ==================
cell                      table values kit minima     doubled landings      sites the margins
                                                      (table, minima)       cost
========================= ============ ============== ===================== ==================
sumplace__fa_ccmos28t_1   43 sites     42 sites       11 of 73, 14 of 72    1
sumplace__fa_hybrid26t_1  38 sites     34 sites       1 of 60, 6 of 60      4
sumplace__fa_ss16t_1      22 sites     20 sites       4 of 36, 9 of 37      2
sumplace__header_1        12 sites     12 sites       13 of 13, 13 of 13    0
========================= ============ ============== ===================== ==================

The margins cost the adders one to four sites each, 2% to 11% of their width,
and keep more landings at one contact: ``reports/contacts.md`` lists each
single one with the reason a second did not fit.

Characterisation budget
-----------------------

``make`` characterises every cell at tt and ss with ``sumplace characterise``
(README, section Characterisation). An adder runs 72 screen transients and
882 grid transients per corner, nine arcs in two side states at 49 points. The
header runs 8 and 98, and one more transient for its VVPWR capacitance. The
seconds below are those of one ngspice deck, each run with one thread, taken
from the times of each deck and its log in ``build/characterise/`` after
``make`` at commit 3be78fc, on this machine with eight decks at once on eight
cores.

=========================== ======= ================ ============== ===============
cell                        corner  screen (s, 72)   grid (s, 882)  per transient
=========================== ======= ================ ============== ===============
sumplace__fa_ccmos28t_1     tt      57               433            0.49 s
sumplace__fa_ccmos28t_1     ss      52               424            0.48 s
sumplace__fa_hybrid26t_1    tt      33               273            0.31 s
sumplace__fa_hybrid26t_1    ss      33               288            0.33 s
sumplace__fa_ss16t_1        tt      19               113            0.13 s
sumplace__fa_ss16t_1        ss      18               128            0.15 s
sumplace__header_1          tt      5 (8)            8 (99)         0.08 s
sumplace__header_1          ss      6 (8)            8 (99)         0.08 s
=========================== ======= ================ ============== ===============

The decks add up to 1898 s, 31.6 minutes of one core. ``make`` reported
"characterisation took 491 s", 8.2 minutes on eight cores. Each deck spends
about 6 s loading the kit's models before its first transient. On two cores
the two longest grids, the 28T's, run side by side and the others follow, so
the estimate is about 16 minutes.

The 28T's deck is the slowest because its extracted netlist is the largest,
866 lines against 391 for SS16T. SS16T's deck has the longest transients,
since at ss its COUT rises from a weak low and the screen gives its largest
load a window of 80 ns, yet it still runs fastest.

Second methods
--------------

The unit test ``SecondRun.TheTablesHoldBetweenTheGridPoints`` runs
``tests/cases/characterise/offgrid.sp`` on the 28T's extracted netlist at tt,
at a point that lies between the grid's points, and compares it with the
Liberty tables interpolated there. The slower of the two side states sets each
edge, as it does in the tables. Run at commit 3be78fc:

========================================= ============= ===============
figure, A to COUT, 0.08 ns into 5 fF       Liberty       second run
========================================= ============= ===============
delay, COUT rising                        0.2945 ns     0.2954 ns
delay, COUT falling                       0.3621 ns     0.3638 ns
slew, COUT rising                         0.1337 ns     0.1333 ns
slew, COUT falling                        0.0928 ns     0.0936 ns
capacitance of A, rising                  13.08 fF      12.03 fF
========================================= ============= ===============

The test allows 10% on delays and slews and 30% on the capacitance. A factor
of two fails it, and so does a rising edge taken for a falling one, since the
two delays differ by 23%. Sign-off's arcs check simulates every other kind of
figure again at both corners.

Ripple carry
------------

``benches/cascade.sp`` runs four extracted adders of each kind in a chain
whose every stage propagates, from the first carry-in to the last carry-out
and sum, with the slower of the two settings of A and B at each edge. The
second method is OpenSTA on the routed block, ``block/cascade_sta.tcl``, with
the block's parasitics, the same Liberty, and the same paths from the first
adder's CIN pin. ``make cascade`` ran both at commit b983f8f:

============================ ======== ========= ========= ========= =========
figure                       corner   ngspice   OpenSTA   share     verdict
============================ ======== ========= ========= ========= =========
CCMOS 28T, carry rising      tt       1.884 ns  1.707 ns  -9.4%     within
CCMOS 28T, carry falling     tt       1.821 ns  1.676 ns  -8.0%     within
CCMOS 28T, sum rising        tt       2.140 ns  1.921 ns  -10.3%    within
CCMOS 28T, sum falling       tt       1.968 ns  1.912 ns  -2.9%     within
26T, carry rising            tt       1.886 ns  1.735 ns  -8.0%     within
26T, carry falling           tt       1.493 ns  1.502 ns  +0.6%     within
26T, sum rising              tt       1.495 ns  1.401 ns  -6.3%     within
26T, sum falling             tt       1.857 ns  1.694 ns  -8.7%     within
SS16T, carry rising          tt       6.367 ns  10.43 ns  +64%      miss
SS16T, carry falling         tt       2.538 ns  2.474 ns  -2.5%     within
SS16T, sum rising            tt       2.419 ns  3.226 ns  +33%      miss
SS16T, sum falling           tt       5.139 ns  10.09 ns  +96%      miss
CCMOS 28T, carry rising      ss       2.816 ns  2.656 ns  -5.7%     within
CCMOS 28T, carry falling     ss       2.827 ns  2.699 ns  -4.5%     within
CCMOS 28T, sum rising        ss       3.315 ns  3.061 ns  -7.7%     within
CCMOS 28T, sum falling       ss       3.210 ns  2.988 ns  -6.9%     within
26T, carry rising            ss       2.842 ns  2.722 ns  -4.2%     within
26T, carry falling           ss       2.607 ns  2.435 ns  -6.6%     within
26T, sum rising              ss       2.365 ns  2.279 ns  -3.7%     within
26T, sum falling             ss       2.699 ns  2.695 ns  -0.2%     within
SS16T, carry rising          ss       11.42 ns  15.26 ns  +34%      miss
SS16T, carry falling         ss       6.794 ns  7.403 ns  +9.0%     within
SS16T, sum rising            ss       5.723 ns  7.792 ns  +36%      miss
SS16T, sum falling           ss       9.405 ns  15.34 ns  +63%      miss
============================ ======== ========= ========= ========= =========

The tolerance is 15%. The mirror adder and the 26T come within it at both
corners, OpenSTA a little faster than ngspice. SS16T's rising carry does not.
Each stage's COUT rises from the weak low that its multiplexer's PMOS leaves on
``coutb``, with a slew of about 2.3 ns at tt, beyond the 1.5 ns at which the
kit's grid of slews ends, so OpenSTA extrapolates every later stage's delay
and overstates the chain. The six figures are listed misses in
``signoff/pending``. A block that ripples its carry through SS16T should be
timed from the bench, not from the Liberty alone.

