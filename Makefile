CONFIG := signoff/cutring.toml
CORNER ?= tt
PYTHON ?= python3
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup setup-test layout extract layout-png rtl coupling coupling_sweep mismatch mixer bench test tones signoff settling blocks clean

all: mixer

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

setup-test: setup
	$(PYTHON) -m pip install --quiet -r requirements-test.txt

# DRAWN CORE
layout:
	$(KLAYOUT) -r layout/core.py

# Magic's extraction, then each set of parallel fingers as one device for the benches
extract: layout
	signoff extract layout/extract.toml cutring_core
	$(PYTHON) layout/merge.py build/extracted/cutring_core.spice build/extracted/cutring_core_merged.spice

layout-png: layout
	$(KLAYOUT) -r layout/png.py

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
test: setup-test extract rtl tones signoff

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
BLOCKS := bias bb lo_path core

blocks:
	@set -e; for block in $(BLOCKS); do signoff sim benches/blocks.toml $$block --corner $(CORNER); done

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

clean:
	rm -rf build
