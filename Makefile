SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

RTL := $(wildcard rtl/*.sv)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TOOLS := python3 iverilog yosys

export TMPDIR := /tmp

.PHONY: test tools rtl unit line signoff check datasheet alpha clean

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

# ONE DARK AND ONE LIT LINE
line:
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

# ALPHA AND FPN BUDGET
# One dark line for each device of the channel, at tt and ss_cold: about 6 minutes on two cores.
alpha:
	signoff sim signoff/tulca.toml alpha --corner tt,ss_cold --samples 0 -j 2 --out build/alpha
	python3 scripts/alpha.py --table doc/alpha.md build/alpha/spec/alpha/tt build/alpha/spec/alpha/ss_cold

check:
	$(MAKE) --no-print-directory test
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
