# FUJIM: build, run and test.
#   make sim      the whole circuit at the typical corner: VA, VX, the counts and Go
#   make test     the Python tests, then `signoff run` on each configuration in signoff/
#   make budget   the error budget table
#   make rtl      the sequencer for d_cosim (Icarus)
PYTHON ?= python3
IVERILOG ?= iverilog
RTL := rtl/fujim_seq.sv rtl/fujim_seq_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim test pytest signoff budget stim layout clean
all: rtl

rtl: build/rtl/fujim_seq.vvp

build/rtl/fujim_seq.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

layout: build/gds/fujim_core.gds

build/gds/fujim_core.gds: layout/fujim_core.py
	$(PYTHON) layout/fujim_core.py $@

stim:
	$(PYTHON) benches/gen_top_stim.py

sim: rtl
	signoff sim signoff/fujim.toml top --corner tt

budget:
	$(PYTHON) -m fujim.budget

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

clean:
	rm -rf build
