CONFIG := signoff/receiver.toml
BENCH ?= rx_typ
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: sim decisions test signoff check layout

# one bench at one corner
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# receiver at typical, code on pins
decisions:
	signoff sim $(CONFIG) rx_typ --corner tt --samples 0
	@cat build/signoff/receiver.sim.rx_typ/spec/rx_typ/tt/post.log

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

check: test signoff

# drawn cells
layout: build/gds/sro.gds

build/gds/sro.gds: layout/sro.py
	$(PYTHON_EXE) layout/sro.py $@
