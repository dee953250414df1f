Design review findings
======================

The plan was reviewed before any design work, and a second review added four
cases later. This page keeps every finding with the case that shows it, how
serious it is, what the project did about it, and the test or run that covers
it now. A finding whose part is not built yet says so and has its ``plan:`` row
in ``signoff/pending``. Findings 14 to 16 came up while the first cell was
drawn, and finding 17 in the review of the first cell.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - 1
     - A folded PMOS inside a series chain splits each inner node into two
       diffusion regions, which netgen does not merge.
     - fatal
     - A node that lies in more than one region is contacted in each, and the
       router joins its regions like any other net.
     - ``signoff run``: lvs passes on sumplace__fa_ccmos28t_1, whose 1.80 um
       PMOS and 0.90 um NMOS are folded.
   * - 2
     - OBS covered inner met1 only, leaving inner li1 and the li1 rails bare.
     - serious
     - The LEF writer puts every li1 and met1 shape that is not a pin under OBS,
       the li1 rails included.
     - ``signoff run``: lef passes.
   * - 3
     - Typed-in fold limits, channel and edge distances broke the margined rules.
     - serious
     - ``Template::compute`` derives them from the rule table, and
       ``sumplace template`` prints them. With the table's values the NMOS
       finger limit is 0.605 um: the NPC band, which a gate must clear by
       0.10 um (npc.4), binds before the poly contact row's licon.14 and the
       nsdm band.
     - Unit tests ``Template.*`` and ``Fold.*`` (the limits, a finger at each
       limit and one a grid step past it), ``SwitchSizing.*`` (the header's
       eleven fingers of 0.975 um at 100 uA, and a load just past eight
       fingers at the 0.975 um limit taking nine); ``signoff run``: drc and
       abutment.
   * - 4
     - Without an NPC band a poly contact near the side left a 0.06 um NPC gap
       to the kit's nand2_1.
     - serious
     - Every ``.mag`` carries MASKHINTS_NPC across its width, from 0.955 to
       1.345 um, which covers the poly contact row.
     - ``signoff run``: abutment passes.
   * - 5
     - The paper bench paired input edges with output crossings that they did
       not cause.
     - serious
     - ``benches/paper.py`` times each output crossing from the first crossing,
       at the cell, of the latest event before it, skips input edges that no
       output follows, and counts simultaneous edges as one event.
     - ``tests/paper_test.py`` (the delay picker on made-up records);
       ``signoff run``: the spec rows of the paper bench
   * - 6
     - SERF and MB12T lose a threshold at ss, where the levels nearly meet.
     - fatal to the second release
     - Not built yet: the threshold-loss study runs before either cell is drawn.
     - ``plan:study:threshold_loss``
   * - 7
     - A patched generator changed only build/, so drc and lvs judged the old
       committed layout.
     - serious
     - Sign-off reads the views in build/, ``[[rebuilt]]`` holds the committed
       copies equal, and each fault's build compiles the patched generator and
       redraws the one cell. The spacing fault drops licon.11, which binds
       between many contacts and their gates in the 28T.
     - ``signoff run``: faults, 4 of 4 caught, two by lvs, one by drc and
       one by logic (``signoff run signoff/sumplace.toml --only faults`` at
       commit 91b5341).
   * - 8
     - The build could pick up the system's older z3++.h, and the API and a
       parsed model could differ.
     - serious
     - CMake looks only in the pinned package's folders and reads the version
       from the library itself, since the package ships no z3_version.h. Every
       model is SMT-LIB2 text, read by ``from_string`` or by the shim, which
       checks its version first.
     - Unit tests ``Smt.ApiAndShimDrawTheSameCell`` and
       ``Smt.TheShimRefusesAnotherZ3``; the configure step of ``make``.
   * - 9
     - A solve that overran its rlimit could hang CI without naming the cell.
     - minor
     - The rlimit is the limit. A wall-clock backstop of ten times the longest
       solve seen on a loaded machine (``generator/solver.toml`` says how it
       was measured) ends a hung solve as a failure that names the cell and
       stage.
     - Unit tests ``Smt.TinyRlimitIsUnknownAndFails`` and
       ``Smt.TinyRlimitFailsThroughTheShimToo`` for the rlimit;
       ``Smt.TheBackstopEndsASolveAsAFailure``,
       ``Smt.TheBackstopEndsASolveThroughTheShimToo`` and
       ``Smt.TheShimNamesTheBackstop`` for the backstop.
   * - 10
     - Characterising every side state would overrun CI.
     - serious
     - Every side state is characterised, at every point of the grid, since
       sign-off's arcs check holds each entry to the slowest state it allows
       and found other states slower than a screened one inside the grid.
       That run was not recorded, and how much slower was not measured
       again. A screen at the grid's four corner points sets how long each
       load's transients run, so the short edges of most cells do not pay for
       SS16T's slow ones. The four cells cost 31.6 minutes of one core at
       commit 3be78fc (doc/results.rst).
     - Unit tests ``Slowest.*`` and ``Screen.*``; ``.ci/run`` prints every
       step's minutes.
   * - 11
     - A fault build that redrew every cell did not fit the sign-off budget.
     - serious
     - ``make fault-cell`` compiles the generator in a fresh folder through
       ccache, whose cache ``make`` keeps in the build folder, so that only the
       patched source and ``smt.cpp`` compile again, and redraws one cell's
       layout at the table's values, the one view that the fault's check reads.
     - ``signoff run``: faults; unit test ``Build.OnlyLayoutWritesTheMagAlone``.
       The build times are in doc/results.rst, section Characterisation budget.
   * - 12
     - With the margins a 0.60 um finger has no room for a stacked pair of cuts.
     - serious for the study
     - The contact stage places a pair stacked or side by side, shifted so that
       the routed cut stays covered, wherever it fits without moving anything.
       ``reports/margins.md`` counts doubled landings under both solves and
       ``reports/contacts.md`` gives each single one with its reason.
     - Unit tests ``SecondCut.*``; ``[[rebuilt]]`` on reports/.
   * - 13
     - The header's droop budget was unstated, and the tap spacing caps its
       width.
     - minor now
     - ``cell.toml`` of sumplace__header_1 states a load current of 100 uA,
       and check-sizing holds its PMOS to the switch rule of doc/sizing.rst.
       Sized for the whole 5% at ss, eight fingers of 0.94 um, the extracted
       header drooped 6.05% in the switch bench, its straps taking about
       28 mV. The rule now gives the device 3.5%, and the header is 10.725 um
       in eleven fingers, 12 sites, far under the 27.5 um between taps.
     - Unit tests ``SwitchSizing.*``; ``signoff run``: the spec rows of
       ``benches/switch.sp``, and drc, lvs, abutment and logic on the
       header.

