CONFIG := signoff/cutring.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup setup-test mixer bench test tones signoff settling blocks clean

all: mixer

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

setup-test: setup
	$(PYTHON) -m pip install --quiet -r requirements-test.txt

# MAIN JOB
mixer:
	signoff sim $(CONFIG) mixer --corner $(CORNER)

# One bench at one corner, e.g. make bench BENCH=burst CORNER=slow_cold
bench:
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name" >&2; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: tones signoff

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

clean:
	rm -rf build
