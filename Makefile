# DAESP
CONFIG := signoff/daesp.toml
BENCHES := power_high power_low sparams quiescent chain bias_step
CORNER := tt

.PHONY: sim test signoff plots

# Simulate every bench at one corner
sim:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at $(CORNER)"; \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# Run the measurement tests
test:
	python3 -m pytest -q tests

# Run sign-off on every configuration
signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Draw the main curves from the last typical runs
plots:
	python3 -m daesp.plots build/signoff doc
