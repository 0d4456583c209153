CORNER ?= tt
CONFIG := signoff/pangolin.toml
PYTHON ?= python3

.PHONY: loop test unit signoff clean supply-dc plots quadrature quadrature-settling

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

quadrature:
	signoff sim $(CONFIG) quadrature --corner $(CORNER) --out build/signoff/quadrature

quadrature-settling:
	signoff sim $(CONFIG) loop -D job=quadrature-settling --corner $(CORNER) --out build/signoff/quadrature-settling

plots:
	$(PYTHON) -m model.plots --corner $(CORNER)
