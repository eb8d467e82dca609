# ------------------------------------------------------------------
# Makefile : Undac sample, tests and sign-off
# ------------------------------------------------------------------
JOBS              ?= 2
BUILD             := build
TCLSH             := tclsh
STA               := sta -no_init -no_splash -exit
SAMPLE_CELLS      := sg13g2_dfrbp_1
SAMPLE_CORNER     := typ_1p20V_25C
SAMPLE_CONDITIONS := fresh aged10y
SAMPLE            := -cells '$(SAMPLE_CELLS)' -corners $(SAMPLE_CORNER) -conditions '$(SAMPLE_CONDITIONS)'
# Arcs that the sample's sessions leave out besides the withheld ones, so
# that CI ends within 45 minutes on two cores: searched to 0.05 ps with
# their finer steps, they took most of the sessions' time.
SAMPLE_LEAVE      := {RESET_B CLK removal_rising} {RESET_B RESET_B min_pulse_width}
RUN               := make sample (characterize_cells $(SAMPLE) -withheld skip -leave '$(SAMPLE_LEAVE)')
MAKE_SAMPLE       := make sample$(if $(filter-out build,$(BUILD)), BUILD=$(BUILD))
LIBS              := $(foreach condition,$(SAMPLE_CONDITIONS),\
                         $(BUILD)/liberty/sample/undac_$(SAMPLE_CORNER)_$(condition).lib)

# The machine's environment names other kits in PDK, so a PDK from there
# is replaced with a note, while one given on the command line stops make.
PDK_GIVEN       := $(PDK)
PDK_ORIGIN      := $(origin PDK)
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

ifneq ($(PDK),ihp-sg13g2)
    PDK_ERROR := PDK '$(PDK)' ($(origin PDK)) names a kit other than ihp-sg13g2, the only kit that Undac reads
else ifeq ($(PDK_ORIGIN),environment)
    ifneq ($(PDK_GIVEN),ihp-sg13g2)
        PDK_NOTE := note: PDK '$(PDK_GIVEN)' from the environment is replaced by ihp-sg13g2
    endif
endif
ifeq ($(strip $(PDK_ROOT)),)
    PDK_ROOT_ERROR := PDK_ROOT is set but empty, set it to the folder that holds ihp-sg13g2 or unset it for /opt/pdk
endif

# ------------------------------------------------------------------
# Kit settings
# ------------------------------------------------------------------
# Every goal but clean runs a tool on the kit, so the settings are
# checked while the Makefile is read. A wrong kit then stops make before
# any recipe has written a file.
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),deps)),)
    $(if $(PDK_NOTE),$(info $(PDK_NOTE)))
    ifneq ($(PDK_ERROR),)
        $(error $(PDK_ERROR))
    endif
    ifneq ($(PDK_ROOT_ERROR),)
        $(error $(PDK_ROOT_ERROR))
    endif
    ifneq ($(shell test -d "$(PDK_ROOT)/ihp-sg13g2" && echo found),found)
        $(error missing kit: $(PDK_ROOT)/ihp-sg13g2)
    endif
endif

.PHONY: deps test sample liberty map offgrid signoff report stale check clean

# ------------------------------------------------------------------
# Packages and tools
# ------------------------------------------------------------------
deps:
	@dpkg -s tcllib >/dev/null 2>&1 || { apt-get update && apt-get install -y tcllib; }
	@for tool in ngspice sta yosys signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done

# ------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------
test: deps
	$(TCLSH) tests/run.tcl -jobs $(JOBS)

# ------------------------------------------------------------------
# CI sample
# ------------------------------------------------------------------
# sta takes no script arguments and exits 0 after an error without
# -exit, so each step is written to a script in $(BUILD) and run with it.
# The sample's withheld arcs are not written, so its sessions skip them.
sample: deps
	$(TCLSH) scripts/sta_script.tcl $(BUILD)/sample.tcl \
	    characterize_cells $(SAMPLE) -withheld skip -leave '$(SAMPLE_LEAVE)' -jobs $(JOBS) -root $(BUILD)
	$(STA) $(BUILD)/sample.tcl
	$(MAKE) liberty report

liberty:
	$(TCLSH) scripts/sta_script.tcl $(BUILD)/liberty.tcl \
	    write_aged_liberty -corner $(SAMPLE_CORNER) -condition '$(SAMPLE_CONDITIONS)' -cells '$(SAMPLE_CELLS)' \
	        -root $(BUILD) -folder $(BUILD)/liberty/sample -leave '$(SAMPLE_LEAVE)' -run "$(RUN)"
	$(STA) $(BUILD)/liberty.tcl

map:
	$(TCLSH) scripts/map.tcl -made "$(MAKE_SAMPLE)" $(LIBS)

# constraints searched directly between grid points, both conditions at once
offgrid:
	@mkdir -p $(BUILD)
	@$(TCLSH) scripts/offgrid.tcl -condition fresh -root $(BUILD) > $(BUILD)/offgrid_fresh.txt 2>&1 & fresh=$$!; \
	$(TCLSH) scripts/offgrid.tcl -condition aged10y -root $(BUILD) > $(BUILD)/offgrid_aged10y.txt 2>&1; aged=$$?; \
	wait $$fresh; fresh=$$?; cat $(BUILD)/offgrid_fresh.txt $(BUILD)/offgrid_aged10y.txt; \
	test $$fresh -eq 0 -a $$aged -eq 0

