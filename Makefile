# Omber characterisation flow

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
LAUNCH ?=
export LAUNCH

LIBRARY ?= hd
# hd is characterised on Magic extractions of its layouts, hdll on its CDL netlist
KIND ?= $(if $(filter hd,$(LIBRARY)),extracted,plain)
CORNER ?= tt_150C_1v80
CELLS ?= a21oi_2
TEMPS ?= 125,150
ROUNDS ?= 3
# The shipped corners of the validation library: CI writes the hd one at tt_025C_1v80, and make full
# (VALIDATION_RUN=full) at the shipped corners it adds. hdll has no timing yet, so it takes none
VALIDATION_RUN ?= ci
VALIDATION_CORNERS_ci_hd := tt_025C_1v80
VALIDATION_CORNERS_full_hd := ss_100C_1v60
VALIDATION_CORNERS ?= $(VALIDATION_CORNERS_$(VALIDATION_RUN)_$(LIBRARY))
JOBS ?= $(shell nproc)

# The six twins, compared with the kit; the slowest decks first, because make starts them in this order
TWINS := dfrtp_4 einvp_8 nand4_4 mux2i_1 a21oi_2 xnor2_1
FAMILIES := leakage_corner combined
# The CI sample runs the kit comparison and the twin report's target scripts on the leakage corner alone, and the kit
# gate at the tt shipped corners; make full gates the ss and ff shipped corners, and make study adds the combined
# library everywhere (KIT_RUN=ci, full or study)
KIT_RUN ?= ci
# Netlist kinds of the kit comparison, and the section and supply of the twin report's target corners
KIT_KINDS := $(if $(filter hd,$(LIBRARY)),plain extracted,plain)
TWIN_CONDITIONS := tt_1v80 ss_1v44
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS_hd := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

