CORNER ?= tt
CONFIG := signoff/pangolin.toml
PYTHON ?= python3

.PHONY: loop vco supply quadrature test unit signoff clean supply-dc supply-step quadrature-settling temperature diagnose-supply plots crossings loop-fine window pfd-wide div-state

loop vco supply quadrature:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

loop-fine:
	signoff sim $(CONFIG) loop -D job=loop-fine --corner $(CORNER) --out build/signoff/loop-fine-$(CORNER)

supply-dc:
	signoff sim $(CONFIG) loop -D job=supply-dc --corner $(CORNER) --out build/signoff/supply-dc

supply-step:
	signoff sim $(CONFIG) supply -D supply_job=supply-step --corner $(CORNER) --out build/signoff/supply-step

quadrature-settling:
	signoff sim $(CONFIG) loop -D job=quadrature-settling --corner $(CORNER) --out build/signoff/quadrature-settling

temperature:
	signoff sim $(CONFIG) loop -D job=temperature --corner tt --out build/signoff/temperature

window pfd-wide div-state:
	signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

diagnose-supply:
	signoff sim $(CONFIG) loop -D job=diagnose --corner $(CORNER) --out build/signoff/diagnose

crossings:
	$(PYTHON) -m model crossings $(if $(BLOCK),--block $(BLOCK)) $(if $(CORNERS),--corners $(CORNERS))

plots:
	$(PYTHON) -m model.plots --corner $(CORNER)
