# sumplace

sumplace is a standard-cell library of full adders and sleep switches for SKY130, and the C++17 generator that draws it. Each cell starts as a hand-written schematic sized by one rule, and the generator turns it into a Magic layout, a CDL netlist, a LEF abstract and a Verilog model that abut the kit's `sky130_fd_sc_hd` cells. The library exists to answer one question: does a full adder with fewer transistors than the kit's `sky130_fd_sc_hd__fa_1` beat it once extracted, in area, delay and energy?

The library holds four cells so far. `doc/topologies.rst` says where every transistor of each adder comes from, and `doc/sizing.rst` how each device is sized.

| cell | what it is | transistors | sites |
|---|---|---|---|
| `sumplace__fa_ccmos28t_1` | conventional CMOS mirror adder | 28 | 43 |
| `sumplace__fa_hybrid26t_1` | hybrid adder, full-swing XOR-XNOR with feedback, CMOS carry | 26 | 38 |
| `sumplace__fa_ss16t_1` | SS16T: one B xor CIN signal selecting two 2T multiplexers | 16 | 22 |
| `sumplace__header_1` | header sleep switch, VPWR to the virtual rail VVPWR on met2 | 1 device in 11 fingers | 12 |

The sites are those of `reports/margins.md`, at the rule table's values. The other adders and the footer switch follow the order of work in the project's plan, and `signoff/pending` lists every cell, bench and check that is not built or not met yet.

Every cell is characterised and checked at tt 25 C 1.8 V and ss 100 C 1.6 V only, the two corners of `signoff/sumplace.limits.toml`. The 26T and SS16T slow down as the temperature falls, so at ss below 100 C their delays exceed the ss_100C_1v60 tables, and at ss, sf and fs, -40 C, 1.6 V they give wrong outputs (`doc/results.rst`, section The answer).

## What the machine must have

`make` installs the compilers and libraries, but not the process kit or the EDA tools. These must be in place first:

| item | used by |
|---|---|
| `PDK_ROOT`, set to the folder that holds `sky130A` | the kit's LEF for the reports, the Magic technology file, the device models of the characterisation and the benches, and the sign-off |
| `FLOW_HOME`, set to OpenROAD-flow-scripts' `flow` folder | `make block`, on its sky130hd platform |
| `openroad`, `yosys` and `sta` on the PATH | `make block`, and OpenSTA for the cascade comparison |
| `magic` on the PATH | each cell's GDS, for `make check-margins` and the block, and the sign-off |
| `netgen` on the PATH | the sign-off's LVS |
| `klayout` on the PATH, with its Python module | `make check-margins` and the tests of the margin deck |
| `ngspice` on the PATH | the characterisation, the benches, such as `make pass-levels`, and the sign-off |
| `signoff` on the PATH | `make test` and `make signoff` |
| `python3` with pip, and `sudo` rights or root | installing the apt packages and the pinned `z3-solver` |

Every `make` goal except `make clean` checks `PDK_ROOT`, `FLOW_HOME` and the eight tools before it runs anything, and stops with a message that names what is missing. For example, with `PDK_ROOT` unset:

```
*** PDK_ROOT is not set. Point it at the folder that holds sky130A, as README.md says under "What the machine must have".  Stop.
```

## Setting up

On a fresh machine of the project's kind, two commands do all the set-up:

```
make        # installs what is missing, builds the generator, draws and characterises every cell, and routes the block, in build/
make test   # unit tests (ctest), the sign-off, the density benchmark's sign-off, the routed block's antenna and density checks, the cascade comparison and the kit's paper bench
```

The apt packages are listed in `apt-packages.txt`, one a line, which both `make` and `.ci/run` read. When `make` does not run as root, it runs both `apt-get` and `pip` under `sudo`, and `.ci/run` does the same. The z3 that the generator links is the one of the `z3-solver` package pinned in `requirements.txt`, never the system's.

