# sopclasram build and checks

PYTHON   ?= python3
PYTHON_EXE ?= $(PYTHON)
VENV     := build/venv
SIGNOFF  ?= signoff
CORNER   ?= tt
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# A whole-circuit run holds about 4.2 GB, since every kit transistor carries its own copy
# of the binned models, so more than four at once can exhaust a 24 GB machine.
JOBS     ?= 4
# The sign-off runs the whole-circuit configuration on JOBS cores and, beside it, the other
# configurations one after another, each on the cores given after its colon: the trim and
# tracking runs hold about 1 GB each, the array's leak runs 4.2 GB.
MAIN_CONFIG := signoff/sopclasram.toml
LANE        := signoff/sopclasram_timing.toml:3 signoff/sopc_array.toml:1
LANE_CONFIGS := $(foreach entry,$(LANE),$(firstword $(subst :, ,$(entry))))
RTL      := rtl/sopc_clock_gate.sv rtl/sopc_access_latch.sv rtl/sopc_ctrl.sv

comma    := ,

export TMPDIR := /tmp
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all logic layout implants generated regenerate top power-groups flow venv test pytest signoff crossings tracking mismatch clean logic-bench logic-power model-tt model-corners model-records

all: top

# LOGIC
build/sopc_ctrl.json: $(RTL) synth/sopc_ctrl.tcl
	@mkdir -p build
	yosys -q -l build/sopc_ctrl.yosys.log -c synth/sopc_ctrl.tcl

build/sopc_ctrl.spice: build/sopc_ctrl.json tools/netlist_spice.py circuits/gen_top.py
	$(PYTHON) tools/netlist_spice.py $< $@ --top sopc_ctrl --ports "$$($(PYTHON) circuits/gen_top.py --ctrl-ports)"

logic: build/sopc_ctrl.spice

# LOGIC BENCH
# sopc_ctrl around the real-number model, in Icarus and Verilator, and the reset test.
logic-bench:
	$(PYTHON) tools/logic_bench.py

# Liberty power of the logic on the power window, item by item (gate-level Icarus, OpenSTA).
logic-power: logic
	$(PYTHON) tools/logic_power.py --out build/logic-power

model-tt:
	$(PYTHON) model/run_model.py tests/cases/model_tt.svh

# ARRAY LAYOUT
build/gds/sopc_array.gds: layout/sopc_array.py
	$(PYTHON_EXE) layout/sopc_array.py $@

layout: build/gds/sopc_array.gds

# IMPLANT RULES
# nsd.5a and psd.5a on the drawn array, which the kit's KLayout deck that the sign-off runs
# does not hold; pytest runs the same check.
implants: layout
	$(PYTHON_EXE) tools/implant_rules.py build/gds/sopc_array.gds

# GENERATED NETLISTS
# The committed copies are compared with these by the sign-off's rebuilt check.
generated:
	@mkdir -p build/gen/state
	$(PYTHON) cells/gen_array.py --out build/gen
	$(PYTHON) circuits/gen_top.py --out build/gen
	$(PYTHON) tools/top_pattern.py --out build/gen

regenerate:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) circuits/gen_top.py
	$(PYTHON) tools/top_pattern.py

# WHOLE CIRCUIT AT ONE CORNER
top: logic layout generated
	$(SIGNOFF) sim signoff/sopclasram.toml top --corner $(CORNER)

# CROSSINGS
# Outside CI: the short block benches at every supply, temperature and passive crossing.
crossings: logic layout generated
	$(PYTHON) tools/crossings.py --jobs $(JOBS)

# POWER BY GROUP AT TT
# The same pattern with a supply for each group; not part of the sign-off run.
power-groups: logic layout generated
	$(SIGNOFF) sim benches/top_groups.toml top_groups --corner tt --at vdd=1.8 --out build/power-groups

# LOGIC THROUGH THE STOCK FLOW
# The OpenROAD flow for sky130hd, RTL to routed sopc_ctrl in build/flow, on two threads.
flow:
	$(PYTHON) flow/run_flow.py

# CHECKS
venv: $(VENV)/bin/pytest

$(VENV)/bin/pytest:
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir --disable-pip-version-check pytest matplotlib

pytest: venv logic
	$(VENV)/bin/python -m pytest -q tests

signoff: logic layout generated
	$(if $(filter-out $(MAIN_CONFIG) $(LANE_CONFIGS),$(CONFIGS)),$(error configurations in no lane: $(filter-out $(MAIN_CONFIG) $(LANE_CONFIGS),$(CONFIGS))))
	@status=0; \
	( lane=0; for entry in $(LANE); do \
	    $(SIGNOFF) run -j $${entry##*:} $${entry%:*} || lane=1; done; exit $$lane ) \
	  > build/signoff-lane.log 2>&1 & lane_pid=$$!; \
	$(SIGNOFF) run -j $(JOBS) $(MAIN_CONFIG) || status=1; \
	wait $$lane_pid || status=1; \
	echo "== beside it: $(LANE_CONFIGS)"; cat build/signoff-lane.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# RECORDS OUTSIDE CI
# The tracking bench at tt, ss and ff, as the sign-off runs it, then its record as markdown
# for doc/tracking.md. A run takes two trim runs, about 10 minutes a corner.
TRACKING_CORNERS := tt,ss,ff

tracking: logic layout generated
	@status=0; \
	$(SIGNOFF) sim signoff/sopclasram_timing.toml tracking --corner $(TRACKING_CORNERS) -j 3 \
	  --out build/tracking || status=1; \
	$(PYTHON) tools/tracking.py --table build/tracking $(subst $(comma), ,$(TRACKING_CORNERS)) || status=1; \
	exit $$status

# 20 fixed-seed samples of the trim bench at tt, ss and ff and one nominal run at each, about
# 70 minutes on four jobs, then the record as markdown. A void run or a missed nominal row
# makes signoff sim exit non-zero, so the record is typed first and the status passed on after.
mismatch: logic layout generated
	@status=0; \
	$(SIGNOFF) sim benches/trim_records.toml trim --corner tt,ss,ff --samples 20 -j $(JOBS) \
	  --out build/mismatch || status=1; \
	$(PYTHON) tools/mismatch.py build/mismatch tt ss ff || status=1; \
	exit $$status

# The model bench at every corner, one after another, about 3 minutes each. signoff sim
# judges the row dl_step, which holds at tt alone, at each corner given and exits non-zero
# where it misses, so the table script instead fails on any corner that lacks a figure.
MODEL_CORNERS := tt ss ff sf fs

model-corners:
	@for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/sopclasram.toml model --corner $$corner --out build/model-corners/$$corner; \
	done
	$(PYTHON) tools/model_corners.py build/model-corners $(MODEL_CORNERS)

# Code reuse on the model: the model bench at 1.98 V, 70 C and at 1.62 V, 0 C at tt, ss
# and ff, and the differential that each code found gives at the other extreme.
RECORD_CORNERS := tt ss ff

model-records: logic layout generated
	$(PYTHON) tools/model_records.py build/model-records $(RECORD_CORNERS)

clean:
	rm -rf build
