Sizing rule
===========

Every transistor of every cell is sized by one rule, so that the adders compare
as circuits rather than as separately tuned layouts. The rule is the one of the
Simulation Setup section of "A New Full Swing Full Adder Based on New Logic
Approach", moved to SKY130.

The rule in SKY130
------------------

The paper sizes an NMOS at twice the minimum channel length and a PMOS at four
times it, and makes a device that sits in a series chain of n devices n times
wider, so that the chain drives like a single device. In SKY130 the minimum
length of ``nfet_01v8`` and ``pfet_01v8_hvt`` is 0.15 um, which gives

* L = 0.15 um for every device,
* NMOS width 0.30 n um, PMOS width 0.60 n um,
* every width at least 0.42 um, the smallest width that both device models
  cover, and on the 0.005 um grid.

Only the NMOS of n = 1 reaches the clamp:

=================== ==================== ======= =======
device              n = 1                n = 2   n = 3
=================== ==================== ======= =======
``nfet_01v8``       0.42 (0.30 clamped)  0.60    0.90
``pfet_01v8_hvt``   0.60                 1.20    1.80
=================== ==================== ======= =======

The paper's fourth step, tuning widths for the least power-delay product, is
not applied to the x1 cells, so that the comparison stays the paper's. The
numbers live in the ``[sizing]`` table of ``rules/sky130.toml``.

How n is counted
----------------

``sumplace check-sizing`` recomputes n from the schematic. Nodes that end a
path are the supplies, the pins and every net that drives a gate; every other
node is an inner node of a chain. The n of a device is the largest number of
devices on a path through it that starts and ends at such terminal nodes and
passes only inner nodes in between. For pass-transistor paths this counts the
devices between a driven node (a supply or an input) and the node that the path
charges.

For example, in the carry stage of the mirror adder the pull-down path from
``coutb`` through ``XMN3`` (CIN) to ``nc2`` and on through ``XMN4`` (A) to
``VGND`` holds two devices, so all three devices around ``nc2`` have n = 2.
The sum stage's ``XMN10``, ``XMN11`` and ``XMN12`` form one chain of three
between ``sumb`` and ``VGND`` and have n = 3.

The check fails on any width or length that differs from the rule, by even one
grid step either way (``tests/cases/schematics/narrow.spice`` and
``wide.spice`` are its test cases).

Device flavours
---------------

Every static gate uses ``nfet_01v8`` and ``pfet_01v8_hvt``, as the kit's hd
cells do. Three kinds of device may take the kit's other 1.8 V flavour of the
same polarity, ``pfet_01v8`` or ``nfet_01v8_lvt``, at the same length and the
width of the rule:

* a pass device, which lies on a path of inner nodes between two signal nets
  rather than between a signal and a supply, such as 26T's XMN5, which passes
  CIN to ``sumb``;
* a keeper, whose gate sits on a net that only pass devices drive and which
  feeds another such net, such as 26T's XMP3, which pulls ``hb`` up while
  ``h`` is low;
* an inverter whose gate sits on a net that only pass devices drive, such as
  SS16T's COUT inverter on ``coutb``.

A net counts as restored, and its gates as static, where it has a pull-up of
PMOS to a power pin and a pull-down of NMOS to a ground pin on the same gate
nets, as the output of a static gate has. ``cinb`` of the 26T is restored by
the CIN inverter, so the transmission gate that passes it (XMN6, XMP6) is a
pass device, while ``sumb`` is not, so the SUM inverter may take a flavour.

A device takes the second flavour only where the pass-device study
(doc/results.rst) shows that the drawn cell is wrong or more than 10% from a
rail at a binding corner without it, or where the transition bench gives a
wrong output on a mismatch sample without it, and only where the generator can
draw it at its width. ``sumplace template`` prints the limits:

* a ``pfet_01v8`` finger sits in a hole of the hvtp band, at most 0.655 um
  wide, with its gate at least hvtp.4 (0.19 um) from each side edge, since a
  kit neighbour's band reaches the shared edge;
* an ``nfet_01v8_lvt`` finger sits under an island of lvtn that keeps half of
  lvtn.2 (0.195 um) from the cell's bottom edge, so its gate starts at
  0.385 um and is at most 0.470 um wide, with the hvtp band cut back to
  1.435 um over it for lvtn.9. Under the full band it could be only 0.285 um,
  narrower than any transistor may be. SS16T's 0.60 um carry multiplexer NMOS
  cannot be lvt, since two fingers of 0.30 um would be narrower still.

