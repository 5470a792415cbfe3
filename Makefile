BUILD := build/release
JOBS ?= $(shell nproc)
ERACM := $(BUILD)/eracm
CORNERS := tt ff ss
# The cells of the configuration, read from its one-line list, less those whose model misses at a corner: they stay
# in the configuration so that the sign-off sees them absent, and stand in the pending list as
# eracm:liberty:CELL/CORNER/present.
CONFIGURED := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' signoff/eracm.toml | tr -d '",')
left_out = $(shell sed -n 's/^eracm:liberty:\([^/]*\)\/$(1)\/present .*/\1/p' signoff/pending)
cells_at = $(filter-out $(call left_out,$(1)),$(CONFIGURED))
$(foreach corner,$(CORNERS),$(eval CELLS_$(corner) := $(call cells_at,$(corner))))
$(foreach corner,$(CORNERS),$(eval LEFT_OUT_$(corner) := $(call left_out,$(corner))))
LEFT_OUT := $(strip $(foreach corner,$(CORNERS),$(LEFT_OUT_$(corner))))

export TMPDIR ?= /tmp
export TERM ?= xterm

# Each timed step prints its time for the log.
timed = (start=$$(date +%s); $(1); code=$$?; echo "make: $(2) took $$(( $$(date +%s) - start )) s"; exit $$code)

.PHONY: all build test unit sample signoff pending report left-out study libraries map paths pin-check clean fault-cell \
	fault-sample fault-program sg13g2 weak-study

# MAIN JOB
# Fits the cards, compiles the model and writes every Liberty file of the configuration at each corner, then runs
# the same cells with the kit's BSIM-CMG cards into build/reference for the histograms of the report. The timed paths
# come last, because they fail when a gated design misses 10 percent and the steps before them must still run.
REFERENCE := build/reference/liberty

all: build
	@$(MAKE) --no-print-directory $(addprefix corner-,$(CORNERS))
	@$(MAKE) --no-print-directory sg13g2
	@$(MAKE) --no-print-directory weak-study
	@$(MAKE) --no-print-directory report
	@$(MAKE) --no-print-directory left-out
	@$(MAKE) --no-print-directory study
	@$(MAKE) --no-print-directory paths

# The report reads the sign-off's arcs items and its comparison with the kit's tables, so those two checks run first.
report: build
	signoff run signoff/eracm.toml --only arcs,reference
	$(ERACM) report -j $(JOBS) --corners "$(CORNERS)" --reference-liberty $(REFERENCE)

# CELLS LEFT OUT
# The cells that stand in the pending list are characterised apart, in their own run folders and cache, and
# compared with the kit's cards in build/left_out/histograms_<corner>.md, whose list of entries outside 5 percent and 2 ps
# gives the figures of their pending rows.
left-out: $(addprefix left-out-,$(CORNERS))

left-out-%: build
	@if [ -z "$(strip $(LEFT_OUT_$*))" ]; then echo "make left-out: the pending list leaves no cell out at $*"; else \
	  $(ERACM) characterise -j $(JOBS) --corner $* --build build/left_out --liberty build/left_out/liberty \
	    --cells "$(LEFT_OUT_$*)" && \
	  $(ERACM) characterise --reference -j $(JOBS) --corner $* --liberty build/left_out/reference \
	    --cells "$(LEFT_OUT_$*)" && \
	  $(ERACM) report -j $(JOBS) --corners $* --liberty build/left_out/liberty \
	    --reference-liberty build/left_out/reference --output build/left_out/histograms_$*.md \
	    --plots build/left_out/plots; fi

# PIN CAPACITANCE STUDY
# Every definition of pin capacitance on the timed paths of the designs at TT, from the main job's cell decks. It
# fails when the study chooses another definition than the one the Liberty files carry.
study: build
	@$(call timed,$(ERACM) capacitance-study -j $(JOBS) --cells "$(CELLS_tt)" --designs "$(DESIGNS)" --report reports/pin_capacitance.md,pin capacitance study)

# MAPPING AND TIMED PATHS
# The flavour libraries are built from the committed files, so a clean checkout maps and times the designs. eracm
# paths fails when a flavour's worst path over the gated designs misses 10 percent, and names the others that miss.
# The sign-off's bench times the gated designs that its command names and holds each flavour's worst path to 10 percent.
DESIGNS := adder4 c17 mux4 fo4 fo4_nand3_a fo4_nand3_b fo4_nand3_c fo4_oai21_a1 fo4_oai21_b fo4_maji_a fo4_nand2_a
LIBRARIES := $(ERACM) flavour-libraries
MAP := $(ERACM) map --designs "$(DESIGNS)"

libraries: build
	$(LIBRARIES)

map: libraries
	$(MAP)

paths: map
	@$(call timed,$(ERACM) paths -j $(JOBS) --designs "$(DESIGNS)" --report reports/paths.md,timed paths)

# SG13G2 DEVICES
# The fit, cards, extraction report and gm/I_D tables of the kit's two core devices, one card a length that the
# seven cells use, into models/sg13g2/typ and reports/sg13g2/typ. The report ends with the drain current of every
# device geometry of the cells. Its cells follow in a later release.
SG13G2_FIT := $(ERACM) fit --kit sg13g2 -j $(JOBS)

sg13g2: build
	@$(call timed,$(SG13G2_FIT),sg13g2 fit)

# WEAK-INVERSION STUDY
# Each weak-inversion term on the SG13G2 core devices and the six ASAP7 cards at TT, into
# reports/weak_inversion_study.md.
weak-study: build
	@$(call timed,$(ERACM) weak-inversion-study -j $(JOBS),weak-inversion study)

