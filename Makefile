# ------------------------------------------------------------------
# Makefile : Undac sample, tests and sign-off
# ------------------------------------------------------------------
JOBS    ?= 2
BUILD   := build
TCLSH   := tclsh
SAMPLE  := -cells sg13g2_dfrbp_1 -corners typ_1p20V_25C -conditions 'fresh aged10y'
RUN     := make sample (scripts/characterise.tcl $(SAMPLE))
LIBS    := $(BUILD)/liberty/sample/undac_typ_1p20V_25C_fresh.lib \
           $(BUILD)/liberty/sample/undac_typ_1p20V_25C_aged10y.lib

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: deps test sample liberty map offgrid signoff report check clean

# ------------------------------------------------------------------
# Packages and tools
# ------------------------------------------------------------------
deps:
	@dpkg -s tcllib >/dev/null 2>&1 || { apt-get update && apt-get install -y tcllib; }
	@for tool in ngspice sta yosys signoff; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { echo "missing kit: $(PDK_ROOT)/ihp-sg13g2"; exit 1; }

# ------------------------------------------------------------------
# Unit tests
# ------------------------------------------------------------------
test: deps
	$(TCLSH) tests/run.tcl

# ------------------------------------------------------------------
# CI sample
# ------------------------------------------------------------------
sample: deps
	$(TCLSH) scripts/characterise.tcl $(SAMPLE) -root $(BUILD) -jobs $(JOBS)
	$(MAKE) liberty report

liberty:
	$(TCLSH) scripts/liberty.tcl $(SAMPLE) -root $(BUILD) -out $(BUILD)/liberty/sample -run "$(RUN)"

map:
	$(TCLSH) scripts/map.tcl $(LIBS)

# constraints searched directly between grid points, both conditions at once
offgrid:
	@$(TCLSH) scripts/offgrid.tcl -condition fresh -root $(BUILD) > $(BUILD)/offgrid_fresh.txt 2>&1 & fresh=$$!; \
	$(TCLSH) scripts/offgrid.tcl -condition aged10y -root $(BUILD) > $(BUILD)/offgrid_aged10y.txt 2>&1; aged=$$?; \
	wait $$fresh; fresh=$$?; cat $(BUILD)/offgrid_fresh.txt $(BUILD)/offgrid_aged10y.txt; \
	test $$fresh -eq 0 -a $$aged -eq 0

REPORT_RUN ?= make sample
report:
	$(TCLSH) scripts/report.tcl -root $(BUILD) -out $(BUILD)/reports/sample.md -run "$(REPORT_RUN)"

signoff:
	signoff run signoff/undac.toml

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

check: test sample map offgrid signoff
	$(MAKE) report REPORT_RUN="make check"

clean:
	rm -rf $(BUILD)