``sumplace check-sizing`` gives each device's role, its flavour and the
flavours it may take, default first, and fails on a flavour outside that list
as it fails on a width that breaks the rule::

    sumplace__fa_ss16t_1 XMN_SUM_MUX n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,nfet_01v8_lvt ok

``tests/cases/schematics/static_lvt.spice`` and ``static_pfet.spice`` give the
test inverter a second flavour, and ``ss16t_lvt_wide.spice`` makes SS16T's
carry multiplexer NMOS lvt; the check fails on each.

The library's devices of a second flavour:

========================= ============== ========= ==============
cell                      device         role      flavour
========================= ============== ========= ==============
sumplace__fa_hybrid26t_1  XMN1           pass      nfet_01v8_lvt
sumplace__fa_hybrid26t_1  XMN2           pass      nfet_01v8_lvt
sumplace__fa_hybrid26t_1  XMP3           keeper    pfet_01v8
sumplace__fa_ss16t_1      XMP_COUT_MUX   pass      pfet_01v8
sumplace__fa_ss16t_1      XMP_SUM_MUX    pass      pfet_01v8
sumplace__fa_ss16t_1      XMP_COUT_INV   inverter  pfet_01v8
sumplace__fa_ss16t_1      XMN_SUM_MUX    pass      nfet_01v8_lvt
========================= ============== ========= ==============

The cases that need them, from the pass-device study on the first release's
extracted layouts at ss and from the transition bench (doc/results.rst):

* The 26T with every device at its default gives 26 wrong outputs and a
  worst delay of 6.50 ns, because ``hb`` waits for XMP3 to charge it. With
  XMP3 as ``pfet_01v8`` it gives none, in 2.72 ns. XMP1 or XMP2 alone also
  cure it, more slowly (3.74 and 3.70 ns).
* XMP3 as ``pfet_01v8`` is then as strong as the pass device that must
  overwrite it. When A xor B rises, XMN1 or XMN2 pulls ``hb`` down against
  XMP3, and on 7 of the transition bench's 40 mismatch samples at ss the
  pair keeps its old state and SUM stays wrong. With XMN1 and XMN2 as
  ``nfet_01v8_lvt`` every sample is right, 200 of 200 at ss. These samples
  ran ``benches/transitions.py --seed N`` of commit 11ed24a on the extracted
  netlist of commit ca0fa4b, with the models exchanged as the pass-device
  study exchanges them.
* SS16T with every device at its default gives 85 wrong outputs. No variant
  of three changes or fewer is correct and within 10% of each rail; the
  nearest, both multiplexer PMOS and the COUT inverter's PMOS as
  ``pfet_01v8``, leaves SUM's highest 0 at 12.05% of VDD. The sum
  multiplexer's NMOS as ``nfet_01v8_lvt`` then raises the weak high that it
  passes to ``sumb``, and SUM falls within the limit: COUT's highest 0 is
  8.8% and SUM's lowest 1 93.7%, in 2.90 ns. Four such cells in a chain
  still miss at ss, and the study's variants of five changes that cure the
  chain there miss it at tt, so the cell keeps these four (``signoff/pending``).

sumplace__fa_ccmos28t_1
-----------------------

Output of ``sumplace check-sizing cells/sumplace__fa_ccmos28t_1``:

============ ======================= === ==========
device       role                    n   width (um)
============ ======================= === ==========
XMN1         carry, A of A-B         2   0.60
XMN2         carry, B of A-B         2   0.60
XMN3         carry, CIN              2   0.60
XMN4         carry, A of A-or-B      2   0.60
XMN5         carry, B of A-or-B      2   0.60
XMP1         carry, A of A-B         2   1.20
XMP2         carry, B of A-B         2   1.20
XMP3         carry, CIN              2   1.20
XMP4         carry, A of A-or-B      2   1.20
XMP5         carry, B of A-or-B      2   1.20
XMN6         sum, A of any-input     2   0.60
XMN7         sum, B of any-input     2   0.60
XMN8         sum, CIN of any-input   2   0.60
XMN9         sum, coutb              2   0.60
XMN10        sum, A of A-B-CIN       3   0.90
XMN11        sum, B of A-B-CIN       3   0.90
XMN12        sum, CIN of A-B-CIN     3   0.90
XMP6         sum, A of any-input     2   1.20
XMP7         sum, B of any-input     2   1.20
XMP8         sum, CIN of any-input   2   1.20
XMP9         sum, coutb              2   1.20
XMP10        sum, A of A-B-CIN       3   1.80
XMP11        sum, B of A-B-CIN       3   1.80
XMP12        sum, CIN of A-B-CIN     3   1.80
XMN13        COUT inverter           1   0.42
XMP13        COUT inverter           1   0.60
XMN14        SUM inverter            1   0.42
XMP14        SUM inverter            1   0.60
============ ======================= === ==========

