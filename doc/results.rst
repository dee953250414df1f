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
PDP at either corner. All three are now correct and within 10% of each rail
at tt 25 C 1.8 V and ss 100 C 1.6 V. The CCMOS 28T matches the kit in delay,
4% slower at tt and 5% faster at ss, at 1.6 times its PDP. The 26T hybrid and
SS16T need a second device flavour to work at ss at all: the 26T three devices
of its XOR-XNOR module, SS16T four devices of its multiplexers and COUT
inverter. With them the 26T is 2.2 times and SS16T 3.0 times slower than the
kit at tt, and their PDP is 3.3 and 3.4 times the kit's. The 26T also gives no
wrong output on 40 samples of the kit's mismatch models at either corner.
SS16T is the smallest of ours, at 1.4 times the kit's area.

Every cell is characterised and checked at tt 25 C 1.8 V and ss 100 C 1.6 V
only, while the kit's hd cells come with Liberty from -40 C to 100 C. The 26T
and SS16T slow down as the temperature falls, so at ss below 100 C their
delays exceed the ss_100C_1v60 tables, and at ss, sf and fs, -40 C, 1.6 V
they give wrong outputs.

The kit's ``fa_1`` is itself a mirror adder of 28 transistors. Our CCMOS 28T
is the same circuit under the paper's sizing rule and our layout. On their
schematics the 28T is 18% faster than the kit at tt and draws 9% more PDP;
extracted, it is 4% slower and draws 57% more, which is what our layout,
2.7 times the kit's area, costs. The adders with fewer transistors lose on
their schematics already: SS16T is 3.4 times slower than the kit at tt there,
because each of its multiplexers passes one level a threshold short of the
rail and its output inverters switch slowly from it.

What the numbers do not answer: every cell here is sized by one rule, the
paper's, with no tuning for PDP, while the kit's cell is sized by its own
designers; and our layouts take 1.4 to 2.7 times the kit's area, which adds
wire to every node.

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
``signoff extract signoff/kit.toml``. Both at commit 3ccce29, and the 26T's
rows by sign-off at commit 73fd19c:

================== ===== ======= ========= ========= ========= ========= ============= ============= =======
cell               n     um2     corner    delay     power     PDP       COUT swing    SUM swing     wrong
================== ===== ======= ========= ========= ========= ========= ============= ============= =======
kit fa_1           28    20.02   tt        0.688 ns  12.37 uW  8.52 fJ   100.0 / 0.0   100.0 / 0.0   0
kit fa_1           28    20.02   ss        1.170 ns  9.74 uW   11.40 fJ  100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          28    53.80   tt        0.714 ns  18.68 uW  13.35 fJ  100.0 / 0.0   100.0 / 0.0   0
CCMOS 28T          28    53.80   ss        1.109 ns  14.74 uW  16.35 fJ  100.0 / 0.0   100.0 / 0.0   0
26T hybrid         26    47.55   tt        1.531 ns  18.37 uW  28.13 fJ  100.0 / 0.0   100.0 / 0.0   0
26T hybrid         26    47.55   ss        2.524 ns  14.92 uW  37.65 fJ  100.0 / 0.0   100.0 / 0.0   0
SS16T              16    27.53   tt        2.061 ns  14.21 uW  29.30 fJ  98.3 / 0.6    98.5 / 0.0    0
SS16T              16    27.53   ss        2.986 ns  10.20 uW  30.45 fJ  99.5 / 6.4    92.4 / 0.1    0
================== ===== ======= ========= ========= ========= ========= ============= ============= =======

``n`` is the transistor count, the kit's from its netlist, and ``um2`` the
cell's area from its LEF. Delay is the worst over all patterns, and PDP is the
average power times it. Each swing is the output's lowest 1 and highest 0 over
all patterns, sampled just before every event, as a percentage of VDD. The
sign-off holds every adder to no wrong output and to 10% of each rail at both
corners, and all three meet it. SS16T comes closest to a limit, with COUT's
highest 0 at 6.4% and SUM's lowest 1 at 92.4% at ss. The PDP rows are
stretch rows against the kit's fa_1 at tt and gate nothing.