One run of the generator writes all five files of a cell: the `.mag`, CDL, LEF, Verilog and the figures. `make` redraws the cell when any of them is missing or older than the schematic, `cell.toml`, `rules/sky130.toml`, `generator/solver.toml` or the generator. Each file is written under a hidden temporary name in its folder and then renamed, and the `.mag` comes last. A build that stops part way therefore leaves an older `.mag`, and the next `make` draws the cell again, so `build/` never holds views of two different runs.

## Sign-off

The project needs the `signoff` command on the PATH. `make test` runs `signoff run signoff/sumplace.toml`, and **only a last line of `SIGNOFF PASS` is signed off**. A last line of `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason; nothing on that list is released. The limits come from `signoff/sumplace.limits.toml`, a locked copy of the specification's file that `signoff run` compares with the original.

Sign-off plants each fault of `signoff/sumplace.toml` in a copy of the project and its build folder, and builds it with `make fault-cell CELL=NAME`. That compiles the generator in a fresh folder and redraws the one cell's layout with `sumplace build --only-layout`, the one view that the fault's check reads. The compiler runs through ccache, whose cache `make` keeps in `build/ccache` with paths taken from the project's root, so the copy compiles only the sources that the patch changed. Sign-off applies each patch with `patch -p1`, which would still apply a hunk whose text has moved. The ctest `FaultPatches.ApplyExactly`, which `make unit` runs, runs `generator/check_patches.py tests/faults`, which fails on any patch that needs an offset or fuzz, so a patch is refreshed when the code under it changes.

A test case that the generator does not meet yet belongs to the `Miss` suite of the unit tests. `make test` leaves that suite out, and `make misses` runs it and prints the result without failing. CI runs it after `make test`. Every such case is named in its row of `signoff/pending`, so it stays in view until the generator meets it.

## What `make` builds

| path | holds |
|---|---|
| `build/mag/CELL.mag` | the layout, with `timestamp 0` so that a rebuild is byte-equal |
| `build/cdl/CELL.cdl` | the schematic in CDL |
| `build/lef/CELL.lef`, `build/lef/sumplace.lef` | each cell's abstract and the merged library file |
| `build/verilog/CELL.v` | the functional model, with a specify block from the tt Liberty |
| `build/extracted/CELL.spice` | the netlist that `signoff extract` writes from the layout, with wire resistance |
| `build/lib/sumplace__tt_025C_1v80.lib`, `build/lib/sumplace__ss_100C_1v60.lib` | timing, power and leakage at the two corners |
| `build/reports/margins.md`, `build/reports/contacts.md` | what the margins cost, and the landings left with one contact |
| `build/density/mag/`, `cdl/`, `lef/`, `verilog/`, `figures/` | the drawings of the density benchmark, `tests/cases/density/NAME` |
| `build/density/minima/mag/`, `minima/lef/` | the same netlists drawn at the plain kit minima, whose widths the density report divides |
| `build/reports/density.md` | the benchmark's sites against the kit cells' and the library cells' sites |
| `build/gds/CELL.gds` | each cell's GDS, written by Magic from its `.mag` |
| `build/block/` | the ripple block's run of OpenROAD-flow-scripts; its final database and GDS are in `results/sky130hd/ripple4/base/` |
| `build/margins.lydrc` | the KLayout deck that holds every cell to the rule table's values. With `-rd rules=flavour` it runs only the hvtp and lvtn rules |

The committed `mag/`, `cdl/`, `lef/`, `verilog/`, `lib/` and `reports/` are copies of these, the benchmark's drawings aside; sign-off fails if they differ. After a change, `make update-views` refreshes them.

Other targets:

| target | does |
|---|---|
| `make check-margins` | runs `build/margins.lydrc` on each cell's GDS, written by Magic. Its hvtp and lvtn rules alone then run on `build/margins/array.gds`, where every cell abuts itself and the kit's `inv_1` in each flip and in rows mirrored about VPWR and VGND, and on the routed block, since the kit's cells and the router's wires are drawn at the kit minima. Any violation fails |
| `make block-antennas` | reads the flow's last antenna check on the routed block, `drt_antennas.log` in its reports and the count in `5_2_route.log`, as `make test` runs it. Any violation, or a report or count that is missing or does not read, fails |
| `make block-density` | runs the kit's KLayout density deck, `met_min_ca_density.lydrc`, on the block's `6_final.gds` into `build/block/density/`, as `make test` runs it. It prints each metal's share of the block's area and fails on any violation or on a share that the deck does not log between 0 and 1 |
| `make unit` | the unit tests alone |
| `make block` | the ripple block through OpenROAD-flow-scripts, as `make` runs it |
| `make cascade` | `benches/cascade.sp` at both corners against OpenSTA on the routed block, as `make test` runs it |
| `make kit-paper` | the paper bench on the kit's `fa_1`, extracted by `signoff extract signoff/kit.toml`, as `make test` runs it |
| `make paper-schematic` | the paper bench on every adder's schematic and on the kit's `fa_1` from the kit's library netlist, at both corners and `JOBS` runs at once, into `build/paper-schematic/CELL/CORNER/`. `make test` leaves it out to save CI time |
| `make pass-study` | the pass-device study of `benches/pass_study.py` on the 26T and SS16T, into `build/study/`. `make test` leaves it out to save CI time |
| `make pass-levels` | the threshold-loss probe of `benches/pass_levels.sp` at ss |
| `make switch-resistance` | the header's pfet_01v8_hvt on-resistance per micron at ss with 80 mV across, one finger and the whole device (`benches/switch_resistance.sp`) |
| `make history-probe` | one edge of the extracted CCMOS 28T at ss, from its operating point and after an earlier pulse (`benches/history_probe.sp`) |

## The generator

`build/cmake/sumplace` reads `cells/CELL/CELL.spice`, `cells/CELL/cell.toml` and `rules/sky130.toml`, and runs these stages, which `generateCell` in `generator/src/draw.cpp` calls in turn:

| stage | does |
|---|---|
| read | parses the schematic, the cell description and the rule table; each reader fails with file and line |
| fold | splits a device wider than its row into equal fingers, and refuses by name a device whose fingers would be narrower than difftap.2 allows; the limits are computed from the rule table, one per flavour (`sumplace template` prints them) |
| place | SMT orders and flips the fingers of both rows in one model, so that any N and P finger on the same gate net may share a gate column and each row runs as few diffusion chains as it can; a larger cell is placed in stages, as described below |
| route | a negotiated-congestion router picks the track of every li and met1 strap on a grid of levels, and puts each poly contact on its gate or, as the kit's nand2_1 does, beside it over the neighbouring gap column with poly reaching sideways. It starts once with the nets of most terminals first and once with the fewest first, and turns every legal route it settles on into shapes (`routeshapes.cpp`) |
| compact | finds the least width that each legal route's shapes allow and keeps the narrowest (a contact that has licon.5c's 0.06 um across its finger keeps only licon.5a's 0.04 um along the row to a diffusion end); rounds of route and compaction then alternate, each routing on the columns where the kept round packed them, until the width stops falling or six rounds have run (`compact.cpp`) |
| draw | SMT sets the x of every column, minimising the width in whole sites and then packing left (`compact.cpp`) |
| paint | diffusion, gates, poly, the routed shapes, the kit's rails and wells, the hvtp band with its holes and cuts and the lvtn islands, and fills for same-net gaps under the spacing and for slivers thinner than their layer (`paint.cpp`) |
| contact | a second cut on every landing where a pair fits without moving anything (`contact.cpp`) |
| rail | for a sleep switch only, a via1 from the virtual rail's met1 up to a met2 line on the track grid, running the cell's height between the rails' bands (`paint.cpp`) |
| write | `.mag`, CDL, LEF, Verilog, and the figures behind the reports |

The TOML files (`cell.toml`, `rules/sky130.toml` and `generator/solver.toml`) are read with toml++, from Debian's `libtomlplusplus-dev`.

Every cell is drawn twice, at the table's values and at the plain kit minima; the second drawing only feeds `reports/margins.md`. Each SMT model is SMT-LIB2 text: the normal build loads it with `from_string`, and a build without `z3++.h` hands it to `generator/shim/z3_solve.py`, which checks the pinned version first. Seeds are fixed and every solve has a resource limit, counted by z3, and a wall-clock backstop, both set in `generator/solver.toml`.

A cell of at most 14 fingers is placed in one model. A larger one is split into stages, and the split keeps the columns that its rows can share. Branches whose N and P sides mirror each other, such as the carry stage of a mirror adder, form one stage. The branches left over are joined two at a time, where a join adds the most columns that an N and a P finger of one gate could share, until no join adds any or a stage would pass 14 fingers. Rows that would need more than two joins of folded inner nodes over the same columns stay apart, because the router cannot carry those joins and the inputs over one stretch. An exact search then orders and flips the stages, and where one stage ends with a finger in one row and the next begins with a finger of the same gate in the other, the two share a column. For example, the benchmark's full adder is placed as a carry stage, a sum stage and two inverters, and every one of its 14 columns holds an N and a P finger.

When the sixth round of route and compaction is still narrower than the fifth, the build says so (`route and compaction stopped at the count of 6 rounds while the width still fell`) and keeps the narrowest round. A cell whose first round finds no legal route fails.

Setting `SUMPLACE_DEBUG` in the environment prints what the generator decides as it goes: each solve with its rlimit count and seconds, the rows of the placement, the width of the cell's devices with every contact, the conflicts left after every routing round, and the width after each round of routing and compaction. For example, `SUMPLACE_DEBUG=1 build/cmake/sumplace build cells/sumplace__fa_ccmos28t_1 --out build/debug` shows why a cell came out wider than expected.

`sumplace check-sizing cells/CELL` recomputes each device's series depth n and fails on a width that breaks the sizing rule of `doc/sizing.rst`. It also finds each device's role (pass device, keeper, inverter fed by pass devices, or static) and fails on a flavour that the role or the generator does not allow:

```
sumplace__fa_ss16t_1 XMN_SUM_MUX n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8_lvt allowed=nfet_01v8,nfet_01v8_lvt ok
```

A `pfet_01v8` gate sits in a hole of the hvtp band, and an `nfet_01v8_lvt` gate under an island of lvtn whose finger starts higher, at 0.385 um, so that the island keeps half of lvtn.2 from the bottom edge. The band is cut back over each island for lvtn.9. Such a finger shares diffusion only with fingers of its own flavour and shares its column with no hvt gate that would meet the cut, and the draw stage keeps every other N gate lvtn.3a from the island, the island lvtn.9 from each side edge, and every hvt gate hvtp.3 from the cut. `sumplace template` prints the widest finger of each flavour, for example

```
nfet_01v8_lvt finger at most 0.470 um (gate 0.385 to 0.855 um), with the hvtp band cut back to 1.435 um over it; under the full band at most 0.285 um, narrower than difftap.2 allows
```

A sleep switch is a cell whose `cell.toml` has a `[switch]` table. It names the virtual rail, an output pin, and the load current that sizes the switch:

```
[function]
VVPWR = "SLEEP ? 1'bz : 1'b1"

