# DAESP
CONFIG := signoff/daesp.toml
BENCHES := power_high power_low sparams quiescent chain bias_step startup
CORNER := tt
PYTHON_PACKAGES := numpy scipy scikit-rf matplotlib pytest

.PHONY: sim test signoff plots layout packages extracted crossings

# Install the Python packages
# pip runs only when an import fails, so that a machine that has them stays offline.
packages:
	@python3 -c "import numpy, scipy, skrf, matplotlib, pytest" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore python3 -m pip install --quiet --disable-pip-version-check \
	  $(PYTHON_PACKAGES)

# Simulate every bench at one corner
sim: packages extracted
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Run the measurement tests
test: packages
	python3 -m pytest -q tests

# Run sign-off on every configuration
signoff: extracted
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Draw the main curves from the last typical runs
plots: packages
	python3 -m daesp.plots build/signoff doc

# Extract the power stage and merge its fingers
extracted: layout packages
	signoff extract -D merged= signoff/power_stage.toml power_stage
	python3 -m daesp.merge_fingers build/extracted/power_stage.spice \
	  build/extracted/power_stage_merged.spice

# Draw the power stage
layout:
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole \
	  -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
	  ../../layout/power_stage.tcl </dev/null

# Run the benches at the crossings outside CI
crossings: extracted packages
	python3 scripts/crossings.py --jobs 3 --benches sparams quiescent bias_step startup
