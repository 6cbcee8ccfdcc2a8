# Caelith voltage reference

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CALIBRATION_SAMPLES ?= 14
CALIBRATION_SEED ?= 7

.PHONY: check test signoff typical gmid oplist zero-state calibrate clean

# tests and sign-off, as CI runs them
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "make: signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the whole reference at tt: VREF and start-up, TC after trim, supply current, phase margin
typical:
	signoff sim signoff/caelith.toml startup --corner tt
	signoff sim signoff/caelith.toml trim --corner tt --samples 0
	signoff sim signoff/caelith.toml idd --corner tt
	signoff sim signoff/caelith.toml loop --corner tt

gmid:
	$(PYTHON) -m caelith.gmid build/gmid

# operating-point listings and zero-state runs, outside CI
oplist:
	$(PYTHON) -m caelith.oplist build/oplist

zero-state:
	$(PYTHON) -m caelith.zero_state build/zero_state tt

# trim constants from the slow and fast corners and from mismatch seeds other than
# the 30 that the specification counts
calibrate:
	rm -rf build/calibration && mkdir -p build/calibration
	for corner in slow fast; do \
		signoff sim signoff/caelith.toml trim --corner $$corner --samples 0 || exit 1; \
		cp -r build/signoff/caelith.sim.trim/spec/trim build/calibration/$$corner; \
	done
	signoff sim signoff/caelith.toml trim --corner tt --samples $(CALIBRATION_SAMPLES) --seed $(CALIBRATION_SEED)
	cp -r build/signoff/caelith.sim.trim/spec/trim build/calibration/tt
	$(PYTHON) -m caelith.calibrate build/calibration/slow build/calibration/fast build/calibration/tt

clean:
	rm -rf build
