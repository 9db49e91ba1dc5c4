SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

RTL := $(wildcard rtl/*.sv)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := python3 iverilog yosys magic
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
REGIONS := trimdac

export TMPDIR := /tmp

.PHONY: test tools rtl unit line layout layout-plot signoff check datasheet corners crossings alpha sarreset sarflow clean

test: tools
	$(MAKE) --no-print-directory rtl
	$(MAKE) --no-print-directory unit

tools:
	@for tool in $(TOOLS); do \
		command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done

# RTL COMPILE AND READ
rtl:
ifeq ($(RTL),)
	@echo "rtl: no SystemVerilog files in rtl/, nothing to compile"
else
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tulca.vvp $(RTL)
	yosys -q -l build/rtl/yosys.log -p "read_slang $(RTL)"
endif

# UNIT TESTS
unit:
	python3 tests/run.py

# LAYOUT
# The core, then the trim DAC alone as the cell of its block. Magic can stop on a script error
# without a failing exit code, so every GDS is removed first and must be there afterwards.
layout:
	@test -n "$${PDK_ROOT:-}" || { echo "make: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout
	rm -f build/layout/*.gds build/layout/*.log
	$(MAGIC) layout/tulca_core.tcl </dev/null >build/layout/tulca_core.log 2>&1
	test -s build/layout/tulca_core.gds || { tail build/layout/tulca_core.log >&2; exit 1; }
	@for region in $(REGIONS); do \
		echo "TULCA_REGION=$$region $(MAGIC) layout/tulca_core.tcl"; \
		TULCA_REGION=$$region $(MAGIC) layout/tulca_core.tcl </dev/null >build/layout/tulca_$$region.log 2>&1; \
		test -s build/layout/tulca_$$region.gds || { tail build/layout/tulca_$$region.log >&2; exit 1; }; \
	done
	@grep -h "um2" build/layout/*.log

# LAYOUT PICTURE
# doc/layout.png from the GDS that make layout writes, with the klayout module of PYTHON_EXE
layout-plot:
	@test -n "$${PYTHON_EXE:-}" || { echo "make: PYTHON_EXE is not set" >&2; exit 1; }
	$$PYTHON_EXE scripts/plot_layout.py build/layout/tulca_core.gds doc/layout.png

# ONE DARK AND ONE LIT LINE
# on the extracted core, so the layout is drawn first
line:
	$(MAKE) --no-print-directory layout
	signoff sim signoff/tulca.toml cds --corner tt

# SIGNOFF
# Every configuration runs even when an earlier one fails, so one run shows all verdicts.
signoff:
	@test -n "$(CONFIGS)" || { echo "make: no configuration in signoff/" >&2; exit 1; }
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# DATASHEET PLOTS
# from the run folders of the last signoff run
datasheet:
	python3 scripts/plot_datasheet.py build/signoff/tulca

# EVERY ROW AT EACH CORNER, SCHEMATIC AGAINST EXTRACTED
# The schematic side is simulated here, outside CI. The extracted side is the spec folder of the
# last whole signoff run in build/signoff/tulca, so run make signoff (or copy CI's build) first
# and say in EXTRACTED_RUN which run that was.
CORNER_LIST := tt,ss_cold,ss_hot,ff_hot,sf_cold
ROW_BENCHES := cds azcodes ramp trim settle wakeup noise power azloop ecloop eclipse
EXTRACTED_RUN ?= the last make signoff in this tree
corners:
	test -s build/signoff/tulca/spec/values.csv || { echo "make: no signoff run in build/signoff/tulca" >&2; exit 1; }
	signoff sim signoff/tulca.toml $(ROW_BENCHES) --corner $(CORNER_LIST) --schematic --samples 0 -j 4 --out build/corners/schematic
	signoff sim signoff/tulca.toml fpn --corner $(CORNER_LIST) --schematic --samples 40 -j 4 --out build/corners/schematic_fpn
	python3 scripts/corner_table.py --schematic build/corners/schematic build/corners/schematic_fpn \
		--extracted build/signoff/tulca --output doc/corners.md \
		--runs "Schematic: signoff sim of the row benches at the five locked corners with --schematic, on commit $$(git rev-parse --short HEAD). Extracted: $(EXTRACTED_RUN)."

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI, on the extracted core.
# Writes doc/crossings.md.
crossings:
	$(MAKE) --no-print-directory layout
	python3 scripts/crossings.py

# ALPHA AND FPN BUDGET
# One dark line for each device of the channel, at tt and ss_cold: about 6 minutes on two cores.
# It runs on the schematic, where every device keeps its block and name for the table.
alpha:
	signoff sim signoff/tulca.toml alpha --corner tt,ss_cold --samples 0 -j 2 --schematic --out build/alpha
	python3 scripts/alpha.py --table doc/alpha.md build/alpha/spec/alpha/tt build/alpha/spec/alpha/ss_cold

# TRIM-SEARCH LOGIC
# The reset test in Icarus, and the stock OpenROAD flow on sky130hd with the slack of the routed
# result at the slow and fast corners (about a minute on two cores).
sarreset:
	signoff sim signoff/tulca.toml sarreset --corner tt

sarflow:
	signoff sim signoff/tulca.toml sarflow --corner tt

check:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory layout
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
