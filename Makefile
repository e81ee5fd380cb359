PYTHON ?= python3
CONFIG := signoff/inumo.toml
CORNER ?= tt
DCIN ?= 0.0

.PHONY: dc bench cost tables limits pytest signoff pending test layout

dc:
	signoff sim $(CONFIG) dc --corner $(CORNER) --at dcin=$(DCIN)

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

cost:
	$(PYTHON) -m inumo.cost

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

test: pytest
	signoff run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status