REPORT_RUN ?= make sample
report:
	$(TCLSH) scripts/report.tcl -root $(BUILD) -out $(BUILD)/reports/sample.md -run "$(REPORT_RUN)"

signoff:
	signoff run signoff/undac.toml

# every committed library against the checkout's measurement code: a
# corner whose sources digest differs must stand in signoff/pending as
# stale:CORNER
stale:
	$(TCLSH) scripts/stale.tcl -folder liberty -pending signoff/pending

# the bars of a release: no stale corner and nothing open in the sign-off
# of the sample or of any committed corner
.PHONY: release-check
release-check: deps
	$(TCLSH) scripts/stale.tcl -folder liberty -pending signoff/pending -release 1
	signoff run signoff/undac.toml --release
	for corner in $(notdir $(wildcard liberty/*_*)); do \
	    signoff run signoff/undac_$$corner.toml --release || exit 1; \
	done

# ------------------------------------------------------------------
# Constraint values against time step and resolution
# ------------------------------------------------------------------
# every point of the study at the step rule, at half its steps and at
# half its resolution, JOBS points at once; fails when a value moves by
# 0.1 ps or more
.PHONY: convergence
convergence: deps
	@mkdir -p $(BUILD)/convergence
	@$(TCLSH) scripts/convergence.tcl -list 1 | xargs -P $(JOBS) -I{} sh -c \
	    'log=$(BUILD)/convergence/point_{}.log; $(TCLSH) scripts/convergence.tcl -point {} -root $(BUILD) > $$log 2>&1 \
	     || { tail -n 3 $$log; exit 255; }; tail -n 1 $$log'
	$(TCLSH) scripts/convergence.tcl -assemble 1 -root $(BUILD) -out reports/convergence_typ_1p20V_25C.md \
	    -run "make convergence"

# ------------------------------------------------------------------
# Drain-current study of the shift source
# ------------------------------------------------------------------
.PHONY: study
STUDY_CORNER ?= typ_1p20V_25C
study:
	$(TCLSH) scripts/study.tcl -corner $(STUDY_CORNER) -root $(BUILD) \
	    -out reports/drain_current_$(STUDY_CORNER).md -run "make study STUDY_CORNER=$(STUDY_CORNER)"

# ------------------------------------------------------------------
# Stress duty of the described cells
# ------------------------------------------------------------------
.PHONY: duty
duty:
	$(TCLSH) scripts/duty_report.tcl -corner typ_1p20V_25C -condition aged10y -root $(BUILD) \
	    -out reports/duty_typ_1p20V_25C.md -run "make duty"

# ------------------------------------------------------------------
# Side states of the delay arcs of cells with several legal ones
# ------------------------------------------------------------------
.PHONY: side-states
side-states: deps
	$(TCLSH) scripts/side_states.tcl -cells 'sg13g2_sdfbbp_1' -corner typ_1p20V_25C -root $(BUILD) \
	    -out reports/side_states_typ_1p20V_25C.md -run "make side-states"

# ------------------------------------------------------------------
# Whole library of a corner
# ------------------------------------------------------------------
.PHONY: library library-check
CORNER        ?= typ_1p20V_25C
LIBRARY_CELLS  = $(shell $(TCLSH) scripts/cells.tcl)
LIBRARY_RUN    = make library CORNER=$(CORNER)

# characterised, written into liberty/CORNER, every constraint table
# searched between grid points (JOBS cells and conditions at once, a log
# each in $(BUILD)/offgrid), signed off and reported
library: deps
	$(TCLSH) scripts/sta_script.tcl $(BUILD)/library.tcl \
	    characterize_cells -cells '$(LIBRARY_CELLS)' -corners $(CORNER) -conditions 'fresh aged10y' \
	        -jobs $(JOBS) -root $(BUILD) ';' \
	    write_aged_liberty -corner $(CORNER) -condition 'fresh aged10y' -cells '$(LIBRARY_CELLS)' \
	        -root $(BUILD) -folder liberty/$(CORNER) -run "$(LIBRARY_RUN)"
	$(STA) $(BUILD)/library.tcl
	@rm -rf $(BUILD)/offgrid; mkdir -p $(BUILD)/offgrid
	@$(TCLSH) scripts/offgrid.tcl -plan '$(LIBRARY_CELLS)' > $(BUILD)/offgrid/plan.txt
	@xargs -P $(JOBS) -L 1 < $(BUILD)/offgrid/plan.txt sh -c 'log=$(BUILD)/offgrid/$$0_$$1_$$(echo $$2 | tr / _).log; \
	        $(TCLSH) scripts/offgrid.tcl -cell $$0 -corner $(CORNER) -condition $$1 -part $$2 \
	        -root $(BUILD) > $$log 2>&1; status=$$?; tail -n 1 $$log; exit $$status'
	@for cell in $(LIBRARY_CELLS); do for condition in fresh aged10y; do \
	    if ! grep -qx "$$cell $$condition all" $(BUILD)/offgrid/plan.txt; then \
	        $(TCLSH) scripts/offgrid.tcl -cell $$cell -corner $(CORNER) -condition $$condition -root $(BUILD) \
	            -assemble 1 > $(BUILD)/offgrid/$${cell}_$${condition}.log 2>&1 || \
	            { tail -n 3 $(BUILD)/offgrid/$${cell}_$${condition}.log; exit 1; }; \
	        tail -n 1 $(BUILD)/offgrid/$${cell}_$${condition}.log; \
	    fi; done; done
	cp $(foreach cell,$(LIBRARY_CELLS),$(BUILD)/reports/offgrid_$(cell)_$(CORNER)*.md) reports/
	signoff run signoff/undac_$(CORNER).toml
	$(TCLSH) scripts/library_report.tcl -corner $(CORNER) -cells '$(LIBRARY_CELLS)' -root $(BUILD) \
	    -out reports/library_$(CORNER).md -run "$(LIBRARY_RUN)"

# The when-less clear and preset arcs of the committed library of CORNER
# written again: the sessions of each cell run those arcs and the resting
# arc alone (every other arc left out, in a run folder of the cell's own
# under $(BUILD)/async, JOBS/2 cells at once, fresh and aged10y side by side),
# the writer writes them, and their timing and internal power groups
# replace those of the committed library. Every other line stays as it
# is, and the header names the run. library-check then holds it to the
# netlists written afresh and signs it off.
ASYNC_CELLS     = $(shell $(TCLSH) scripts/async_arcs.tcl -cells '$(LIBRARY_CELLS)')
ASYNC_RUN       = make async-arcs CORNER=$(CORNER)
ASYNC_JOBS      = $(if $(filter 1,$(JOBS)),1,2)
ASYNC_PARALLEL  = $(shell echo $$(( $(JOBS) > 1 ? $(JOBS) / 2 : 1 )))
.PHONY: async-arcs
async-arcs: deps
	@test -n "$(ASYNC_CELLS)" || { echo "async arcs FAILED: no cell of $(CORNER) has a when-less clear or preset arc"; exit 1; }
	@for cell in $(ASYNC_CELLS); do \
	    leave=$$($(TCLSH) scripts/async_arcs.tcl -others $$cell) || exit 1; \
	    $(TCLSH) scripts/sta_script.tcl $(BUILD)/async/$$cell/run.tcl \
	        characterize_cells -cells $$cell -corners $(CORNER) -conditions 'fresh aged10y' \
	            -withheld skip -leave "$$leave" -jobs $(ASYNC_JOBS) -root $(BUILD)/async/$$cell ';' \
	        write_aged_liberty -corner $(CORNER) -condition 'fresh aged10y' -cells $$cell \
	            -root $(BUILD)/async/$$cell -folder $(BUILD)/async/$$cell/liberty -leave "$$leave" \
	            -run "$(ASYNC_RUN)" || exit 1; \
	done
	@printf '%s\n' $(ASYNC_CELLS) | xargs -P $(ASYNC_PARALLEL) -I{} sh -c \
	    '$(STA) $(BUILD)/async/{}/run.tcl > $(BUILD)/async/{}/run.log 2>&1; status=$$?; \
	     echo "{}: $$(tail -n 1 $(BUILD)/async/{}/run.log)"; exit $$status'
	$(TCLSH) scripts/async_arcs.tcl -replace liberty/$(CORNER) -from $(BUILD)/async \
	    -cells '$(ASYNC_CELLS)' -run "$(ASYNC_RUN)"
	$(MAKE) library-check CORNER=$(CORNER)

# the committed library against netlists written afresh, then its sign-off
library-check: deps
	$(TCLSH) scripts/sta_script.tcl $(BUILD)/netlists.tcl \
	    write_aged_netlist -cells '$(LIBRARY_CELLS)' -corners $(CORNER) -conditions 'fresh aged10y' -root $(BUILD)
	$(STA) $(BUILD)/netlists.tcl
	$(TCLSH) scripts/library_inputs.tcl -corner $(CORNER) -cells '$(LIBRARY_CELLS)' -root $(BUILD)
	signoff run signoff/undac_$(CORNER).toml

# The unit tests run beside the sample sessions at the lowest priority,
# because the aged session waits for the arcs of the fresh one and leaves
# its core idle for minutes. Their output follows the sessions' whole.
check: deps
	@mkdir -p $(BUILD)
	@nice -n 19 $(TCLSH) tests/run.tcl -jobs $(JOBS) > $(BUILD)/unit_tests.txt 2>&1 & tests=$$!; \
	$(MAKE) sample; sample=$$?; \
	wait $$tests; status=$$?; \
	cat $(BUILD)/unit_tests.txt; \
	test $$status -eq 0 -a $$sample -eq 0
	$(MAKE) map offgrid signoff library-check stale
	$(MAKE) report REPORT_RUN="make check"

clean:
	rm -rf $(BUILD)
