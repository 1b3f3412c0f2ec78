# ==============================================================================
# Makefile    Licora build, benches and tests
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/licora.toml
CORNERS  := typ slow_cold fast_hot
BENCHES  := wakeup regulation line stability short quiescent powerdown powerup softstart load_step psrr fast_load fast_line fast_wake
CORNER   ?= $(CORNERS)
PYTHON   ?= python3

SEQ_VVP  := build/seq/licora_seq.vvp

.PHONY: all build typ corners test unit signoff core model seq datasheet clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: $(SEQ_VVP)

$(SEQ_VVP): logic/licora_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

typ: build
	@$(SIGNOFF) sim $(CONFIG) wakeup --corner typ > build/typ_wakeup.log 2>&1 || { cat build/typ_wakeup.log; exit 1; }
	@$(SIGNOFF) sim $(CONFIG) quiescent --corner typ --at vdd=3.3 > build/typ_quiescent.log 2>&1 || { cat build/typ_quiescent.log; exit 1; }
	@grep -q '^wakeup typ: .*wake_us=[0-9]' build/typ_wakeup.log || { echo "make typ: no wake-up figures"; exit 1; }
	@grep -q '^quiescent typ vdd=3.3: .*iq_ua=[0-9]' build/typ_quiescent.log || { echo "make typ: no quiescent figure"; exit 1; }
	@sed -n 's/^wakeup typ: //p' build/typ_wakeup.log | tr ',' '\n' | awk -F= '\
	  /wake_us/ {printf "wake-up time        %s us\n", $$2} /vout_v/ {printf "output voltage      %s V\n", $$2}'
	@sed -n 's/^quiescent typ vdd=3.3: //p' build/typ_quiescent.log | tr ',' '\n' | awk -F= '\
	  $$1 ~ /^ *iq_ua$$/ {printf "quiescent current   %s uA (3.3 V, worst load)\n", $$2}'
	@echo "typical corner, schematic; every figure is in build/typ_wakeup.log and build/typ_quiescent.log"

# Every bench runs even after a miss, and the target fails at the end if any
# row was missed or a run failed.
corners: build
	@missed=""; \
	for corner in $(CORNER); do \
	  for bench in $(BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || missed="$$missed $$bench/$$corner"; \
	  done; \
	done; \
	if [ -n "$$missed" ]; then echo "missed or failed:$$missed"; exit 1; fi

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: build unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------

core model seq datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"
	@exit 1

clean:
	rm -rf build