Found while drawing the first cell
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - 14
     - The kit's li1 rail is exactly as tall as its mcons, so a rail mcon has no
       li1 enclosure across the rail. Raising the whole rail to 0.19 um failed
       li.3 against the kit's tap cell; a pad around each mcon, or an mcon moved
       inward, failed li.3 and ct.1_b where a mirrored row shares the rail.
     - serious
     - The rails and their mcons stay exactly the kit's, so that every
       abutment meets the shapes the kit expects. The margin deck holds every
       mcon outside the two rail bands to the table's li enclosure; the kit's
       decks judge the rail mcons at the kit minimum.
     - ``tests/deck_cases.py`` (a rail mcon and an inner mcon, both at the
       kit's enclosure); ``signoff run``: abutment.
   * - 15
     - The N and P chains of a folded three-device series sharing one set of
       columns need four inner joins over the same columns, on top of the three
       inputs; the router did not converge in 300 rounds.
     - serious
     - Branches whose rows together need more than two such joins are placed
       as separate N-only and P-only stages. The 28T routes, at the cost of
       about six columns.
     - ``make``: the route of sumplace__fa_ccmos28t_1 converges.
   * - 16
     - The plan's NMOS finger limit of about 0.63 um came from the nsdm band
       alone.
     - minor
     - Computed, as finding 3 describes: 0.605 um.
     - Unit test ``Template.FoldLimitsComeFromTheTable``.

Found in the review of the first cell
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - 17
     - Extraction with capacitance alone flatters the wider cells. The
       review ran the paper's bench on the cells of commit b2bab06. At tt the
       28T's worst delay rose from 0.651 ns to 0.735 ns (13%) once wire
       resistance was extracted, and the kit's fa_1 only from 0.645 ns to
       0.688 ns (7%). At ss the 28T went from 1.070 ns to 1.142 ns and fa_1
       from 1.119 ns to 1.169 ns. The project has since run the bench on its
       own extraction with resistance (doc/results.rst, section The paper
       bench), where the 28T takes 0.714 ns at tt and 1.109 ns at ss against
       the kit's 0.688 ns and 1.170 ns. It has not run the extraction with
       capacitance alone again.
     - serious for the study
     - Every cell is extracted with ``parasitics = "rc"`` in the ``[library]``
       of ``signoff/sumplace.toml``, and the kit's fa_1 is extracted the same
       way wherever it runs beside our cells.
     - ``signoff run``: pex reports the resistors of each cell's wiring (336
       for sumplace__fa_ccmos28t_1 in ``signoff run signoff/sumplace.toml
       --only pex`` at commit 91b5341).