OMBER := build/bin/omber
CMAKE_DIR := build/cmake
PREFIX := sky130_fd_sc_$(LIBRARY)
SECTION := $(word 1,$(subst _, ,$(CORNER)))
SUPPLY := $(word 3,$(subst _, ,$(CORNER)))
RUNS := build/runs/$(LIBRARY)/$(KIND)
LIBRARY_RUNS := build/runs/$(LIBRARY)
LIB_FILE := build/lib/$(LIBRARY)/omber_$(PREFIX)__$(CORNER).lib
SAMPLE_FILE := liberty/$(LIBRARY)/omber_$(PREFIX)__$(CORNER).lib
CELL_DIR := build/lib/$(LIBRARY)/cells/$(CORNER)
CHECKS := build/checks/$(LIBRARY)/$(CORNER)
CHECK_LIB := $(CHECKS)/omber_$(PREFIX)__$(CORNER).lib
TEMPLATES := $(wildcard templates/*.sp)
SOURCES := $(shell find src -name '*.cpp' -o -name '*.hpp') CMakeLists.txt
ROUND_LIST := $(shell seq 0 $$(($(ROUNDS) - 1)))

export OMBER

comma := ,
empty :=
space := $(empty) $(empty)
join_commas = $(subst $(space),$(comma),$(strip $(1)))

.PHONY: all setup liberty sample reports test unit checks check-playback check-device check-sta check-capacitance \
    check-misses check-kit signoff pending clean FORCE
.DELETE_ON_ERROR:
.SECONDARY:

all: setup
	$(MAKE) -j $(JOBS) liberty reports

setup:
	bash scripts/setup

# Program and unit tests. The compiler cache lies in the build folder and is keyed on paths relative to the checkout,
# so that a copy of the project, as signoff makes for each planted fault, compiles only the files its patch changes
CCACHE := $(shell command -v ccache 2> /dev/null)
export CCACHE_DIR := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)

$(OMBER): $(SOURCES)
	@if [ -f $(CMAKE_DIR)/CMakeCache.txt ] && \
	    ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(CMAKE_DIR)/CMakeCache.txt; then \
	    echo "make: $(CMAKE_DIR) belongs to another checkout, configuring again"; rm -rf $(CMAKE_DIR); fi
	cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=$(CCACHE) > /dev/null
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target omber
	install -D $(CMAKE_DIR)/omber $@

# The unit tests are built here, so that a fault copy, which remakes the program alone, never compiles them
unit: $(OMBER)
	cmake --build $(CMAKE_DIR) -j $(JOBS) --target omber_tests
	cd $(CMAKE_DIR) && ctest --output-on-failure -j $(JOBS)
	bash tests/cases/sta/run_cases.sh
	bash tests/cases/cli/run_cases.sh
	bash tests/cases/extract/run_cases.sh
	bash tests/cases/leakage_reasons/run_cases.sh
	bash tests/cases/kit_timing_ss/run_cases.sh
	bash tests/cases/ci_budget/run_cases.sh
	bash tests/cases/paths/run_cases.sh

# Corners, twins and netlists. The corner lists come from the shipped headers, so the goals that only set
# up or clean read them in the sub-make that does the work
build/corners.tsv build/corners.mk reports/corners.md &: $(OMBER)
	$(OMBER) corners --out build/corners.tsv --report reports/corners.md --make build/corners.mk

ifneq ($(filter-out all setup test clean,$(or $(MAKECMDGOALS),all)),)
include build/corners.mk
endif

# The shipped corner whose kit comparison decides whether this corner carries leakage
NEAREST := $(or $(NEAREST_$(LIBRARY)_$(CORNER)),$(CORNER))
NEAREST_SECTION := $(word 1,$(subst _, ,$(NEAREST)))
SHIPPED_SECTIONS := $(sort $(foreach corner,$(SHIPPED_$(LIBRARY)),$(word 1,$(subst _, ,$(corner)))))

# The commit of a full or study run, named in its reports, taken once by the make that starts the run
ifndef RUN_COMMIT
RUN_COMMIT := $(shell git rev-parse --short=7 HEAD 2>/dev/null || echo unknown)$(if $(shell git status --porcelain \
    --untracked-files=no -- . ':!reports' ':!liberty' 2>/dev/null),$(space)with uncommitted changes)
endif
export RUN_COMMIT

# Sections, model families, report and note of the kit comparison of each run
KIT_REPORT_CI := reports/$(LIBRARY)/kit_leakage.md
KIT_REPORT_FULL := reports/$(LIBRARY)/kit_leakage_full.md
KIT_REPORT_STUDY := reports/$(LIBRARY)/kit_leakage_study.md
sections_text = $(if $(word 2,$(1)),sections $(subst $(space),$(comma)$(space),$(strip $(wordlist 2,$(words $(1)),x \
    $(1)))) and $(lastword $(1)),section $(1))
ifeq ($(KIT_RUN),ci)
# The tt corners, and the section of the corner whose library this run writes, which that library's gate needs
KIT_SECTIONS := $(filter tt $(NEAREST_SECTION),$(SHIPPED_SECTIONS))
KIT_FAMILIES := leakage_corner
KIT_REPORT := $(KIT_REPORT_CI)
KIT_NOTE := Made by \`make check-kit\` (CORNER=$(CORNER)), which \`make test\` runs in the CI sample, at \
    the shipped corners of $(call sections_text,$(KIT_SECTIONS)) on the leakage corner. \`make full\` compares the \
    shipped corners other than tt on the leakage corner and holds their rows of signoff/pending ($(KIT_REPORT_FULL)). \
    \`make study\` runs the combined library at every shipped corner beside the leakage corner$(if $(filter \
    hd,$(LIBRARY)),$(comma) with the measured reasons for the gaps,) ($(KIT_REPORT_STUDY)).
else ifeq ($(KIT_RUN),full)
KIT_SECTIONS := $(filter-out tt,$(SHIPPED_SECTIONS))
KIT_FAMILIES := leakage_corner
KIT_REPORT := $(KIT_REPORT_FULL)
KIT_NOTE := Made by \`make full\` at commit $(RUN_COMMIT), at the shipped corners other than tt, on the leakage \
    corner. The tt shipped corners are compared in CI ($(KIT_REPORT_CI)), and the combined library at every shipped \
    corner in \`make study\` ($(KIT_REPORT_STUDY)).
else ifeq ($(KIT_RUN),study)
KIT_SECTIONS := $(SHIPPED_SECTIONS)
KIT_FAMILIES := $(FAMILIES)
KIT_REPORT := $(KIT_REPORT_STUDY)
KIT_NOTE := Made by \`make study\` at commit $(RUN_COMMIT), at every shipped corner on the leakage corner and the \
    combined library, with the twin report's target corners on both families$(if $(filter hd,$(LIBRARY)),$(comma) \
    and the measured reasons for the gaps,). It judges no gate: CI judges the tt shipped corners ($(KIT_REPORT_CI)) \
    and \`make full\` the others ($(KIT_REPORT_FULL)).
else
$(error KIT_RUN is ci, full or study, not '$(KIT_RUN)')
endif

build/twins.tsv reports/twins.md &: $(OMBER)
	$(OMBER) twins --out build/twins.tsv --report reports/twins.md

build/netlist/$(LIBRARY)/plain/%.spice: $(OMBER)
	$(OMBER) netlist --library $(LIBRARY) --kind plain --cells $* --out-dir $(@D)

# Magic writes beside the layout it reads unless told otherwise, so each cell is extracted in a folder of its own
build/extract/$(LIBRARY)/%/done: extract/magic_extract.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && OMBER_CELL=$* OMBER_MAG_DIR=$(LAYOUTS_$(LIBRARY)) magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    $(CURDIR)/extract/magic_extract.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(@D)/$*.spice
	touch $@

# The extraction with sa and sb for leakage, and without them for timing, as signoff simulates it
build/netlist/$(LIBRARY)/extracted/%.spice build/netlist/$(LIBRARY)/extracted-timing/%.spice: \
    build/extract/$(LIBRARY)/%/done $(OMBER)
	$(OMBER) netlist --library $(LIBRARY) --kind extracted --cells $* --extraction $(<D) \
	    --out-dir build/netlist/$(LIBRARY)/extracted --timing-out-dir build/netlist/$(LIBRARY)/extracted-timing

# The leakage temperatures, rewritten only when they change, so that a new list reruns the target scripts
TEMPS_STAMP := build/settings/temps
$(TEMPS_STAMP): FORCE
	@mkdir -p $(@D); echo "TEMPS=$(TEMPS)" > $@.new; if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# Leakage at a target section and supply, one script per netlist kind, cell and model family
define leakage_run
$(LIBRARY_RUNS)/$(1)/%/$(2)/$(3)/done: build/netlist/$(LIBRARY)/$(1)/%.spice $(TEMPLATES) $(OMBER) $(TEMPS_STAMP)
	$(OMBER) deck leakage --library $(LIBRARY) --kind $(1) --cell $$* \
	    --corner $(word 1,$(subst _, ,$(2)))_150C_$(word 2,$(subst _, ,$(2))) --models $(3) \
	    --temps $(TEMPS) --out $$(@D)/deck.sp
	scripts/run-deck $$(@D)
	touch $$@
endef
$(foreach kind,$(KIT_KINDS),$(foreach condition,$(sort $(SECTION)_$(SUPPLY) $(TWIN_CONDITIONS)),\
    $(foreach family,$(FAMILIES),$(eval $(call leakage_run,$(kind),$(condition),$(family))))))

# Variability of one cell at the corner's section and supply: the CD grid with local Monte Carlo at each point,
# on the combined library's _mm section, at the model's three temperatures
GRID ?= full
SAMPLES ?= 100
VARIABILITY_TEMPS := 125,137.5,150
VARIABILITY_STAMP := build/settings/variability

# Write the grid settings as make reads this file rather than by a rule, so that the full grid, whose deck waits for
# nothing else, is the first job that the flow's make starts
$(shell mkdir -p $(dir $(VARIABILITY_STAMP)) && if [ "$$(cat $(VARIABILITY_STAMP) 2> /dev/null)" != \
    "GRID=$(GRID) SAMPLES=$(SAMPLES)" ]; then echo "GRID=$(GRID) SAMPLES=$(SAMPLES)" > $(VARIABILITY_STAMP); fi)

$(RUNS)/%/$(SECTION)_$(SUPPLY)/variability/done: build/netlist/$(LIBRARY)/$(KIND)/%.spice $(TEMPLATES) $(OMBER) \
    $(VARIABILITY_STAMP)
	$(OMBER) deck variability --library $(LIBRARY) --kind $(KIND) --cell $* --corner $(CORNER) --models combined \
	    --grid $(GRID) --samples $(SAMPLES) --temps $(VARIABILITY_TEMPS) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

# The anchor of one cell: the section's leakage corner at the grid centre, with the variability script's states,
# temperatures and seeds
$(RUNS)/%/$(SECTION)_$(SUPPLY)/anchor/done: build/netlist/$(LIBRARY)/$(KIND)/%.spice $(TEMPLATES) $(OMBER) \
    $(VARIABILITY_STAMP)
	$(OMBER) deck variability --library $(LIBRARY) --kind $(KIND) --cell $* --corner $(CORNER) \
	    --models leakage_corner --grid centre --samples $(SAMPLES) --temps $(VARIABILITY_TEMPS) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

# The deck cases with ngspice: seeds and equal devices, a read-back that differs, and a CD-sensitive state
.PHONY: variability-cases
variability-cases: $(OMBER) build/netlist/hd/extracted/sky130_fd_sc_hd__a21oi_2.spice
	bash tests/cases/variability/run_cases.sh

.PHONY: variability model
variability: $(foreach cell,$(CELLS),$(RUNS)/$(PREFIX)__$(cell)/$(SECTION)_$(SUPPLY)/variability/done)

# The variability model of the first of CELLS from its grid runs, with its plots under build/model/
MODEL_CELL := $(word 1,$(CELLS))
MODEL_FILE := build/model/$(LIBRARY)__$(SECTION)_$(SUPPLY).leakvar.tsv
ANCHOR_FILE := build/model/$(LIBRARY)__$(SECTION)_$(SUPPLY).anchor.tsv
MODEL_RUNS := $(RUNS)/$(PREFIX)__$(MODEL_CELL)/$(SECTION)_$(SUPPLY)

# The anchor table alone, which the Liberty of the model cell reads
$(ANCHOR_FILE): $(MODEL_RUNS)/anchor/done $(OMBER)
	$(OMBER) model --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(SECTION)_$(SUPPLY) \
	    --anchor $(MODEL_RUNS)/anchor --anchor-out $@ --plots build/model/plots

model: $(MODEL_RUNS)/variability/done $(ANCHOR_FILE) $(OMBER)
	$(OMBER) model --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(SECTION)_$(SUPPLY) \
	    --runs $(MODEL_RUNS)/variability --anchor $(MODEL_RUNS)/anchor --anchor-out $(ANCHOR_FILE) \
	    --out $(MODEL_FILE) --plots build/model/plots

# Second simulation of sigma: copies of the model's cell in one deck, each on its own supplies and drawing its
# own mismatch. The seed lies outside the model's seeds (1000 + sample), so the two estimates are independent.
# State !A1&!A2&B1 of a21oi_2 is the hand calculation's, where the two off B1 pull-ups set the leakage
SIGMA_STATE := !A1&!A2&B1
SIGMA_COPIES := 100
SIGMA_SEED := 5000
SIGMA_RUN := $(CHECKS)/sigma

$(SIGMA_RUN)/done: build/netlist/$(LIBRARY)/$(KIND)/$(PREFIX)__$(MODEL_CELL).spice templates/sigma.sp $(OMBER)
	$(OMBER) check sigma deck --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(CORNER) \
	    --state '$(SIGMA_STATE)' --copies $(SIGMA_COPIES) --seed $(SIGMA_SEED) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

.PHONY: check-sigma
check-sigma: model $(SIGMA_RUN)/done
	$(OMBER) check sigma compare --model $(MODEL_FILE) --run $(SIGMA_RUN) --library $(LIBRARY) --kind $(KIND) \
	    --cell $(MODEL_CELL) --corner $(CORNER) --state '$(SIGMA_STATE)' --copies $(SIGMA_COPIES)

# The bound just past either end, collapses, and missing or garbled model files and runs
.PHONY: sigma-cases
sigma-cases: check-sigma
	SIGMA_MODEL=$(MODEL_FILE) SIGMA_RUN=$(SIGMA_RUN) bash tests/cases/sigma/run_cases.sh

# Unseen points of the model: the variability script run directly at points that the grid never held, with the
# model's seeds, each at one temperature. An entry is NAME:DPOLY:DACTIVE:TEMP in nm and C
UNSEEN_POINTS := poly_first:-4.8:6:125 last_interval:4.1:16.9:150 temp_131:1.3:-8.4:131 \
    near_corner:-5.2:-21.1:137.5 inner_143:-1.9:13.7:143 inner_125:2.2:-17.3:125
UNSEEN_RUNS := build/checks/$(LIBRARY)/$(KIND)/$(SECTION)_$(SUPPLY)/unseen
UNSEEN_NAMES := $(foreach point,$(UNSEEN_POINTS),$(word 1,$(subst :, ,$(point))))
unseen_field = $(word $(2),$(subst :, ,$(filter $(1):%,$(UNSEEN_POINTS))))

$(UNSEEN_RUNS)/%/done: build/netlist/$(LIBRARY)/$(KIND)/$(PREFIX)__$(MODEL_CELL).spice $(TEMPLATES) $(OMBER) \
    $(VARIABILITY_STAMP)
	$(OMBER) deck variability --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(CORNER) \
	    --models combined --grid $(call unseen_field,$*,2):$(call unseen_field,$*,3) --samples $(SAMPLES) \
	    --temps $(call unseen_field,$*,4) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

# Anchored points: the grid centre at temperatures that the anchor never held, run directly by the anchor script
# with the anchor's seeds and sample count. An entry is NAME:TEMP in C, and the runs share the unseen run folder
ANCHORED_POINTS := anchored_131:131 anchored_143:143
ANCHORED_NAMES := $(foreach point,$(ANCHORED_POINTS),$(word 1,$(subst :, ,$(point))))
anchored_temp = $(word 2,$(subst :, ,$(filter $(1):%,$(ANCHORED_POINTS))))

$(foreach name,$(ANCHORED_NAMES),$(UNSEEN_RUNS)/$(name)/done): $(UNSEEN_RUNS)/%/done: \
    build/netlist/$(LIBRARY)/$(KIND)/$(PREFIX)__$(MODEL_CELL).spice $(TEMPLATES) $(OMBER) $(VARIABILITY_STAMP)
	$(OMBER) deck variability --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(CORNER) \
	    --models leakage_corner --grid centre --samples $(SAMPLES) --temps $(call anchored_temp,$*) \
	    --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

# The variability report of the model cell, with one small plot a state beside it
VARIABILITY_REPORT := reports/$(LIBRARY)/$(MODEL_CELL)_variability.md

.PHONY: variability-report
variability-report: model
	$(OMBER) report variability --model $(MODEL_FILE) --anchor $(ANCHOR_FILE) --plots build/model/plots \
	    --unseen-report reports/$(LIBRARY)/$(MODEL_CELL)_unseen.md --report $(VARIABILITY_REPORT) \
	    --images reports/$(LIBRARY)/$(MODEL_CELL)_variability

.PHONY: check-unseen
check-unseen: model $(foreach name,$(UNSEEN_NAMES) $(ANCHORED_NAMES),$(UNSEEN_RUNS)/$(name)/done)
	$(OMBER) check unseen --model $(MODEL_FILE) --points "$(call join_commas,$(UNSEEN_POINTS))" \
	    --runs $(UNSEEN_RUNS) --grid-run $(MODEL_RUNS)/variability --anchor $(ANCHOR_FILE) \
	    --anchor-points "$(call join_commas,$(ANCHORED_POINTS))" --anchor-runs $(UNSEEN_RUNS) \
	    --anchor-run $(MODEL_RUNS)/anchor --library $(LIBRARY) --kind $(KIND) \
	    --cell $(MODEL_CELL) --corner $(SECTION)_$(SUPPLY) \
	    --report reports/$(LIBRARY)/$(MODEL_CELL)_unseen.md

# Benchmark of the model cell's variability script over its grid centre, never part of make test. Each timed run
# is pinned to BENCH_CORE, or to the first core that make may use
BENCH_CORE ?=
.PHONY: bench bench-cases
bench-cases: $(OMBER) build/netlist/hd/extracted/sky130_fd_sc_hd__a21oi_2.spice
	bash tests/cases/bench/run_cases.sh

bench: bench-cases build/netlist/$(LIBRARY)/$(KIND)/$(PREFIX)__$(MODEL_CELL).spice
	bash scripts/bench --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(CORNER) \
	    --samples $(SAMPLES) $(if $(BENCH_CORE),--core $(BENCH_CORE)) --out build/bench --report reports/bench.md

# Leakage at every shipped corner of a section, for the kit comparison, one script per netlist kind, cell and
# model family
define kit_run
$(LIBRARY_RUNS)/$(1)/%/kit/$(2)/$(3)/done: build/netlist/$(LIBRARY)/$(1)/%.spice $(TEMPLATES) $(OMBER)
	$(OMBER) deck kit --library $(LIBRARY) --kind $(1) --cell $$* --section $(2) --models $(3) \
	    --out $$(@D)/deck.sp
	scripts/run-deck $$(@D)
	touch $$@
endef
$(foreach kind,$(KIT_KINDS),$(foreach section,$(SHIPPED_SECTIONS),$(foreach family,$(FAMILIES),\
    $(eval $(call kit_run,$(kind),$(section),$(family))))))

KIT_RUNS := $(foreach kind,$(KIT_KINDS),$(foreach cell,$(TWINS),$(foreach section,$(KIT_SECTIONS),\
    $(foreach family,$(KIT_FAMILIES),$(LIBRARY_RUNS)/$(kind)/$(PREFIX)__$(cell)/kit/$(section)/$(family)/done))))

# Timing, one script per cell, corner and refinement round, at the corner and at the validation corners
define timing_round
$(RUNS)/%/$(2)/timing$(1)/done: build/netlist/$(LIBRARY)/$(KIND)/%.spice $(TEMPLATES) $(OMBER) \
    $(foreach r,$(filter-out $(1) $(shell seq $(1) $(ROUNDS)),$(ROUND_LIST)),$(RUNS)/%/$(2)/timing$(r)/done)
	$(OMBER) deck timing --library $(LIBRARY) --kind $(KIND) --cell $$* --corner $(2) --round $(1) \
	    --previous "$(call join_commas,$(foreach r,$(filter-out $(1) $(shell seq $(1) $(ROUNDS)),$(ROUND_LIST)),$(RUNS)/$$*/$(2)/timing$(r)))" \
	    --out $$(@D)/deck.sp
	scripts/run-deck $$(@D)
	touch $$@
