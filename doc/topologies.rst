Adder topologies
================

The first release holds three full adders that compute the same function with
different circuits. The conventional CMOS adder has 28 transistors, the hybrid
adder 26 and SS16T 16. All three come from "A New Full Swing Full Adder Based
on New Logic Approach", which reviews the first two in its Previous Works
Review section and proposes the third in its Proposed Full Adder section. The
figures of that paper are lost in our copy, so each schematic is rebuilt from
the text, from Table 1 and from the works that the paper cites. Reference
numbers in brackets are those of the paper's reference list.

This page says where each transistor comes from and gives the series depth n
that sets its width under the rule of doc/sizing.rst. The widths in the tables
are the ones that ``sumplace check-sizing`` accepts.

Pins and function
-----------------

Every adder has the pins of the kit's ``fa_1`` in the same order, A B CIN VGND
VNB VPB VPWR COUT SUM, so that a block can swap one for the other.

======= ========= =====================================
pin     use       function
======= ========= =====================================
A       input     first addend bit
B       input     second addend bit
CIN     input     carry in
COUT    output    ``(A & B) | (A & CIN) | (B & CIN)``
SUM     output    ``A ^ B ^ CIN``
VPWR    power     supply
VGND    ground    ground
VPB     power     PMOS body
VNB     ground    NMOS body
======= ========= =====================================

The three cells share one truth table. Its rows follow the order of Table 1,
with CIN as the most significant input.

===== === === ====== =====
CIN   B   A   COUT   SUM
===== === === ====== =====
0     0   0   0      0
0     0   1   0      1
0     1   0   0      1
0     1   1   1      0
1     0   0   0      1
1     0   1   1      0
1     1   0   1      0
1     1   1   1      1
===== === === ====== =====

Each cell forms the inverted outputs ``coutb`` and ``sumb`` inside and drives
COUT and SUM through an inverter, so the pins are always driven from the rails
and a load on them never reaches the logic.

sumplace__fa_ccmos28t_1
-----------------------

The Previous Works Review describes the conventional CMOS adder of [6] and
[12], "A Novel low power full-adder cell for low voltage" and "Principles of
CMOS VLSI design", as a robust full-swing design in standard CMOS with
inverters on the output nodes, 28 transistors in all. The paper gives no more
of the circuit, so the two gates take the usual mirror form, in which each
pull-up network repeats the series and parallel structure of its pull-down.

The carry gate, XMN1 to XMN5 and XMP1 to XMP5, computes
``coutb = !((A & B) | (CIN & (A | B)))``. The sum gate, XMN6 to XMN12 and XMP6
to XMP12, reuses the carry and computes
``sumb = !((A & B & CIN) | (coutb & (A | B | CIN)))``. XMN13 and XMP13 invert
``coutb`` into COUT, and XMN14 and XMP14 invert ``sumb`` into SUM. For example,
with A = 1, B = 0 and CIN = 1, XMN3 and XMN4 pull ``coutb`` low and COUT rises.
``coutb`` low then turns on XMP9, which together with XMP7 (gate B) pulls
``sumb`` high, and SUM falls.

========= ========= === ==========
device    gate      n   width (um)
========= ========= === ==========
XMN1      A         2   0.60
XMN2      B         2   0.60
XMN3      CIN       2   0.60
XMN4      A         2   0.60
XMN5      B         2   0.60
XMP1      A         2   1.20
XMP2      B         2   1.20
XMP3      CIN       2   1.20
XMP4      A         2   1.20
XMP5      B         2   1.20
XMN6      A         2   0.60
XMN7      B         2   0.60
XMN8      CIN       2   0.60
XMN9      coutb     2   0.60
XMN10     A         3   0.90
XMN11     B         3   0.90
XMN12     CIN       3   0.90
XMP6      A         2   1.20
XMP7      B         2   1.20
XMP8      CIN       2   1.20
XMP9      coutb     2   1.20
XMP10     A         3   1.80
XMP11     B         3   1.80
XMP12     CIN       3   1.80
XMN13     coutb     1   0.42
XMP13     coutb     1   0.60
XMN14     sumb      1   0.42
XMP14     sumb      1   0.60
========= ========= === ==========

sumplace__fa_hybrid26t_1
------------------------

