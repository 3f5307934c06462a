# namsan-tick build and test entry points
SIGNOFF_CONFIG := signoff/namsan_tick.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all setup tables loop test signoff pending bench tdc clean

all: cosim

-include mk/*.mk

setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# sizing tables (generated, committed)
tables:
	$(PYTHON) tools/sizing_tables.py --out tables

# closed loop at one corner, printing its lock figures
loop: cosim
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --samples 0

# one block bench at one corner: make bench BENCH=dco CORNER=tt
SAMPLES ?= 0
bench: cosim
	signoff sim $(SIGNOFF_CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# pytest beside the whole sign-off of every configuration in signoff/; a pytest failure fails, and
# so do SIGNOFF FAIL and ERROR, while SIGNOFF OPEN passes. pytest and the smaller configurations
# take a core or two for a few minutes, so they run while the main sign-off's first benches do.
OTHER_CONFIGS := $(filter-out $(SIGNOFF_CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: cosim gds
	mkdir -p build
	$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	others=""; for config in $(OTHER_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config -j 2 > build/signoff_$$name.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	for job in $$others; do \
	  wait $${job%%:*} || status=1; \
	  echo "---- signoff run signoff/$${job#*:}.toml ----"; cat build/signoff_$${job#*:}.log; \
	done; \
	wait $$tests; tested=$$?; \
	echo "---- pytest ----"; cat build/pytest.log; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	if [ $$tested -ne 0 ]; then echo "pytest failed"; exit 1; fi; exit $$status

# detector bench with its 20 mismatch samples at one corner
tdc: cosim
	signoff sim $(SIGNOFF_CONFIG) tdc --corner $(CORNER) --samples 20

pending:
	@cat signoff/pending

clean:
	rm -rf build