With the rule table's values an NMOS finger holds at most 0.605 um and a PMOS
finger 0.975 um (``sumplace template``), so the 0.90 um NMOS fold into two
fingers of 0.45 um, the 1.20 um PMOS into two of 0.60 um and the 1.80 um PMOS
into two of 0.90 um. The cell has 17 NMOS and 26 PMOS fingers.

sumplace__fa_hybrid26t_1
------------------------

Output of ``sumplace check-sizing cells/sumplace__fa_hybrid26t_1``::

    sumplace__fa_hybrid26t_1 XMP1 n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMP2 n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN2 n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_hybrid26t_1 XMN1 n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_hybrid26t_1 XMN3 n=1 w=0.420 rule=0.420 role=keeper flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_hybrid26t_1 XMP3 n=1 w=0.600 rule=0.600 role=keeper flavour=pfet_01v8 allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN4 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMP4 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMN5 n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_hybrid26t_1 XMP5 n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN6 n=2 w=0.600 rule=0.600 role=pass flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMP6 n=2 w=1.200 rule=1.200 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN7 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN8 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN9 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN10 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMN11 n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMP7 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMP8 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMP9 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMP10 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMP11 n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMN12 n=1 w=0.420 rule=0.420 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_hybrid26t_1 XMP12 n=1 w=0.600 rule=0.600 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_hybrid26t_1 XMN13 n=1 w=0.420 rule=0.420 role=inverter flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_hybrid26t_1 XMP13 n=1 w=0.600 rule=0.600 role=inverter flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok

Every NMOS fits in one finger. The seven 1.20 um PMOS fold into two fingers of
0.60 um each, so the cell has 13 NMOS and 20 PMOS fingers.

XMP3 is ``pfet_01v8``, so the cell's PMOS row comes down as SS16T's does, and
its finger limit of 0.655 um still takes the 1.20 um PMOS in two fingers.
XMN1 and XMN2 are ``nfet_01v8_lvt``, and each 0.42 um fits in one lvt finger,
whose limit is 0.470 um.

sumplace__fa_ss16t_1
--------------------

Output of ``sumplace check-sizing cells/sumplace__fa_ss16t_1``::

    sumplace__fa_ss16t_1 XMN_CIN_INV n=1 w=0.420 rule=0.420 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_ss16t_1 XMP_CIN_INV n=1 w=0.600 rule=0.600 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_ss16t_1 XMN_XOR_PASS n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_ss16t_1 XMP_XOR_PASS n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_ss16t_1 XMN_XOR_INV n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_ss16t_1 XMP_XOR_INV n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_ss16t_1 XMN_A_INV n=2 w=0.600 rule=0.600 role=static flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_ss16t_1 XMP_A_INV n=2 w=1.200 rule=1.200 role=static flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt ok
    sumplace__fa_ss16t_1 XMN_COUT_MUX n=2 w=0.600 rule=0.600 role=pass flavour=nfet_01v8 allowed=nfet_01v8 ok
    sumplace__fa_ss16t_1 XMP_COUT_MUX n=1 w=0.600 rule=0.600 role=pass flavour=pfet_01v8 allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_ss16t_1 XMN_SUM_MUX n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_ss16t_1 XMP_SUM_MUX n=2 w=1.200 rule=1.200 role=pass flavour=pfet_01v8 allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_ss16t_1 XMN_COUT_INV n=1 w=0.420 rule=0.420 role=inverter flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_ss16t_1 XMP_COUT_INV n=1 w=0.600 rule=0.600 role=inverter flavour=pfet_01v8 allowed=pfet_01v8_hvt,pfet_01v8 ok
    sumplace__fa_ss16t_1 XMN_SUM_INV n=1 w=0.420 rule=0.420 role=inverter flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
    sumplace__fa_ss16t_1 XMP_SUM_INV n=1 w=0.600 rule=0.600 role=inverter flavour=pfet_01v8_hvt allowed=pfet_01v8_hvt,pfet_01v8 ok

