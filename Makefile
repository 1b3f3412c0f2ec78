# ==============================================================================
# Makefile    Licora build, benches and tests
# ==============================================================================

SIGNOFF  ?= signoff
CONFIG   := signoff/licora.toml
CORNERS  := typ slow_cold fast_hot
BENCHES  := wakeup regulation line stability short quiescent powerdown powerup softstart load_step psrr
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
	@grep -hE '^\s*(wake_us|vout_v|overshoot_mv|ready_us)\s*=' build/typ_wakeup.log
	@grep -hE '^\s*iq_ua\s*=' build/typ_quiescent.log
	@echo "typical corner, schematic: build/typ_wakeup.log and build/typ_quiescent.log hold every figure"

corners: build
	@for corner in $(CORNER); do \
	  for bench in $(BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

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