[switch]
rail = "VVPWR"
load_current_ua = 100
```

The rail's function is three-state, which the function grammar allows through the constants `1'b0`, `1'b1` and `1'bz`. The rail stage carries the rail up to met2, and the LEF gives the rail's pin on met2 alone, with its li and met1 as obstructions. check-sizing holds the switch's PMOS to the switch rule of `doc/sizing.rst` in place of the series rule.

## Characterisation

`sumplace characterise cells/CELL... --kit-models FILE` simulates the netlists that `signoff extract` wrote into `build/extracted/`, the same ones that sign-off's own checks simulate, and writes one Liberty file per corner of `signoff/sumplace.limits.toml`. It uses the kit's `libs.tech/combined` models and the sign-off's transient options. Each cell and corner gets one ngspice deck, run in its own folder under `build/characterise/` with one thread, and as many decks run at once as the process has cores. A deck keeps only the vectors that its measures read.

The characteriser lives in `generator/src/characterise/`, apart from the layout stages:

| file | holds |
|---|---|
| `corner.cpp` | the corners of the limits file |
| `plan.cpp` | the grid, the arcs of each output's function, their side states and the transients of the screen and the grid |
| `deck_writer.cpp` | the ngspice deck of one cell and corner |
| `job_pool.cpp` | the runs of the decks, one thread each |
| `output_parser.cpp` | the figures of a deck's log |
| `tables.cpp` | the Liberty cell built from the figures |
| `liberty_writer.cpp`, `verilog_writer.cpp` | the Liberty text and the Verilog model with its specify block |
| `characterise.cpp` | the run from cells to files |