At the first release (commit c0a2901), before the second flavours, the 26T
took 6.50 ns at ss and gave 26 wrong outputs, and SS16T's COUT reached only
70.4% of VDD at ss. The pass-device study below found the devices that cure
both.

Two figures of the bench have a second method in ``tests/paper_second_test.py``,
which runs the bench on the CCMOS 28T at tt. At commit c0a2901:

* the delay of SUM rising after A alone falls, at 15 ns of pattern
  a100_b50_cin25, is 0.702 ns in the bench and 0.686 ns in the Liberty's
  table of that arc at A's measured slew of 0.096 ns into 10 fF (within 10%);
* the power of pattern a100_b25_cin25 is 17.7 uW in the bench against 21.0 uW
  from the loads' C V^2, the Liberty's internal energies of its output edges
  and the input inverters' charge (within 30%).

The test holds the power of all 27 patterns to that estimate. On the build of
commit 91b5341 the bench lies 13% to 21% under the estimate in every pattern,
and pattern a100_b25_cin25 still gives 17.7 uW against 21.0 uW.

Schematic against extracted
---------------------------

``make paper-schematic`` runs the same bench on each adder's schematic, which
has no wiring, and on the kit's ``fa_1`` as the kit's library netlist gives it,
read in place from ``$PDK_ROOT``. Beside the extracted figures of the table
above, both at commit 3ccce29, and the 26T's at commit 73fd19c:

============ ======= ============ ============ ======= ============ ============ =======
cell         corner  delay,       delay,       ratio   PDP,         PDP,         ratio
                     schematic    extracted            schematic    extracted
============ ======= ============ ============ ======= ============ ============ =======
kit fa_1     tt      0.443 ns     0.688 ns     1.55    4.14 fJ      8.52 fJ      2.06
kit fa_1     ss      0.704 ns     1.170 ns     1.66    5.12 fJ      11.40 fJ     2.23
CCMOS 28T    tt      0.361 ns     0.714 ns     1.98    4.52 fJ      13.35 fJ     2.95
CCMOS 28T    ss      0.555 ns     1.109 ns     2.00    5.44 fJ      16.35 fJ     3.00
26T hybrid   tt      0.616 ns     1.531 ns     2.49    7.18 fJ      28.13 fJ     3.92
26T hybrid   ss      1.001 ns     2.524 ns     2.52    9.34 fJ      37.65 fJ     4.03
SS16T        tt      1.512 ns     2.061 ns     1.36    15.17 fJ     29.30 fJ     1.93
SS16T        ss      2.049 ns     2.986 ns     1.46    14.63 fJ     30.45 fJ     2.08
============ ======= ============ ============ ======= ============ ============ =======

Every schematic is correct and within 10% of each rail at both corners. The
layout costs the kit's cell 55% to 66% in delay, and our CCMOS 28T, at 2.7
times its area, twice its schematic delay. The 26T's layout costs the most,
2.5 times; which of its nodes carries that cost was not measured here.
SS16T's layout costs the least in proportion, and its schematic is already
the slowest, 3.4 times the kit's at tt. The schematic column is the
topology's share of each figure, and the ratio the layout's.

The pass-device study
---------------------

``benches/pass_study.py`` (README, section Benches) looks for the fewest
devices of a cell to move from ``pfet_01v8_hvt`` to ``pfet_01v8`` or from
``nfet_01v8`` to ``nfet_01v8_lvt`` so that the cell meets the paper bench's
sign-off rows at tt and ss on its extracted netlist, on its schematic and in a
chain of four schematics. The extracted netlists are those of the first
release's layouts (commit 515ea32), with the models exchanged on the devices
that each schematic device became. Unchanged, they give the first release's
figures, for example the 26T's 6.499 ns and 26 wrong outputs at ss. The
candidates are the devices for which ``sumplace check-sizing`` allows a second
flavour: eleven in each cell. The 0.60 um NMOS of the 26T's transmission gate,
XMN6, and of SS16T's carry multiplexer, XMN_COUT_MUX, take no
``nfet_01v8_lvt``, because no lvt finger that wide can be drawn
(doc/sizing.rst). The hvt version has every candidate at its default flavour,
so SS16T's two multiplexer PMOS, ``pfet_01v8`` since the first release, count
as changes.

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

