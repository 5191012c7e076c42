# ==============================================================================
# drift.mk               offset drift of a held trim code with temperature
# ==============================================================================

DRIFT_DIR      ?= /tmp/drift/run
DRIFT_SAMPLES  ?= 20
DRIFT_JOBS     ?= 4
WARM_DIR       ?= /tmp/drift/warm
WARM_TEMP      ?= 72

.PHONY: drift drift-hold drift-warm

# Calibrates every sample at -40 C through signoff (with the two planted-offset
# runs of the bench), then runs its held-code and a fresh calibration at 125 C.
drift: cosim
	python3 -m sarmeas.drift --out $(DRIFT_DIR) --samples $(DRIFT_SAMPLES) --jobs $(DRIFT_JOBS)

# Repeats the held-code runs of the last drift run, after a change to
# benches/trim_hold.sp, and keeps its cold and fresh hot calibrations.
drift-hold: cosim
	python3 -m sarmeas.drift --out $(DRIFT_DIR) --samples $(DRIFT_SAMPLES) --jobs $(DRIFT_JOBS) --hold-only

# Calibrates at 27 C and measures 45 C above, the change allowed since cal_done.
drift-warm: cosim
	python3 -m sarmeas.drift --out $(WARM_DIR) --samples $(DRIFT_SAMPLES) --jobs $(DRIFT_JOBS) \
	    --cal-temp 27 --measure-temp $(WARM_TEMP)
