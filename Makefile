CONFIG := signoff/receiver.toml
BENCH ?= rx_typ
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim decisions noise test signoff check layout

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# receiver at typical, code on pins
decisions:
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	@cat build/signoff/receiver.sim.rx_typ/spec/rx_typ/tt/post.log

# long seeded noisy receiver runs, appended to the record whether they pass or fail
NOISE_CORNERS ?= tt,ss_hot,ff_cold
NOISE_ZEROS ?= 40
NOISE_ONES ?= 20
NOISE_OUT = build/noise/$(subst $(comma),_,$(NOISE_CORNERS))
comma := ,
noise:
	@mkdir -p build/noise
	commit=$$($(PYTHON) scripts/noise_record.py --commit); \
	RX_NOISE_ZEROS=$(NOISE_ZEROS) RX_NOISE_ONES=$(NOISE_ONES) signoff sim $(CONFIG) rx_noise --corner $(NOISE_CORNERS) \
		--samples 0 -j 3 --out $(NOISE_OUT) > $(NOISE_OUT).log 2>&1; \
	status=$$?; \
	$(PYTHON) scripts/noise_record.py $(NOISE_OUT) $$status $(NOISE_ZEROS) $(NOISE_ONES) $(NOISE_CORNERS) "$$commit" >> doc/noise_runs.md; \
	cat $(NOISE_OUT).log; exit $$status

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

# drawn cells
layout: build/gds/sro.gds

build/gds/sro.gds: layout/sro.py
	$(PYTHON_EXE) layout/sro.py $@