Review of the second version
----------------------------

The generator's second version (placement of both rows in one model, and the
density benchmark) had a review of its own, whose findings are numbered V1 to
V4.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - V1
     - Drawn from the kit's own netlists, the benchmark would have produced
       renamed kit cells, and its drawings were to skip the check that finds
       an equal cell.
     - serious
     - The benchmark netlists in ``tests/cases/density/`` are the project's
       own. Each has the function and the topology of a kit cell, with every
       device one finger no wider than the kit's. Kit netlists are drawn only
       in a scratch copy and are never committed.
     - ``make test``: ``signoff run signoff/density.toml --only
       drc,lvs,abutment,original`` on every drawing at the table's values,
       and the same with ``signoff/density_minima.toml`` on every drawing at
       the kit minima.
   * - V2
     - Every kit netlist holds a 0.65 um NMOS, which folds into two fingers of
       0.325 um, under difftap.2.
     - serious
     - difftap.2 joins the rule table as ``gate_width`` (0.42 um), and the
       fold refuses by name and rule a device that cannot be split into fingers
       of at least that width that fit the row.
     - Unit tests ``Fold.NmosOneStepPastTheLimitIsRefused``,
       ``Fold.AnNmosOfTheKitsWidthIsRefusedByName``,
       ``Fold.AnNmosOfTwiceTheLeastFingerFoldsInTwo`` and
       ``KitRules.AGateWidthOneStepUnderFails``; ``reports/density.md``.
   * - V3
     - A committed density report would fail ``rebuilt`` unless ``make``
       wrote it too.
     - serious
     - ``make`` draws the benchmark into ``build/density/`` and writes
       ``build/reports/density.md``, and the committed copy is held equal.
     - ``signoff run``: rebuilt.
   * - V4
     - Poly contacts at new heights would need NPC rules that the table did
       not hold, and Magic bridges NPC gaps under 0.27 um on its own.
     - moderate
     - npc.1, npc.2 and npc.4 join the table with the margin and the margin
       deck, and the fold limit keeps every gate npc.4 from the NPC band, which
       brings the NMOS finger limit from 0.615 um to 0.605 um. Poly contacts at
       other heights are not built. Every contact still sits in the one row
       under the full-width band of finding 4, on its gate or beside it over
       the gap column, so Magic has no NPC gap to bridge.
     - ``tests/deck_cases.py`` (the three rules at their values and a step
       past); unit test ``Template.FoldLimitsComeFromTheTable``; ``signoff
       run``: drc and abutment.

Second review
-------------

