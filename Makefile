# sumplace: `make` builds the generator and the library into build/,
# `make test` runs the unit tests and then the sign-off.

SHELL := /bin/bash
PYTHON ?= python3
BUILD := build
JOBS ?= $(shell nproc)
CELLS := $(notdir $(wildcard cells/*))
GENERATOR := $(BUILD)/cmake/sumplace
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
APT_PACKAGES := $(shell cat apt-packages.txt)
ifeq ($(APT_PACKAGES),)
  $(error apt-packages.txt lists no package)
endif
Z3_PIN := $(shell sed -n 's/^z3-solver==//p' requirements.txt)
TOOLS := magic netgen klayout ngspice signoff openroad yosys sta

# What the machine must already have. Every goal but clean checks it while make
# reads this file, before any command runs.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
  ifeq ($(strip $(PDK_ROOT)),)
    $(error PDK_ROOT is not set. Point it at the folder that holds sky130A, as README.md says under "What the machine must have")
  endif
  ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
    $(error FLOW_HOME=$(FLOW_HOME) holds no OpenROAD-flow-scripts Makefile, as README.md says under "What the machine must have")
  endif
  KIT_MISSING := $(strip $(foreach f,$(KIT_LEF) $(MAGICRC) $(KIT_MODELS),$(if $(wildcard $(f)),,$(f))))
  ifneq ($(KIT_MISSING),)
    $(error PDK_ROOT=$(PDK_ROOT) holds no usable sky130A, missing $(KIT_MISSING))
  endif
  TOOLS_MISSING := $(strip $(foreach t,$(TOOLS),$(if $(shell command -v $(t) 2>/dev/null),,$(t))))
  ifneq ($(TOOLS_MISSING),)
    $(error not on the PATH: $(TOOLS_MISSING). README.md lists what the machine must have)
  endif
endif

CELL_MAGS := $(foreach c,$(CELLS),$(BUILD)/mag/$(c).mag)
CELL_LEFS := $(foreach c,$(CELLS),$(BUILD)/lef/$(c).lef)
FIGURES := $(foreach c,$(CELLS),$(BUILD)/figures/$(c).txt)
VIEWS := $(CELL_MAGS) $(CELL_LEFS) $(FIGURES) $(foreach c,$(CELLS),$(BUILD)/cdl/$(c).cdl $(BUILD)/verilog/$(c).v)
EXTRACTED := $(foreach c,$(CELLS),$(BUILD)/extracted/$(c).spice)
CELL_GDS := $(foreach c,$(CELLS),$(BUILD)/gds/$(c).gds)
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/results/sky130hd/ripple4/base
ARRAY := $(BUILD)/margins/array.gds
# The corners of signoff/sumplace.limits.toml, one Liberty file each, by the
# name of every [[corner]] table.
CORNERS := $(shell awk '/^\[/ { corner = ($$0 == "[[corner]]") } corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' signoff/sumplace.limits.toml)
ifeq ($(CORNERS),)
  $(error signoff/sumplace.limits.toml names no corner)
endif
LIBS := $(foreach k,$(CORNERS),$(BUILD)/lib/sumplace__$(k).lib)
KIT_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__
CASCADE := $(BUILD)/cascade
KIT_ADDER := sky130_fd_sc_hd__fa_1

# The density benchmark's netlists have the kit cells' functions and topologies,
# and are drawn like the cells into a folder of their own.
DENSITY := $(BUILD)/density
DENSITY_NETLISTS := $(notdir $(wildcard tests/cases/density/density__*))
DENSITY_FIGURES := $(foreach c,$(DENSITY_NETLISTS),$(DENSITY)/figures/$(c).txt)
DENSITY_VIEWS := $(DENSITY_FIGURES) $(foreach c,$(DENSITY_NETLISTS),$(foreach v,mag/$(c).mag cdl/$(c).cdl lef/$(c).lef verilog/$(c).v minima/mag/$(c).mag minima/lef/$(c).lef,$(DENSITY)/$(v)))

.PHONY: all deps generator cells characterise block cascade kit-paper paper-schematic pass-study reports deck lef density test unit signoff signoff-density block-antennas block-density check-margins update-views misses fault-cell pass-levels history-probe switch-resistance clean
.DELETE_ON_ERROR:

all: deps generator cells lef characterise reports deck density block

# Installs what a fresh machine lacks: the apt packages of apt-packages.txt and
# the pinned z3-solver.
# apt and pip both run under sudo when make is not root. pip gets the interpreter's
# own path, since sudo resets the PATH that found $(PYTHON).
deps:
	@sudo=""; [ "$$(id -u)" = 0 ] || sudo=sudo; \
	missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  $$sudo apt-get update -qq && $$sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing || exit 1; \
	fi; \
	python=$$($(PYTHON) -c 'import sys; print(sys.executable)') || exit 1; \
	"$$python" -c "import z3, sys; sys.exit(z3.get_full_version() != '$(Z3_PIN)')" 2>/dev/null || \
	  $$sudo "$$python" -m pip install --quiet --no-cache-dir -r requirements.txt

# Objects go through ccache, whose cache sits in the build folder with paths
# taken from the project's root. A planted fault's build, in a copy of the
# project and its build folder, then compiles only what its patch changed.
export CCACHE_DIR := $(abspath $(BUILD))/ccache
export CCACHE_BASEDIR := $(CURDIR)
export CCACHE_NOHASHDIR := 1
COMPILER_CACHE = $$(command -v ccache >/dev/null && echo -DCMAKE_CXX_COMPILER_LAUNCHER=ccache)

generator: deps
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release $(COMPILER_CACHE) >/dev/null
	cmake --build $(BUILD)/cmake -j $(JOBS)

cells: $(VIEWS)

# One run writes all five views of a cell, so the rule names them all and a
# missing or older view redoes the cell. A pattern rule with several targets is
# one group in GNU make. The generator writes the .mag last, so a run that
# stops part way leaves it older than its sources.
.SECONDEXPANSION:
$(BUILD)/mag/%.mag $(BUILD)/cdl/%.cdl $(BUILD)/lef/%.lef $(BUILD)/verilog/%.v $(BUILD)/figures/%.txt: \
    cells/$$*/$$*.spice cells/$$*/cell.toml rules/sky130.toml generator/solver.toml $(GENERATOR)
	$(GENERATOR) build cells/$* --out $(BUILD)

# The benchmark keeps the kit's widths, so it is drawn without the sizing rule.
# The report's ratio comes from the drawing at the kit minima, which goes to
# minima/ for its own sign-off.
$(DENSITY)/mag/%.mag $(DENSITY)/cdl/%.cdl $(DENSITY)/lef/%.lef $(DENSITY)/verilog/%.v $(DENSITY)/figures/%.txt $(DENSITY)/minima/mag/%.mag $(DENSITY)/minima/lef/%.lef: \
    tests/cases/density/$$*/$$*.spice tests/cases/density/$$*/cell.toml rules/sky130.toml generator/solver.toml $(GENERATOR)
	$(GENERATOR) build tests/cases/density/$* --out $(DENSITY) --any-sizing --minima-out $(DENSITY)/minima

$(GENERATOR): $(wildcard generator/src/*.* generator/src/characterise/*) CMakeLists.txt
	$(MAKE) generator

# Characterisation simulates the netlist that signoff extracts, as signoff's
# own checks do. It also writes each cell's Verilog again, with the specify
# block from the tt tables. The extraction follows the cell's views alone: an
# edit of signoff/sumplace.toml would otherwise redo every characterisation.
$(BUILD)/extracted/%.spice: $(BUILD)/mag/%.mag $(BUILD)/lef/%.lef
	signoff extract signoff/sumplace.toml $*

characterise: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(foreach c,$(CELLS),cells/$(c)/cell.toml) signoff/sumplace.limits.toml $(GENERATOR)
	@start=$$SECONDS; $(GENERATOR) characterise $(addprefix cells/,$(CELLS)) --out $(BUILD) --kit-models $(KIT_MODELS) --jobs $(JOBS) && \
	  echo "characterisation took $$((SECONDS - start)) s"

lef: $(BUILD)/lef/sumplace.lef
$(BUILD)/lef/sumplace.lef: $(CELL_LEFS)
	$(GENERATOR) merge-lef $@ $(CELL_LEFS)

reports: $(BUILD)/reports/margins.md $(BUILD)/reports/contacts.md
$(BUILD)/reports/margins.md $(BUILD)/reports/contacts.md &: $(FIGURES) $(KIT_LEF)
	$(GENERATOR) reports --kit-lef $(KIT_LEF) --out $(BUILD) $(FIGURES)

density: $(DENSITY_VIEWS) $(BUILD)/reports/density.md
$(BUILD)/reports/density.md: $(DENSITY_FIGURES) $(FIGURES) $(KIT_LEF) $(GENERATOR)
	$(GENERATOR) density-report --kit-lef $(KIT_LEF) --out $(BUILD) $(DENSITY_FIGURES) $(addprefix --library ,$(FIGURES))

deck: $(BUILD)/margins.lydrc
$(BUILD)/margins.lydrc: rules/sky130.toml $(GENERATOR)
	$(GENERATOR) deck $@

# Committed views are copies of the built ones; sign-off holds them equal.
update-views: all
	for v in mag cdl lef verilog lib; do mkdir -p $$v && cp $(BUILD)/$$v/*.* $$v/; done
	mkdir -p reports && cp $(BUILD)/reports/*.md reports/

# Each cell's GDS as Magic writes it from the .mag, which is what sign-off judges.
$(BUILD)/gds/%.gds: $(BUILD)/mag/%.mag
	@mkdir -p $(BUILD)/gds $(BUILD)/margins
	printf 'gds readonly true\nload %s\ngds write %s\nquit -noprompt\n' $< $@ | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > $(BUILD)/margins/$*.magic.txt 2>&1 && test -s $@

# The density benchmark's drawings go through Magic the same way.
DENSITY_GDS := $(foreach c,$(DENSITY_NETLISTS),$(DENSITY)/gds/$(c).gds)
$(DENSITY)/gds/%.gds: $(DENSITY)/mag/%.mag
	@mkdir -p $(DENSITY)/gds $(DENSITY)/margins
	printf 'gds readonly true\nload %s\ngds write %s\nquit -noprompt\n' $< $@ | \
	  magic -dnull -noconsole -rcfile $(MAGICRC) > $(DENSITY)/margins/$*.magic.txt 2>&1 && test -s $@

# Every cell beside itself and the kit's inv_1 in each flip, in rows mirrored
# about VPWR and VGND. The kit's cell is read from PDK_ROOT as the script runs.
$(ARRAY): $(CELL_GDS) $(BUILD)/lef/sumplace.lef generator/abutment_array.py
	@mkdir -p $(BUILD)/margins
	$(PYTHON) generator/abutment_array.py $@ $(CELL_GDS) --lef $(BUILD)/lef/sumplace.lef

# The whole margin deck on every cell and every density drawing, and its hvtp
# and lvtn rules alone on the array and the routed block, where the kit's cells
# and the router's wires keep the kit minima.
check-margins: $(CELL_GDS) $(DENSITY_GDS) $(ARRAY) $(BLOCK_RESULTS)/6_final.gds deck
	@status=0; for c in $(CELLS); do \
	  $(PYTHON) generator/check_margins.py $(BUILD)/margins.lydrc $(BUILD)/gds/$$c.gds $(BUILD)/margins/$$c.lyrdb || status=1; \
	done; \
	for c in $(DENSITY_NETLISTS); do \
	  $(PYTHON) generator/check_margins.py $(BUILD)/margins.lydrc $(DENSITY)/gds/$$c.gds $(DENSITY)/margins/$$c.lyrdb || status=1; \
	done; \
	$(PYTHON) generator/check_margins.py $(BUILD)/margins.lydrc $(ARRAY) $(BUILD)/margins/array.lyrdb --flavour || status=1; \
	$(PYTHON) generator/check_margins.py $(BUILD)/margins.lydrc $(BLOCK_RESULTS)/6_final.gds $(BUILD)/margins/block.lyrdb --flavour || status=1; \
	exit $$status

# The 4-bit ripple block through OpenROAD-flow-scripts, in one run folder that
# each run starts afresh, since the flow does not see changed cell views.
# The flow's own `make lvs` fails as installed; sign-off's routed check judges
# the block's DRC and LVS.
block: $(BLOCK_RESULTS)/6_final.odb
$(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds &: block/ripple4.v block/config.mk block/constraint.sdc $(CELL_GDS) $(BUILD)/lef/sumplace.lef $(LIBS)
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@start=$$SECONDS; \
	$(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) WORK_HOME=$(abspath $(BLOCK)) \
	  NUM_CORES=$(JOBS) > $(BLOCK)/flow.txt 2>&1 || { tail -n 40 $(BLOCK)/flow.txt; echo "the block's flow failed; build/block/flow.txt has its output"; exit 1; }; \
	echo "the block's flow took $$((SECONDS - start)) s"

# The flow's last antenna check on the routed block, and the kit's density deck
# on its final GDS. Each fails on any violation.
BLOCK_REPORTS := $(BLOCK)/reports/sky130hd/ripple4/base
BLOCK_LOGS := $(BLOCK)/logs/sky130hd/ripple4/base
KIT_DENSITY_DECK := $(PDK_ROOT)/sky130A/libs.tech/klayout/drc/met_min_ca_density.lydrc

block-antennas: $(BLOCK_RESULTS)/6_final.odb
	$(PYTHON) generator/check_antennas.py $(BLOCK_REPORTS)/drt_antennas.log $(BLOCK_LOGS)/5_2_route.log

block-density: $(BLOCK_RESULTS)/6_final.gds
	$(PYTHON) generator/check_density.py $(KIT_DENSITY_DECK) $< $(BLOCK)/density

# benches/cascade.sp on the extracted adders at each corner, against OpenSTA's
# delays for the same paths on the routed block with its parasitics.
cascade: $(BLOCK_RESULTS)/6_final.odb $(EXTRACTED) $(LIBS)
	@status=0; for corner in $(CORNERS); do \
	  folder=$(CASCADE)/$$corner; mkdir -p $$folder; \
	  $(GENERATOR) bench-deck benches/cascade.sp $(abspath $(EXTRACTED)) --corner $$corner --kit-models $(KIT_MODELS) --deck $$folder/cascade.sp && \
	  (cd $$folder && ngspice -b cascade.sp > bench.txt 2>&1) && \
	  KIT_LIB=$(KIT_LIBS)$$corner.lib CELL_LIB=$(abspath $(BUILD)/lib/sumplace__$$corner.lib) RESULTS=$(abspath $(BLOCK_RESULTS)) \
	    sta -no_init -no_splash -exit block/cascade_sta.tcl > $$folder/sta.txt 2>&1 && \
	  $(GENERATOR) compare-cascade $$folder/bench.txt $$folder/sta.txt --corner $$corner || status=1; \
	done; exit $$status

# The paper bench on the kit's fa_1, extracted with resistance as our cells
# are, at each corner, beside the benches that sign-off runs on ours.
$(BUILD)/extracted/$(KIT_ADDER).spice: signoff/kit.toml
	signoff extract signoff/kit.toml $(KIT_ADDER)

kit-paper: $(BUILD)/extracted/$(KIT_ADDER).spice
	@for corner in $(CORNERS); do \
	  folder=$(BUILD)/paper/$(KIT_ADDER)/$$corner; mkdir -p $$folder; \
	  $(PYTHON) benches/paper.py $(KIT_ADDER) --netlist $< --corner $$corner --out $$folder > $$folder/figures.txt || exit 1; \
	  echo "$(KIT_ADDER) at $$corner:"; cat $$folder/figures.txt; \
	done

# The paper bench on every adder's schematic and on the kit's fa_1 as the kit's
# library netlist gives it, at each corner, JOBS runs at once. Each run folder
# is CELL/CORNER, so the pattern's stem holds both.
KIT_NETLIST := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
PAPER_SCHEMATIC := $(BUILD)/paper-schematic
SCHEMATIC_ADDERS := $(notdir $(wildcard cells/*fa_*)) $(KIT_ADDER)
SCHEMATIC_FIGURES := $(foreach c,$(SCHEMATIC_ADDERS),$(foreach k,$(CORNERS),$(PAPER_SCHEMATIC)/$(c)/$(k)/figures.txt))
schematic_of = $(if $(filter $(KIT_ADDER),$(1)),$(KIT_NETLIST),cells/$(1)/$(1).spice)

paper-schematic:
	@$(MAKE) --no-print-directory -k -j $(JOBS) $(SCHEMATIC_FIGURES); status=$$?; \
	for c in $(SCHEMATIC_ADDERS); do for k in $(CORNERS); do \
	  f=$(PAPER_SCHEMATIC)/$$c/$$k/figures.txt; [ -f $$f ] && { echo "$$c at $$k:"; cat $$f; }; \
	done; done; exit $$status

$(PAPER_SCHEMATIC)/%/figures.txt: $$(call schematic_of,$$(firstword $$(subst /, ,$$*))) benches/paper.py benches/paper.sp benches/paper_drivers.sp
	@mkdir -p $(@D)
	$(PYTHON) benches/paper.py $(firstword $(subst /, ,$*)) --netlist $< --corner $(lastword $(subst /, ,$*)) --out $(@D) > $@

# The pass-device study of benches/pass_study.py on the two adders that fail
# the paper bench at ss once extracted. The candidates come from the generator's
# check-sizing, or from STUDY_SIZING/CELL.txt when that is set, and each cell's
# extracted netlist from STUDY_EXTRACTED.
STUDY_CELLS := sumplace__fa_hybrid26t_1 sumplace__fa_ss16t_1
STUDY_GENERATOR ?= $(GENERATOR)
STUDY_EXTRACTED ?= $(BUILD)/extracted
STUDY_SIZING ?=
STUDY_BOUND ?= 3

pass-study: $(if $(STUDY_SIZING),,$(STUDY_GENERATOR)) $(foreach c,$(STUDY_CELLS),$(STUDY_EXTRACTED)/$(c).spice)
	@mkdir -p $(BUILD)/study; set -o pipefail; status=0; for c in $(STUDY_CELLS); do \
	  $(PYTHON) benches/pass_study.py $$c --extracted $(STUDY_EXTRACTED)/$$c.spice \
	    $(if $(STUDY_SIZING),--sizing $(STUDY_SIZING)/$$c.txt,--generator $(STUDY_GENERATOR)) \
	    --bound $(STUDY_BOUND) --jobs $(JOBS) --out $(BUILD)/study 2>&1 | tee $(BUILD)/study/$$c.txt || status=1; \
	done; exit $$status

unit: generator
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS) -E '^Miss\.'

# Cases that signoff/pending lists as misses. They are run and their result is
# printed, but a failure here does not fail the build.
misses: generator
	@ctest --test-dir $(BUILD)/cmake --output-on-failure -R '^Miss\.' || echo "misses: the cases above fail, as signoff/pending lists"

# Only a last line of SIGNOFF PASS is signed off; OPEN lists what signoff/pending holds.
signoff: all
	signoff run signoff/sumplace.toml

# The benchmark's drawings at the table's values and at the kit minima, against
# the drawn checks alone. An --only run whose checks pass ends in SIGNOFF PARTIAL.
# The last line decides, and any line but PASS, OPEN or PARTIAL fails, so a run
# that stops with no verdict fails too.
signoff-density: density
	@status=0; for config in density density_minima; do \
	  signoff run signoff/$$config.toml --only drc,lvs,abutment,original | tee $(DENSITY)/$$config.txt; \
	  verdict=$$(tail -n 1 $(DENSITY)/$$config.txt); \
	  case "$$verdict" in "SIGNOFF PASS "*|"SIGNOFF OPEN "*|"SIGNOFF PARTIAL "*) ;; \
	    *) echo "signoff/$$config.toml ended with '$$verdict'"; status=1 ;; esac; \
	done; exit $$status

test: all
	@start=$$SECONDS; $(MAKE) --no-print-directory unit || exit 1; echo "unit tests took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory signoff || exit 1; echo "signoff took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory signoff-density || exit 1; echo "density sign-off took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory block-antennas block-density || exit 1; echo "the block's antenna and density checks took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory cascade || exit 1; echo "the cascade comparison took $$((SECONDS - start)) s"
	@start=$$SECONDS; $(MAKE) --no-print-directory kit-paper || exit 1; echo "the kit's paper bench took $$((SECONDS - start)) s"

# Remakes one cell's layout, the one view that the checks of a planted fault
# read: CELL=name.
fault-cell:
	rm -rf $(BUILD)/fault
	cmake -S . -B $(BUILD)/fault -DCMAKE_BUILD_TYPE=Release $(COMPILER_CACHE) >/dev/null
	cmake --build $(BUILD)/fault -j $(JOBS) --target sumplace
	$(BUILD)/fault/sumplace build cells/$(CELL) --out $(BUILD) --only-layout

clean:
	rm -rf $(BUILD)

# The threshold-loss probe of benches/pass_levels.sp, at ss.
pass-levels:
	@mkdir -p $(BUILD)/probes
	sed 's#KIT_MODELS#$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice#' benches/pass_levels.sp > $(BUILD)/probes/pass_levels.sp
	@cd $(BUILD)/probes && OMP_NUM_THREADS=1 ngspice -b pass_levels.sp > pass_levels.txt 2>&1; status=$$?; \
	$(PYTHON) $(CURDIR)/benches/ngspice_log.py pass_levels.txt --deck pass_levels.sp && \
	if [ $$status != 0 ]; then echo "pass-levels: ngspice exited with $$status; build/probes/pass_levels.txt has its output"; exit 1; fi

# The history probe of benches/history_probe.sp on the extracted 28T, at ss.
# Every measure and print of the deck must give its figure.
history-probe: $(BUILD)/extracted/sumplace__fa_ccmos28t_1.spice $(GENERATOR)
	@mkdir -p $(BUILD)/probes
	$(GENERATOR) bench-deck benches/history_probe.sp $(abspath $<) --corner ss_100C_1v60 --kit-models $(KIT_MODELS) --deck $(BUILD)/probes/history_probe.sp
	@cd $(BUILD)/probes && OMP_NUM_THREADS=1 ngspice -b history_probe.sp > history_probe.txt 2>&1; status=$$?; \
	$(PYTHON) $(CURDIR)/benches/ngspice_log.py history_probe.txt --deck history_probe.sp > history_probe.figures || exit 1; \
	if [ $$status != 0 ]; then echo "history probe: ngspice exited with $$status; build/probes/history_probe.txt has its output"; exit 1; fi; \
	cat history_probe.figures

# The switch's on-resistance per micron of benches/switch_resistance.sp, at ss,
# which the sizing rule's switch_resistance is checked against.
switch-resistance: $(GENERATOR)
	@mkdir -p $(BUILD)/probes
	$(GENERATOR) bench-deck benches/switch_resistance.sp --corner ss_100C_1v60 --kit-models $(KIT_MODELS) --deck $(BUILD)/probes/switch_resistance.sp
	@cd $(BUILD)/probes && OMP_NUM_THREADS=1 ngspice -b switch_resistance.sp > switch_resistance.txt 2>&1; status=$$?; \
	$(PYTHON) $(CURDIR)/benches/ngspice_log.py switch_resistance.txt --deck switch_resistance.sp || exit 1; \
	if [ $$status != 0 ]; then echo "switch-resistance: ngspice exited with $$status; build/probes/switch_resistance.txt has its output"; exit 1; fi
