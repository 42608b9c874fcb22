# FUJIM: build, run and test
PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt
RTL := rtl/fujim_seq.sv rtl/fujim_seq_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS := ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc ff_hot_lowv
CROSSING_BENCHES := bias_start bias_loop tri_loop buf_ac bus_switch cmp_tdec cmp_thr
JOBS ?= 4

.PHONY: all rtl layout sim test pytest signoff budget stim mutants crossings mismatch clean
all: rtl layout

rtl: build/rtl/fujim_seq.vvp

build/rtl/fujim_seq.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

layout: build/gds/fujim_core.gds

build/gds/fujim_core.gds: layout/fujim_core.py
	$(PYTHON) layout/fujim_core.py $@

# the whole monitor at one corner (make sim CORNER=ss_cold): about 9 minutes
sim: rtl layout
	$(PYTHON) -m fujim.sim --corner $(CORNER)

stim:
	$(PYTHON) benches/gen_top_stim.py

budget:
	$(PYTHON) -m fujim.budget

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@set -e; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# outside CI: every slip in tests/mutants.py must fail the tests
mutants:
	$(PYTHON) tests/mutants.py

# outside CI: each block's shortest bench once at every crossing; output in build/crossings.log
crossings: rtl layout
	@set -e; : > build/crossings.log; for c in $(CROSSINGS); do for b in $(CROSSING_BENCHES); do \
	  echo "== signoff sim crossings/fujim_crossings.toml $$b --corner $$c" | tee -a build/crossings.log; \
	  signoff sim crossings/fujim_crossings.toml $$b --corner $$c -j $(JOBS) 2>&1 | tee -a build/crossings.log; \
	done; done

# outside CI: the whole monitor over four fixed-seed mismatch samples at tt and ff_hot
mismatch: rtl layout
	@set -e; : > build/mismatch.log; for c in tt ff_hot; do \
	  echo "== signoff sim signoff/fujim.toml top --corner $$c --samples 4" | tee -a build/mismatch.log; \
	  signoff sim signoff/fujim.toml top --corner $$c --samples 4 -j $(JOBS) 2>&1 | tee -a build/mismatch.log; \
	done

clean:
	rm -rf build