None of the four parts is built yet, so each case stands as a rule in the
description of its ``plan:`` row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - failing case
     - what stands now
     - listed as
   * - 1
     - SS16T's 2T multiplexers lose a threshold, yet SS16T was outside the
       threshold-loss study and neither swing limit applied to it.
     - SS16T joins the study before it is drawn, may take the same pfet_01v8
       exception, and counts as full swing, so the 10% limit holds it. SS16T
       is now drawn with ``pfet_01v8`` in its two multiplexers, because with
       ``pfet_01v8_hvt`` there sign-off's logic check found COUT at 0.35 V and
       SUM at 0.85 to 0.94 V 5.4 ns after an edge that should raise them, at
       tt and ss (doc/topologies.rst gives the run). With ``pfet_01v8`` the
       logic check passes at both corners, and the 10% limit of that check
       holds the cell. A first
       probe, ``make pass-levels`` (``benches/pass_levels.sp``, commit
       67d721d), at ss, 100 °C
       and 1.60 V with 1 nA pulling each passed node back: an nfet_01v8 passing
       a 1 settles at 1.018 V and a pfet_01v8_hvt passing a 0 at 0.561 V;
       inverters fed by them give 0.7 mV and 1.598 V and draw 0.151 uA
       together. The threshold-loss study of SERF and MB12T is not run yet.
     - ``signoff run``: logic on sumplace__fa_ss16t_1 at tt and ss;
       ``plan:study:threshold_loss`` for SERF and MB12T
   * - 2
     - Inputs of different periods have different edge times, so edges meant to
       coincide cross 50% at different instants and a slow cell can report a
       short delay.
     - The paper bench gives every input the same 0.25 ns edge, all starting
       together, treats the edges of one switching instant as one event, and
       times an output from that event's first crossing at the cell.
     - ``tests/paper_test.py``; ``signoff run``: the spec rows of the paper
       bench
   * - 3
     - A ripple carry through unbuffered pass devices grows as a chain of RC
       stages, which Liberty's per-stage tables underestimate.
     - Every adder kind is held to benches/cascade.sp by OpenSTA within 15%
       at each corner (``make cascade``). The first-release adders drive both
       outputs through inverters, so neither the block nor the bench needs a
       kit buffer after them. The mirror adder and the 26T hold at both
       corners. SS16T's chain does not. OpenSTA overstates each of its eight
       figures, partly through the block's wiring, which the bench leaves
       out. How much of the excess comes from the side states that the
       tables hold was not separated (doc/results.rst, section Ripple carry).
     - Unit tests ``Cascade.*``; ``make cascade`` in ``make test``; eight
       ``cascade:`` rows of ``signoff/pending``
   * - 4
     - Off-state leakage measured with the virtual rail floating is close to
       zero, and a limit set from it rejects nothing.
     - The switch bench and the characterisation measure the header's
       off-state leakage with VVPWR held at VGND, and the limit is 5% of the
       ripple block's twelve adders' leakage at tt, set before the header's
       own was read. Both run their operating points at a gmin of 1e-15 S,
       since the default 1e-12 S passed about as much as the switch leaks.
     - ``tests/switch_test.py``; ``signoff run``: the spec rows of the switch
       bench; the footer comes with ``plan:cell:sumplace__footer_1``

Review of the third plan
------------------------