endef
$(foreach corner,$(sort $(CORNER) $(VALIDATION_CORNERS)),$(foreach r,$(ROUND_LIST),\
    $(eval $(call timing_round,$(r),$(corner)))))

# Settings that the Liberty depends on, rewritten only when they change
SETTINGS := build/settings/$(LIBRARY)_$(CORNER)
$(SETTINGS): FORCE
	@mkdir -p $(@D); echo "KIND=$(KIND) CELLS=$(CELLS) ROUNDS=$(ROUNDS) TEMPS=$(TEMPS)\
	    PATH_LEFT_OUT=$(foreach cell,$(CELLS),$(cell):$(call path_left_out,$(cell),$(CORNER)))" > $@.new; \
	    if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

FORCE:

# Liberty, one file per cell for the product library and one for the check copy, merged per corner. The pins whose
# timed paths miss stand in signoff/pending as missed-path:CELL/CORNER/PIN-OUTPUT, and the written library leaves
# their timing groups out while the check copy keeps them
path_left_out = $(call join_commas,$(shell sed -n \
    's|^missed-path:$(PREFIX)__$(1)/$(2)/\([A-Za-z0-9_]*\)-[A-Za-z0-9_]*[[:space:]].*|\1|p' signoff/pending))
left_out_args = $(if $(call path_left_out,$(1),$(2)),--left-out-pins $(call path_left_out,$(1),$(2)))
CELL_LEAKAGE = $(RUNS)/$(PREFIX)__$(1)/$(SECTION)_$(SUPPLY)
$(CELL_DIR)/$(PREFIX)__%.lib $(CELL_DIR)/check/$(PREFIX)__%.lib: \
    $(foreach family,$(FAMILIES),$(RUNS)/$(PREFIX)__%/$(SECTION)_$(SUPPLY)/$(family)/done) \
    $(RUNS)/$(PREFIX)__%/kit/$(NEAREST_SECTION)/leakage_corner/done \
    $(foreach r,$(ROUND_LIST),$(RUNS)/$(PREFIX)__%/$(CORNER)/timing$(r)/done) $(SETTINGS)
	$(OMBER) liberty cell --library $(LIBRARY) --kind $(KIND) --cell $* --corner $(CORNER) \
	    --leakage $(call CELL_LEAKAGE,$*)/leakage_corner --combined $(call CELL_LEAKAGE,$*)/combined \
	    --gate-run $(RUNS)/$(PREFIX)__$*/kit/$(NEAREST_SECTION)/leakage_corner --gate-corner $(NEAREST) \
	    --timing $(call join_commas,$(foreach r,$(ROUND_LIST),$(RUNS)/$(PREFIX)__$*/$(CORNER)/timing$(r))) \
	    $(if $(filter $(ANCHOR_CELL),$*),--anchor $(ANCHOR_FILE)) \
	    --out $(CELL_DIR)/$(PREFIX)__$*.lib --check-out $(CELL_DIR)/check/$(PREFIX)__$*.lib \
	    $(call left_out_args,$*,$(CORNER)) --misses $(CELL_DIR)/$(PREFIX)__$*.misses --report reports/$(LIBRARY)/$*.md

