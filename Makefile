# Ticos build and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONVERTER_BENCHES := steady1 steady10 steady20 steady30 rising
JOBS ?= 4

.PHONY: all typ corners mc model logic cal crossings drift-room start-from-zero fault-mode-start load-step compare layout layout-png flow flow-png datasheet pytest test clean

all: cosim

include rtl/rtl.mk

typ: cosim layout
	$(SIGNOFF) sim signoff/ticos.toml $(CONVERTER_BENCHES) --corner typ -j $(JOBS)

# The converter benches at every corner that their rows name, figures
# printed, as CI runs them but without the rest of the sign-off, and the rising
# state at the slow corner on transistors, which CI judges on the model
# (about 90 minutes of one core; its figures go to doc/corners.rst).
corners: cosim layout
	$(SIGNOFF) sim signoff/ticos.toml $(CONVERTER_BENCHES) -j $(JOBS)
	$(SIGNOFF) sim signoff/ticos.toml rising --corner slow

mc: cosim layout
	$(SIGNOFF) sim signoff/ticos.toml cal --samples 30

# The event-driven model from block runs at typ, against one transistor run at 10 mA
model: cosim layout
	$(SIGNOFF) sim signoff/ticos.toml model --corner typ

# The calibration logic's cocotb testbench and reset test in Icarus Verilog
logic:
	$(PYTHON) benches/logic.py

# The logic's testbench, its reset test and the OpenROAD flow
cal: logic flow

# Block benches at the crossings, kept out of CI. The table is printed even
# when a row fails, and the verdict is the exit status.
crossings: cosim layout
	@status=0; $(SIGNOFF) run crossings/crossings.toml -j 2 -v || status=$$?; \
	  cat build/signoff/crossings/spec/table.md || status=1; exit $$status

# The zero comparator trimmed at 27 C and read at both ends, kept out of CI.
drift-room: layout
	@status=0; $(SIGNOFF) run crossings/zc_drift_room.toml -j 2 -v || status=$$?; \
	  cat build/signoff/zc_drift_room/spec/table.md || status=1; exit $$status

# The converter from 0 V at the fast corner, kept out of CI (about two CPU
# hours). The table is printed even when a row fails.
start-from-zero: cosim layout
	@status=0; $(SIGNOFF) run crossings/start_from_zero.toml -v || status=$$?; \
	  cat build/signoff/start_from_zero/spec/table.md || status=1; exit $$status

# The same start with the zero comparator's output stuck low (design review
# S2), kept out of CI. Its bench body is generated from the converter bench and
# the top level, and the check fails if the committed copy is not current.
fault-mode-start: cosim layout
	$(PYTHON) benches/fault_mode_deck.py --check
	@status=0; $(SIGNOFF) run crossings/fault_mode_start.toml -v || status=$$?; \
	  cat build/signoff/fault_mode_start/spec/table.md || status=1; exit $$status

# The specification's 1 to 20 mA step on transistors at typ, kept out of CI
# (about 20 minutes of one core); doc/model.rst sets it beside the model's.
load-step: cosim layout
	@status=0; $(SIGNOFF) run crossings/load_step.toml -v || status=$$?; \
	  cat build/signoff/load_step/spec/table.md || status=1; \
	  $(SIGNOFF) sim signoff/ticos.toml model_start --corner typ || status=1; \
	  echo "== the model at typ, stepped at the transistor run's phase"; \
	  $(PYTHON) model/compare.py step build/signoff/ticos.sim.model_start/spec/model_start/typ/command.log \
	    build/signoff/load_step/spec/load_step/typ/post.log || status=1; exit $$status

# The model's rising state against the transistors' at typ and fast, from the
# folders of the last signoff run of signoff/ticos.toml (as CI leaves them)
RUN_SPEC ?= build/signoff/ticos/spec
compare:
	@status=0; for corner in typ fast; do \
	  echo "== rising state at $$corner: model_start against rising, $(RUN_SPEC)"; \
	  $(PYTHON) model/compare.py rising $(RUN_SPEC)/model_start/$$corner/command.log \
	    $(RUN_SPEC)/rising/$$corner/post.log || status=1; \
	done; exit $$status

# The zero comparator's matched core, drawn from the kit's PCells by KLayout
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: build/layout/zc_core.gds

build/layout/zc_core.gds: layout/zc_core.py
	mkdir -p build/layout
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/zc_core.py $@

# The picture in doc/ is committed, so this is run by hand after a change.
layout-png: build/layout/zc_core.gds layout/render.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) layout/render.py build/layout/zc_core.gds doc/zc_core_layout.png

# The calibration logic through the stock OpenROAD flow, figures printed
FLOW_GDS := build/flow/results/ihp-sg13g2/zc_cal/base/6_final.gds

flow:
	$(PYTHON) flow/run.py

$(FLOW_GDS):
	$(PYTHON) flow/run.py

# The picture in doc/ is committed, so this is run by hand after a change.
flow-png: $(FLOW_GDS) flow/render.py
	$(KLAYOUT_ENV) $(KLAYOUT_PYTHON) flow/render.py $(FLOW_GDS) doc/zc_cal_routed.png

# The datasheet from finished runs, with a label naming each run. It needs
# matplotlib, which CI does not install.
SIGNOFF_RUN ?= build/signoff/ticos
MODEL_RUN ?= $(SIGNOFF_RUN)/spec/model/typ
SIGNOFF_RUN_LABEL ?= signoff run signoff/ticos.toml
MODEL_RUN_LABEL ?= the model bench of the signoff run
DRIFT_ROOM_RUN ?= build/signoff/zc_drift_room
DRIFT_ROOM_RUN_LABEL ?= make drift-room (crossings/zc_drift_room.toml)
LOAD_STEP_RUN ?= build/signoff/load_step/spec/load_step/typ
LOAD_STEP_RUN_LABEL ?= make load-step (crossings/load_step.toml)

datasheet:
	$(PYTHON) datasheet/build.py --signoff $(SIGNOFF_RUN) --model $(MODEL_RUN) \
	  --signoff-label "$(SIGNOFF_RUN_LABEL)" --model-label "$(MODEL_RUN_LABEL)" \
	  --drift-room $(DRIFT_ROOM_RUN) --drift-room-label "$(DRIFT_ROOM_RUN_LABEL)" \
	  --load-step $(LOAD_STEP_RUN) --load-step-label "$(LOAD_STEP_RUN_LABEL)"

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole; the last line of each is its verdict.
test: cosim layout pytest
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