After the first release the plan gained device flavours for pass devices, the
pass-device study, the generator's third version, a cost target for the
characterisation, a rule that every ngspice run fails loudly, a new CI budget
and a new order of work. Its review reported five findings, numbered W1 to W5.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 36 30

   * - #
     - failing case
     - severity
     - fix, or why none
     - covered by
   * - W1
     - An nfet_01v8_lvt gate needs its lvtn island 0.195 um from the cell's
       edge and 0.39 um (lvtn.9) clear of the hvtp band, which leaves 0.285 um
       of gate under the full band, so SS16T's 0.60 um carry multiplexer NMOS
       cannot be lvt.
     - high
     - ``sumplace template`` prints the widest finger of each flavour and the
       band cut it needs: 0.470 um of lvt gate from 0.385 um, with the band
       cut back to 1.435 um over it, and 0.285 um under the full band.
       ``sumplace check-sizing`` offers a second flavour only where the
       device's width folds into such fingers, and the pass-device study picks
       only from what it offers.
     - Unit tests ``FlavourLimits.*`` (the limits, the widest lvt finger and
       one a grid step wider) and
       ``CheckSizing.APassDeviceWiderThanAnyLvtFingerFails``
   * - W2
     - An output that settles at 57% to 64% of VDD never crosses the 20% and
       80% slew thresholds, so the main library cannot characterise SERF and
       MB12T.
     - high
     - Not built yet. Those cells come with a library of their own whose
       thresholds lie inside their stated swing.
     - ``plan:cell:sumplace__fa_mb12t_1``, ``plan:cell:sumplace__fa_serf10t_1``
       and ``plan:characterise:stated_swing_library`` in ``signoff/pending``
   * - W3
     - The kit's manufacturing deck checks only hvtp.1, hvtp.2, lvtn.1a and
       lvtn.2, and a pfet_01v8 gate 0.11 um from the side passes alone but
       breaks hvtp.4 beside the kit's inv_1.
     - medium to high
     - hvtp.5 and lvtn.1a, lvtn.2, lvtn.3a, lvtn.3b, lvtn.4b, lvtn.9 and
       lvtn.13 join the rule table with the margin, beside hvtp.1 to hvtp.4.
       The draw stage keeps a pfet_01v8 gate hvtp.4 from each side edge, an
       lvtn island half of lvtn.2 from the bottom edge and lvtn.9 from each
       side edge, every other N gate lvtn.3a from an island, and every hvt
       gate hvtp.3 from the band's cut over an island. ``make check-margins``
       runs the whole margin deck on each cell, and its hvtp and lvtn rules on
       an array that abuts every cell with itself and with the kit's inv_1 in
       every flip, in rows mirrored about VGND and VPWR, and on the routed
       block.
     - ``tests/deck_cases.py`` (each rule at its value and a step past, and
       the flavour run); unit tests ``AbutmentArray.*``, ``DrawRules.*``,
       ``Islands.*`` and ``KitRules.*``; ``make check-margins`` in CI
   * - W4
     - CI would pass 60 minutes with the fast corner, and the budget table did
       not add up.
     - medium
     - The plan's budget has a two-corner and a three-corner column, and the
       fast corner waits for a cut of the characterisation to a third of its
       cost per cell and corner. That cut is not reached: 97% of a transient
       is the solver's time steps, and the remedies that would cut them
       change table entries by more than 1% (doc/results.rst,
       section Characterisation budget). The decks now keep only the measured
       vectors, which takes 17% off, and each fault's build compiles only what
       its patch changes.
     - The step times that ``.ci/run`` prints; ``plan:characterise:third_of_cost``
       and ``plan:corner:ff_n40C_1v95``
   * - W5
     - In a train of ramps a disabled header's VVPWR floats at 1.67 V at ss,
       so the next enable has no edge to time.
     - medium
     - A three-state output keeps one transient per point, and its disable is
       timed into a 10 kOhm resistor to ground. An output that holds its level
       fails with the cell, the arc and the grid point. No arc runs as a train
       of ramps, since a train changes the history of each edge (doc/results.rst,
       section Characterisation budget).
     - Unit tests ``CharacteriseCommand.AHeaderWhoseRailHoldsFailsByName``,
       ``DeckLog.ADisabledOutputThatHoldsFailsByName`` and
       ``DeckText.TheDisableArcPullsItsOutputThroughTheStatedResistor``

Review of the first release
---------------------------