SS16T has no variant that passes all six cases. With three changes or fewer,
nothing passes the extracted cell at ss, and ``make pass-study`` ends with exit
code 1. The nearest, XMP_COUT_INV+XMP_COUT_MUX+XMP_SUM_MUX, misses only SUM's
highest 0 there, at 12.05% of VDD. ``python3 benches/pass_study.py
sumplace__fa_ss16t_1 --bound 4 --jobs 4`` on the same candidates and netlists
(577 runs) found two variants of four changes that pass the extracted cell and
the schematic at both corners and the chain at tt: those three changes with
XMN_SUM_MUX or XMN_SUM_INV as ``nfet_01v8_lvt``, at 2.897 and 2.912 ns on the
extracted cell at ss. Both fail the chain at ss. Its last COUT falls 5.5 ns
after A and CIN fall together with B high, after the next event, and is wrong
11 times, at 80.7% of VDD when a 0 is due. ``python3 benches/pass_study.py
sumplace__fa_ss16t_1 --least 5 --bound 5 --jobs 6``, with the study of commit
b3c3dc6 on the cells and netlists above (533 runs), then ran every variant of
five changes. Thirteen pass
the extracted cell at ss. The two that also pass the chain at ss add the COUT
inverter's NMOS as ``nfet_01v8_lvt``, which pulls COUT down against the
``pfet_01v8`` above it, but the same NMOS leaves the last COUT of the chain at
89.93% and 89.86% of VDD at tt, a hair under the 90% row. Variants of six
changes or more were not run.

SS16T is therefore drawn with the fewest changes that make the cell itself
correct and within 10% of each rail at both corners, which is what sign-off's
rows hold: the four changes with XMN_SUM_MUX, the faster of the two. Its miss
in the chain at ss stays in ``signoff/pending`` with these figures. Beside the
hvt version:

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
rises from 0.6% to about 9%, close to the 10% row, because the same PMOS is
half on while the carry multiplexer's NMOS holds ``coutb`` at its weak high.

Each run has one thread. Four ran at once for the 26T and SS16T up to four
changes, on a machine that other work shared: the 26T took 755 s for 32 runs,
SS16T 2327 s for 237 runs with a bound of three and 6768 s for 577 runs with a
bound of four. The run of five changes took 4227 s for 533 runs, six at once.

The chosen versions, drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~

Both cells were drawn with their chosen flavours, extracted by ``signoff
extract`` and run through the paper bench by sign-off (first table of this
page). SS16T's chosen version is the study's, and the study's figure on the
first release's wiring predicted it closely. The 26T adds XMN1 and XMN2 as
``nfet_01v8_lvt`` to the study's XMP3 for the transition bench below
(doc/sizing.rst). ``benches/paper.py`` on the 41-site layout of commit
ca0fa4b, with the models of the three exchanged as the study exchanges them,
gave 1.752 ns at tt and 2.875 ns at ss. The drawn cell is faster than that:

=========== ======= ==================== ====================== =======
cell        corner  models exchanged on  drawn and extracted    commit
                    an earlier layout
=========== ======= ==================== ====================== =======
26T hybrid  tt      1.752 ns             1.531 ns               73fd19c
26T hybrid  ss      2.875 ns             2.524 ns               73fd19c
SS16T       tt      2.003 ns             2.061 ns               3ccce29
SS16T       ss      2.897 ns             2.986 ns               3ccce29
=========== ======= ==================== ====================== =======

