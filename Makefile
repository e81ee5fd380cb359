PYTHON ?= python3
CONFIG := signoff/inumo.toml
CORNER ?= tt
DCIN ?= 0.0
DRAWN ?=

.PHONY: dc bench cost crossings layout tables limits pytest signoff pending test

dc:
	signoff sim $(CONFIG) dc --corner $(CORNER) --at dcin=$(DCIN) --samples 0

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# DRAWN="quantizer clockgen" takes those blocks' extracted netlists (make layout first)
cost:
	DRAWN="$(DRAWN)" $(PYTHON) -m inumo.cost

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
	$(PYTHON) layout/clockgen.py build/layout/clockgen.gds

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the drawn blocks' sign-offs start with the modulator's, so their few minutes of CPU overlap the
# modulator's runs instead of following them; their output is printed after the modulator's
BLOCKS := quantizer clockgen

test: pytest layout
	status=0; pids=""; \
	for block in $(BLOCKS); do \
	  signoff run signoff/$$block.toml > build/$${block}_signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for block in $(BLOCKS); do cat build/$${block}_signoff.log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# datasheet records and plots
VALUES ?= build/signoff/inumo/spec/values.csv
LOOP_RUN ?= build/records/ota1_loop

.PHONY: plots record-dc record-ota1-loop

plots:
	$(PYTHON) doc/plots.py

record-dc:
	$(PYTHON) doc/records/dc_transfer.py $(VALUES) doc/records/dc_transfer.csv

record-ota1-loop:
	signoff sim $(CONFIG) ota1_loop --corner tt --samples 0 --out $(LOOP_RUN)
	$(PYTHON) doc/records/ota1_loop.py $(LOOP_RUN) tt doc/records/ota1_loop_tt.csv

# data-weighted-averaging logic
.PHONY: dwa_bench dwa_reset dwa_flow

dwa_bench:
	$(PYTHON) -m inumo.dwa_bench

dwa_reset:
	$(PYTHON) -m inumo.dwa_reset

dwa_flow:
	bash flow/logic_flow.sh dwa

# sinc-cubed decimator
.PHONY: sinc3 sinc3_bench sinc3_reset sinc3_flow

sinc3:
	$(PYTHON) -m inumo.sinc3

sinc3_bench:
	$(PYTHON) -m inumo.sinc3_bench

sinc3_reset:
	$(PYTHON) -m inumo.sinc3_reset

sinc3_flow:
	bash flow/logic_flow.sh sinc3

# real-number model and its records
SNDR_CONFIG ?= $(CONFIG)
RECORDS := doc/records
RUNS := build/records
MODEL_SOURCES := rtl/dwa.sv model/inumo_model.sv model/inumo_model_tb.sv
SNDR_PARAMETERS = $(RUNS)/$(1)/spec/sndr/$(2)/parameters.txt

.PHONY: model sndr sndr-sweep spectrum idle-tones dwa-bypass

model: build/model/inumo_model.vvp

build/model/inumo_model.vvp: $(MODEL_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -o $@ $(MODEL_SOURCES)

sndr:
	signoff sim $(SNDR_CONFIG) sndr --corner $(CORNER) --samples 0

$(RUNS)/tt $(RUNS)/ss_hot:
	signoff sim $(SNDR_CONFIG) sndr --corner $(notdir $@) --samples 0 --out $@

$(RUNS)/ss_hot_samples:
	signoff sim $(SNDR_CONFIG) sndr --corner ss_hot --samples 3 --out $@

sndr-sweep: $(RUNS)/tt $(RUNS)/ss_hot
	$(PYTHON) doc/records/model_records.py sndr-sweep $(RECORDS)/sndr_sweep.csv \
	  tt=$(call SNDR_PARAMETERS,tt,tt) ss_hot=$(call SNDR_PARAMETERS,ss_hot,ss_hot)

spectrum: $(RUNS)/tt
	$(PYTHON) doc/records/model_records.py spectrum $(RECORDS)/spectrum.csv tt=$(call SNDR_PARAMETERS,tt,tt)

idle-tones: $(RUNS)/tt
	$(PYTHON) doc/records/model_records.py idle-tones $(RECORDS)/idle_tones.csv tt=$(call SNDR_PARAMETERS,tt,tt)

dwa-bypass: $(RUNS)/ss_hot_samples
	$(PYTHON) doc/records/model_records.py dwa-bypass $(RECORDS)/dwa_bypass.csv \
	  $(foreach sample,1 2 3,$(sample)=$(call SNDR_PARAMETERS,ss_hot_samples,ss_hot_sample_$(sample)))
