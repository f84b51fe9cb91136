# DAESP
CONFIG := signoff/daesp.toml
BENCHES := power_high power_low sparams quiescent chain bias_step startup model
CORNER := tt
# Corners of the model bench, among which make two-tone takes the worst IMD3
TWO_TONE_MODEL_CORNERS := tt ss_cold_low ss_cold_high ss_hot_high ff_cold_low
PYTHON_PACKAGES := numpy scipy scikit-rf matplotlib pytest klayout
BLOCKS := power_stage driver bias_divider bias_generator
MAGIC_RC := $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: mismatch sweep-check sim test signoff plots layout packages extracted crossings frequency model-sweeps two-tone

# Install the Python packages
# pip runs only when an import fails, so that a machine that has them stays offline.
packages:
	@python3 -c "import numpy, scipy, skrf, matplotlib, pytest, klayout.db" 2>/dev/null || \
	  PIP_ROOT_USER_ACTION=ignore python3 -m pip install --quiet --disable-pip-version-check \
	  $(PYTHON_PACKAGES)

# Simulate every bench at one corner
# Three benches run side by side, each ngspice on one thread and without the
# mismatch samples. Each writes its own log, printed whole in bench order.
sim: packages extracted
	@mkdir -p build/sim && rm -f build/sim/failed
	@echo "== Simulating $(BENCHES) at $(CORNER), three at a time"
	@status=0; \
	printf '%s\n' $(BENCHES) | xargs -P 3 -I BENCH sh -c \
	  'signoff sim $(CONFIG) BENCH --corner $(CORNER) --samples 0 -j 1 \
	    --out build/sim/BENCH >build/sim/BENCH.log 2>&1 || echo BENCH >>build/sim/failed' || status=1; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; cat build/sim/$$bench.log; \
	done; \
	if [ -s build/sim/failed ]; then echo "== failed: $$(cat build/sim/failed)"; status=1; fi; \
	rm -f build/sim/failed; exit $$status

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

# Draw the main curves from the last whole run at typical
plots: packages
	python3 -m daesp.plots build/signoff/daesp/spec doc

# Extract the blocks and merge their fingers
# BLOCKS=NAME limits this and the layout to one block. Each block's
# configuration names its merged netlist in merged, so signoff extracts with
# it set empty.
extracted: layout packages
	@for block in $(BLOCKS); do \
	  echo "== Extracting $$block"; \
	  signoff extract -D merged= signoff/$$block.toml $$block || exit 1; \
	  python3 -m daesp.merge_fingers build/extracted/$$block.spice \
	    build/extracted/$${block}_merged.spice || exit 1; \
	done

# Draw the blocks
layout:
	mkdir -p build/layout
	@for block in $(BLOCKS); do \
	  echo "== Drawing $$block"; \
	  (cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) \
	    ../../layout/$$block.tcl </dev/null) || exit 1; \
	done

# Run the benches at the crossings outside CI
crossings: extracted packages
	python3 scripts/crossings.py --jobs 3 --benches sparams quiescent bias_step startup

# Run the high-range power sweep against frequency outside CI
# FREQUENCY_OUT=DIR puts the run folders elsewhere than build/signoff/frequency.
frequency: extracted packages
	python3 scripts/frequency_sweep.py --jobs 3 --out $(or $(FREQUENCY_OUT),build/signoff/frequency)

# Sweep the model in two tones and in back-off outside CI
model-sweeps: extracted packages
	python3 scripts/model_sweeps.py

# Measure two-tone IMD3 on transistors beside the model outside CI
# Runs the model bench at TWO_TONE_MODEL_CORNERS, then the transistors at tt
# and at the corner with the model's highest IMD3. TWO_TONE_OUT=DIR puts the
# run folders elsewhere than build/two_tone. The script extracts the blocks
# itself, so that the time in its record covers the whole target.
two-tone: packages
	python3 scripts/two_tone.py --extract --model-corners $(TWO_TONE_MODEL_CORNERS) \
	  --out $(or $(TWO_TONE_OUT),build/two_tone)

# Hold a steady tone at the sweep's input P1dB outside CI
sweep-check: extracted packages
	python3 scripts/sweep_check.py

# Record a 2:1 VSWR load at eight phases outside CI
# MISMATCH_OUT=DIR puts the run folders elsewhere than build/signoff/mismatch.
mismatch: extracted packages
	python3 scripts/mismatch.py --out $(or $(MISMATCH_OUT),build/signoff/mismatch)