| item | value |
|---|---|
| input slews (ns, 20% to 80%) | 0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5 |
| loads (pF) | 0.0005, 0.0013, 0.0034, 0.0088, 0.0231, 0.0601, 0.1566 |
| delay thresholds | 50% of the input to 50% of the output |
| slew thresholds | 20% and 80% |
| input waveform | a straight ramp |

The 26T and SS16T take inputs on pass-device channels as well as on gates. The 26T's A and B feed its XOR-XNOR module and its CIN the sum stage's transmission gate, and SS16T's B and CIN feed its XOR and its A the sum multiplexer. The cell that drives such an input charges nodes inside the adder through it, so a real driver can slow the arcs from it beyond the tables, which were timed from a straight ramp at the pin. Paths through these inputs need margin. The CCMOS 28T's inputs drive gates only.

The arcs follow each output's function in `cell.toml`. An adder's SUM has one positive and one negative arc per input and COUT one positive arc per input, nine in all, as the kit's `fa_1` has. The header's VVPWR has an enable and a disable arc from SLEEP. A side state is a setting of the other inputs under which the arc has its sense, for example B = 1 and CIN = 0 for the positive arc from A to COUT. Each transient gives both output edges of an arc at one grid point, with every output loaded alike. Each edge runs on its own from the operating point at the input's starting level, as sign-off's arcs check runs it. A fall that followed the rise by one window would start where the rise left the cell's weak nodes, such as SS16T's coutb, which a PMOS pass device pulls low only slowly. The points are not run as a train of ramps in one transient: the CCMOS 28T's sum stage has series nodes that keep their charge between edges, so a train would change the delays by a few percent (`doc/results.rst`, section Characterisation budget).

