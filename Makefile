# FUJIM: build, run and test
PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt
RTL := rtl/fujim_seq.sv rtl/fujim_seq_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl sim test pytest signoff budget stim mutants clean
all: rtl

rtl: build/rtl/fujim_seq.vvp

build/rtl/fujim_seq.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

# the whole monitor at one corner (make sim CORNER=ss_cold): about 9 minutes
sim: rtl
	$(PYTHON) -m fujim.sim --corner $(CORNER)

stim:
	$(PYTHON) benches/gen_top_stim.py

budget:
	$(PYTHON) -m fujim.budget

pytest: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@set -e; for c in $(SIGNOFF_CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

# outside CI: every slip in tests/mutants.py must fail the tests
mutants:
	$(PYTHON) tests/mutants.py

clean:
	rm -rf build
