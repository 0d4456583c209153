CORNER ?= tt
CONFIG := signoff/pangolin.toml
PYTHON ?= python3

.PHONY: loop test unit signoff clean supply-dc diagnose-supply plots

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

supply-dc:
	signoff sim $(CONFIG) loop -D job=supply-dc --corner $(CORNER) --out build/signoff/supply-dc

diagnose-supply:
	signoff sim $(CONFIG) loop -D job=diagnose --corner $(CORNER) --out build/signoff/diagnose

plots:
	$(PYTHON) -m model.plots --corner $(CORNER)