The 26T is 38 sites, as at the first release, and SS16T keeps its 22 sites.

The transition bench
--------------------

``benches/transitions.py`` (README, section Benches) takes an adder through
all 56 ordered transitions of its eight input states, 50 ns a state, with the
paper bench's drivers and loads, and counts the outputs that are wrong at the
end of a state. Sign-off runs it on the extracted 26T over seeds 1 to 40 of
the kit's mismatch models at each corner, and the latest crossing is the
longest time from a state's start to an output's last 50% crossing in it. At
commit 73fd19c, with seeds 1 to 200 at ss run by hand with ``--seed N`` on
the same extracted netlist:

======= ========= ==================== ==================
corner  seeds     samples with a       latest crossing
                  wrong output
======= ========= ==================== ==================
tt      1 to 40   0                    1.53 to 1.95 ns
ss      1 to 40   0                    2.42 to 3.20 ns
ss      1 to 200  0                    up to 3.35 ns
======= ========= ==================== ==================

Every output's last crossing comes within 3.4 ns of its state's start, a
fifteenth of the state.

The header
----------

``benches/switch.sp`` draws 100 uA from VVPWR with SLEEP low, and measures the
leakage from VPWR with SLEEP high and VVPWR held at VGND (second review,
case 4). Sign-off holds the droop to 5% of VDD at each corner and the leakage
to a limit set beforehand as 5% of the leakage of the ripple block's twelve
adders at tt, so that the switch gives back at most a twentieth of what
gating saves. The limit is the ``header_leakage`` row of
``signoff/sumplace.toml``, and the bench's first lines show how it was set.
At commit c0a2901:

========= ============ =============== =============
corner    droop        from resistance leakage off
========= ============ =============== =============
tt        52.3 mV 2.9% 53.5 mV         0.030 nW
ss        67.3 mV 4.2% 70.0 mV         0.021 nW
========= ============ =============== =============

The droop agrees with the on-resistance of a DC sweep times 100 uA, and the
leakage with the Liberty's SLEEP-high state (``tests/switch_test.py``).

Two further methods share no deck with the bench.
``tests/cases/switch/header_finger.sp`` simulates one bare pfet_01v8_hvt
finger of 0.975 um. Its drop at one finger's share of the load is the droop
without the cell's straps, so the extracted droop must lie between one and 1.5
times it. Its off current per micron, times the schematic's 10.725 um and
VDD, is the leakage by hand. ``tests/switch_test.py`` holds both at tt, and
the leakage within a factor of 1.25. The ss column comes from the same deck
written by ``sumplace bench-deck --corner ss_100C_1v60`` and run by hand.
At commit cb4a57c:

========= ============ ============ ======= ============ ============ =======
corner    droop,       droop, one   ratio   leakage,     leakage,     ratio
          bench        finger               bench        by hand
========= ============ ============ ======= ============ ============ =======
tt        52.26 mV     39.83 mV     1.31    0.02971 nW   0.02971 nW   1.00
ss        67.33 mV     54.65 mV     1.23    0.02050 nW   0.01830 nW   1.12
========= ============ ============ ======= ============ ============ =======

What the margins cost
---------------------

Every cell is drawn at the rule table's values, a 0.010 um margin above the
kit's minima on spacing, enclosure and extension, and also at the plain
minima. ``reports/margins.md``, which ``make reports`` writes, gives both. The
table below is that report at commit 73fd19c, where only the 26T's row
differs from commit 3ccce29:

========================= ============ ============== ===================== ==================
cell                      table values kit minima     doubled landings      sites the margins
                                                      (table, minima)       cost
========================= ============ ============== ===================== ==================
sumplace__fa_ccmos28t_1   43 sites     42 sites       11 of 73, 14 of 72    1
sumplace__fa_hybrid26t_1  38 sites     37 sites       3 of 58, 8 of 59      1
sumplace__fa_ss16t_1      22 sites     21 sites       4 of 37, 8 of 37      1
sumplace__header_1        12 sites     12 sites       13 of 13, 13 of 13    0
========================= ============ ============== ===================== ==================