A three-state arc moves its input once, and keeps one transient per point. Its disable edge is timed as a 10 kOhm resistor to ground pulls the output off its level. An output that stays where it was fails by name, as a bus keeper on a header's rail makes it (`tests/cases/characterise/sumplace__testholder_1`):

```
sumplace: sumplace__testholder_1: VVPWR holds after SLEEP rises, in transient 4, the three_state_disable arc from SLEEP to VVPWR at 0.01 ns into 0.0005 pF: it does not cross 50% of VDD into the 10 kOhm pull resistor (...)
```

Any other measure that ngspice cannot take fails with the cell, the transient, its arc and grid point, and the line of the log.

The characteriser reads its logs through `generator/src/ngspice_log.cpp`, and the Python benches, the switch bench's test and the Makefile's probes through `benches/ngspice_log.py`. Both judge each line alike, as `tests/cases/ngspice/messages.txt` lists. A netlist line or parameter that ngspice drops and carries on without, an error, a failed measure or a vector that is not there fails the run and names the line of the log. For example, a resistor that has lost its value in an extracted netlist stops `sumplace characterise` with

```
sumplace: build/characterise/sumplace__header_1/tt_025C_1v80/screen/ngspice.log:2: ngspice dropped a line or parameter: Warning: 'r.xdut.rw0 xdut.vvpwr__t1 vvpwr ' is not a valid resistor instance line, ignored!
```

and no Liberty is written. `python3 benches/ngspice_log.py LOG --deck DECK` checks a log in the same way and prints the figures that the deck's `meas`, `print` and `echo` lines name, each as often as the deck prints it.

`benches/deck_split.py DECK --transients N --out FOLDER` counts, under callgrind, where the instructions of a deck's first N transients go: model loading, operating points, measures, vector storage and time steps.

