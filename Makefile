# ==============================================================================
# Makefile    Licora build, benches and tests
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/licora.toml
CORNERS  := typ slow_cold fast_hot
BENCHES  := wakeup regulation line stability short quiescent powerdown sleep powerup softstart load_step psrr fast_load fast_line fast_wake
CORNER   ?= $(CORNERS)
PYTHON   ?= python3
PYTHON_EXE ?= python3
SIM_FLAGS ?=
JOBS     ?= 8

comma    := ,
empty    :=
space    := $(empty) $(empty)

SEQ_VVP  := build/seq/licora_seq.vvp
SEQ_FLOW := build/seq/flow
SEQ_NET  := build/seq/licora_seq_routed.spice
FLOW_SRC := logic/licora_seq.sv $(wildcard logic/flow/*)
CELLS_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
NUM_CORES ?= 3
CORE_GDS := build/core/core.gds
CORE_NET := build/core/core_extracted.spice
MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build typ corners crossings test unit rules signoff core core-picture model model-phases seq seq-sim flow datasheet clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(SEQ_VVP) $(SEQ_NET) $(CORE_GDS) $(CORE_NET)

$(SEQ_VVP): logic/licora_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# Stock OpenROAD flow on the sequencer, and its routed netlist as kit cells
# for the power-down bench
$(SEQ_FLOW)/licora_seq_routed.v: $(FLOW_SRC)
	NUM_CORES=$(NUM_CORES) logic/flow/run.sh $(SEQ_FLOW)

$(SEQ_NET): $(SEQ_FLOW)/licora_seq_routed.v logic/flow/netlist_spice.py
	$(PYTHON) logic/flow/netlist_spice.py $< $(CELLS_SPICE) $@

# Magic returns 0 after a script error, so the GDS and the log are checked.
$(CORE_GDS): layout/core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/core/magic.log 2>&1
	@if [ ! -s $@ ] || grep -q '^Error' build/core/magic.log; then cat build/core/magic.log; rm -f $@; exit 1; fi

# Magic's netlist of the core, with the pass array's fingers merged
$(CORE_NET): $(CORE_GDS) layout/merge_fingers.py signoff/core.toml
	$(SIGNOFF) extract -D core_netlist= signoff/core.toml core --to build/core/magic --out build/core/extract \
	  > build/core/extract.log 2>&1 || { cat build/core/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/core/magic/core.spice $@

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

# The wake-up deck needs the RTL for d_cosim and both need the extracted core.
# The routed sequencer is left out, since neither bench simulates it. The two
# benches run side by side, each on one core.
typ: $(SEQ_VVP) $(CORE_GDS) $(CORE_NET)
	@$(SIGNOFF) sim $(CONFIG) wakeup --corner typ > build/typ_wakeup.log 2>&1 & wake=$$!; \
	  $(SIGNOFF) sim $(CONFIG) quiescent --corner typ --at vdd=3.3 > build/typ_quiescent.log 2>&1 & quiet=$$!; \
	  status=0; \
	  wait $$wake || { cat build/typ_wakeup.log; status=1; }; \
	  wait $$quiet || { cat build/typ_quiescent.log; status=1; }; \
	  exit $$status
	@grep -q '^wakeup typ: .*wake_us=[0-9]' build/typ_wakeup.log || { echo "make typ: no wake-up figures"; exit 1; }
	@grep -q '^quiescent typ vdd=3.3: .*iq_ua=[0-9]' build/typ_quiescent.log || { echo "make typ: no quiescent figure"; exit 1; }
	@sed -n 's/^wakeup typ: //p' build/typ_wakeup.log | tr ',' '\n' | awk -F= '\
	  /wake_us/ {printf "wake-up time        %s us\n", $$2} /vout_v/ {printf "output voltage      %s V\n", $$2}'
	@sed -n 's/^quiescent typ vdd=3.3: //p' build/typ_quiescent.log | tr ',' '\n' | awk -F= '\
	  $$1 ~ /^ *iq_ua$$/ {printf "quiescent current   %s uA (3.3 V, worst load)\n", $$2}'
	@echo "typical corner, schematic with the core extracted; every figure is in build/typ_wakeup.log and build/typ_quiescent.log"

# Every bench runs at every corner in one signoff sim, which spreads its runs
# over JOBS cores. It gets a folder of its own, because a second run of a bench
# in the default folder is refused while the first one holds it.
corners: build
	@mkdir -p build/corners
	@echo "== $(BENCHES) at $(CORNER) on $(JOBS) cores, log in build/corners/sim.log"
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(subst $(space),$(comma),$(strip $(CORNER))) \
	  -j $(JOBS) --out build/corners/sim > build/corners/sim.log 2>&1 || status=$$?; \
	for bench in $(BENCHES); do \
	  grep "^$$bench [^:]*: " build/corners/sim.log | sed 's/, / /g; s/: /|/' | awk -F'|' '{printf "%-36s %s\n", $$1, $$2}'; \
	done; \
	grep -v -E "^($(subst $(space),|,$(BENCHES))) [^:]*: " build/corners/sim.log; \
	if [ $$status -ne 0 ]; then echo "make corners: a row was missed or a run failed (exit $$status)"; fi; \
	exit $$status

# Outside CI: each block's shortest bench at the crossings of process,
# temperature, supply, passives and VLOGIC, recorded in doc/crossings.rst.
crossings: build
	@rm -rf build/crossings
	@mkdir -p build/crossings
	@$(PYTHON) benches/crossings.py config build/crossings
	@$(SIGNOFF) validate build/crossings/licora.toml > /dev/null
	@echo "== crossings on $(JOBS) cores, logs in build/crossings"
	@$(PYTHON) benches/crossings.py jobs build/crossings | xargs -P $(JOBS) -L 1 sh -c '\
	  $(SIGNOFF) sim $$0 $$1 --corner $$2 --samples $$3 -j 1 --out build/crossings/$$2/$$1 \
	    > build/crossings/$$2/$$1.log 2>&1; status=$$?; echo $$status > build/crossings/$$2/$$1.status; \
	  echo "$$1 at $$2: exit $$status"'
	@$(PYTHON) benches/crossings.py record build/crossings

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: build unit rules signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-metal spacing on the drawn core
rules:
	@test -f $(CORE_GDS) || { echo "make rules: $(CORE_GDS) is missing (make core draws it)"; exit 1; }
	$(PYTHON) layout/rules.py $(CORE_GDS) core

# The commit is written beside each run for the datasheet, also after a
# failed run, and "-dirty" marks a tree with uncommitted changes.
signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  status=0; \
	  $(SIGNOFF) run $$config || status=$$?; \
	  run=build/signoff/$$(basename $$config .toml); \
	  if [ -d $$run ]; then git describe --always --dirty --abbrev=7 > $$run/commit || rm -f $$run/commit; fi; \
	  [ $$status -eq 0 ] || exit 1; \
	done

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

# The core's own sign-off, then every regulator bench at typical on the
# extracted core. Every bench runs, and the target fails at the end on a miss.
# SIM_FLAGS can limit the runs, for example SIM_FLAGS="-j 2 --samples 0".
core: $(CORE_GDS) $(CORE_NET)
	$(SIGNOFF) run signoff/core.toml
	@missed=""; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at typ, extracted core"; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner typ $(SIM_FLAGS) || missed="$$missed $$bench"; \
	done; \
	if [ -n "$$missed" ]; then echo "missed or failed:$$missed"; exit 1; fi

# The committed picture of the core, redrawn from the GDS
core-picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/core_png.py

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

# The model bench at each corner, then the model's wake-up beside the
# transistors'. Every corner runs, and the target fails at the end on a miss.
model:
	@mkdir -p build/model
	@failed=""; \
	for corner in $(CORNER); do \
	  echo "== model at $$corner"; \
	  rm -f build/model/$$corner/spec/model/$$corner/fit.json; \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out build/model/$$corner $(SIM_FLAGS) || failed="$$failed $$corner"; \
	  test -f build/model/$$corner/spec/model/$$corner/fit.json || failed="$$failed $$corner"; \
	done; \
	echo "== wake-up, enable to 2% of final, 240 Ohm"; \
	$(PYTHON) benches/model.py report $(foreach corner,$(CORNER),build/model/$(corner)/spec/model/$(corner)/fit.json) || exit 1; \
	if [ -n "$$failed" ]; then echo "missed or failed:$$failed"; exit 1; fi

# The model's wake-up over 25 phases of en against the clock at each corner's
# fitted parameters, written to doc/model_phases.rst. Too long for CI.
model-phases:
	$(PYTHON) benches/model_phases.py

# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

# The testbench in Icarus and Verilator around the model, and the reset test
seq-sim:
	@mkdir -p build/seq
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) sequencer --corner typ --out build/seq/sim > build/seq/sim.log 2>&1 || status=$$?; \
	sed -n 's/^sequencer typ: //p' build/seq/sim.log | tr ',' '\n' | sed 's/^ *//; s/=/ = /'; \
	grep -v '^sequencer typ: ' build/seq/sim.log; \
	exit $$status

# The sequencer's benches, then the flow's figures
seq: seq-sim flow

# The flow on NUM_CORES cores (default 3), then its figures
flow: $(SEQ_NET)
	@$(PYTHON) logic/flow/flow_report.py $(SEQ_FLOW)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# doc/datasheet.md and doc/datasheet/*.png from the last make signoff
datasheet:
	$(PYTHON) doc/datasheet.py

clean:
	rm -rf build
