CORNER ?= tt
CONFIG := signoff/pangolin.toml
PYTHON ?= python3

.PHONY: loop test unit signoff clean supply supply-dc supply-step plots

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

supply:
	signoff sim $(CONFIG) supply --corner $(CORNER) --out build/signoff/supply

supply-dc:
	signoff sim $(CONFIG) loop -D job=supply-dc --corner $(CORNER) --out build/signoff/supply-dc

supply-step:
	signoff sim $(CONFIG) supply -D supply_job=supply-step --corner $(CORNER) --out build/signoff/supply-step

plots:
	$(PYTHON) -m model.plots --corner $(CORNER)
