# One bench at the four crossings, outside CI: make crossings BENCH=dco [CROSSINGS_JOBS=4]
# [CROSSINGS_OUT=folder]
CROSSINGS_CONFIG := crossings/namsan_tick_crossings.toml
CROSSINGS := ss_cold,ff_hot_low,ss_rc_low,ff_rc_high
CROSSINGS_JOBS ?= 1
CROSSINGS_OUT ?= build/signoff/crossings

.PHONY: crossings

crossings: cosim
	@test -n "$(BENCH)" || { echo "crossings: name a bench, as in make crossings BENCH=bias"; exit 1; }
	signoff sim $(CROSSINGS_CONFIG) $(BENCH) --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS) \
		--out $(CROSSINGS_OUT)
