PYTHON ?= python3
CONFIG := signoff/emendduty.toml
BENCH ?= loop
CORNER ?= typ
BLOCK_DIR := build/blocks

.PHONY: test signoff sim blocks clean

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# block testbenches at typ, outside sign-off
blocks: $(BLOCK_DIR)/pump.log $(BLOCK_DIR)/detector.log $(BLOCK_DIR)/halves.log

$(BLOCK_DIR)/%.log: benches/%.sp cells/*.sp
	mkdir -p $(BLOCK_DIR)/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BLOCK_DIR)/$*/
	sed 's#\.\./cells/#$(CURDIR)/cells/#' $< > $(BLOCK_DIR)/$*/$*.sp
	cd $(BLOCK_DIR)/$* && PDK=ihp-sg13g2 ngspice -b $*.sp > ../$*.log 2>&1
	grep ' = ' $@

clean:
	rm -rf build
