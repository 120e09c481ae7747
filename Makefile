PYTHON ?= python3
CONFIG := signoff/emendduty.toml
BENCH ?= loop
CORNER ?= typ
BLOCKS := halves line pump detector

.PHONY: test signoff sim blocks clean

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)-$(CORNER)

# block testbenches, outside sign-off, one run folder each
blocks:
	for bench in $(BLOCKS); do \
		signoff sim $(CONFIG) $$bench --corner $(CORNER) --out build/sim/$$bench-$(CORNER) || exit 1; \
	done

clean:
	rm -rf build