# One corner of the main job: its fit and cells, then the reference run of the same cells.
corner-%: build
	@$(call timed,$(ERACM) all -j $(JOBS) --corner $* --models models --reports reports --liberty liberty --cells "$(CELLS_$*)",$* fit and cells)
	@$(call timed,$(ERACM) characterise --reference -j $(JOBS) --corner $* --liberty $(REFERENCE) --cells "$(CELLS_$*)",$* reference run)

# Every build compiles through ccache with paths relative to the tree's root, so that the planted faults, which build
# in copies of the tree, take the main build's objects from the cache. The copies inherit CCACHE_DIR, and so share
# the cache folder of the tree that runs the sign-off.
export CCACHE_DIR ?= $(CURDIR)/build/ccache
configure = command -v ccache > /dev/null || { echo "make: ccache is not installed (Debian package ccache)" >&2; exit 1; }; \
	cmake -S . -B $(1) -DCMAKE_BUILD_TYPE=Release \
	  "-DCMAKE_CXX_COMPILER_LAUNCHER=ccache;base_dir=$(CURDIR);cache_dir=$(CCACHE_DIR)" > /dev/null

build:
	$(call configure,$(BUILD))
	cmake --build $(BUILD) -j $(JOBS)

# PIN CAPACITANCE CHECK
# The Table I pin capacitance of every pin, side state and edge against the charge drawn from the pin's source in a
# second transient with the committed cards, held to 2 percent: each corner's cells of the CI sample, and at TT the
# cell of the planted fault gate_drain_charge_dropped. Every corner runs even when another fails.
PIN_CHECK_CELL := OAI21xp5_ASAP7_75t_R
PIN_CHECK_RUN = $(ERACM) pin-check -j $(JOBS) --build $(dir $(ERACM))pin_check
PIN_CHECK = (status=0; \
	for corner in $(CORNERS); do \
	  $(call timed,$(PIN_CHECK_RUN) --corner $$corner --sample ci,pin capacitance check of the $$corner sample) || status=1; \
	done; \
	$(PIN_CHECK_RUN) --corner tt --cells $(PIN_CHECK_CELL) || status=1; \
	exit $$status)

pin-check: build
	@$(PIN_CHECK)

# TESTS
# Each step prints its time for the CI log. The kit median of each cell and the pending list are read even when
# the sign-off fails, and any failure fails the target.
UNIT := cd $(BUILD) && ctest --output-on-failure -j $(JOBS)
# The sample keeps its own run folders and cache, apart from the main job's, and takes each corner's own cells.
SAMPLE := for corner in $(CORNERS); do $(ERACM) all -j $(JOBS) --corner $$corner --sample ci --build build/sample \
	--models build/models --reports build/reports --liberty build/liberty || exit 1; done
# The SG13G2 fit again from fresh sweeps, beside the ASAP7 sample, for the rebuilt check of signoff/sg13g2.toml.
SG13G2_SAMPLE := $(SG13G2_FIT) --build build/sample --models build/models --reports build/reports
# The kit median of every corner, each read even when another fails.
KIT_MEDIAN := $(foreach corner,$(CORNERS),$(ERACM) kit-median build/signoff/eracm/models/reference.$(corner).csv \
	--cells "$(CELLS_$(corner))" || status=1;)

test: build
	@$(call timed,$(UNIT),unit tests)
	@$(call timed,$(SAMPLE),CI sample)
	@$(call timed,$(SG13G2_SAMPLE),SG13G2 fit from fresh sweeps)
	@status=0; \
	$(call timed,$(LIBRARIES) && $(MAP),flavour libraries and mapping) || status=1; \
	$(call timed,$(PIN_CHECK),pin capacitance check) || status=1; \
	$(call timed,signoff run signoff/eracm.toml,signoff run) || status=1; \
	$(call timed,signoff run signoff/sg13g2.toml,signoff run of sg13g2) || status=1; \
	$(KIT_MEDIAN) \
	$(ERACM) pending signoff/pending || status=1; \
	exit $$status

unit: build
	$(UNIT)

sample: build
	$(SAMPLE)

signoff: sample
	signoff run signoff/eracm.toml
	$(SG13G2_SAMPLE)
	signoff run signoff/sg13g2.toml

pending: build
	$(ERACM) pending signoff/pending

clean:
	rm -rf build

# FAULT BUILD
# A planted fault configures a new tree, then reruns the fit, the cards, the OpenVAF compile and one passing
# R cell into liberty/tt, where the sign-off judges it.
FAULT_CELL := NAND3xp33_ASAP7_75t_R

fault-cell:
	$(call configure,build/fault)
	cmake --build build/fault -j $(JOBS) --target eracm
	build/fault/eracm all -j $(JOBS) --cells $(FAULT_CELL) --models build/fault/models --reports build/fault/reports \
		--liberty liberty

# The program alone, compiled from this tree's sources in place of the build folder that a copy of the project
# carries, for a fault that the pin capacitance check must catch. The copied folder points at the original sources,
# so it is removed first.
fault-program:
	rm -rf $(BUILD)
	$(call configure,$(BUILD))
	cmake --build $(BUILD) -j $(JOBS) --target eracm

# A cell of the CI sample at one corner, rebuilt in the same way into build/liberty/<corner>, where the rebuilt check
# compares it.
FAULT_SAMPLE_CELL := INVx1_ASAP7_75t_L
FAULT_CORNER := tt

fault-sample:
	$(call configure,build/fault)
	cmake --build build/fault -j $(JOBS) --target eracm
	build/fault/eracm all -j $(JOBS) --corner $(FAULT_CORNER) --cells $(FAULT_SAMPLE_CELL) --models build/fault/models \
		--reports build/fault/reports --liberty build/liberty
