# TNULL reference oscillator

CONFIG := signoff/tnull_osc.toml
CORNER ?= typ
SIGNOFF ?= signoff

.PHONY: sim test own signoff pending layout model logic flow plots stage aac loop halving kickback crossed decomposition clean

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

# Compile the oscillator model on the typical corner's table of the logic
# bench (each bench compiles it again on the table of its own block runs)
model: build/model/tnull_osc.osdi

build/model/tnull_osc.osdi: model/tnull_osc.va tests/cases/model_table_typ.vams
	mkdir -p build/model
	cp tests/cases/model_table_typ.vams build/model/tnull_osc_table.vams
	openvaf -I build/model model/tnull_osc.va -o $@

# Reset test of the trim logic in Icarus, and its synthesis in Yosys
logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_test.vvp logic/reset_test.sv logic/tnull_trim.sv
	vvp -n build/logic/reset_test.vvp
	yosys -q -p "read_slang logic/tnull_trim.sv; synth -top tnull_trim; check -assert; tee -o build/logic/synth_stat.txt stat"
	grep -m1 "cells" build/logic/synth_stat.txt

# Trim logic through the stock OpenROAD flow at the slow and fast corners
flow:
	tclsh flow/flow.tcl build/flow

# Datasheet plots: the layouts of the core and of the routed logic, and the
# curves of a sign-off run (each committed with its generator)
plots: build/layout/tnull_core.gds
	$(PYTHON_EXE) doc/layout_png.py build/layout/tnull_core.gds doc/tnull_core_layout.png
	$(PYTHON_EXE) doc/layout_png.py build/flow/results/ihp-sg13g2/tnull_trim/base/6_final.gds doc/tnull_trim_layout.png 800
	tclsh doc/plots.tcl build/signoff/tnull_osc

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

# Frequency of the oscillator with the divider's load model against the whole
# divider, at the typical corner's searched code
KICKBACK_CODE ?= 43
kickback: layout
	$(SIGNOFF) sim $(CONFIG) kickback --corner typ --at code=$(KICKBACK_CODE) --out build/kickback

# Quadrature error with mismatch on one group of devices at a time, and on all
# of them, over the same seeds at the typical corner
# A group's run that misses the quadrature row still has its figures, so the
# summary, not the exit status, judges each run. The runs are independent:
# make -j 7 decomposition runs them side by side, one sample at a time each.
SAMPLES ?= 10
GROUPS := mims core_rhigh core_tails core_pairs arrays rest
decomposition: $(foreach group,whole $(GROUPS),decomposition-$(group))
	tclsh benches/decomposition.tcl build/decomposition $(SAMPLES) $(GROUPS)

decomposition-%: layout
	@mkdir -p build/decomposition
	@option=; [ $* = whole ] || option="--at mismatch_group=\"$*\""; \
	echo "quad bench, mismatch group $*, $(SAMPLES) samples"; \
	$(SIGNOFF) sim $(CONFIG) quad --corner typ --samples $(SAMPLES) -j 1 $$option \
	  --out build/decomposition/$* > build/decomposition/$*.log 2>&1 || true; \
	tail -3 build/decomposition/$*.log

# Block benches, the whole oscillator and the trim at the crossed corners
# The trim bench searches the crossing's part at room temperature and starts
# it from the wrong mode at its searched code and the crossing's temperature.
# Each crossing is one run folder, its benches one at a time; make -j 5
# crossed runs the crossings side by side.
CROSSED := benches/crossed.toml
CROSSINGS := slow_hot fast_cold fast_low passive_wcs passive_bcs
crossing_slow_hot := --corner slow --at temp=70
crossing_fast_cold := --corner fast --at temp=0
crossing_fast_low := --corner fast --at vdd=1.14 --at vdd_div=1.14
crossing_passive_wcs := --corner passive_wcs
crossing_passive_bcs := --corner passive_bcs
crossed: $(foreach crossing,$(CROSSINGS),crossed-$(crossing))

crossed-%: layout
	$(SIGNOFF) sim $(CROSSED) trim osc loop aac stage $(crossing_$*) -j 1 --out build/crossed/$*

clean:
	rm -rf build