The Previous Works Review describes the 26T adder of [15], "A review of 0.18-μm
full adder performances for tree structured arithmetic circuits", in three
parts. Its XOR-XNOR module is the module of the 16T adder of [13], "A Novel
high performance CMOS 1-bit full adder cell", with two feedback transistors
added to make its outputs full swing. Its sum generator is a modified version
of the 16T's with an additional inverter for drive. Its carry comes from the
output module of the conventional CMOS adder, driven from both rails.

============================= ============================ ======
part                          devices                      count
============================= ============================ ======
XOR-XNOR pass devices         XMP1, XMP2, XMN1, XMN2       4
XOR-XNOR feedback             XMN3, XMP3                   2
CIN inverter                  XMN4, XMP4                   2
sum transmission gates        XMN5, XMP5, XMN6, XMP6       4
carry gate                    XMN7 to XMN11, XMP7 to XMP11 10
output inverters              XMN12, XMP12, XMN13, XMP13   4
total                                                      26
============================= ============================ ======

The XOR-XNOR module drives ``h = A ^ B`` and ``hb = !(A ^ B)``. XMP1 passes B to
``h`` while A is low and XMP2 passes A while B is low. XMN1 and XMN2 do the same
for ``hb`` while A or B is high. These four devices alone leave ``h``
floating when A = B = 1 and ``hb`` floating when A = B = 0, and they pass a
low through a PMOS or a high through an NMOS one threshold short of the rail.
The feedback devices close both gaps. With A = B = 0, XMP1 and XMP2 pull ``h``
down to about one PMOS threshold, which is enough to turn on XMP3, so ``hb``
rises to VPWR and turns on XMN3, which takes ``h`` to ground.
XMP3 is ``pfet_01v8``, the pass-device study's choice (doc/sizing.rst): as
``pfet_01v8_hvt`` it turned on so late from that weak low that the drawn cell's
``hb``, and with it SUM, was still moving 5 ns after an edge at ss.

The feedback pair is a latch that the pass devices overwrite whenever A xor B
rises. From A = B = 1 to A = 1, B = 0, for example, XMN1 pulls ``hb`` down to B
against XMP3 while XMP2 pulls ``h`` up to A against XMN3. XMN1 and XMN2 are
``nfet_01v8_lvt``, so that they win against the ``pfet_01v8`` XMP3 under the
kit's mismatch as well as with nominal devices (doc/sizing.rst). When A xor B
falls, no feedback device is on, and the pair only completes the new levels.

The sum stage selects ``sumb = h ? CIN : cinb``, which is ``!(A ^ B ^ CIN)``.
XMN5 and XMP5 form the transmission gate that passes CIN while ``h`` is high,
and XMN6 and XMP6 the one that passes ``cinb`` from the CIN inverter while
``h`` is low. XMN13 and XMP13 invert ``sumb`` into SUM. The carry gate and its
inverter, XMN7 to XMN12 and XMP7 to XMP12, repeat XMN1 to XMN5, XMP1 to XMP5
and the COUT inverter of the 28T device for device.

The paper gives no transistor count for any part, and this schematic rests on
one reading of it. The 16T's XOR-XNOR module is taken as the four pass devices,
which fits the review's remark that its outputs are not full swing, and the
output module of the conventional adder as its carry gate and inverter. That
leaves eight devices for the sum stage, spent on a CIN inverter, two
transmission gates and the output inverter, so that every path into ``sumb``
passes both levels in full. A four-device sum generator, a transmission gate
with a pass pair gated by CIN, would give 24 transistors instead. The caption
of Fig. 1 also names part (f) "New version of hybrid pass logic with static
output drive full adder (16T)", while the text calls the cell of Fig. 1 (f)
the 26T adder. The schematic follows the text. The paper does not say which
inputs feed the XOR-XNOR module. A and B do here, and CIN enters at the sum
stage and the carry gate.

``cinb`` drives no gate, so the rule counts the CIN inverter and the
transmission gate behind it as one chain of two between a supply and ``sumb``.
Every other device of the XOR-XNOR module and the sum stage joins two terminal
nodes directly and has n = 1, and the carry gate keeps the n = 2 of the 28T.

