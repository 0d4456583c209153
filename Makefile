CORNER ?= tt
CONFIG := signoff/pangolin.toml
PYTHON ?= python3

.PHONY: model loop vco supply quadrature test unit signoff clean supply-dc supply-step quadrature-settling temperature diagnose-supply plots crossings loop-fine loop-half-step loop-two-run \
	plant-temperature plant-blocks plant-cases logic bringup jitter window pfd-wide pfd-wide-sample wide-thresholds div-state div-state-fast pload-leakage phase-noise-plot dwell-check bias-mismatch \
	spacing-check quadrature-shares bandwidth-cold pump-unit pump-enable preset-parked pump-pulse pump-delivery tuning-step agreement wireload technique datasheet

vco supply quadrature:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The Python packages, installed once a tree and again when requirements.txt is newer than
# the stamp. signoff's commands call python3 from the PATH, so PYTHON must be that python3.
REQUIREMENTS := build/requirements.stamp

$(REQUIREMENTS): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

# The whole transistor loop at the corner, ff included, with its lock figures, power and
# step error against the model.
loop: $(REQUIREMENTS)
	signoff sim $(CONFIG) loop -D job=loop-whole --corner $(CORNER) --out build/signoff/loop_$(CORNER)

# One signoff sim with its output and exit code kept beside its run folder
# (arguments: bench and options, run folder's name)
define run_sim
signoff sim $(CONFIG) $(1) --corner $(CORNER) --out build/signoff/$(2) > build/signoff/$(2).log 2>&1; \
	echo $$? > build/signoff/$(2).status; cat build/signoff/$(2).log
endef

# A bench's status from its exit code and printout (arguments: run folder's name, label).
# A row left unmeasured is how a crash or a missing figure reads, so it is a failure.
define sim_status
log=build/signoff/$(1).log; code=$$(cat build/signoff/$(1).status); \
	if [ "$$code" = 0 ]; then echo "$(2): met"; \
	elif ! grep -q '^row .*, not measured' $$log && grep -q '^row .*, missed' $$log; then \
	  echo "$(2): rows missed: $$(sed -n 's/^row \([^,]*\), missed.*/\1/p' $$log | paste -sd ' ')"; false; \
	else echo "$(2): failed, signoff sim exited $$code"; grep -v '^row \|^Not a sign-off' $$log | head -n 3; false; fi
endef

# The bandwidth and margin rows at the slow corner with its temperature at -40 C, the point
# that the bandwidth bench's rows take.
bandwidth-cold: $(REQUIREMENTS)
	signoff sim $(CONFIG) bandwidth --corner ss --at temp=-40 --out build/signoff/bandwidth_ss_cold

# The model from the block benches, then the whole transistor loop that it is compared with.
# The loop runs whatever the model's rows read, and the target fails after both when either
# run failed or missed a row.
model: $(REQUIREMENTS)
	@mkdir -p build/signoff
	$(call run_sim,model,model_$(CORNER))
	$(call run_sim,loop -D job=loop-whole,loop_$(CORNER))
	@failed=0; \
	($(call sim_status,model_$(CORNER),model bench at $(CORNER))) || failed=1; \
	($(call sim_status,loop_$(CORNER),loop bench at $(CORNER))) || failed=1; \
	test $$failed = 0

test: $(REQUIREMENTS) unit signoff

unit: $(REQUIREMENTS)
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build

# The whole loop at the fine charge tolerance (1e-17 C), and at half the maximum step, for
# diagnosis and to show that the time step holds
loop-fine loop-half-step:
	signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# The two-run form that the loop bench runs at ff (bench notes, "Loop bench in two runs"): a
# settling run with a behavioural ring and dividers, and ten cycles of the whole loop
loop-two-run:
	signoff sim $(CONFIG) loop -D job=loop-two-run --corner $(CORNER) --out build/signoff/loop-two-run-$(CORNER)

supply-dc:
	signoff sim $(CONFIG) loop -D job=supply-dc --corner $(CORNER) --out build/signoff/supply-dc

supply-step:
	signoff sim $(CONFIG) supply -D supply_job=supply-step --corner $(CORNER) --out build/signoff/supply-step

