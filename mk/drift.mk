# ==============================================================================
# drift.mk               calibrate at -40 C, measure the trip point at 125 C
# ==============================================================================

DRIFT_DIR      ?= /tmp/drift/run
DRIFT_SAMPLES  ?= 10

.PHONY: drift drift-hold

# About 50 minutes on two cores: ten signoff cal_offset samples at -40 C (and
# the two planted-offset runs that come with the bench), then a held-code and
# a fresh calibration run of every sample at 125 C.
drift: cosim
	python3 -m sarmeas.drift --out $(DRIFT_DIR) --samples $(DRIFT_SAMPLES) --jobs 2

# Repeats the held-code runs of the last drift run, after a change to
# benches/trim_hold.sp, and keeps its cold and fresh hot calibrations.
drift-hold: cosim
	python3 -m sarmeas.drift --out $(DRIFT_DIR) --samples $(DRIFT_SAMPLES) --jobs 2 --hold-only
