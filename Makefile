CONFIG := signoff/receiver.toml
BENCH ?= rx_typ
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim decisions noise noise-check test signoff check layout ripple-mismatch crossings ring-table
.SECONDARY:

# one bench at one corner
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# receiver at typical, code on pins
decisions: layout
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	@grep -E "^(sent|decisions):" build/signoff/receiver.sim.rx_typ/spec/rx_typ/tt/command.log

# long seeded noisy receiver runs, appended to the record whether they pass or fail
NOISE_CORNERS ?= tt,ss_hot,ff_cold
NOISE_ZEROS ?= 40
NOISE_ONES ?= 20
NOISE_OUT = build/noise/$(subst $(comma),_,$(NOISE_CORNERS))
comma := ,
noise: layout
	@mkdir -p build/noise
	commit=$$($(PYTHON) scripts/noise_record.py --commit); \
	RX_NOISE_ZEROS=$(NOISE_ZEROS) RX_NOISE_ONES=$(NOISE_ONES) signoff sim $(CONFIG) rx_noise --corner $(NOISE_CORNERS) \
		--samples 0 -j 3 --out $(NOISE_OUT) > $(NOISE_OUT).log 2>&1; \
	status=$$?; \
	$(PYTHON) scripts/noise_record.py $(NOISE_OUT) $$status $(NOISE_ZEROS) $(NOISE_ONES) $(NOISE_CORNERS) "$$commit" >> doc/noise_runs.md; \
	cat $(NOISE_OUT).log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run $(CONFIG)
	for config in $(DRAWN:%=signoff/%.toml); do signoff run $$config || exit 1; done

check: test signoff

# DRAWN CELLS
# The receiver simulates Magic's extraction with each group of parallel fingers merged into one
# instance, which keeps a receiver run near the schematic's CPU time.
DRAWN := sro ring

layout: $(DRAWN:%=build/gds/%.gds) $(DRAWN:%=build/merged/%.spice)

build/gds/%.gds: layout/%.py
	$(PYTHON_EXE) layout/$*.py $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	signoff extract signoff/$*.toml $*

build/merged/%.spice: build/extracted/%.spice scripts/merge_fingers.py
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py $< $@

# LONG RECORDS
# Too long for CI. Each appends its printed rows, failures included, to doc/records/.
ripple-mismatch: layout
	scripts/record.sh ripple_mismatch signoff sim $(CONFIG) rx_ripple --corner tt --samples 3

# the noisy bench's checks of its injected noise at tt
noise-check: layout
	scripts/record.sh noise_check scripts/noise_check.sh

# lna, ring, qbuf, sro, det, rep and comp at the crossings of the ranges
crossings: layout
	scripts/record.sh crossings scripts/crossings.sh

# The logic bench's ring tables: ring_cal at the five corners, two runs at a time.
ring-table: layout
	signoff sim $(CONFIG) ring_cal --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2 --out build/ring_table
	$(PYTHON) scripts/ring_corner_table.py build/ring_table $$(git rev-parse --short HEAD) > tests/cases/ring_corners.csv
