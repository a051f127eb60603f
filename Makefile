PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
VENV := build/venv

.PHONY: all gds model latchup layout-png pytest signoff test typical crossings mismatch datasheet model-records pulses clean

all: gds model

# LAYOUT
# The script takes under a second, so it runs on every build and a patched copy always remakes it.
gds:
	@"$(KLAYOUT_PYTHON)" -c "import klayout.db" 2>/dev/null || \
		{ echo "KLAYOUT_PYTHON='$(KLAYOUT_PYTHON)' can't import klayout; set PYTHON_EXE or KLAYOUT_PYTHON" >&2; exit 1; }
	$(KLAYOUT_PYTHON) layout/ldo_core.py

# The kit's latch-up rules LU.a and LU.b on every portion of diffusion. The kit's deck passes a
# diffusion shape that has any part within reach of a tie, so this check stands in for it.
latchup: gds
	$(KLAYOUT_PYTHON) layout/latchup.py build/gds/ldo_core.gds ldo_core

# MODEL
model: build/model/bilevel_ldo.osdi

build/model/bilevel_ldo.osdi: model/bilevel_ldo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# Picture for the documentation, not part of the build
layout-png: gds
	$(KLAYOUT_PYTHON) layout/render.py

pytest:
	KLAYOUT_PYTHON="$(KLAYOUT_PYTHON)" $(PYTHON) -m pytest -q tests

# Every configuration is run whole; the verdict is the last line of each report.
signoff: all
	@set -e; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run -j $(JOBS) $$config; \
	done

test: all latchup pytest
	@echo "== open items (signoff/pending)"; cat signoff/pending
	$(MAKE) --no-print-directory signoff

# The regulator at the typical corner: regulation, steps, loop gain, quiescent current and start-up.
typical: all
	signoff sim -j $(JOBS) --corner tt --out build/typical signoff/bilevel_ldo.toml \
		regulation step_high step_low loop_gain quiescent startup

# Records too long for CI, written to doc/records/ with their failures.
crossings: all
	$(PYTHON) records/write.py -j $(JOBS) crossings

mismatch: all
	$(PYTHON) records/write.py -j $(JOBS) mismatch

# DATASHEET
# Load steps, loop gain and start-up on the extracted core, drawn into doc/plots/. It runs on two
# cores whatever JOBS says, to leave the machine to other work during its ten minutes or so.
$(VENV)/.plots:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy matplotlib
	touch $@

datasheet: all $(VENV)/.plots
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(VENV)/bin/python records/datasheet.py -j 2

# The model fitted at tt, then its range-switch, PSRR and regulation records and plots. The fit and
# the range_burst testbench on the transistors take most of the time; the model runs take seconds.
model-records: all $(VENV)/.plots
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(VENV)/bin/python records/model.py -j 2

# Both damper pulse currents through the high-range load step at the sign-off corners, on the
# schematic, with their plot in doc/plots/.
pulses: all $(VENV)/.plots
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(VENV)/bin/python records/pulses.py -j $(JOBS)

clean:
	rm -rf build
