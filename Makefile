PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_RUNS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := pulse trim leakage linearity noise psrr power stability startup
CORNER ?= tt

.PHONY: all layout channel check test signoff blocks mismatch plots clean

all: channel

# CORE LAYOUT
# The kit's PCell library writes scratch modules under TMPDIR at import, and two
# runs that share it (fault copies built side by side) fail, so each run has its own.
layout:
	@scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/core.py; status=$$?; rm -rf $$scratch; exit $$status

# CHANNEL AT ONE CORNER
channel: layout
	@for bench in $(BENCHES); do \
	  signoff sim signoff/channel.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

# TESTS AND SIGN-OFF
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(SIGNOFF_RUNS); do \
	  signoff run $$config || status=1; \
	done; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# BLOCK BENCHES
blocks:
	@for config in benches/blocks/*.toml; do \
	  for bench in $$(awk '/^\[\[bench\]\]/ {wanted = 1; next} wanted && /^name/ {gsub(/"/, "", $$3); print $$3; wanted = 0}' $$config); do \
	    signoff sim $$config $$bench --corner $(CORNER) || exit 1; \
	  done; \
	done

# LONG MISMATCH RUN (results are recorded in doc/datasheet.rst)
mismatch:
	signoff sim signoff/channel.toml leakage --samples 100
	signoff sim signoff/channel.toml trim --samples 100

clean:
	rm -rf build

# DATASHEET PLOTS (needs matplotlib, see requirements-plots.txt)
plots:
	$(PYTHON) doc/plots.py