quadrature-settling:
	signoff sim $(CONFIG) loop -D job=quadrature-settling --corner $(CORNER) --out build/signoff/quadrature-settling

# Each device group's share of one spacing's sigma, one device offset at a time, at ff unless
# CORNER is given. signoff sim exits 1 here because the loop bench's own rows are not
# printed, so the job's own verdict line is checked.
quadrature-shares: CORNER = ff
quadrature-shares:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(band|vtune|nominal|share|sigma|largest|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^shares_ok = 1" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log

jitter:
	signoff sim $(CONFIG) loop -D job=jitter --corner $(CORNER) --out build/signoff/jitter_$(CORNER)

temperature:
	signoff sim $(CONFIG) loop -D job=temperature --corner tt --out build/signoff/temperature

# signoff sim exits 1 here because the loop bench's own rows are not printed, so the
# job's own verdict line is checked.
div-state div-state-fast:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(samples_|lock_samples_|wrong_|late_|words_ok|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/*/command.log
	grep -q "^words_ok = 1" build/signoff/$@-$(CORNER)/spec/loop/*/command.log

window:
	-signoff sim $(CONFIG) loop -D job=window --corner $(CORNER) --out build/signoff/window-$(CORNER)
	grep -E "^(high|low|hysteresis|supply|off|inside|tap|response)_|^(failures|verdict)" build/signoff/window-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^verdict: pass" build/signoff/window-$(CORNER)/spec/loop/$(CORNER)/command.log

# signoff sim exits 1 here because the loop bench's own rows are not printed, so the
# job's own verdict line is checked. ss is the default, where leakage is highest.
pload-leakage:
	-signoff sim $(CONFIG) loop -D job=pload-leakage --corner $(if $(filter command line,$(origin CORNER)),$(CORNER),ss) --out build/signoff/pload-leakage
	grep -E "^(filter_kohm|band|worst_)" build/signoff/pload-leakage/spec/loop/*/command.log
	grep -q "^shift_within_limit = 1" build/signoff/pload-leakage/spec/loop/*/command.log

# Stepped tuning runs of bands 0, 8 and 15 at the dwell and at twice it. signoff sim exits 1
# here because the loop bench's own rows are not printed, so the job's own verdict is checked.
dwell-check: CORNER = ss
dwell-check:
	-signoff sim $(CONFIG) loop -D job=dwell-check --corner $(CORNER) --out build/signoff/dwell-check-$(CORNER)
	grep "^dwell_" build/signoff/dwell-check-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^dwell_ok = 1$$" build/signoff/dwell-check-$(CORNER)/spec/loop/$(CORNER)/command.log

# The wide flag's bench, and the flag read by the logic's first flip-flop (ss and ff).
# signoff sim exits 1 here because the loop bench's own rows are not printed, so each
# job's verdict line is checked.
pfd-wide pfd-wide-sample:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(threshold_|missed_|held_|steady_|up_|dn_|reads|flag_low|failures|verdict|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^verdict: pass" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log

# The model's wide thresholds, from make pfd-wide at tt, ss and ff.
wide-thresholds:
	$(PYTHON) -m model wide-thresholds

# signoff sim exits 1 here because the loop bench's own rows are not printed, so the
# job's worst moves are checked in its log.
bias-mismatch:
	-signoff sim $(CONFIG) loop -D job=bias-mismatch --corner $(CORNER) --out build/signoff/bias-mismatch-$(CORNER)
	grep -E "^(nominal_ghz|band|vtune_v|[a-z]+_worst_|failed_runs|cpu_minutes)" build/signoff/bias-mismatch-$(CORNER)/spec/loop/*/command.log
	grep -q "^failed_runs = 0" build/signoff/bias-mismatch-$(CORNER)/spec/loop/*/command.log

# The planted faults' short checks at tt: the nominal spacing of one band, and the pump's
# vdd/R unit. signoff sim exits 1 here because the loop bench's own rows are not printed,
# so each job's verdict line is checked; a check that did not run prints no verdict.
spacing-check pump-unit: CORNER = tt
spacing-check pump-unit:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(spacing_nominal_deg|icp_unit_ua|unit_|failures|verdict|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^verdict: pass" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log

# The pump's current after its enables, the references with the bias and the steering at the
# close, at ss unless CORNER is given. signoff sim exits 1 here because the loop bench's own
# rows are not printed, so the job's own verdict line is checked.
pump-enable: CORNER = ss
pump-enable:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(bias|close)_|^(failures|verdict|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^verdict: pass" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log

# The preset bench with the bias and the parked pump on vctrl, beside the same bench without
# them, at ss unless CORNER is given; the job's own verdict line is checked, as for pump-enable.
preset-parked: CORNER = ss
preset-parked:
	-signoff sim $(CONFIG) loop -D job=$@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)
	grep -E "^(parked|shift)_|^(failures|verdict|cpu_minutes)" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^verdict: pass" build/signoff/$@-$(CORNER)/spec/loop/$(CORNER)/command.log

diagnose-supply:
	signoff sim $(CONFIG) loop -D job=diagnose --corner $(CORNER) --out build/signoff/diagnose

crossings:
	$(PYTHON) -m model crossings $(if $(BLOCK),--block $(BLOCK)) $(if $(CORNERS),--corners $(CORNERS))

# The lock transient and tuning curves of every corner from a signoff run's folders, each
# naming the run, for example make plots RUN="clean-clone run on commit abc1234". With
# TRANSIENTS=1 the lock transients alone, from make loop's folder of each corner in CORNERS,
# for example make plots TRANSIENTS=1 CORNERS=ff FOLDER=build/signoff/loop_ff/spec RUN="...".
plots:
	$(PYTHON) -m model.plots --folder $(if $(FOLDER),$(FOLDER),build/signoff/pangolin/spec) --run "$(RUN)" \
		$(if $(CORNERS),--corners $(CORNERS)) $(if $(TRANSIENTS),--transients-only)

# The model bench writes its phase noise by source at every corner. The newest plot of
# the corner under build/signoff is copied, and its title names the run.
phase-noise-plot:
	@plot=$$(ls -t build/signoff/*/spec/model/$(CORNER)/phase_noise_n18.png 2>/dev/null | head -n 1); \
	test -n "$$plot" || { echo "no model run at $(CORNER) under build/signoff; run make model CORNER=$(CORNER)" >&2; exit 1; }; \
	cp "$$plot" doc/phase_noise_$(CORNER).png && echo "copied $$plot to doc/phase_noise_$(CORNER).png"

# The tt tuning runs at -40 and 125 C behind the temperature plant files. signoff sim
# exits 1 here because the loop bench's own rows are not printed, so the files are checked.
plant-temperature:
	-signoff sim $(CONFIG) loop -D job=plant-temperature --corner tt --out build/signoff/plant_temperature
	test -s build/signoff/plant_temperature/spec/loop/tt/tuning_-40c.csv
	test -s build/signoff/plant_temperature/spec/loop/tt/tuning_125c.csv

# The divider, detector and preset decks behind the plant files, the tt process at 27, -40
# and 125 C. signoff sim exits 1 here because the loop bench's own rows are not printed,
# so each corner's blocks file is checked.
plant-blocks:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) loop -D job=plant-blocks --corner $$corner --out build/signoff/plant_blocks_$$corner; \
	  test -s build/signoff/plant_blocks_$$corner/spec/loop/$$corner/blocks.json || exit 1; \
	done

plant-cases: plant-blocks
	$(PYTHON) -m model plant-cases

logic:
	$(PYTHON) -m rtl.bench

bringup:
	$(PYTHON) -m rtl.bench --part bringup

# The detector and pump's charge for leads and lags of 20 to 200 ps, and the ring's response
# to 10 mV vtune steps, at a lock point (VLOCK, CODE and BAND as a loop run found them, or
# searched where left out). signoff sim exits 1 here because the loop bench's own rows are
# not printed, so each job's figures are checked in its log.
pump-pulse:
	-signoff sim $(CONFIG) loop -D job="pump-pulse $(if $(VLOCK),--vlock $(VLOCK)) $(if $(CODE),--code $(CODE))" --corner $(CORNER) --out build/signoff/pump-pulse-$(CORNER)
	grep -E "^(icp_ua|pulse_)" build/signoff/pump-pulse-$(CORNER)/spec/loop/$(CORNER)/command.log

# model/pump_delivery.json, each corner's delivered share for the plant files, from the last
# make pump-pulse at tt, ss and ff
pump-delivery:
	$(PYTHON) -m model pump-delivery

tuning-step:
	-signoff sim $(CONFIG) loop -D job="tuning-step $(if $(BAND),--band $(BAND)) $(if $(VLOCK),--vlock $(VLOCK))" --corner $(CORNER) --out build/signoff/tuning-step-$(CORNER)
	grep -E "^tuning_" build/signoff/tuning-step-$(CORNER)/spec/loop/$(CORNER)/command.log

# The comparison with the model again, from a make loop run's waveforms (the whole loop, or the
# two-run form's settling run) and a pump-pulse run at its lock point
agreement:
	$(PYTHON) -m model agreement --run build/signoff/loop_$(CORNER)/spec/loop/$(CORNER) \
		--pulse build/signoff/pump-pulse-$(CORNER)/spec/loop/$(CORNER)/$$(cd build/signoff/pump-pulse-$(CORNER)/spec/loop/$(CORNER) && ls -d pump_pulse_code* | head -n 1) \
		--out build/signoff/agreement-$(CORNER)

# The benches at one corner at wire = 1 and at wire = SCALE, both at once, then each row's
# figure, margin and move. signoff sim exits 1 where a row misses its limit, so its exit is
# not taken, and the table fails on any figure that a run did not print.
SCALE ?= 2
WIRE_BENCHES := vco supply quadrature model loop
wireload: CORNER = ss
wireload:
	mkdir -p build/wireload
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner $(CORNER) --at wire=1 -j 4 --out build/wireload/$(CORNER)_wire1 \
		> build/wireload/$(CORNER)_wire1.log 2>&1 & \
	signoff sim $(CONFIG) $(WIRE_BENCHES) --corner $(CORNER) --at wire=$(SCALE) -j 4 --out build/wireload/$(CORNER)_wire$(SCALE) \
		> build/wireload/$(CORNER)_wire$(SCALE).log 2>&1; \
	wait
	$(PYTHON) -m model.wireload --corner $(CORNER) --scale $(SCALE)

# The design's ring beside four equal full cells and four full cells loaded alike, at band 9
# and vtune 0.35 V, with technique.json in the run folder. signoff sim exits 1 here because
# the loop bench's own rows are not printed, so the job's own verdict line is checked.
technique:
	-signoff sim $(CONFIG) loop -D job=technique --corner $(CORNER) --out build/signoff/technique-$(CORNER)
	grep -E "^(band|vtune_v|settle_ns|read_cycles|design_|equal_|dummy_|cpu_minutes)" build/signoff/technique-$(CORNER)/spec/loop/$(CORNER)/command.log
	grep -q "^technique_ok = 1" build/signoff/technique-$(CORNER)/spec/loop/$(CORNER)/command.log

# doc/datasheet.rst and its plots from the last signoff run, which RUN names, with the
# wire-load tables that make wireload left at ss and ff and every make technique run
TECHNIQUE ?= $(wildcard build/signoff/technique-*/spec/loop/*/technique.json)
datasheet:
	$(PYTHON) -m model.datasheet --run "$(RUN)" --technique $(TECHNIQUE)

# The logic's stock OpenROAD flow, synthesis to detailed route, timed at the slow and fast
# corners one at a time. The routed layout of the last run becomes doc/logic_layout.png.
# flow-place stops after detailed placement, the floorplan fault's check.
.PHONY: flow flow-place flow-layout
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

flow:
	signoff sim $(CONFIG) flow --out build/signoff/flow

flow-place:
	$(PYTHON) -m flow --stop-after place 2>&1

flow-layout:
	$(LAYOUT_PYTHON) -m flow.layout render
	$(PYTHON) -m flow.layout caption
