# FUJIM: build, run and test
PYTHON ?= python3
IVERILOG ?= iverilog
CORNER ?= tt
RTL := rtl/fujim_seq.sv rtl/fujim_seq_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS := ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc ff_hot_lowv
CROSSING_BENCHES := bias_start bias_loop tri_loop buf_ac bus_switch cmp_tdec cmp_thr
JOBS ?= 2
CROSSINGS_LOG ?= build/crossings.log

.PHONY: all rtl layout layout-check flow sim test pytest signoff budget stim mutants crossings mismatch record plots clean
all: rtl layout

rtl: build/rtl/fujim_seq.vvp

build/rtl/fujim_seq.vvp: $(RTL)
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o $@ $(RTL)

layout: build/gds/fujim_core.gds

build/gds/fujim_core.gds: layout/fujim_core.py
	$(PYTHON) layout/fujim_core.py $@

# the sequencer through the stock OpenROAD flow, about 2 minutes on one core (output in build/flow)
flow:
	flow/run.sh

# the input pairs' gate centroids and end dummies on the drawn core
layout-check: layout
	$(PYTHON) layout/check_core.py build/gds/fujim_core.gds

# the whole monitor at one corner (make sim CORNER=ss_cold): the top bench, about 50 minutes here
sim: rtl layout
	$(PYTHON) -m fujim.sim --corner $(CORNER)

stim:
	$(PYTHON) benches/gen_top_stim.py

budget:
	$(PYTHON) -m fujim.budget

pytest: rtl
	$(PYTHON) -m pytest -q tests

# the configurations side by side (the core's short runs fill the cores that the long benches'
# last runs leave idle), each into its own log, printed in turn when all have ended
signoff: rtl layout
	@mkdir -p build/logs; for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c (started $$(date -u +%H:%M:%S), log build/logs/$$n.log)"; \
	  ( signoff run $$c > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & \
	done; wait; status=0; for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); \
	  echo "== signoff run $$c"; cat build/logs/$$n.log; \
	  rc=$$(cat build/logs/$$n.rc 2>/dev/null || echo 1); echo "== signoff run $$c exited $$rc"; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

test: pytest layout-check signoff

# outside CI: every slip in tests/mutants.py must fail the tests
mutants:
	$(PYTHON) tests/mutants.py

# outside CI: every slip in tests/logic_mutants.py must fail the logic bench or the reset test
# (about 30 s a slip here)
.PHONY: logic-mutants
logic-mutants:
	$(PYTHON) tests/logic_mutants.py

# outside CI: each block's shortest bench once at every crossing, the crossings side by side
# (one thread a run, one folder a crossing); output in $(CROSSINGS_LOG)
crossings: rtl layout
	@mkdir -p build/crossings; for c in $(CROSSINGS); do \
	  ( for b in $(CROSSING_BENCHES); do \
	      echo "== signoff sim crossings/fujim_crossings.toml $$b --corner $$c"; \
	      signoff sim crossings/fujim_crossings.toml $$b --corner $$c -j 1 --out build/crossings/$$c 2>&1; \
	    done > build/crossings/$$c.log ) & \
	done; wait; for c in $(CROSSINGS); do cat build/crossings/$$c.log; done > $(CROSSINGS_LOG); \
	grep -E '^(==|row)' $(CROSSINGS_LOG)

# outside CI: the whole monitor over four fixed-seed mismatch samples at each corner, the corners
# side by side with $(JOBS) threads each; each sample's VA and VX errors, failures too, go to
# build/mismatch.csv, signoff's output to build/mismatch.log
MISMATCH_CORNERS := tt ss_cold ss_hot ff_hot
mismatch: rtl layout
	@rm -rf build/mismatch; mkdir -p build/mismatch; for c in $(MISMATCH_CORNERS); do \
	  ( echo "== signoff sim signoff/fujim.toml top --corner $$c --samples 4"; \
	    signoff sim signoff/fujim.toml top --corner $$c --samples 4 -j $(JOBS) --out build/mismatch/$$c 2>&1 ) \
	    > build/mismatch/$$c.log & \
	done; wait; for c in $(MISMATCH_CORNERS); do cat build/mismatch/$$c.log; done > build/mismatch.log; \
	grep -E '^(==|row|top)' build/mismatch.log; \
	$(PYTHON) -m fujim.mismatch build/mismatch build/mismatch.csv

# outside CI: every bench of signoff/fujim.toml but top, at each row's corners and samples, and
# the core's configuration beside it: the datasheet's figures with make mismatch (output in
# build/record, signoff's lines in build/record.log)
RECORD_BENCHES := model_sweep cmp_thr cmp_tdec buf_ac tri_loop bias_loop bias_start bias_restart \
  bus_switch logic logic_reset flow
record: rtl layout
	@rm -rf build/record; mkdir -p build/record; \
	( signoff run signoff/fujim_core.toml > build/record/fujim_core.log 2>&1; echo $$? > build/record/fujim_core.rc ) & \
	signoff sim signoff/fujim.toml $(RECORD_BENCHES) -j $(JOBS) --out build/record/fujim > build/record.log 2>&1; \
	status=$$?; wait; tail -3 build/record/fujim_core.log >> build/record.log; \
	grep -E '^(==|row|SIGNOFF)' build/record.log; \
	[ "$$status" = 0 ] && [ "$$(cat build/record/fujim_core.rc)" = 0 ]

# the datasheet's curves, doc/plot_*.png, from the runs of make record and make mismatch
# (matplotlib); PLOT_RUN names those runs in the titles
PLOT_RUN ?= make record and make mismatch
plots:
	$(PYTHON) doc/plots.py --out doc \
	  --top build/mismatch/tt/spec/top/tt --top-source "top at tt, $(PLOT_RUN)" \
	  --cmp-thr build/record/fujim/spec/cmp_thr --cmp-thr-source "cmp_thr, $(PLOT_RUN)" \
	  --buf-ac $(foreach c,$(MISMATCH_CORNERS),build/record/fujim/spec/buf_ac/$(c)) \
	  --buf-ac-source "buf_ac, $(PLOT_RUN)" \
	  --model-sweep build/record/fujim/spec/model_sweep/tt/model_sweep.csv \
	  --model-sweep-source "model_sweep, $(PLOT_RUN)"

clean:
	rm -rf build

# outside CI: the servo's planted slip (the hold capacitor ten times too large) in a copy, through
# tri_loop at tt; tri_servo_pm must go unmeasured or under 45 deg (output in build/fault_servo.log)
.PHONY: fault-servo
fault-servo:
	rm -rf build/fault_servo && mkdir -p build/fault_servo/copy
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/fault_servo/copy
	cd build/fault_servo/copy && patch -p1 < tests/faults/servo_hold_cap_tenfold.patch
	cd build/fault_servo/copy && $(MAKE) rtl layout >/dev/null && \
	  signoff sim signoff/fujim.toml tri_loop --corner tt -j 1 --out build/run 2>&1 | tee ../../fault_servo.log
	@grep -E '^row tri_servo_pm' build/fault_servo.log

# outside CI: the model's 4096-sample record at tt, VX swept (the model_sweep bench); its VA and
# VX errors against VX go to build/model_sweep.csv
.PHONY: model-sweep
model-sweep: rtl layout
	signoff sim signoff/fujim.toml model_sweep --corner tt -j 1 --out build/model_sweep
	cp build/model_sweep/spec/model_sweep/tt/model_sweep.csv build/model_sweep.csv