# The model cell takes its leakage statistics from the anchor where the corner's temperature is one of the anchor's
CORNER_TEMP := $(patsubst %C,%,$(word 2,$(subst _, ,$(CORNER))))
ANCHOR_CELL := $(if $(filter $(CORNER_TEMP),$(subst $(comma), ,$(VARIABILITY_TEMPS))),$(MODEL_CELL))
ANCHOR_ARGS := $(if $(ANCHOR_CELL),--anchor $(ANCHOR_FILE))
ifneq ($(ANCHOR_CELL),)
$(CELL_DIR)/$(PREFIX)__$(ANCHOR_CELL).lib $(CELL_DIR)/check/$(PREFIX)__$(ANCHOR_CELL).lib: $(ANCHOR_FILE)
endif

# The anchor's cases on the model cell, its playback, and the reads of OpenSTA and Yosys
.PHONY: anchor-cases
anchor-cases: $(CELL_DIR)/$(PREFIX)__$(MODEL_CELL).lib $(ANCHOR_FILE) $(LIB_FILE) $(CHECK_LIB) $(CHECKS)/playback/done
	bash tests/cases/liberty/anchor_cases.sh $(ANCHOR_FILE) $(LIB_FILE) $(CHECK_LIB) \
	    --library $(LIBRARY) --kind $(KIND) --cell $(MODEL_CELL) --corner $(CORNER) \
	    --leakage $(call CELL_LEAKAGE,$(MODEL_CELL))/leakage_corner --combined $(call CELL_LEAKAGE,$(MODEL_CELL))/combined \
	    --gate-run $(RUNS)/$(PREFIX)__$(MODEL_CELL)/kit/$(NEAREST_SECTION)/leakage_corner --gate-corner $(NEAREST) \
	    --timing $(call join_commas,$(foreach r,$(ROUND_LIST),$(RUNS)/$(PREFIX)__$(MODEL_CELL)/$(CORNER)/timing$(r)))

CELL_FILES := $(foreach cell,$(CELLS),$(CELL_DIR)/$(PREFIX)__$(cell).lib)
CHECK_CELL_FILES := $(foreach cell,$(CELLS),$(CELL_DIR)/check/$(PREFIX)__$(cell).lib)

$(LIB_FILE): $(CELL_FILES) $(OMBER) $(SETTINGS)
	$(OMBER) liberty merge --library $(LIBRARY) --corner $(CORNER) $(ANCHOR_ARGS) --out $@ $(CELL_FILES)

$(CHECK_LIB): $(CHECK_CELL_FILES) $(OMBER) $(SETTINGS)
	$(OMBER) liberty merge --library $(LIBRARY) --corner $(CORNER) $(ANCHOR_ARGS) --check-copy --out $@ \
	    $(CHECK_CELL_FILES)

# The product library is written at target corners only; a shipped corner gets the validation library below
ifneq ($(filter $(CORNER),$(SHIPPED_$(LIBRARY))),)
ifneq ($(filter liberty sample checks,$(MAKECMDGOALS)),)
$(error $(CORNER) is a shipped corner of $(LIBRARY), and the product library is written at target corners only \
    (reports/corners.md); make validation VALIDATION_CORNERS=$(CORNER) writes the validation library there)
endif
endif

liberty: $(LIB_FILE) $(CHECK_LIB)

sample: $(LIB_FILE)
	install -D -m 644 $(LIB_FILE) $(SAMPLE_FILE)

# The validation library: the product's flow, netlist kind and model family at a shipped corner, whose timing
# signoff's reference check compares with the kit's own tables (signoff/LIBRARY-kit.toml in CI, LIBRARY-kit-full.toml
# in make full). Its leakage comes from the kit comparison's run at that corner, and a cell whose leakage misses the
# kit there keeps its timing and loses only its leakage groups. A cell left out for a missed kit median stands in
# signoff/pending as NAME:liberty:CELL/CORNER/present and is not written
VALIDATION_DIR := build/lib/$(LIBRARY)/validation
validation_lib = $(VALIDATION_DIR)/omber_$(PREFIX)__$(1).lib
validation_check_lib = build/checks/$(LIBRARY)/$(1)/omber_$(PREFIX)__$(1).lib
VALIDATION_PENDING ?= signoff/pending
validation_left_out = $(shell sed -n 's|^$(LIBRARY)-kit[-a-z]*:liberty:$(PREFIX)__\([^/]*\)/$(1)/present[[:space:]].*|\1|p' \
    $(VALIDATION_PENDING))
validation_cells = $(filter-out $(call validation_left_out,$(1)),$(CELLS))
# A corner whose pooled kit leakage median misses stands in the pending list, and its library carries no leakage
validation_pooled_miss = $(shell grep -q '^own:kit_leakage:$(LIBRARY)/$(KIND)/$(1)[[:space:]]' $(VALIDATION_PENDING) && \
    echo yes)
validation_section = $(word 1,$(subst _, ,$(1)))
VALIDATION_ELSEWHERE := the combined library's figures at the shipped corners are in make study \
    ($(KIT_REPORT_STUDY))

define validation_corner
# The settings and left-out cells of the corner, rewritten only when they change
build/settings/validation_$(LIBRARY)_$(1): FORCE
	@mkdir -p $$(@D); echo "KIND=$(KIND) CELLS=$(CELLS) ROUNDS=$(ROUNDS) LEFT_OUT=$(call validation_left_out,$(1))\
	    POOLED_MISS=$(call validation_pooled_miss,$(1))\
	    PATH_LEFT_OUT=$(foreach cell,$(CELLS),$(cell):$(call path_left_out,$(cell),$(1)))" \
	    > $$@.new; if cmp -s $$@.new $$@; then rm $$@.new; else mv $$@.new $$@; fi

$(VALIDATION_DIR)/cells/$(1)/$(PREFIX)__%.lib: $(RUNS)/$(PREFIX)__%/kit/$(call validation_section,$(1))/leakage_corner/done \
    $(foreach r,$(ROUND_LIST),$(RUNS)/$(PREFIX)__%/$(1)/timing$(r)/done) build/settings/validation_$(LIBRARY)_$(1) $(OMBER)
	$(OMBER) liberty cell --library $(LIBRARY) --kind $(KIND) --cell $$* --corner $(1) \
	    --leakage $(RUNS)/$(PREFIX)__$$*/kit/$(call validation_section,$(1))/leakage_corner \
	    --combined-elsewhere "$(VALIDATION_ELSEWHERE)" \
	    --gate-run $(RUNS)/$(PREFIX)__$$*/kit/$(call validation_section,$(1))/leakage_corner --gate-corner $(1) \
	    --timing $(call join_commas,$(foreach r,$(ROUND_LIST),$(RUNS)/$(PREFIX)__$$*/$(1)/timing$(r))) \
	    $(if $(call validation_pooled_miss,$(1)),--no-leakage "The pooled median of every twin's states at $(1) on \
	    $(KIND) netlists misses the kit (signoff/pending).") \
	    --out $$@ --check-out $$(@D)/check/$(PREFIX)__$$*.lib --misses $$(@D)/$(PREFIX)__$$*.misses \
	    $$(call left_out_args,$$*,$(1)) --report $$(@D)/$(PREFIX)__$$*.md

$(VALIDATION_DIR)/cells/$(1)/check/$(PREFIX)__%.lib: $(VALIDATION_DIR)/cells/$(1)/$(PREFIX)__%.lib ;

$(call validation_lib,$(1)): $(foreach cell,$(call validation_cells,$(1)),$(VALIDATION_DIR)/cells/$(1)/$(PREFIX)__$(cell).lib) \
    build/settings/validation_$(LIBRARY)_$(1) $(OMBER)
	$(OMBER) liberty merge --library $(LIBRARY) --corner $(1) --validation --out $$@ $$(filter %.lib,$$^)
	$(OMBER) check misses --pending signoff/pending $$(patsubst %.lib,%.misses,$$(filter %.lib,$$^))

# Its check copy, which keeps the timing groups that the validation library leaves out
$(call validation_check_lib,$(1)): $(foreach cell,$(call validation_cells,$(1)),\
    $(VALIDATION_DIR)/cells/$(1)/check/$(PREFIX)__$(cell).lib) build/settings/validation_$(LIBRARY)_$(1) $(OMBER)
	$(OMBER) liberty merge --library $(LIBRARY) --corner $(1) --validation --check-copy --out $$@ \
	    $$(filter %.lib,$$^)
