# Kaht: the IP's user-facing targets. Simulation goes through `signoff sim` (design mode) and sign-off through
# `signoff run`; both take the kit's models, the corner's temperature and supply from signoff/kaht.toml.
SHELL := /bin/bash
CONFIG := signoff/kaht.toml
OUT := build/make
CORNERS := tt ss_cold ss_hot ff_hot
SAMPLES := 8
SO := build/rtl/kaht_ctrl_cosim.so
RTL := rtl/kaht_ctrl_cosim.v rtl/kaht_ctrl.sv
CROSSINGS_CONFIG := crossings/kaht_crossings.toml
CROSSINGS := ss_cold_hv:-40 ff_hot_lv:125 ss_rlow_cold:-40 ss_rlow_hot:125 ff_rhigh_cold:-40 ff_rhigh_hot:125
CROSSING_BENCHES := insw dac cmp loop gain startup bias
LAYOUT := build/layout/kaht_pnp.mag build/layout/kaht_rfb.mag build/layout/kaht_bias.mag build/layout/kaht_insw.mag build/layout/kaht_amp_core.mag build/layout/kaht_amp_fb.mag
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all typ corners crossings plots test rtl draw tools layout model sweep-cal function-mc clean

all: typ

# A missing kit or tool stops make with one line.
tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT is not set to a folder with sky130A"; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "make: verilator is not on PATH (ngspice vlnggen needs it)"; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH (the project's sign-off command)"; exit 1; }
	@for tool in magic netgen klayout; do command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH (the core's layout and its sign-off)"; exit 1; }; done
	@for tool in iverilog vvp; do command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH (the controller's logic bench)"; exit 1; }; done
	@for tool in openroad yosys; do command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH (the controller's flow)"; exit 1; }; done

# The controller as a shared library for d_cosim, built from source with ngspice's Verilator script.
rtl: $(SO)
$(SO): $(RTL) | tools
	@mkdir -p build/rtl
	cd build/rtl && rm -rf kaht_ctrl_cosim_obj_dir && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(SO) || { echo "make: ngspice vlnggen made no $(SO); see build/rtl/vlnggen.log"; exit 1; }

# The drawn core from its script, into build/layout (built, never committed).
draw: $(LAYOUT)
$(LAYOUT) &: layout/kaht_core.tcl | tools
	@mkdir -p build/layout
	$(MAGIC) layout/kaht_core.tcl > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@for cell in $(LAYOUT); do test -f $$cell || { echo "make: layout/kaht_core.tcl made no $$cell"; exit 1; }; done

# The core's sign-off (DRC, LVS, extraction, its own rows), then the extracted core in the gain, cmrr and
# whole benches at typical.
layout: $(SO) $(LAYOUT) | tools
	signoff run signoff/kaht_core.toml
	@for bench in gain cmrr whole; do \
	  signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(OUT)/layout-$$bench || exit 1; \
	done

# The whole sensor at 27 C: the trim code that the controller finds, then that code held on the pins and
# the output at -40, 27 and 125 C.
typ: $(SO) $(LAYOUT) | tools
	signoff sim $(CONFIG) ratio --corner tt --out $(OUT)/typ

# The whole sensor at every corner and in a fixed-seed mismatch run; offset before (trim bench, mid code)
# and after (whole bench, after the search) trim.
corners: $(SO) $(LAYOUT) | tools
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) whole --corner $$corner --out $(OUT)/whole-$$corner || exit 1; \
	  signoff sim $(CONFIG) trim --corner $$corner --out $(OUT)/trim-$$corner || exit 1; \
	done
	signoff sim $(CONFIG) whole --corner tt --samples $(SAMPLES) --out $(OUT)/whole-mismatch
	signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) --out $(OUT)/trim-mismatch

# Each block's shortest bench once at each crossing, outside CI, two runs at a time: kaht_insw (insw), kaht_dac
# (dac), kaht_cmp (cmp), kaht_amp (loop), kaht_pnp and kaht_rfb (gain), kaht_bias and the chain (startup),
# kaht_bias alone (bias). The wake bench is left out, since signoff sim would hold its typical-only row
# standby_current_tt at every crossing.
# Each run is held at its crossing's temperature with --at, since the loop's rows would otherwise repeat it at
# -40, 27 and 125 C. Every run is made and tabulated; make fails at the end if any of them failed.
crossings: $(LAYOUT) | tools
	@rm -rf build/crossings && mkdir -p build/crossings
	@python3 tools/crossings_table.py --stamp > build/crossings/commit
	@status=0; \
	for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo $$bench $${crossing%%:*} $${crossing#*:}; \
	done; done | xargs -P 2 -L 1 sh -c 'signoff sim $(CROSSINGS_CONFIG) $$0 --corner $$1 --at temp=$$2 --samples 0 -j 1 \
	  --out build/crossings/$$0-$$1 > build/crossings/$$0-$$1.log 2>&1 || { echo "make crossings: $$0 failed at $$1"; exit 1; }' \
	  || status=1; \
	python3 tools/crossings_table.py $(CROSSING_BENCHES) > build/crossings/table.rst || status=1; \
	cat build/crossings/table.rst; exit $$status

# The datasheet's runs, outside CI: the whole and trim benches at every corner with the bandgap/R reference
# and with a constant iref, the output from -40 to 125 C at typical on transistors and on the model fitted
# there, and the search trace. Tables go to build/plots, the PNGs to doc/. A failed run stops it.
plots: $(SO) $(LAYOUT) | tools
	@python3 -c "import matplotlib" 2>/dev/null || { echo "make plots: matplotlib is missing (python3 -m pip install matplotlib)"; exit 1; }
	python3 tools/plots.py --out build/plots --doc doc

# pytest, then every configuration in signoff/, then the list of what is not yet met or built.
test: $(SO) $(LAYOUT) | tools
	cd tests && python3 -m pytest -q
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending: rows not yet met and parts not yet built"; cat signoff/pending; exit $$status

# The real-number model fitted from block runs at each corner (benches/model.py), calibrated at 27 C in Icarus
# and compared with the transistors at -40, 27 and 125 C with the code that it found.
model: $(LAYOUT) | tools
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model --corner $$corner --out $(OUT)/model-$$corner || exit 1; \
	done

# A long Monte Carlo of the calibration on the model, outside CI: the block runs that give the spreads (two at a
# time), then SWEEP_DRAWS fixed-seed searches of kaht_ctrl around rtl/kaht_model.sv in Verilator at each corner,
# written to doc/sweep-cal.md. It fails if a run fails or a figure is missing.
SWEEP_DRAWS := 5000
sweep-cal: $(LAYOUT) | tools
	python3 tools/sweep_cal.py --draws $(SWEEP_DRAWS) --out build/sweep --report doc/sweep-cal.md

# The whole bench at every corner in FUNCTION_SAMPLES fixed-seed mismatch samples, outside CI; the function
# error's spread (mean, sigma, least, greatest, samples within the locked bound, mean -/+ 3 sigma and a normal
# fit's share beyond the bound) goes to doc/function_mc.md.
FUNCTION_SAMPLES := 40
function-mc: $(SO) $(LAYOUT) | tools
	python3 tools/function_mc.py run --samples $(FUNCTION_SAMPLES) --jobs $(shell nproc)

clean:
	rm -rf build