The margins cost each adder one site, 2% to 5% of its width,
and keep more landings at one contact: ``reports/contacts.md`` lists each
single one with the reason a second did not fit.

Characterisation budget
-----------------------

``make`` characterises every cell at tt and ss with ``sumplace characterise``
(README, section Characterisation). An adder runs 72 screen transients and
882 grid transients per corner, nine arcs in two side states at 49 points. The
header runs 8 and 98, and one more transient for its VVPWR capacitance.

Where the time of a deck goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``benches/deck_split.py`` cuts the first seven transients out of the 28T's grid
deck at ss (A to COUT with B low and CIN high, the smallest slew into each
load) and counts the instructions of each cut under callgrind, which gives the
same count on every run. The deck is the one that ``make`` writes at commit
95b249f, and the run was ``benches/deck_split.py
build/characterise/sumplace__fa_ccmos28t_1/ss_100C_1v60/grid/deck.sp
--transients 7 --out build/split`` at commit 61bc8c2:

================================================ ============= ==================
part                                             instructions  share of a
                                                               transient
================================================ ============= ==================
model loading, once per deck                     18.78 G       (5.6 transients)
operating point and set-up of each transient     0.083 G       2.5%
measures                                         0.010 G       0.3%
vectors that no measure reads, no longer stored  0.047 G       1.4%
time steps                                       3.251 G       97.2%
================================================ ============= ==================

A transient costs 3.34 G instructions, and almost all of it is the solver's
time steps. Only fewer transients, or fewer steps in each, would cut the cost
by much, and the table entries rule out both.

What was cut, and what was not
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck now keeps only the vectors that its measures read. That saves 1.4%
of the instructions but 17% of the seconds (table below), which suggests that
storing some 470 vectors at every time point costs more in memory traffic than
in instructions. The Liberty it writes is the same, number for number, as
before: both corners' libraries of the two runs in the table below differ only
in their first line, which names the folder of the netlists, and sign-off's
``rebuilt`` check holds the built libraries to the committed ones.

A train of ramps, one transient per arc, side state and load that runs all
seven slews, saves the operating point and set-up of six transients in seven
(2.5% of each, from the table above) and their quiet first nanosecond. It
also changes what each edge follows. Each edge of a transient now runs on its
own from its operating point. In a train, every later edge follows the last
point's edges instead. The CCMOS 28T's sum stage has series nodes that no device connects to
a rail in some states, and they keep whatever charge the last edge left. ``make history-probe`` runs one
edge of the extracted 28T at ss twice, from its operating point and again
after one pulse of A (``benches/history_probe.sp``, commit 9e1f501):

=============================== ================ ==================
A rising, B low and CIN high     from the         after a pulse
                                 operating point
=============================== ================ ==================
COUT rising, delay              285.1 ps         276.2 ps (-3.1%)
SUM falling, delay              633.2 ps         608.3 ps (-3.9%)
node ns2, 0.1 ns before A       0.000 V          0.768 V
node ps3, 0.1 ns before A       0.405 V          0.686 V
=============================== ================ ==================

A train would therefore move the 28T's delay tables by 3% to 4%. Running the
positive arc from an input to COUT and the negative arc from it to SUM, which
share their side states, in one transient would save a third of the
transients, but one of the two arcs would then time its first edge after the
other's, with the same effect. Neither is built.

Fewer steps per edge means a coarser error control. The same probe run at the
sign-off's coarse setting, ``trtol`` 0.5 in place of 0.15, takes 598 time
points against 884 (-32%), and moves the COUT rise's slew from 80.61 to
81.22 ps (+0.8%) and the input's charge over the next 10 ns from 18.90 to
18.65 fC (-1.3%). A scratch script that ran 49 of the 28T's grid transients
at ss at that setting moved several edges' energies by more than 1%, so it is
not used. A screen that crossed its long windows in steps of up to 10 ns,
tried on a scratch copy, moved SS16T's windows by up to 0.2% and with them
some of its COUT fall energies, which are differences of larger charges, by
more than 1%, so the screen keeps its 1 ns steps.

