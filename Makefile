PYTHON ?= python3
CONFIG := signoff/inumo.toml
CORNER ?= tt
DCIN ?= 0.0

.PHONY: dc bench cost crossings layout tables limits pytest signoff pending test

dc:
	signoff sim $(CONFIG) dc --corner $(CORNER) --at dcin=$(DCIN) --samples 0

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

cost:
	$(PYTHON) -m inumo.cost

CROSSINGS := ff_hot_low ss_cold_fastpassives ff_cold_slowpassives
CROSSING_BENCHES := ota1_loop ota2_loop ota_noise comp_delay clockgen_timing

crossings:
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$corner.$$bench.txt 2>&1; \
	  done; \
	  signoff sim benches/crossings.toml dc --corner $$corner --at dcin=0.5 --samples 0 > build/crossings/$$corner.dc.txt 2>&1; \
	done
	grep -H " = " build/crossings/*.txt

tables:
	$(PYTHON) -m sizing.gmid build
	$(PYTHON) -m sizing.delay build
	$(PYTHON) -m sizing.comparator table

limits:
	rsync -rl --exclude pending ../shared/lock/ .

layout:
	$(PYTHON) layout/quantizer.py build/layout/quantizer.gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest layout
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/quantizer.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
