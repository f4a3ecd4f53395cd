CONFIG := signoff/cutring.toml
CORNER ?= tt
PYTHON ?= python3
# The kit's PCell library writes its preprocessed modules under TMPDIR by fixed names and deletes them, so two
# layout builds at once (signoff builds each planted layout fault beside the others) need one folder each.
KLAYOUT := TMPDIR=$$(mktemp -d) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup setup-test layout extract bound-netlist bound layout-png supply-mesh routed rtl coupling coupling_sweep mismatch mixer bench test tones signoff settling blocks crossed flow model model-params records datasheet clean

all: mixer

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

setup-test: setup
	$(PYTHON) -m pip install --quiet -r requirements-test.txt

# DRAWN CORE
layout:
	$(KLAYOUT) -r layout/core.py

# Magic's extraction, then each set of parallel fingers as m copies of one finger for the benches
extract: layout
	signoff extract layout/extract.toml cutring_core
	$(PYTHON) layout/fold.py build/extracted/cutring_core.spice build/extracted/cutring_core_folded.spice

# PESSIMISTIC BOUND
# The folded extraction with the model's contact-to-gate allowance back on (pre_layout=1), which
# signoff/cutring_bound.toml judges at slow_hot
bound-netlist: extract
	sed 's/pre_layout=0/pre_layout=1/' build/extracted/cutring_core_folded.spice > build/extracted/cutring_core_bound.spice
	@grep -q 'pre_layout=1' build/extracted/cutring_core_bound.spice || { echo "bound: no device carries pre_layout" >&2; exit 1; }

bound: bound-netlist
	@mkdir -p build/bound
	signoff sim signoff/cutring_bound.toml mixer core --corner slow_hot -j 2 | tee build/bound/bound.log
	@echo "bound: log in build/bound/bound.log"

layout-png: layout
	$(KLAYOUT) -r layout/png.py

# The folded extraction with the drawn supply routing as a resistor mesh, for a bench run that sees it
supply-mesh: extract
	$(PYTHON) benches/supply.py --mesh build/extracted/cutring_core_mesh.spice

# The mixer at tt and slow_hot with that mesh in the core
routed: supply-mesh
	@mkdir -p build/routed
	signoff sim benches/routed.toml mixer --corner tt,slow_hot -j 2 | tee build/routed/mixer.log

# WAKE SEQUENCER
# The burst bench runs it through d_cosim. Icarus needs a timescale there, and the RTL carries none.
rtl: build/rtl/cutring_ctrl.vvp

build/rtl/cutring_ctrl.vvp: rtl/cutring_ctrl.sv benches/ctrl/timescale.f
	@mkdir -p $(@D)
	iverilog -g2012 -c benches/ctrl/timescale.f -s cutring_ctrl -o $@ rtl/cutring_ctrl.sv

# MAIN JOB
mixer: setup extract
	signoff sim $(CONFIG) mixer --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=burst CORNER=slow_cold
bench: extract rtl
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: setup-test extract bound-netlist rtl tones signoff

tones:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config; \
	done

# SETTLING RECORD
# The mixer at slow_cold after 10 ns and after 100 ns of settling, on three mismatch seeds.
settling:
	@mkdir -p build
	signoff sim $(CONFIG) mixer --corner slow_cold --samples 3 | tee build/settling_10ns.log
	signoff sim $(CONFIG) mixer --corner slow_cold --samples 3 --at tsettle=100n | tee build/settling_100ns.log

# BLOCK BENCHES
BLOCKS := bias bb lo_path core decap

blocks:
	@set -e; for block in $(BLOCKS); do signoff sim benches/blocks.toml $$block --corner $(CORNER); done

# CROSSED CORNERS
# Each block's shortest bench at the crossings in benches/crossed.toml, outside CI. Every bench runs even
# when one fails, and the target fails at the end.
CROSSED := bias bb lo_path core core_lo_path lo_in_start lo_in_loop

crossed: extract
	@mkdir -p build/crossed
	@status=0; for bench in $(CROSSED); do \
	  signoff sim benches/crossed.toml $$bench -j 3 > build/crossed/$$bench.log 2>&1 || status=1; \
	  cat build/crossed/$$bench.log; \
	done; exit $$status

# COUPLING
# Coupling of the LO nets to each half, read from the drawn core's extraction
coupling: extract
	$(PYTHON) benches/post/coupling.py --netlist build/extracted/cutring_core.spice

# lo_ft at slow_hot against a capacitor from gn to mxp alone, 0 to 4 fF, in one ngspice run
coupling_sweep:
	signoff sim benches/blocks.toml coupling_sweep --corner slow_hot --samples 0

# MISMATCH RECORD
# The mixer at slow_hot on the 20 fixed seeds, written to doc/mismatch_slow_hot.rst
mismatch: extract
	signoff sim $(CONFIG) mixer --corner slow_hot -j 6
	$(PYTHON) doc/mismatch.py --command "signoff sim $(CONFIG) mixer --corner slow_hot -j 6"

# MODEL
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
comma := ,
space := $(subst ,, )

model:
	@mkdir -p build/model
	openvaf model/cutring.va -o build/model/cutring.osdi

# The fitted parameter card of every corner, taken from the model bench's own fit
model-params: extract
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j $(words $(CORNERS))
	@set -e; for corner in $(CORNERS); do \
	  { echo "* Generated by make model-params from the model bench at $$corner; do not edit"; \
	    grep -v '^\*' build/signoff/cutring.sim.model/spec/model/$$corner/model_parameters.inc; } > model/params/$$corner.inc; \
	done

# Burst spectrum, two tones, gain against LO power and wide compression on the model, into doc/records.rst
records:
	$(PYTHON) benches/records.py --corner tt

# DATASHEET
# doc/datasheet.md and its plots from the sign-off run in build/signoff (make test), e.g. COMMIT=abc1234
datasheet:
	$(PYTHON) doc/datasheet.py --runs build/signoff $(if $(COMMIT),--commit $(COMMIT))
	$(PYTHON) doc/plots.py --runs build/signoff/cutring

# SEQUENCER FLOW
# cutring_ctrl through the stock OpenROAD flow, from a clean build/flow
flow:
	flow/run.sh

clean:
	rm -rf build