========= ========= === ==========
device    gate      n   width (um)
========= ========= === ==========
XMP1      A         1   0.60
XMP2      B         1   0.60
XMN1      A         1   0.42
XMN2      B         1   0.42
XMN3      hb        1   0.42
XMP3      h         1   0.60
XMN4      CIN       2   0.60
XMP4      CIN       2   1.20
XMN5      h         1   0.42
XMP5      hb        1   0.60
XMN6      hb        2   0.60
XMP6      h         2   1.20
XMN7      A         2   0.60
XMN8      B         2   0.60
XMN9      CIN       2   0.60
XMN10     A         2   0.60
XMN11     B         2   0.60
XMP7      A         2   1.20
XMP8      B         2   1.20
XMP9      CIN       2   1.20
XMP10     A         2   1.20
XMP11     B         2   1.20
XMN12     coutb     1   0.42
XMP12     coutb     1   0.60
XMN13     sumb      1   0.42
XMP13     sumb      1   0.60
========= ========= === ==========

sumplace__fa_ss16t_1
--------------------

SS16T is the cell proposed in the paper's Proposed Full Adder section. Its
subsection An Alternative Logic Approach reads off Table 1 that one signal,
``h = B ^ CIN``, is enough to select both outputs, so the adder needs no XNOR.
When ``h`` is low, B equals CIN, the carry is CIN and the sum is A. When ``h``
is high, the carry is A and the sum is the inverse of A. The cell forms the
inverted outputs ``coutb = h ? ab : cinb`` and ``sumb = h ? A : ab``, where
``ab`` and ``cinb`` are the complements of A and CIN, and inverts them into
COUT and SUM.

===== === === ===== ============ ============ ====== =====
CIN   B   A   h     coutb        sumb         COUT   SUM
===== === === ===== ============ ============ ====== =====
0     0   0   0     cinb, 1      ab, 1        0      0
0     0   1   0     cinb, 1      ab, 0        0      1
0     1   0   1     ab, 1        A, 0         0      1
0     1   1   1     ab, 0        A, 1         1      0
1     0   0   1     ab, 1        A, 0         0      1
1     0   1   1     ab, 0        A, 1         1      0
1     1   0   0     cinb, 0      ab, 1        1      0
1     1   1   0     cinb, 0      ab, 0        1      1
===== === === ===== ============ ============ ====== =====

The subsection Proposed Full Adder Cell Circuit (Ss16t) takes the XOR from
[19], "High-Performance low-power full swing adder cores with output driving
capability", and says only that it has six transistors and a full-swing
output. The schematic uses a six-device XOR that meets both. An inverter forms
``cinb``, a transmission gate passes B to ``h`` while CIN is low, and a pair
gated by B, supplied from CIN and ``cinb``, drives the inverse of B while CIN
is high. While CIN is low the pair can pass only the level that the
transmission gate already drives, so the two never fight. The section also
says that two inverters between CIN and COUT buffer the carry. They are the
CIN inverter and the COUT inverter, with the carry multiplexer between them.
Each multiplexer has two transistors, an NMOS gated by ``h`` that passes the
input for ``h`` high and a PMOS gated by ``h`` that passes the input for ``h``
low.

.. list-table::
   :header-rows: 1
   :widths: 18 30 6 46

   * - part
     - devices
     - count
     - why it is there
   * - XOR, CIN inverter
     - XMN_CIN_INV, XMP_CIN_INV
     - 2
     - It gives ``cinb`` for the XOR and for the carry multiplexer, whose
       input for ``h`` low is the inverse of CIN in Table 1.
   * - XOR, transmission gate
     - XMN_XOR_PASS, XMP_XOR_PASS
     - 2
     - It passes B to ``h`` while CIN is low.
   * - XOR, inverting pair
     - XMN_XOR_INV, XMP_XOR_INV
     - 2
     - It drives the inverse of B into ``h`` while CIN is high.
   * - A inverter
     - XMN_A_INV, XMP_A_INV
     - 2
     - It gives ``ab``, which Table 1 needs in both multiplexers.
   * - carry multiplexer
     - XMN_COUT_MUX, XMP_COUT_MUX
     - 2
     - It selects ``ab`` or ``cinb`` into ``coutb``.
   * - sum multiplexer
     - XMN_SUM_MUX, XMP_SUM_MUX
     - 2
     - It selects A or ``ab`` into ``sumb``.
   * - output inverters
     - XMN_COUT_INV, XMP_COUT_INV, XMN_SUM_INV, XMP_SUM_INV
     - 4
     - They turn the inverted outputs into COUT and SUM and carry the load.
   * - total
     -
     - 16
     -

