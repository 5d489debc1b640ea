CONFIG := signoff/receiver.toml
BENCH ?= rx_typ
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim decisions test signoff check layout-ring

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

# drawn quench ring
PYTHON_EXE ?= python3

layout-ring: build/gds/ring.gds

build/gds/ring.gds: layout/ring.py
	$(PYTHON_EXE) layout/ring.py $@
