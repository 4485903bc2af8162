# TNULL reference oscillator

CONFIG := signoff/tnull_osc.toml
CORNER ?= typ
SIGNOFF ?= signoff

.PHONY: sim test own signoff pending stage aac loop halving crossed clean

# Run the whole oscillator at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# Run what CI runs, and print the open items even when sign-off fails
test: own
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	$(MAKE) --no-print-directory pending; exit $$status

own:
	tclsh tests/run.tcl

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Recorded block benches at every corner
stage aac loop:
	@for corner in typ slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; \
	done

# Trim bench at the typical corner with the transistor points' step halved
halving:
	$(SIGNOFF) sim $(CONFIG) trim --corner typ --at step=2.5e-12 --out build/halving

# Block benches at the crossed corners, and the whole oscillator at fast and 0 C
CROSSED := benches/crossed.toml
crossed:
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner slow --at vdd=1.14 --at temp=70 --out build/crossed/slow_hot
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner fast --at temp=0 --out build/crossed/fast_cold
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner fast --at vdd=1.14 --out build/crossed/fast_low
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner passive_wcs --out build/crossed/passive_wcs
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner passive_bcs --out build/crossed/passive_bcs
	$(SIGNOFF) sim $(CROSSED) osc --corner fast --at temp=0 --out build/crossed/osc_fast_cold

clean:
	rm -rf build