The run has two passes. The screen runs every arc in every side state at the grid's four corner points with a 150 ns window, and sets from the slowest edges how long each load's transients last. The grid then runs every arc in every side state at all 49 points. Each entry takes the side state whose delay is slowest at that point, since sign-off's arcs check holds each delay to the slowest state it allows, and the transition tables take that state's transition, which can lie well below the slowest side state's. An adder thus runs 72 screen and 882 grid transients per corner.

Pin capacitance is the charge that the input's source gives over one edge at the grid's first point, divided by the swing. Leakage is computed for every input state, with a switched-off header's VVPWR held at ground. Internal energy per output edge is the supply energy from the input's edge until ten times the edge's delay and slew have passed, less the current that the supplies have settled to by then over the whole time, and less what the rising outputs' loads took. For a static gate the settled current is the state's leakage. Where a pass device leaves a node at a weak level it is larger: at ss, after A falls with B high and CIN low, SS16T's `coutb` sits near 0.9 V and its COUT inverter draws 3.4 uA 2 ns after the edge and 1.6 uA after 10 ns. Liberty holds that current neither as energy nor as leakage, since the state's DC leakage, with `coutb` settled near VPWR, is 2 nA. The Verilog models take their specify delays from the tt tables at a 0.053 ns input slew into 0.0034 pF.

`make` runs the extraction and the characterisation after the layouts, and signoff's liberty and arcs checks judge the result at both corners.

## The ripple block

`block/ripple4.v` holds three chains of four adders, one chain for each adder cell, that share the inputs `a[3:0]`, `b[3:0]` and `ci` and have their own sum and carry outputs, and one header whose SLEEP is the input `sleep` and whose VVPWR is the output `vvpwr`, routed as a signal. `make block` places and routes it with OpenROAD-flow-scripts on the sky130hd platform, with the library's LEF, tt Liberty and GDS from `build/` added through `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS` and `ADDITIONAL_GDS` (`block/config.mk`). `block/constraint.sdc` times the block from port to port against a virtual clock. The run starts afresh in `build/block/` each time a cell view changes, since the flow does not see such changes itself. The flow's own `make lvs` fails as installed, so sign-off's routed check judges the block's DRC and LVS on its final GDS.

`benches/cascade.sp` runs four extracted adders of each kind in a ripple chain, from the first carry-in to the last carry-out and sum. `make cascade` runs it at each corner with `sumplace bench-deck`, which adds the kit's models, the corner and the extracted netlists, and runs `block/cascade_sta.tcl` in OpenSTA on the routed block with its parasitics for the same paths. The bench runs both settings of A and B and prints each delay straight from its measure, once for each setting. `sumplace compare-cascade` then holds the slower setting's delay to OpenSTA's within 15%. A figure outside it fails `make test` unless `signoff/pending` lists it as `cascade:CORNER/FIGURE`, and a listed figure that comes within it fails too, so the list stays true. A row that names no corner of the limits file or no figure of the bench fails, and so does a bench log with an error, a failed measure or a dropped netlist line.

## Benches

The sign-off runs three benches of ours at tt and ss on the extracted cells and holds their figures to the `[[spec]]` rows of `signoff/sumplace.toml`.

| bench | measures | rows |
|---|---|---|
| `benches/paper.py` with `benches/paper.sp`, one run per adder | the test environment of the paper's Simulation Setup section: wrong outputs, worst delay, average power, PDP, and each output's lowest 1 and highest 0 | no wrong output, each level within 10% of its rail, and PDP no greater than the kit's `fa_1` as a stretch row |
| `benches/transitions.py` with `benches/transitions.sp`, on the 26T | the adder taken through every ordered pair of its eight input states, 50 ns each, with the paper bench's input drivers and loads: wrong outputs at the end of each state, each output's lowest 1 and highest 0, and the latest 50% crossing after a state starts | no wrong output in any of 40 samples of the kit's mismatch models at each corner |
| `benches/switch.sp` | the header's droop at 100 uA, its on-resistance, and its leakage with SLEEP high and VVPWR at VGND | droop at most 5% of VDD, and leakage under a limit set from the gated adders' own leakage (`benches/switch.sp` says how) |