Every NMOS fits in one finger. The two 1.20 um PMOS, XMP_A_INV and
XMP_SUM_MUX, fold into two fingers of 0.60 um each, so the cell has 8 NMOS and
10 PMOS fingers.

The three ``pfet_01v8`` (doc/topologies.rst) are sized as any other PMOS.
They lower the cell's PMOS row, and with it the PMOS finger limit, to
0.655 um, so the two 1.20 um PMOS still take two fingers. The 0.42 um
``nfet_01v8_lvt`` fits in one lvt finger, whose limit is 0.470 um.

Sleep switches
--------------

A sleep switch carries the current of the cells behind it, so it is sized for
a load rather than by the series rule. Its PMOS is ``pfet_01v8_hvt`` and must
hold the droop of the virtual rail to 5% of the supply at the load current, at
ss. One ``pfet_01v8_hvt`` finger at the PMOS fold limit of 0.975 um, with its
gate at VGND and 80 mV across it, measures 5966 ohm um at ss, and the rule
takes 6000 ohm um. The schematic's single 10.725 um device measures
5231 ohm um, so the rule errs on the wide side. Both figures come from
``make switch-resistance``, which runs ``benches/switch_resistance.sp``, on
the build of commit 8646de3. The device gets a share d of the droop and the
cell's wiring the rest. For a load current I and the ss supply V, the least gate width is

    W = 6000 ohm um x I / (d x V)

and the switch takes the fewest fingers of at most the PMOS finger limit that
hold W, each rounded up to the 0.005 um grid. The numbers are in the
``[sizing]`` table of ``rules/sky130.toml``. The load current is the cell's
own, in the ``[switch]`` table of its ``cell.toml``.

A cell with a ``[switch]`` table is a header. Its schematic holds one
``pfet_01v8_hvt`` from a power pin to the rail, gated by the sleep pin and
drawn as fingers, and the rail's function is ``SLEEP ? 1'bz : 1'b1``. The
generator and ``sumplace check-sizing`` refuse, with the file and line, a
second device of any kind, an NMOS, a channel that does not end on a power
pin, and a function of another sense or one that never floats. A footer will
be the mirror image, one ``nfet_01v8`` from a ground pin to VVGND gated by
SLEEP_B with the function ``!SLEEP_B ? 1'bz : 1'b0``, and is refused until it
is built.

The load current has a physical bound. Each finger takes at least one site,
and a switch must fit between two taps of a row. The flow's
``platforms/sky130hd/tapcell.tcl`` places taps 14 um apart in a checkerboard,
so one row holds a 0.46 um tap every 28 um with 27.5 um between them
(``switch_span`` in ``rules/sky130.toml``). That is 59 fingers of 0.975 um,
57.525 um of gate, or 536.9 uA. A larger ``load_current_ua`` fails at its line
of ``cell.toml``, and a larger load takes several switches.

The share is 3.5%. The first header gave the device the whole 5%, eight
fingers of 0.94 um, and the switch bench (``benches/switch.sp``), run through
``signoff run`` on the extracted header of commit b983f8f, measured a
droop of 6.05% at ss on the extracted cell, 96.9 mV, of which its straps
took about 28 mV.

sumplace__header_1
------------------

The header is sized for 100 uA with the device's 3.5% of 1.60 V, which gives
W = 6000 x 100e-6 / 0.056 = 10.714 um. The PMOS finger limit is 0.975 um, so
the device takes eleven fingers, each 0.974 um rounded up to 0.975 um, and is
10.725 um wide. Output of ``sumplace check-sizing
cells/sumplace__header_1``::

    sumplace__header_1 XMP1 n=1 w=10.725 rule=10.725 ok

``tests/cases/schematics/header_narrow.spice`` and ``header_wide.spice`` are
the same switch one grid step either side, and the check fails on both.

