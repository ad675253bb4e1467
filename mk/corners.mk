# CROSSING CORNERS AND MISMATCH
# Both targets read corners/kaistep_crossings.toml, which CI does not run.
CROSSINGS := corners/kaistep_crossings.toml
CROSSING_CORNERS := ss_lowrc_cold,ff_lowv_hot,ff_highrc_cold
COMPARATOR_CORNERS := $(CROSSING_CORNERS),sf_lowv_cold,sf_lowv_hot,fs_lowv_cold,fs_lowv_hot
COLD_CORNERS := ss_lowrc_cold,ff_highrc_cold,sf_lowv_cold,fs_lowv_cold

.PHONY: crossings mismatch

# signoff sim takes no fewer than two samples, so the comparator offset runs two draws a corner.
# The noise row holds every corner at 85 C, so the cold corners run once more at -20 C.
# Every run goes ahead after a failure, and the target fails at the end.
crossings: deps netlists rtl layout
	@status=0; \
	signoff sim $(CROSSINGS) bootstrap_start driver_settling wakeup bootstrap_drive input_switch_resistance \
	  top_switch_residual --corner $(CROSSING_CORNERS) \
	  -j $(JOBS) --out build/signoff/crossings-converter || status=1; \
	signoff sim $(CROSSINGS) comparator_noise --corner $(COMPARATOR_CORNERS) \
	  -j $(JOBS) --out build/signoff/crossings-noise || status=1; \
	signoff sim $(CROSSINGS) comparator_offset --corner $(COMPARATOR_CORNERS) --samples 2 \
	  -j $(JOBS) --out build/signoff/crossings-offset || status=1; \
	signoff sim $(CROSSINGS) comparator_noise --corner $(COLD_CORNERS) --at temp=-20 \
	  -j $(JOBS) --out build/signoff/crossings-noise-cold || status=1; \
	exit $$status

# Seeds 1 to 3 and the nominal run at tt and ss_cold. The wake-up deck runs beside them, because
# the nominal run must give its settled code, and --samples draws its three seeds too.
mismatch: deps netlists rtl layout
	@status=0; \
	signoff sim $(CROSSINGS) mismatch wakeup --corner tt,ss_cold --samples 3 \
	  -j $(JOBS) --out build/signoff/crossings-mismatch || status=1; \
	$(PYTHON) corners/mismatch.py build/signoff/crossings-mismatch || status=1; \
	exit $$status