The first release was probed as a new user would use it, with bad inputs to
the project's own tools, a read of the code, tests and documents, and kit
topologies that the generator had not drawn before. Cases R1 to R19 are what
it found. Each fix has a test that fails without it, checked by reverting the
fix or planting the wrong pick in a copy and running the test.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - failing case
     - fix
     - covered by
   * - R1
     - A resistor line of an extracted netlist without its value was dropped
       by ngspice with a warning, and ``sumplace characterise`` still wrote
       both Liberty files.
     - Every ngspice run of ours reads its log through one reader, in C++
       (``generator/src/ngspice_log.cpp``) for the characteriser, the cascade
       comparison and the unit tests, and in Python
       (``benches/ngspice_log.py``) for the benches, probes and scripts. A
       dropped line or parameter, an error, a failed measure or a missing
       figure fails the run and names the log's line.
     - ``CharacteriseCommand.ADroppedNetlistLineFailsByName``,
       ``NgspiceLog.*`` and ``tests/ngspice_log_test.py`` on the messages of
       ``tests/cases/ngspice/messages.txt``, ``GarbledNetlist`` in
       ``tests/switch_test.py``, ``DeckSplit.Script``
   * - R2
     - ``benches/cascade.sp`` printed its figures through ``let`` and
       ``echo``, so a failed measure printed the previous figure under its
       own name, and ``compare-cascade`` skipped error lines.
     - The bench prints each delay from its own measure, once for each
       setting of A and B, and ``compare-cascade`` takes the slower one and
       fails on any error or failed measure in the log.
     - ``Cascade.AFailedMeasureOrDroppedLineInTheBenchFails``,
       ``CompareCascadeCommand.AFailedMeasureInTheBenchLogFails``
   * - R3
     - A ``cascade:`` row of ``signoff/pending`` whose figure was misspelt
       passed.
     - A row that names no corner of the limits file or no figure of the
       bench fails as unknown.
     - ``Cascade.APendingRowThatNamesNoFigureFails``,
       ``CompareCascadeCommand.APendingRowThatNamesNoFigureFails``
   * - R4
     - The tests of the paper bench's levels and power, the screen's load
       windows and the cascade verdicts would pass a last value taken for
       the least or greatest.
     - Cases with unequal values in both orders.
     - ``LevelsAndPower`` in ``tests/paper_test.py``,
       ``Screen.TheLongestEdgeSetsEachEndInEitherOrder``,
       ``CascadeCommand.EachRowGetsItsVerdictAndOnlyListedMissesPass``
   * - R5
     - The switch bench's droop and leakage were compared with figures from
       the same method.
     - ``tests/cases/switch/header_finger.sp`` simulates one bare finger
       apart from the bench. Its drop bounds the droop, and its off current
       per micron gives the leakage by hand (doc/results.rst, section The
       header).
     - ``SwitchBench.Script``
   * - R6
     - ``benches/paper.py`` made up a corner from its name.
     - The corner comes from ``signoff/sumplace.limits.toml``, and a name
       that the file does not hold fails before ngspice runs.
     - The corner tests of ``tests/paper_test.py``
   * - R7
     - The header's disable arc was a figure that nothing simulated again.
     - A deck written apart from the characteriser's runs it at one grid
       point (doc/results.rst, section Second methods).
     - ``SecondRun.TheHeadersDisableArcAtOneGridPoint``
   * - R8
     - Sign-off's arcs check with seed 31337 found SS16T's fall from CIN to
       COUT 12.5% away from the Liberty. A transient timed the fall one
       window after the rise, from where the rise had left slow nodes such as
       SS16T's coutb, while the check starts each edge from its operating
       point.
     - Each edge of a combinational arc runs on its own from its operating
       point. At commit 1a32771 the arcs check with seed 31337 samples that
       entry again and finds the Liberty's 288.1 ps fall transition against
       288.0 ps in ngspice, and 802.5 ps of delay against 802.4 ps. With
       seeds 31337, 7 and 2024 only the header's two listed leakage rows stay
       open.
     - ``SecondRun.TheCarryFallStartsFromItsOperatingPoint``,
       ``DeckText.EachEdgeOfAnAdderArcRunsFromItsOwnOperatingPoint``;
       ``signoff run --only arcs`` with seeds 31337, 7 and 2024
   * - R9
     - A sleep switch of two PMOS or with an added NMOS, a rail function of
       the wrong sense or not three-state, and a load current of 1e30 uA
       were accepted.
     - ``checkSwitch`` holds a header to one PMOS from a power pin to its
       rail, gated by the sleep pin, a function ``SLEEP ? 1'bz : 1'b1`` and a
       load whose fingers fit the 27.5 um between the flow's taps, and names
       the file and line of what it refuses.
     - ``SwitchForm.*``
   * - R10
     - A route joined two li spans of neighbouring columns over a 0.09 um
       overlap, narrower than li.1.
     - A bridge grows to li.1 inside the two spans. The margin deck also
       runs on the density benchmark's drawings in ``make check-margins``.
       The 14-finger half adder of ``tests/cases``, listed as it is, reversed
       or with sources and drains swapped, draws no sliver even without the
       fix, so the case is held at the bridge's function.
     - ``NeighbourBridges.*``; ``make check-margins``
   * - R11
     - The same netlist with its devices in reverse order drew at another
       width.
     - Not fixed. Two canonical orders were drawn: devices sorted by row,
       gate and channel nets, and sorted by their branch's gates with each
       source toward its supply. Both draw the 26T at 37 sites with its A and
       B pins as short met1 bars between an obstruction and the CIN strip,
       which the block's detailed router could not reach without shorts. The
       placement keeps the netlist's order until the pins are drawn for
       access.
     - ``Miss.TheNetlistsDeviceOrderDoesNotChangeTheLayout`` on
       ``tests/cases/sumplace__testhalfadder_1``; ``generator:device_order``
       in ``signoff/pending``
   * - R12
     - The largest whole-cell placement used 11.0 M of a 20 M count limit.
     - The limit in ``generator/solver.toml`` is 40 M, 3.4 times the
       14-finger half adder's 11.6 M as listed and 2.4 times its worst order
       seen, 16.9 M with each channel's nets swapped.
     - ``Build.TheLargestWholeCellPlacementUsesAtMostHalfTheCountLimit``
   * - R13
     - The density report's ratio came from drawings that were never signed
       off.
     - The drawings at the kit minima go to ``build/density/minima`` and
       ``make test`` signs them off with ``signoff/density_minima.toml``.
     - ``DensitySignoff.JudgesTheDrawingsWhoseWidthsTheReportDivides``
   * - R14
     - LEF pins repeated equal rectangles.
     - Each pin and obstruction layer keeps a rectangle once and drops those
       inside another.
     - ``LefRects.*``
   * - R15
     - A fault patch applied with an offset.
     - ``generator/check_patches.py`` applies every patch as sign-off does
       and fails on an offset or fuzz.
     - ``FaultPatches.ApplyExactly``, ``FaultPatches.Script``
   * - R16
     - Nothing judged the routed block's antennas and density.
     - ``make block-antennas`` reads the flow's last antenna check and
       ``make block-density`` runs the kit's density deck on the final GDS,
       both in ``make test``. The minimum densities and the flow's fill stand
       in ``signoff/pending``.
     - ``BlockAntennas.Script``, ``BlockDensity.Script``;
       ``block:density:minimum`` and ``block:density:fill``
   * - R17
     - This page and doc/results.rst disagreed with the tests and tables.
     - Corrected text.
     - This page, findings 3, 7 and 17, and second review case 3
   * - R18
     - Figures were given without the run that made them.
     - Each names its command and commit, or was removed where no record of
       its run was kept.
     - doc/results.rst, doc/sizing.rst, block/constraint.sdc,
       ``PaperBench.SecondMethods``
   * - R19
     - The supply, the apt packages, the corners and the header's leakage
       limit were typed in several places.
     - Each has one home that the others read: the limits file for the
       corners and their supply, ``apt-packages.txt`` for the packages, and
       the ``header_leakage`` row of ``signoff/sumplace.toml`` for the limit.
     - ``OneHome.Script``

Found with the kit's mismatch models
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - failing case
     - fix
     - covered by
   * - M1
     - The 26T's XMP3 was as strong as the pass devices that overwrite it, so
       7 of 40 mismatch samples at ss kept a wrong SUM.
     - XMN1 and XMN2 are ``nfet_01v8_lvt``.
     - ``transitions_hybrid26t_wrong_outputs``