One side state per arc, the plan's first design, halves the grid but leaves
entries that sign-off's arcs check found short of the slowest state
(doc/design_review.rst, finding 10). The run that measured by how much was
not recorded, and the characteriser that screened one state no longer exists
to run it again.

Deck times
~~~~~~~~~~

The seconds of each ngspice deck, from the times of the deck and its log,
with eight decks at once on eight cores of this machine and nothing else
running. Commit e6cbcd7 is the characteriser before this change, and both ran
on the same extracted netlists. The figures at commit 3be78fc, from the first
release, are those this section gave then. The 28T's layout is the same at
all three commits, and its decks took 1.5 times as long here at commit
e6cbcd7 as they did then, so this machine runs the same decks slower.

=========================== ======= ================ ================ ================
cell                        corner  3be78fc          e6cbcd7          9e1f501
                                    screen + grid    screen + grid    screen + grid
=========================== ======= ================ ================ ================
sumplace__fa_ccmos28t_1     tt      57 + 433         104 + 657        86 + 562
sumplace__fa_ccmos28t_1     ss      52 + 424         82 + 648         84 + 545
sumplace__fa_hybrid26t_1    tt      33 + 273         61 + 458         58 + 375
sumplace__fa_hybrid26t_1    ss      33 + 288         61 + 495         58 + 363
sumplace__fa_ss16t_1        tt      19 + 113         31 + 200         26 + 163
sumplace__fa_ss16t_1        ss      18 + 128         34 + 208         25 + 172
sumplace__header_1          tt      5 + 8            10 + 15          10 + 13
sumplace__header_1          ss      6 + 8            11 + 14          8 + 14
all                                 1898             3089             2562
=========================== ======= ================ ================ ================

The decks of commit 9e1f501 take 17% less than those of commit e6cbcd7 on the
same machine, the 28T at ss 14% less. That is far from the third of commit
3be78fc's figures that the plan asks for (159 s for the 28T at ss, 633 s for
all), and ``plan:characterise:third_of_cost`` stays open in ``signoff/pending``.
``sumplace characterise --jobs 8`` took 649 s at commit 9e1f501, against
762 s at commit e6cbcd7. On two cores the gain is smaller: the two
characterisers run side by side, each under ``taskset`` on two cores of its
own, where it runs two decks at once, took 1622 s and 1760 s (-8%).

Each edge of an arc now runs from its own operating point
(doc/design_review.rst, case R8). That doubles the runs of a deck but not the
time it simulates. The 28T's tt grid deck on the same extracted netlist, run
under ``taskset`` on one core while other work used six, took 936 s as the
deck writer of commit 4a51323 writes it and 956 s as that of commit 1a32771
does, 2.1% more.

CI step times
~~~~~~~~~~~~~

