# TNULL reference oscillator

CONFIG := signoff/tnull_osc.toml
CORNER ?= typ
SIGNOFF ?= signoff

.PHONY: sim test own signoff pending layout plots stage aac loop halving crossed decomposition clean

# Run the whole oscillator at one corner
sim: layout
	$(SIGNOFF) sim $(CONFIG) osc --corner $(CORNER)

# Draw the core, add the resistor layers that Magic leaves out, extract it with
# signoff, merge its parallel fingers into the netlist that the benches simulate
# and report its wiring capacitance
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout: build/layout/tnull_core.spice

build/layout/tnull_core.gds: layout/tnull_core.tcl layout/resistor_layers.py
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tnull_core.tcl < /dev/null > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	grep -q "^writing build/layout/tnull_core.gds" build/layout/magic.log
	$(PYTHON_EXE) layout/resistor_layers.py $@

build/layout/tnull_core.spice: build/layout/tnull_core.gds layout/merge.tcl layout/wiring.tcl circuits/tnull_core.sp
	$(SIGNOFF) extract signoff/tnull_core.toml tnull_core -D merged=
	tclsh layout/merge.tcl build/extracted/tnull_core.spice $@
	tclsh layout/wiring.tcl $@ || (rm -f $@; exit 1)

# Plot of the drawn core for the documentation (committed with its generator)
plots: build/layout/tnull_core.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/tnull_core.gds doc/tnull_core_layout.png

# Run what CI runs, and print the open items even when sign-off fails
test: own layout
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
stage aac loop: layout
	@for corner in typ slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) $@ --corner $$corner || exit 1; \
	done

# Trim bench at the typical corner with the transistor points' step halved
halving: layout
	$(SIGNOFF) sim $(CONFIG) trim --corner typ --at step=2.5e-12 --out build/halving

# Quadrature error with mismatch on one group of devices at a time, and on all
# of them, over the same seeds at the typical corner
# A group's run that misses the quadrature row still has its figures, so the
# summary, not the exit status, judges each run.
SAMPLES ?= 10
GROUPS := mims core_rhigh core_tails core_pairs arrays rest
decomposition: layout
	@mkdir -p build/decomposition
	@for group in whole $(GROUPS); do \
	  option=; [ $$group = whole ] || option="--at mismatch_group=\"$$group\""; \
	  echo "quad bench, mismatch group $$group, $(SAMPLES) samples"; \
	  $(SIGNOFF) sim $(CONFIG) quad --corner typ --samples $(SAMPLES) -j 1 $$option \
	    --out build/decomposition/$$group > build/decomposition/$$group.log 2>&1 || true; \
	  tail -3 build/decomposition/$$group.log; \
	done
	tclsh benches/decomposition.tcl build/decomposition $(SAMPLES) $(GROUPS)

# Block benches at the crossed corners, and the whole oscillator at fast and 0 C
CROSSED := benches/crossed.toml
crossed: layout
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner slow --at vdd=1.14 --at temp=70 --out build/crossed/slow_hot
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner fast --at temp=0 --out build/crossed/fast_cold
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner fast --at vdd=1.14 --out build/crossed/fast_low
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner passive_wcs --out build/crossed/passive_wcs
	$(SIGNOFF) sim $(CROSSED) stage aac loop --corner passive_bcs --out build/crossed/passive_bcs
	$(SIGNOFF) sim $(CROSSED) osc --corner fast --at temp=0 --out build/crossed/osc_fast_cold

clean:
	rm -rf build