`make kit-paper` runs the paper bench on the kit's `fa_1` beside ours, and `doc/results.rst` sets the figures side by side. `tests/paper_test.py`, `tests/paper_second_test.py`, `tests/switch_test.py` and `tests/transitions_test.py` run under ctest with the unit tests. The second and third hold a delay, a power, the droop and the leakage to a second method each, and the last runs the transition bench on `tests/cases/transitions/nokit_fa_rc.spice`, whose wrong outputs are counted by hand (42) and whose slowest output is an RC of 10 ns (6.93 ns to 50%).

Outside sign-off, `benches/paper.py CELL --netlist FILE --corner CORNER --out FOLDER` runs the paper bench on any netlist that defines the cell, at a corner of `signoff/sumplace.limits.toml`. That may be an extracted netlist, a schematic such as `cells/sumplace__fa_ss16t_1/sumplace__fa_ss16t_1.spice`, or the kit's library file `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, which `make paper-schematic` reads in place for the kit's `fa_1`. A run fails when ngspice reports an error or a failed measure, when a figure is missing, and when ngspice drops a netlist line or parameter with a warning and carries on. ngspice 45 does that with a resistor that has lost its value, for example, and prints `Warning: 'r.xdivider.rw2 middle 0 ' is not a valid resistor instance line, ignored!` for the garbled line of `tests/cases/paper/garbled_line.sp`.

With `--chain` the bench runs four adders in a ripple chain. `benches/paper_chain.sp` takes the place of the single adder in `benches/paper.sp`, so both share the inverters, the sources and the loop over the 27 patterns. Every adder takes A and B from the one `a` and `b` source through a pair of inverters of its own. The first adder takes CIN from the `cin` source through two inverters, each later one takes the COUT of the one before, and every SUM and the last COUT drive 10 fF. A and B feed every bit, so the chain adds 15a + 15b + cin, and a = 1, b = 0, cin = 1 carries through all four. The figures have the single adder's names. Wrong outputs count all four SUMs and the last COUT against that sum, the worst delay runs from an event at the first adder's pins to any of those five outputs, and the levels are those of the last COUT and the last SUM.

The transition bench looks for a state that a cell holds wrongly. Where a keeper holds a node, every pass device that writes the node must overpower it, and the kit's mismatch can tip that fight on a share of dies while the nominal devices win it. The 26T's XOR-XNOR module is such a latch: when B falls from 111 to 101, XMN1 must pull `hb` down against XMP3 while XMP2 pulls `h` up against XMN3. The bench walks from 000 back to 000 through 57 states that take each of the 56 ordered pairs of different states once, and reads both outputs at the end of every state, 114 readings in all. Sign-off runs it on seeds 1 to 40 at each corner. Outside sign-off, `benches/transitions.py CELL --netlist FILE --corner CORNER --seed N --out FOLDER` runs one sample on the corner's `_mm` section of the kit's models with `.option seed=N`, which draws the same devices as sign-off's sample N; without `--seed` the devices are nominal.

### Pass-device study

Two adders pass the paper bench at ss on their schematics but fail it once extracted. `benches/pass_study.py CELL` finds the fewest devices that must move to a second 1.8 V flavour of the kit, at the same widths and L = 0.15 um, for the cell to meet the paper bench's sign-off rows at both corners. The exchanges are `pfet_01v8_hvt` to `pfet_01v8` and `nfet_01v8` to `nfet_01v8_lvt`.

The candidates come from `sumplace check-sizing cells/CELL`, whose `allowed` field lists each device's flavours with the default first. It lists a second flavour only for a pass device, a keeper or an inverter fed by a pass device, and only where the generator can draw it at that width:

```
sumplace__fa_ss16t_1 XMN_SUM_MUX n=1 w=0.420 rule=0.420 role=pass flavour=nfet_01v8 allowed=nfet_01v8,nfet_01v8_lvt ok
```

The study reads these lines strictly. A line of another form, a line that does not end in `ok`, and a device of the schematic without a line each stop it, so a generator that does not print the `role`, `flavour` and `allowed` fields fails at its first line.