endef
ifneq ($(SHIPPED_$(LIBRARY)),)
$(foreach corner,$(VALIDATION_CORNERS),$(if $(call validation_cells,$(corner)),,$(error every cell of the validation \
    library at $(corner) is left out; drop the corner's lib from its signoff configuration, list \
    $(LIBRARY)-kit:liberty:$(corner)/present and take the corner out of VALIDATION_CORNERS)))
$(foreach corner,$(VALIDATION_CORNERS),$(if $(filter $(corner),$(SHIPPED_$(LIBRARY))),\
    $(eval $(call validation_corner,$(corner))),$(error $(corner) is not a shipped corner of $(LIBRARY), so it takes \
    no validation library)))
endif

# Yosys maps the design under synth/ onto the cells of every library written: the product library at a target
# CORNER and the validation library at each of VALIDATION_CORNERS. MAPPER=gates runs abc -g on the gate types that
# the cells implement instead of LUT mapping, and reports under build/ only
MAPPER ?= luts
mapping_dir = build/checks/$(LIBRARY)/$(1)/mapping_$(MAPPER)
mapping_report = $(if $(filter luts,$(MAPPER)),reports/$(LIBRARY)/mapping_$(1).md,$(call mapping_dir,$(1))/mapping.md)
MAPPING_MADE := Made by \`make check-mapping\` (MAPPER=$(MAPPER)), which ran synth/mapping.tcl on synth/aoi_tree.v \
    with the techmap that \`omber check mapping techmap\` wrote from the Liberty's cell functions.

define mapping_check
.PHONY: check-mapping-$(1)
check-mapping-$(1): $(2) $(OMBER) synth/mapping.tcl synth/aoi_tree.v
	@mkdir -p $(call mapping_dir,$(1))
	$(OMBER) check mapping techmap --lib $(2) --out $(call mapping_dir,$(1))/techmap.v \
	    --settings $(call mapping_dir,$(1))/settings.tcl
	status=0; OMBER_LIB=$(2) OMBER_TECHMAP=$(call mapping_dir,$(1))/techmap.v \
	    OMBER_SETTINGS=$(call mapping_dir,$(1))/settings.tcl OMBER_NETLIST=$(call mapping_dir,$(1))/mapped.v \
	    OMBER_MAPPER=$(MAPPER) yosys -c synth/mapping.tcl > $(call mapping_dir,$(1))/yosys.log 2>&1 || status=$$$$?; \
	    $(OMBER) check mapping compare --lib $(2) --log $(call mapping_dir,$(1))/yosys.log --status $$$$status \
	    --made "$(MAPPING_MADE)" --report $(call mapping_report,$(1))
endef
MAPPED := $(if $(filter $(CORNER),$(SHIPPED_$(LIBRARY))),,$(CORNER):$(LIB_FILE)) \
    $(foreach corner,$(VALIDATION_CORNERS),$(corner):$(call validation_lib,$(corner)))
ifneq ($(SHIPPED_$(LIBRARY)),)
$(foreach entry,$(MAPPED),$(eval $(call mapping_check,$(word 1,$(subst :, ,$(entry))),$(word 2,$(subst :, ,$(entry))))))
endif

.PHONY: check-mapping
check-mapping: $(foreach entry,$(MAPPED),check-mapping-$(word 1,$(subst :, ,$(entry))))

# Sign-off of the validation library, whose reference check is the kit timing gate, and the kit timing report
# from its reference tables. CI signs off signoff/LIBRARY-kit.toml, and make full LIBRARY-kit-full.toml
VALIDATION_CONFIG ?= $(LIBRARY)-kit$(if $(filter full,$(VALIDATION_RUN)),-full)
KIT_TIMING_REPORT ?= reports/$(LIBRARY)/kit_timing.md
KIT_TIMING_MADE ?= Made by \`make signoff-validation\`, which \`make test\` runs in the CI sample, from the signoff run \
    of signoff/$(VALIDATION_CONFIG).toml on the validation library at $(VALIDATION_CORNERS).
KIT_TIMING_ELSEWHERE ?= \`make full\` writes the validation library at ss_100C_1v60 and its figures in \
    reports/$(LIBRARY)/kit_timing_ss_100C_1v60.md, which names its commit.
KIT_TIMING_ARGS ?=

.PHONY: signoff-validation
signoff-validation: validation
	@start=$$(date +%s); signoff run signoff/$(VALIDATION_CONFIG).toml; status=$$?; \
	    echo "make: signoff run of $(VALIDATION_CONFIG) took $$(( $$(date +%s) - start )) s"; \
	    $(if $(filter full,$(VALIDATION_RUN)),,$(OMBER) report kit-timing --signoff build/signoff/$(VALIDATION_CONFIG) \
	    --corners $(call join_commas,$(VALIDATION_CORNERS)) --library $(LIBRARY) --kind $(KIND) \
	    --config $(VALIDATION_CONFIG) --pending signoff/pending --made "$(KIT_TIMING_MADE)" \
	    --elsewhere "$(KIT_TIMING_ELSEWHERE)" $(KIT_TIMING_ARGS) --report $(KIT_TIMING_REPORT) || status=1;) \
	    exit $$status

.PHONY: validation validation-sample
validation: $(foreach corner,$(VALIDATION_CORNERS),$(call validation_lib,$(corner)))

validation-sample: validation
	$(foreach corner,$(VALIDATION_CORNERS),install -D -m 644 $(call validation_lib,$(corner)) \
	    liberty/$(LIBRARY)/validation/$(notdir $(call validation_lib,$(corner)));)

# The kit timing check of the validation library at each of VALIDATION_CORNERS: every grid point of the validation
# library's delay and slew tables against the kit's table interpolated there. It stands in for signoff's reference
# check at a corner that signoff/LIBRARY-kit-full.toml marks unlike_kit, where signoff judges nothing.
# KIT_TIMING_BOUND_CORNER sets a corner's bound in percent, and any other corner takes the bound of its netlist kind
KIT_TIMING_BOUND_extracted := 10
KIT_TIMING_BOUND_plain := 25
KIT_TIMING_BOUND_ss_100C_1v60 := 20
kit_timing_bound = $(or $(KIT_TIMING_BOUND_$(1)),$(KIT_TIMING_BOUND_$(KIND)))
kit_liberty_hd = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
kit_liberty_hdll = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__$(1).lib.gz

define kit_timing_check
.PHONY: check-kit-timing-$(1)
check-kit-timing-$(1): $(call validation_lib,$(1)) $(OMBER)
	@mkdir -p build/checks/$(LIBRARY)/$(1)
	$(OMBER) check kit-timing --lib $(call validation_lib,$(1)) --kit-lib $(call kit_liberty_$(LIBRARY),$(1)) \
	    --pending signoff/pending \
	    --cells "$(call join_commas,$(call validation_cells,$(1)))" --corner $(1) --kind $(KIND) \
	    --bound $(call kit_timing_bound,$(1)) $(if $(filter full,$(VALIDATION_RUN)),--made "$(call kit_timing_full_made,$(1))" \
	    --note "$(KIT_TIMING_FULL_NOTE)" --report reports/$(LIBRARY)/kit_timing_$(1).md,--report \
	    build/checks/$(LIBRARY)/$(1)/kit_timing.md)
endef
# The full run's report of each corner, which names its commit
kit_timing_full_made = Made by \`make full\` at commit $(RUN_COMMIT), which signs the validation library at $(1) \
    off with signoff/$(LIBRARY)-kit-full.toml. That configuration marks the corner unlike_kit, so signoff's reference \
    check is not applicable there and records no figure, and this check stands in with the corner's bound of \
    $(call kit_timing_bound,$(1))%. CI judges tt_025C_1v80 with signoff's own reference check \
    (reports/$(LIBRARY)/kit_timing.md).
KIT_TIMING_FULL_NOTE := The kit's ss tables follow the legacy ss corner of libs.tech/ngspice, and the combined \
    library's ss section, which omber and signoff simulate, is stronger. \`make study\` measures that reason with \
    probes/kit_timing_ss (reports/$(LIBRARY)/kit_timing_reasons.md).

ifneq ($(SHIPPED_$(LIBRARY)),)
$(foreach corner,$(VALIDATION_CORNERS),$(eval $(call kit_timing_check,$(corner))))
endif

.PHONY: check-kit-timing
check-kit-timing: $(foreach corner,$(VALIDATION_CORNERS),check-kit-timing-$(corner))

# Leakage reports of the twins whose timing is not characterised yet, on the leakage corner; make study prints the
# combined library beside it
LEAKAGE_ONLY := $(filter-out $(CELLS),$(TWINS))
STUDY_POINTER = the study prints its figures beside the leakage corner's at the twin report's target corners \
    ($(KIT_REPORT_STUDY))
# At a section and supply that the study does not run, the report runs the combined library itself
REPORT_FAMILIES := $(if $(filter $(SECTION)_$(SUPPLY),$(TWIN_CONDITIONS)),leakage_corner,$(FAMILIES))
reports/$(LIBRARY)/%.md: $(foreach family,$(REPORT_FAMILIES),$(RUNS)/$(PREFIX)__%/$(SECTION)_$(SUPPLY)/$(family)/done) \
    $(OMBER) $(SETTINGS)
	$(OMBER) report leakage --library $(LIBRARY) --kind $(KIND) --cell $* --corner $(CORNER) \
	    --leakage $(call CELL_LEAKAGE,$*)/leakage_corner $(if $(filter combined,$(REPORT_FAMILIES)),--combined \
	    $(call CELL_LEAKAGE,$*)/combined,--combined-elsewhere "$(STUDY_POINTER)") --report $@

reports: reports/corners.md reports/twins.md $(foreach cell,$(LEAKAGE_ONLY),reports/$(LIBRARY)/$(cell).md)

# Own checks, on the check copy that holds every characterised leakage group. An extracted library is played
# back on an extraction of its own, made here with the same Magic script and read as Magic wrote it, with each
# device's sa and sb measured on the layout by the probe driver's own awk script instead of omber's import
PLAYBACK_LAYOUTS := $(CHECKS)/playback/extract
PLAYBACK_NETLISTS := $(if $(filter extracted,$(KIND)),\
    $(foreach cell,$(CELLS),$(PLAYBACK_LAYOUTS)/$(PREFIX)__$(cell)/$(PREFIX)__$(cell).lod.spice))

$(PLAYBACK_LAYOUTS)/%.lod.spice: extract/magic_extract.tcl probes/leakage_reasons/lod.awk
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && OMBER_CELL=$(notdir $(*D)) OMBER_MAG_DIR=$(LAYOUTS_$(LIBRARY)) magic -dnull -noconsole \
	    -rcfile $(MAGIC_RC) $(CURDIR)/extract/magic_extract.tcl < /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	awk -v table=$(@D)/lod.tsv -f probes/leakage_reasons/lod.awk $(LAYOUTS_$(LIBRARY))/$(notdir $(*D)).mag \
	    $(@D)/$(notdir $(*D)).ext $(@D)/$(notdir $(*D)).spice > $@.new
	mv $@.new $@

$(CHECKS)/playback/done: $(CHECK_LIB) templates/playback.sp $(PLAYBACK_NETLISTS)
	$(OMBER) check playback deck --lib $(CHECK_LIB) --library $(LIBRARY) --samples 100 \
	    $(if $(PLAYBACK_NETLISTS),--netlists $(call join_commas,$(PLAYBACK_NETLISTS))) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

check-playback: $(CHECKS)/playback/done
	$(OMBER) check playback compare --lib $(CHECK_LIB) --run $(CHECKS)/playback --report $(CHECKS)/playback.md \
	    --netlist-origin "$(if $(PLAYBACK_NETLISTS),a Magic extraction of each cell's layout that the check made \
	    itself in $(PLAYBACK_LAYOUTS) with extract/magic_extract.tcl$(comma) included as Magic wrote it with the \
	    sa and sb that probes/leakage_reasons/lod.awk measured on the layout,the kit's netlist file as it is)"

# State !A1&!A2&B1 of a21oi_2 leaks through its two off B1 pull-ups, with the full supply across them. On an
# extracted library each pull-up runs with the sa and sb that the playback's own measurement found for it
HAND_CELL := $(PREFIX)__a21oi_2
HAND_ARGS := --model sky130_fd_pr__pfet_01v8_hvt --w 1 --l 0.15 --polarity p
HAND_LODS := $(if $(PLAYBACK_NETLISTS),$(PLAYBACK_LAYOUTS)/$(HAND_CELL)/$(HAND_CELL).lod.spice)
hand_lengths = $(if $(HAND_LODS),--lengths "$$(awk -F'\t' -v gates=$(1) 'BEGIN { n = split(gates, list, ","); \
    for (i = 1; i <= n; ++i) wanted[list[i]] = 1 } $$2 ~ /pfet/ && ($$3 in wanted) { printf "%s%s:%s", separator, \
    $$6 + 0, $$7 + 0; separator = "," }' $(dir $(HAND_LODS))lod.tsv)")
hand_compare = --count $(if $(HAND_LODS),1 --instances $(1),$(1))

$(CHECKS)/device_%/done: $(CHECK_LIB) templates/device.sp $(HAND_LODS)
	$(OMBER) check device deck --lib $(CHECK_LIB) $(HAND_ARGS) $(call hand_lengths,$(subst _,$(comma),$*)) \
	    --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

check-device: $(CHECKS)/device_B1/done $(CHECKS)/device_A1_A2/done
	$(OMBER) check device compare --lib $(CHECK_LIB) --cell $(HAND_CELL) --state '!A1&!A2&B1' \
	    $(call hand_compare,2) $(HAND_ARGS) --run $(CHECKS)/device_B1 --report $(CHECKS)/device.md
	$(OMBER) check device compare --lib $(CHECK_LIB) --cell $(HAND_CELL) --state 'A1&A2&!B1' \
	    $(call hand_compare,4) $(HAND_ARGS) --run $(CHECKS)/device_A1_A2 --report $(CHECKS)/device_listed_miss.md \
	    --listed-miss

STA_DUTIES := A1 0.2 A2 0.5 B1 0.7

check-sta: $(CHECK_LIB)
	$(OMBER) check sta design --lib $(CHECK_LIB) --cell $(HAND_CELL) --out-dir $(CHECKS)/sta
	OMBER_LIB=$(CHECK_LIB) OMBER_VERILOG=$(CHECKS)/sta/top.v OMBER_TOP=top OMBER_DUTIES="$(STA_DUTIES)" \
	    sta -no_init -no_splash -exit sta/leakage_power.tcl > $(CHECKS)/sta/sta.log 2>&1 || \
	    { cat $(CHECKS)/sta/sta.log; exit 1; }
	$(OMBER) check sta compare --lib $(CHECK_LIB) --cell $(HAND_CELL) --duties "$(STA_DUTIES)" \
	    --sta-log $(CHECKS)/sta/sta.log --report $(CHECKS)/sta.md

# Timed paths: chains of cells timed by OpenSTA against the same chain simulated as one ngspice transient, at the
# product CORNER and at each of VALIDATION_CORNERS. A stage is CELL:PIN:SIDE, the side inputs held so that the stage
# is sensitised, and the slews and load are in the library's units. Each chain runs at every slew of PATH_SLEWS, which
# span the tables' index, as the case CHAIN_SLEW. A chain times the written library, which is the gate, unless its
# arcs are left out at that corner (a missed-path row of signoff/pending for the cell and pin of PATH_LISTED_CHAIN):
# then it times the check copy, and some case of the row must still miss. A case that stands in signoff/pending as
# own:paths:LIBRARY/CORNER/CASE is a listed miss of the stage bound, whose path delay still gates
PATH_CHAIN_a1a2 := a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1
PATH_CHAIN_a2a1 := a21oi_2:A2:A1&!B1 a21oi_2:A1:A2&!B1 a21oi_2:A2:A1&!B1
PATH_CHAIN_b1 := a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2 a21oi_2:B1:!A1&!A2
# The arc of each chain that a missed-path row may leave out, CELL:PIN:OUTPUT; the other chains' arcs are never so
PATH_LISTED_CHAIN_b1 := a21oi_2:B1:Y
PATH_CHAINS ?= a1a2 a2a1 b1
PATH_SLEWS ?= 0.01 0.1 0.3 0.9 1.5
# The ss tables of the validation library run to 5 ns
PATH_SLEWS_ss_100C_1v60 ?= 0.01 0.1 0.3 0.9 1.5 5
path_slews = $(or $(PATH_SLEWS_$(1)),$(PATH_SLEWS))
PATH_LOAD ?= 0.01
PATH_CORNERS := $(if $(filter $(CORNER),$(SHIPPED_$(LIBRARY))),,$(CORNER)) $(VALIDATION_CORNERS)
PATH_CELLS := $(sort $(foreach chain,$(PATH_CHAINS),$(foreach stage,$(PATH_CHAIN_$(chain)),\
    $(word 1,$(subst :, ,$(stage))))))
PATH_NETLISTS := $(foreach cell,$(PATH_CELLS),build/netlist/$(LIBRARY)/$(KIND)/$(PREFIX)__$(cell).spice \
    $(if $(filter extracted,$(KIND)),build/netlist/$(LIBRARY)/extracted-timing/$(PREFIX)__$(cell).spice))
PATH_STAMP := build/settings/paths_$(LIBRARY)
path_written = $(if $(filter $(1),$(CORNER)),$(LIB_FILE),$(call validation_lib,$(1)))
path_check_copy = $(if $(filter $(1),$(CORNER)),$(CHECK_LIB),$(call validation_check_lib,$(1)))
# The missed-path key of a chain at a corner when signoff/pending lists it, else nothing
path_key = $(if $(PATH_LISTED_CHAIN_$(2)),$(shell grep -o '^missed-path:$(PREFIX)__$(word 1,$(subst :, ,$(PATH_LISTED_CHAIN_$(2))))/$(1)/$(word \
    2,$(subst :, ,$(PATH_LISTED_CHAIN_$(2))))-$(word 3,$(subst :, ,$(PATH_LISTED_CHAIN_$(2))))' signoff/pending))
path_dir = build/checks/$(LIBRARY)/$(1)/paths/$(2)_$(3)

$(PATH_STAMP): FORCE
	@mkdir -p $(@D); echo "$(foreach chain,$(PATH_CHAINS),$(chain)=$(PATH_CHAIN_$(chain))) PATH_LOAD=$(PATH_LOAD)" \
	    > $@.new; if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

# One case: corner, chain and slew, the library it times and its label
define path_case
$(call path_dir,$(1),$(2),$(3))/done: $(4) templates/timed_path.sp templates/timed_path_edge.sp $(PATH_NETLISTS) \
    $(OMBER) $(PATH_STAMP)
	$(OMBER) check paths design --lib $(4) --stages "$(PATH_CHAIN_$(2))" --slew $(3) --load $(PATH_LOAD) \
	    --library $(LIBRARY) --kind $(KIND) --corner $(1) --verilog $$(@D)/path.v --out $$(@D)/deck.sp
	scripts/run-deck $$(@D)
	touch $$@

$(call path_dir,$(1),$(2),$(3))/row.tsv: $(call path_dir,$(1),$(2),$(3))/done sta/timed_path.tcl signoff/pending
	OMBER_LIB=$(4) OMBER_VERILOG=$$(@D)/path.v OMBER_TOP=timed_path OMBER_SLEW=$(3) OMBER_LOAD=$(PATH_LOAD) \
	    sta -no_init -no_splash -exit sta/timed_path.tcl > $$(@D)/sta.log 2>&1 || { cat $$(@D)/sta.log; exit 1; }
	$(OMBER) check paths compare --lib $(4) --stages "$(PATH_CHAIN_$(2))" --slew $(3) --load $(PATH_LOAD) \
	    --sta-log $$(@D)/sta.log --run $$(@D) --report $$(@D)/report.md --case $(2)_$(3) --label "$(5)" \
	    --pending signoff/pending $(if $(call path_key,$(1),$(2)),--listed-path $(call path_key,$(1),$(2)),\
	    --stage-key own:paths:$(LIBRARY)/$(1)/$(2)_$(3)) --row $$@
endef
$(foreach corner,$(PATH_CORNERS),$(foreach chain,$(PATH_CHAINS),$(foreach slew,$(call path_slews,$(corner)),$(eval $(call \
    path_case,$(corner),$(chain),$(slew),$(if $(call path_key,$(corner),$(chain)),$(call \
    path_check_copy,$(corner)),$(call path_written,$(corner))),$(if $(call path_key,$(corner),$(chain)),check \
    copy,written))))))

PATH_MADE = Made by $(if $(filter $(1),$(VALIDATION_CORNERS_full_$(LIBRARY))),\`make full\` at commit $(RUN_COMMIT)$(comma) \
    which runs \`make check-paths-$(1) VALIDATION_RUN=full\`,\`make check-paths\`$(comma) which \`make test\` runs in \
    the CI sample$(comma)) from the cases under build/checks/$(LIBRARY)/$(1)/paths/, one run folder and full report \
    (report.md) each.
define path_report
.PHONY: check-paths-$(1)
check-paths-$(1): $(foreach chain,$(PATH_CHAINS),$(foreach slew,$(call path_slews,$(1)),\
    $(call path_dir,$(1),$(chain),$(slew))/row.tsv))
	$(OMBER) check paths report --pending signoff/pending --corner $(1) --title "$(2)" --made "$(PATH_MADE)" \
	    --report reports/$(LIBRARY)/timed_paths_$(1).md $$^
endef
$(foreach corner,$(PATH_CORNERS),$(eval $(call path_report,$(corner),Timed paths of $(if $(filter $(corner),\
    $(CORNER)),the product library,the validation library) at $(corner))))

.PHONY: check-paths
check-paths: $(foreach corner,$(PATH_CORNERS),check-paths-$(corner))

# The toxe of the kit's nshort and phighvt model cards, for the oxide estimate of pin capacitance
TOX_N := 4.148e-9
TOX_P := 4.23e-9

check-capacitance: $(LIB_FILE)
	$(OMBER) check capacitance compare --lib $(LIB_FILE) --cell $(HAND_CELL) \
	    --netlist build/netlist/$(LIBRARY)/$(KIND)/$(HAND_CELL).spice --tox-n $(TOX_N) --tox-p $(TOX_P) \
	    --report $(CHECKS)/capacitance.md

# The mapping script on a made-up two-cell Liberty
.PHONY: mapping-cases
unit: mapping-cases
mapping-cases: $(OMBER)
	bash tests/cases/mapping/run_cases.sh

# Every arc left out of the Liberty stands in the pending list, and no listed arc passes
check-misses: $(LIB_FILE)
	$(OMBER) check misses --pending signoff/pending $(CELL_FILES:.lib=.misses)

# Every state of every twin at the run's shipped corners against the kit's tables. CI and make full hold the misses to
# signoff/pending and gate the written library of CORNER where they compare its nearest shipped corner
GATED_LIB := $(if $(filter hd,$(LIBRARY)),$(if $(filter $(NEAREST_SECTION),$(KIT_SECTIONS)),$(if $(filter $(CORNER),\
    $(SHIPPED_$(LIBRARY))),,$(LIB_FILE))) $(foreach corner,$(VALIDATION_CORNERS),$(if $(filter \
    $(call validation_section,$(corner)),$(KIT_SECTIONS)),$(call validation_lib,$(corner)))))
REASONS_hd := reports/hd/leakage_reasons.md
STUDY_TARGETS := build/checks/$(LIBRARY)/kit_study/targets.md
KIT_APPEND := $(if $(filter study,$(KIT_RUN)),$(STUDY_TARGETS) $(REASONS_$(LIBRARY)))

check-kit: $(KIT_RUNS) $(if $(filter study,$(KIT_RUN)),$(KIT_APPEND),$(GATED_LIB))
	$(OMBER) check kit --library $(LIBRARY) --kinds $(call join_commas,$(KIT_KINDS)) \
	    --cells $(call join_commas,$(TWINS)) --runs $(LIBRARY_RUNS) --sections $(call join_commas,$(KIT_SECTIONS)) \
	    --families $(call join_commas,$(KIT_FAMILIES)) --note "$(KIT_NOTE)" --report $(KIT_REPORT) \
	    --plots build/checks/$(LIBRARY)/kit$(if $(filter-out ci,$(KIT_RUN)),_$(KIT_RUN)) \
	    $(if $(filter-out study,$(KIT_RUN)),--pending signoff/pending $(if $(strip $(GATED_LIB)),--lib \
	    $(call join_commas,$(GATED_LIB)) --lib-kind $(KIND))) $(if $(filter ci,$(KIT_RUN)),--errors \
	    build/checks/$(LIBRARY)/kit/errors) \
	    $(if $(KIT_APPEND),--append $(call join_commas,$(KIT_APPEND)))

# The twin report's hand calculations run at the target corners that both libraries have
TWIN_CORNERS := tt_125C_1v80 tt_150C_1v80 ss_125C_1v44 ss_150C_1v44

checks: check-playback check-device check-sta check-capacitance check-misses check-kit \
    $(if $(filter hd,$(LIBRARY)),$(if $(filter $(CORNER),$(TWIN_CORNERS)),check-twins))
	cat $(CHECKS)/playback.md $(CHECKS)/device.md $(CHECKS)/device_listed_miss.md $(CHECKS)/sta.md \
	    $(CHECKS)/capacitance.md \
	    > reports/$(LIBRARY)/checks_$(CORNER).md

# Sign-off and the list of what is not met yet
signoff: liberty
	@start=$$(date +%s); signoff run signoff/$(LIBRARY).toml; status=$$?; \
	    echo "make: signoff run took $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# Unit tests, the flow, the own checks, the variability model on the full grid with its unseen points, sigma check
# and report, and the sign-off; the pending list is printed whatever happens. The model comes first, because make
# starts the goals in order and the full grid is the longest script
test: setup
	@start=$$(date +%s); $(MAKE) unit; status=$$?; echo "make: unit tests took $$(( $$(date +%s) - start )) s"; \
	    exit $$status
	@start=$$(date +%s); $(MAKE) -j $(JOBS) model liberty reports checks variability-cases anchor-cases sigma-cases \
	    check-unseen variability-report validation check-mapping check-paths GRID=full SAMPLES=100; status=$$?; \
	    echo "make: flow and checks took $$(( $$(date +%s) - start )) s"; exit $$status
	$(MAKE) signoff; status=$$?; $(MAKE) signoff-validation || status=1; $(MAKE) --no-print-directory pending; \
	    exit $$status

# The study outside CI: the combined library beside the leakage corner at every shipped corner and at the twin
# report's target corners, and the measured-reason probes of leakage and timing, each report naming the commit of
# the run
.PHONY: study full
study: setup
	$(MAKE) LIBRARY=hd reasons
	$(MAKE) LIBRARY=hd timing-reasons
	$(MAKE) -j $(JOBS) LIBRARY=hd KIT_RUN=study check-kit
	$(MAKE) -j $(JOBS) LIBRARY=hdll KIND=plain KIT_RUN=study check-kit

# The full run outside CI, which later work extends: the kit gate at the shipped corners that CI leaves out, and the
# validation library at the shipped corners that CI leaves out, with the own kit timing check, its timed paths and
# its sign-off
full: setup
	$(MAKE) -j $(JOBS) LIBRARY=hd KIT_RUN=full VALIDATION_RUN=full check-kit
	$(MAKE) -j $(JOBS) LIBRARY=hdll KIND=plain KIT_RUN=full check-kit
	$(MAKE) -j $(JOBS) LIBRARY=hd VALIDATION_RUN=full check-kit-timing
	$(MAKE) -j $(JOBS) LIBRARY=hd VALIDATION_RUN=full $(foreach corner,$(VALIDATION_CORNERS_full_hd),check-paths-$(corner))
	$(MAKE) LIBRARY=hd VALIDATION_RUN=full signoff-validation

clean:
	rm -rf build

# Leakage of every twin at the twin report's section and supply pairs, on the library's own netlist kind
TARGET_RUNS := $(foreach cell,$(TWINS),$(foreach condition,$(TWIN_CONDITIONS),$(foreach family,$(KIT_FAMILIES),\
    $(LIBRARY_RUNS)/$(KIND)/$(PREFIX)__$(cell)/$(condition)/$(family)/done)))

.PHONY: target-runs kit-runs hdll hdll-leakage hdll-pulldown twins-report check-twins

target-runs: $(TARGET_RUNS)

kit-runs: $(KIT_RUNS)

# Every hdll twin state at the four hdll target corners, from the kit's CDL, on the leakage corner
hdll-leakage: $(TARGET_RUNS) $(OMBER)
	$(OMBER) report targets --library $(LIBRARY) --kind $(KIND) --cells $(call join_commas,$(TWINS)) \
	    --runs $(LIBRARY_RUNS)/$(KIND) --elsewhere "$(STUDY_POINTER)" --report reports/$(LIBRARY)/leakage.md

# The study's section of the twin report's target corners, on both families
$(STUDY_TARGETS): $(TARGET_RUNS) $(OMBER) FORCE
	@mkdir -p $(@D)
	$(OMBER) report targets --library $(LIBRARY) --kind $(KIND) --cells $(call join_commas,$(TWINS)) \
	    --runs $(LIBRARY_RUNS)/$(KIND) --families $(call join_commas,$(KIT_FAMILIES)) \
	    --conditions $(call join_commas,$(TWIN_CONDITIONS)) --as-section \
	    --made "Made by \`make study\` at commit $(RUN_COMMIT)" --report $@

# The hdll library's kit comparison and target leakage, in a make of its own that shares the job slots
hdll: $(OMBER)
	$(MAKE) LIBRARY=hdll KIND=plain hdll-leakage check-kit

# The imported hdll pull-down against single devices, with ngspice
unit: hdll-pulldown

hdll-pulldown: $(OMBER)
	bash tests/cases/netlist/hdll_pulldown.sh

# Twin report: the hd/hdll leakage ratio of every state at the target corners both libraries have, and each
# library's error against the kit from the files that omber check kit --errors writes
HD_RUNS ?= build/runs/hd/extracted
HDLL_RUNS ?= build/runs/hdll/plain
HD_ERRORS ?= build/checks/hd/kit/errors/extracted.tsv
HDLL_ERRORS ?= build/checks/hdll/kit/errors/plain.tsv
TWIN_CELLS ?= $(TWINS)
TWIN_REPORT ?= reports/twins_leakage.md
TWIN_KIT_ELSEWHERE := make full compares them on the leakage corner (reports/hd/kit_leakage_full.md, \
    reports/hdll/kit_leakage_full.md)

HD_TWIN_RUNS := $(foreach cell,$(TWINS),$(foreach condition,$(TWIN_CONDITIONS),\
    build/runs/hd/extracted/sky130_fd_sc_hd__$(cell)/$(condition)/leakage_corner/done))

twins-report: $(if $(filter hd,$(LIBRARY)),$(HD_TWIN_RUNS) check-kit hdll) $(OMBER)
	@test "$(LIBRARY)" = hd || { echo "make: the twin report is built with LIBRARY=hd, which also runs the hdll side"; \
	    exit 2; }
	@test "$(KIT_RUN)" = ci || { echo "make: the twin report reads the kit errors of the CI sample (KIT_RUN=ci)"; \
	    exit 2; }
	$(OMBER) report twins --hd-runs $(HD_RUNS) --hdll-runs $(HDLL_RUNS) --cells $(call join_commas,$(TWIN_CELLS)) \
	    --conditions $(call join_commas,$(TWIN_CONDITIONS)) --hd-errors $(HD_ERRORS) --hdll-errors $(HDLL_ERRORS) \
	    --kit-sections tt --kit-elsewhere "$(TWIN_KIT_ELSEWHERE)" --plots build/checks/twins --report $(TWIN_REPORT)

# State !A1&!A2&B1 of a21oi_2 leaks through its two off B1 pull-ups in either library, drawn at L 0.15 um in
# hd and 0.18 um in hdll, so the off pull-ups of each, run alone at the check copy's corner, give the ratio.
# The report's hd side is extracted whatever KIND says, so its pull-ups always carry the sa and sb that the
# playback's own measurement finds; the hdll side comes from its CDL, which carries none
TWIN_DEVICE_ARGS := --model sky130_fd_pr__pfet_01v8_hvt --w 1 --polarity p
TWIN_LODS := $(PLAYBACK_LAYOUTS)/$(HAND_CELL)/$(HAND_CELL).lod.spice
twin_lengths = --lengths "$$(awk -F'\t' '$$2 ~ /pfet/ && $$3 == "$(1)" { printf "%s%s:%s", separator, $$6 + 0, \
    $$7 + 0; separator = "," }' $(dir $(TWIN_LODS))lod.tsv)"

$(CHECKS)/twin_device_%/done: $(CHECK_LIB) templates/device.sp $(TWIN_LODS)
	$(OMBER) check device deck --lib $(CHECK_LIB) $(TWIN_DEVICE_ARGS) --l $(if $(filter hd,$*),0.15,0.18) \
	    $(if $(filter hd,$*),$(call twin_lengths,B1)) --out $(@D)/deck.sp
	scripts/run-deck $(@D)
	touch $@

check-twins: twins-report $(CHECKS)/twin_device_hd/done $(CHECKS)/twin_device_hdll/done
	$(OMBER) check twins --report $(TWIN_REPORT) --cell a21oi_2 --state '!A1&!A2&B1' --corner $(CORNER) \
	    --device-hd $(CHECKS)/twin_device_hd --device-hdll $(CHECKS)/twin_device_hdll \
	    --count-hd 1 --count-hdll 2

# Measured reasons for the kit leakage gaps of the hd twins, outside CI
REASON_NETLISTS := $(foreach cell,$(TWINS),build/netlist/hd/plain/sky130_fd_sc_hd__$(cell).spice)

.PHONY: reasons
reasons: $(OMBER) $(REASON_NETLISTS)
	bash tests/cases/leakage_reasons/run_cases.sh
	JOBS=$(JOBS) OMBER=$(OMBER) bash probes/leakage_reasons/run

# Measured reasons for the kit timing gap of hd a21oi_2 at ss, outside CI
.PHONY: timing-reasons
timing-reasons:
	bash tests/cases/kit_timing_ss/run_cases.sh
	JOBS=$(JOBS) PROBE_COMMAND="make timing-reasons" bash probes/kit_timing_ss/run