The multiplexers are single devices, so each passes one level weakly. The
PMOS leaves ``coutb`` or ``sumb`` about one threshold above ground when it
passes a low (in the rows with CIN = B = 1, and in the rows with
``h`` low and A = 1), and the NMOS leaves them one threshold below VPWR when
it passes a high. The full-swing XOR keeps this to a single threshold, as the
paper intends. The output inverters restore the rails, but an inverter whose
input sits near the threshold pulls its output to the rail slowly, so a
rising COUT or SUM after a weak low is the slow edge of this cell.

Device flavours
~~~~~~~~~~~~~~~

Four devices of the cell take the kit's second 1.8 V flavour, which the
pass-device study chose (doc/sizing.rst lists them with their cases and
doc/results.rst gives the study). Both multiplexer PMOS, XMP_COUT_MUX and
XMP_SUM_MUX, and the COUT inverter's PMOS are ``pfet_01v8``, and the sum
multiplexer's NMOS, XMN_SUM_MUX, is ``nfet_01v8_lvt``. The multiplexer PMOS
pass a low one threshold above ground, and ``pfet_01v8`` lowers that
threshold. The COUT inverter then turns its output on from that weak low
sooner. The lvt NMOS passes A to ``sumb`` a smaller threshold below VPWR, so
the SUM inverter's weak high is higher and SUM falls sooner. With
``pfet_01v8_hvt`` in the multiplexers, as the first drawing had,
``signoff run signoff/sumplace.toml --only logic`` at commit a45253c failed
both outputs at both corners:

====== ======= ============================================ =========== ==========
corner output  after                                        5.4 ns      needed
====== ======= ============================================ =========== ==========
tt     COUT    A = 0, B = 1, CIN rises                      0.353 V     1.62 V
tt     SUM     A rises, B = 1, CIN = 1                      0.854 V     1.62 V
ss     COUT    A = 0, B = 1, CIN rises                      0.347 V     1.44 V
ss     SUM     A rises, B = 1, CIN = 1                      0.936 V     1.44 V
====== ======= ============================================ =========== ==========

A ``pfet_01v8`` gate must stay out of the hvtp band (hvtp.4), and the band
must still run the full width along the cell's top edge, where the row above
meets it. The generator therefore cuts a hole in the band around each such
gate, open at the band's bottom, and lowers the top of the whole PMOS row by a
strip of hvtp.1's 0.38 um and hvtp.4's 0.19 um. For SS16T that makes the PMOS
row's top 2.15 um and the PMOS finger limit 0.655 um, which still takes every
PMOS of the cell in the fingers it had. The lvt NMOS starts 0.135 um higher
than the other NMOS fingers, under its island of lvtn, with the band cut back
above it.

``ab`` drives no gate, so the A inverter and the multiplexer devices that pass
``ab`` form chains of two and have n = 2. ``cinb`` drives the gate of
XMN_XOR_PASS and ends every path, so the CIN inverter and XMP_COUT_MUX have
n = 1.

============= ========= === ==========
device        gate      n   width (um)
============= ========= === ==========
XMN_CIN_INV   CIN       1   0.42
XMP_CIN_INV   CIN       1   0.60
XMN_XOR_PASS  cinb      1   0.42
XMP_XOR_PASS  CIN       1   0.60
XMN_XOR_INV   B         1   0.42
XMP_XOR_INV   B         1   0.60
XMN_A_INV     A         2   0.60
XMP_A_INV     A         2   1.20
XMN_COUT_MUX  h         2   0.60
XMP_COUT_MUX  h         1   0.60
XMN_SUM_MUX   h         1   0.42
XMP_SUM_MUX   h         2   1.20
XMN_COUT_INV  coutb     1   0.42
XMP_COUT_INV  coutb     1   0.60
XMN_SUM_INV   sumb      1   0.42
XMP_SUM_INV   sumb      1   0.60
============= ========= === ==========