The hvt version of a cell has every candidate at its default, and a variant moves a set of candidates to their second flavour. Each variant is judged on six cases:

| case | netlist | corner |
|---|---|---|
| `extracted_ss` | the cell's extracted netlist, with the variant's models | ss_100C_1v60 |
| `extracted_tt` | the same | tt_025C_1v80 |
| `schematic_ss`, `schematic_tt` | the variant's schematic | ss_100C_1v60, tt_025C_1v80 |
| `chain_ss`, `chain_tt` | four of the variant's schematics in the chain bench | ss_100C_1v60, tt_025C_1v80 |

The extracted cases keep the drawn cell's wiring and decide, since the schematics pass at ss where the layouts fail. The study finds the schematic device that each extracted device comes from by polarity, gate net and the pair of source and drain nets, where a net name is cut at its first `__` (`h__a_496_195t4` is `h`), and exchanges the model on those lines. A folded device has several extracted devices. A schematic device without one, an extracted device that matches none, and two schematic devices with the same key each stop the study, as does an extracted netlist whose flavours differ from the schematic's.

For k = 0, 1, 2 and on up to `--bound` (3), the study runs every variant of k changes at `extracted_ss`, and the variants that pass there on the other five cases. `--least K` starts at K changes, where an earlier run found none with fewer, and `--reuse` takes the figures of an earlier run in the same folder where they are newer than its netlist and the bench. Of the variants of the first k that pass all six, it chooses the one with the least worst delay at `extracted_ss`, and on a tie the first by name, and stops. The hvt version runs every case, for comparison. When nothing passes up to the bound, the study prints the closest variants, those that fail the fewest cases and then lie least outside the rows at `extracted_ss`, and exits with 1. Every run has its own folder, `build/study/CELL/VARIANT/CASE/`, and `--jobs` runs go at once with one thread each. `build/study/CELL/study.csv` holds every figure of every run, and the study prints its command, the hvt version and the chosen variant side by side.

The study's cases run nominal devices. The transition bench's mismatch samples are judged apart, and for the 26T they add XMN1 and XMN2 as `nfet_01v8_lvt` to the study's choice of XMP3 (`doc/sizing.rst`).

`make pass-study` runs it on `sumplace__fa_hybrid26t_1` and `sumplace__fa_ss16t_1`. `STUDY_GENERATOR` names another generator binary, `STUDY_SIZING` a folder of check-sizing outputs named `CELL.txt` to read instead, and `STUDY_EXTRACTED` another folder of extracted netlists. For example, with the check-sizing output of both cells that `tests/cases/study/` holds:

```
make pass-study JOBS=4 STUDY_SIZING=tests/cases/study
```

## Density benchmark

The density benchmark measures how tightly the generator draws. Each netlist in `tests/cases/density/` has the function and topology of one kit cell, with the kit's widths where the rule table allows them, so `density__nand3` stands for `sky130_fd_sc_hd__nand3_1`. `make` draws each with `sumplace build tests/cases/density/NAME --out build/density --any-sizing --minima-out build/density/minima`, where `--any-sizing` skips the sizing rule but still holds every gate to its length, and no library cell is built with it. `sumplace density-report` then divides each drawing's sites at the kit minima by its kit cell's sites in the kit's LEF and writes `build/reports/density.md`. `--minima-out` also writes the layout and LEF of the drawing at the kit minima. `make test` runs `signoff run signoff/density.toml --only drc,lvs,abutment,original` on the drawings at the table's values and the same with `signoff/density_minima.toml` on those at the kit minima, so the drawings whose widths give the ratio are signed off too. An `--only` run whose checks all pass ends in `SIGNOFF PARTIAL`, which `make test` accepts, and a last line of `SIGNOFF FAIL` or `SIGNOFF ERROR` fails it.

## Documents

| file | covers |
|---|---|
| `doc/sizing.rst` | the sizing rule for SKY130 and n for every device |
| `doc/design_review.rst` | the findings of the plan's reviews, with the test or run that covers each |
| `doc/topologies.rst` | where every transistor of each adder comes from, and the truth tables |
| `doc/results.rst` | measured results, starting with the characterisation budget |