A clean clone of commit 95b249f beside the shared folder, run as
``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` with nothing else on the
machine, was green in 46.5 minutes:

========== ======= =====================================================================
step       minutes within it
========== ======= =====================================================================
installs   0.1     every package present
build      30.9    characterisation 1447 s, the block's flow 133 s
margins    0.4
test       15.0    unit tests 157 s, sign-off 493 s with the faults' 117 s, density
                   sign-off 23 s, cascade 108 s, the kit's paper bench 117 s
misses     0.1
========== ======= =====================================================================

That is over the 25 minutes that the present cells were to take, because the
characterisation alone takes 24 minutes on two cores. The sign-off plants its
four faults two at a time, and each fault's build, from the start of ``make
fault-cell`` to its end in the fault's folder under ``build/signoff/``, took
56 s (drop_node_contacts), 44 s (smt_drop_spacing), 20 s (ss16t_cut_bxc) and
15 s (ss16t_swap_mux). At commit e6cbcd7, in a clean clone under ``/tmp``
run with the same command but with other work on the remaining cores, they
took 160, 143, 120 and 119 s, since each compiled the whole generator.

The same command on a clean clone of commit 8646de3, whose characteriser runs
each edge from its own operating point and whose ``make test`` also signs off
the density benchmark's minima drawings and checks the block's antennas and
density, was green in 44.6 minutes: build 31.3 (characterisation 1401 s, the
block's flow 136 s), margins 1.1, test 11.8 and misses 0.3. A trial run of
the block's detailed router on four threads used the machine's other cores
during its first 23 minutes.

Energy behind a weak level
--------------------------

With ``pfet_01v8`` in its COUT inverter, SS16T draws a current after some
edges that neither Liberty's energy nor its leakage holds. At ss, after A
falls with B high and CIN low, the carry multiplexer's NMOS leaves ``coutb``
near 0.9 V, and the COUT inverter's PMOS stays half on against its NMOS. A
probe deck on the extracted cell (``tran`` of A falling at 61 ns, 0.5 fF on
each output) gave these supply currents and energies since the edge:

============ ============ ================== =================
time after   ``coutb``    supply current     supply energy
the edge                                     since the edge
============ ============ ================== =================
2 ns         0.887 V      3.43 uA            30.4 fJ
10 ns        0.976 V      1.60 uA            57.7 fJ
59 ns        1.051 V      0.75 uA            136.7 fJ
============ ============ ================== =================

The DC leakage of that state, with ``coutb`` settled near VPWR, is 2.3 nA. An
energy that counted the current as the edge's would grow with its window, and
sign-off's arcs check, at 36.7 to 38.6 fJ for A's COUT edges at 10 ps into
0.5 fF at ss, found 62.7 fJ in the Liberty when the window ran to ten times
the edge's delay and slew. The characteriser therefore takes off the current
that the supplies have settled to at the window's end (README, section
Characterisation), and the arcs check passes. The paper bench's power, which
integrates the supply over each 40 ns pattern, includes this current.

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
two delays differ by 23%.

Sign-off's arcs check does not simulate a three-state disable arc, so
``SecondRun.TheHeadersDisableArcAtOneGridPoint`` runs the header's
``tests/cases/characterise/header_disable.sp``, a deck written apart from the
characteriser's, at tt. SLEEP rises in 0.122 ns and VVPWR falls into 8.8 fF
and the stated 10 kOhm pull resistor. At commit cb4a57c the Liberty gives
0.10059 ns for the delay and 0.20602 ns for the fall transition, and the
second run 0.10055 ns and 0.20595 ns. The test allows 10%. The enable arc's
figures at that point are 0.65 and 0.17 times these, so an enable edge taken
for the disable edge fails it. Sign-off's arcs check simulates every other
kind of figure again at both corners.

The unit test ``SecondRun.TheCarryFallStartsFromItsOperatingPoint`` runs
``tests/cases/characterise/carryfall.sp`` on SS16T's extracted netlist at tt,
where CIN falls at 0.651 ns into 3.4 fF from the operating point of each side
state. The slower state must set both the delay and the slew of the Liberty's
COUT fall within 1%, since the run keeps the characteriser's solver settings.
Run with ``make unit`` on the Liberty of commit d954124, the second run's
figures being those that it leaves in ``build/unit/carryfall/ngspice.log``:

============================== ============= ============= ============
COUT falling after CIN         A=0, B=1      A=1, B=0      Liberty
============================== ============= ============= ============
delay                          802.5 ps      601.6 ps      802.5 ps
slew                           288.1 ps      66.4 ps       288.1 ps
============================== ============= ============= ============

The Liberty of commit 91b5341, whose transients timed the fall one window
after the rise, gave 787.3 ps and 295.9 ps there. The rise had left ``coutb``,
which a PMOS pass device pulls low only slowly, well above its level at the
operating point.

Ripple carry
------------

``benches/cascade.sp`` runs four extracted adders of each kind in a chain
whose every stage propagates, from the first carry-in to the last carry-out
and sum, with the slower of the two settings of A and B at each edge. The
second method is OpenSTA on the routed block, ``block/cascade_sta.tcl``, with
the block's parasitics, the same Liberty, and the same paths from the first
adder's CIN pin. ``make cascade`` ran both at commit 73fd19c:

============================ ======== ========= ========= ========= =========
figure                       corner   ngspice   OpenSTA   share     verdict
============================ ======== ========= ========= ========= =========
CCMOS 28T, carry rising      tt       1.861 ns  1.731 ns  -7.0%     within
CCMOS 28T, carry falling     tt       1.777 ns  1.706 ns  -3.9%     within
CCMOS 28T, sum rising        tt       2.074 ns  1.953 ns  -5.8%     within
CCMOS 28T, sum falling       tt       1.873 ns  1.936 ns  +3.4%     within
26T, carry rising            tt       1.779 ns  1.759 ns  -1.1%     within
26T, carry falling           tt       1.499 ns  1.548 ns  +3.3%     within
26T, sum rising              tt       1.468 ns  1.418 ns  -3.4%     within
26T, sum falling             tt       1.520 ns  1.659 ns  +9.2%     within
SS16T, carry rising          tt       4.331 ns  6.461 ns  +49%      miss
SS16T, carry falling         tt       2.511 ns  2.910 ns  +15.9%    miss
SS16T, sum rising            tt       2.301 ns  3.562 ns  +55%      miss
SS16T, sum falling           tt       3.476 ns  6.198 ns  +78%      miss
CCMOS 28T, carry rising      ss       2.761 ns  2.694 ns  -2.4%     within
CCMOS 28T, carry falling     ss       2.774 ns  2.745 ns  -1.0%     within
CCMOS 28T, sum rising        ss       3.295 ns  3.110 ns  -5.6%     within
CCMOS 28T, sum falling       ss       3.118 ns  3.027 ns  -2.9%     within
26T, carry rising            ss       2.751 ns  2.758 ns  +0.3%     within
26T, carry falling           ss       2.543 ns  2.520 ns  -0.9%     within
26T, sum rising              ss       2.298 ns  2.314 ns  +0.7%     within
26T, sum falling             ss       2.597 ns  2.653 ns  +2.1%     within
SS16T, carry rising          ss       5.913 ns  8.673 ns  +47%      miss
SS16T, carry falling         ss       7.420 ns  9.970 ns  +34%      miss
SS16T, sum rising            ss       6.258 ns  9.939 ns  +59%      miss
SS16T, sum falling           ss       5.209 ns  8.619 ns  +66%      miss
============================ ======== ========= ========= ========= =========

The tolerance is 15%. The mirror adder and the 26T come within it at both
corners. SS16T's chain is faster than at the first release, its rising carry
at ss from 11.42 to 5.91 ns, but OpenSTA overstates that carry by 49% at tt
and 47% at ss, and its six other figures by 15.9% to 78%. Part of the excess
is the block's wiring, which the bench leaves out. With the ``read_spef`` line
of ``block/cascade_sta.tcl`` removed, OpenSTA gives SS16T's falling carry at
tt 2.58 ns, 2.8% over the bench, and its rising carry at ss 7.88 ns, 33%
over. At commit 1a32771, OpenSTA's path report gave each inner COUT of the
chain a slew of 1.36 to 1.43 ns rising and 1.65 to 1.76 ns falling at ss.
Each Liberty entry takes the side state whose delay is slowest at that point,
and the transition tables take that state's transition, which can lie well
below the slowest side state's. OpenSTA chains both over four stages, and how
much of the excess comes from the side states that the tables hold was not
separated. The eight figures are listed misses in
``signoff/pending``. A block that ripples its carry through SS16T should be
timed from the bench, not from the Liberty alone.
