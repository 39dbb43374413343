# Kaht: the IP's user-facing targets. Simulation goes through `signoff sim` (design mode) and sign-off through
# `signoff run`; both take the kit's models, the corner's temperature and supply from signoff/kaht.toml.
SHELL := /bin/bash
CONFIG := signoff/kaht.toml
OUT := build/make
CORNERS := tt ss_cold ss_hot ff_hot
SAMPLES := 8
SO := build/rtl/kaht_ctrl_cosim.so
RTL := rtl/kaht_ctrl_cosim.v rtl/kaht_ctrl.sv

.PHONY: all typ corners test rtl tools layout model sweep-cal clean

all: typ

# A missing kit or tool stops make with one line.
tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "make: PDK_ROOT is not set to a folder with sky130A"; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on PATH"; exit 1; }
	@command -v verilator >/dev/null || { echo "make: verilator is not on PATH (ngspice vlnggen needs it)"; exit 1; }
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH (the project's sign-off command)"; exit 1; }

# The controller as a shared library for d_cosim, built from source with ngspice's Verilator script.
rtl: $(SO)
$(SO): $(RTL) | tools
	@mkdir -p build/rtl
	cd build/rtl && rm -rf kaht_ctrl_cosim_obj_dir && ngspice vlnggen $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -f $(SO) || { echo "make: ngspice vlnggen made no $(SO); see build/rtl/vlnggen.log"; exit 1; }

# The whole sensor at 27 C: the trim code that the controller finds, then that code held on the pins and
# the output at -40, 27 and 125 C.
typ: $(SO) | tools
	signoff sim $(CONFIG) ratio --corner tt --out $(OUT)/typ

# The whole sensor at every corner and in a fixed-seed mismatch run; offset before (trim bench, mid code)
# and after (whole bench, after the search) trim.
corners: $(SO) | tools
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) whole --corner $$corner --out $(OUT)/whole-$$corner || exit 1; \
	  signoff sim $(CONFIG) trim --corner $$corner --out $(OUT)/trim-$$corner || exit 1; \
	done
	signoff sim $(CONFIG) whole --corner tt --samples $(SAMPLES) --out $(OUT)/whole-mismatch
	signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) --out $(OUT)/trim-mismatch

# pytest, then every configuration in signoff/, then the list of what is not yet met or built.
test: $(SO) | tools
	cd tests && python3 -m pytest -q
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending: rows not yet met and parts not yet built"; cat signoff/pending; exit $$status

layout model sweep-cal:
	@echo "make $@: not built yet; it stands in signoff/pending"; exit 1

clean:
	rm -rf build
