# pangolin-quad

pangolin-quad is the sampling clock of a four-way time-interleaved ADC on ASAP7. It is
an integer-N charge-pump PLL that makes 4.0, 4.5 or 5.0 GHz from a 250 MHz reference
(N = 16, 18 or 20) with a 12.5 MHz loop bandwidth. Its oscillator is a pseudo two-stage
ring: four differential CML cells, the odd cells scaled down by r = 2 and buffers on the
even cells only, after *A design and analysis of pseudo 2-stage ring CMOS VCO for 1.8-GHz
frequency synthesizer* (Section III). The two even cells give four phases 90 degrees apart,
each through its own CML-to-CMOS converter into one ADC sampling switch. The supply is
0.70 V within 5% over -40 to 125 C. It is a pre-layout design on the kit's predictive
models, and every figure below is from the schematic at wire = 2 (the wire-load estimate
doubled, which stands in for layout).

## Set-up

```
make loop CORNER=tt    # the whole transistor loop at one corner (tt, ss or ff)
make test              # the unit tests, then signoff run signoff/pangolin.toml
```

Both need `signoff`, the sign-off command installed on this machine, whose last line is
the verdict: only SIGNOFF PASS is signed off. Both first install the Python packages of
`requirements.txt` with the pip command that `.ci/run` uses, and so do `make unit` and
`make model`. This is done quietly and once a tree, and again when the file changes. The
packages go into the `python3` on the PATH, which signoff's benches call, so a virtual
environment must be activated before `make`.

```
 ref ──► PFD ──up/dn──► pump ──► filter (to vdd) ──vtune──► ring: 4 cells, 16 bands ──► 4 × cml2cmos ──► clk0 clk90 clk180 clk270
          ▲                        ▲ preset: 3 taps                │ cell 4 (cell 2 carries a matched dummy)
          └──── tspc ÷8/9/10 ◄── cml2cmos ◄── cml ÷2 ◄────────────┘
 bias (constant-gm, K = 16, weak inversion) ──► pload diode ──► 300 kΩ / 10 pF low-pass ──► the ring's triode loads (gates only)
                                       ──► ntail ──► swing control (load replica + amplifier) ──► nswing: ring tails
                                       ──► nbias: pump's amplifier, ÷2, converters
 pump unit: 2/7 vdd across a resistor of the filter's kind over 24 unit fins, Icp = (24 + code) units, code 0 to 255
 logic (rtl/, on refclk) ◄── wide flag (PFD), vlow/vhigh (window comparators on vctrl), div_capture and div_state (TSPC state capture)
                         ──► band, icp, nsel, preset tap, enables; registers over APB
```

The ring's triode loads copy a two-stack slvt diode hung from vdd (pload), so their
source-gate voltage does not move with the supply. pload reaches them through a 300 kΩ
and 10 pF low-pass (53 kHz), which keeps the bias core's noise out of the ring, and a
switch shorts the resistor until the pump is enabled, so the bias wait and the band search
see a settled pload. Only gates hang on the filtered side: each band slice's loads sit on
pload for good, and a switch between vdd and the slice sets the band. The ring's tails take their gate from
a swing control: a replica of two cells' loads, driven by the same band bits and vtune,
whose tail an amplifier sets so that the replica drops 0.285 vdd, a ratio of two
resistors. The ring's swing therefore holds near 200 mV over the corners and crossings
instead of following the bias current. Each converter is a 600 µA differential pair into
300 Ω, AC-coupled into a self-biased inverter of 48/16 fins and an output inverter of
48/16 fins that drives its 32-fin sampling switch. The bias core and the swing control are
sized so that device mismatch moves the ring by a few percent (`make bias-mismatch`).

The IP holds 36.7 pF of capacitors in all (wire loads aside): 23.9 pF in the bias (CF
10 pF, CNQ 5 pF, the core's 2 × 3.2 pF and the bypasses), 9.3 pF in the loop filter, 1.7 pF
in the pump, 1.5 pF in the swing control and the converters' and detector's small
capacitors.

A start-up sequencer in the logic waits for the bias, searches the band by counting the
divider at the preset's three taps, trims the pump current from the band's gain at its lock
point, read from a quadratic through the three tap counts, closes the loop and declares lock from the running edge difference, the detector's
wide-pulse flag and two comparators on vctrl. The counts resolve the divide-by-two output
through a latch on the TSPC divider's state. A z-domain model fitted to the block benches
at each corner gives the loop's bandwidth, margin, spur, random jitter and cold start
(`doc/model.rst`).

## Results

Every figure in this section is from the clean-clone run of `.ci/run` on commit 081de98
(`signoff run signoff/pangolin.toml`, empty HOME, 8 cores, 45.7 minutes, 269.5
CPU-minutes) unless it names another run. It ended SIGNOFF OPEN with 32 of 35
specification items and the four planted faults caught in 178 s. The three rows that
missed are pending: the quadrature error, the lowest bandwidth and the flatness. The
figures are from the schematic at wire = 2. The `model` and `bandwidth` benches' figures
come from the z-domain model fitted to the schematic's block benches, and random jitter is
an estimate. The loop bench's lock figures, power and step error at tt and ss come from
the whole transistor loop. At ff they come from the two-run form's settling run, whose
ring and divider are behavioural and whose bias, detector, pump, filter and preset are
transistors (signoff/pending, `whole_loop_ff`); the whole loop's figures at ff, from
`make loop CORNER=ff`, are given below the tables. The `bandwidth` bench's rows run it at
ss devices and passives, 0.665 V and -40 C, a crossing that the locked corners do not
hold; its figures stand in the ss column, marked -40 C. The specification's limits are in
`signoff/pangolin.limits.toml`.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 4.0 GHz | 2.11 GHz | 2.00 GHz | 2.35 GHz | `vco` |
| highest frequency of band 15 | at least 5.0 GHz | 6.22 GHz | 5.23 GHz | 7.44 GHz | `vco` |
| smallest overlap of adjacent bands | at least 20% | 71.9% | 56.5% | 78.6% | `vco` |
| supply jitter, 10 mV pp at 100 MHz, worse of 4.0 and 5.0 GHz | at most 8 ps (stretch 4 ps) | 1.67 ps | 2.47 ps | 3.59 ps | `supply` |
| quadrature error, falling edges at the switches, seeds 1 to 10 at 4.0 and 5.0 GHz | at most 3 deg | 3.18 deg, not met | 2.24 deg | 3.94 deg, not met | `quadrature` |
| phase error over the last 20 cycles | at most 25 ps | 11.29 ps | 13.87 ps | 3.04 ps | `loop`: whole loop at tt and ss, settling run at ff |
| frequency error over the last 20 cycles | at most 500 ppm | -120.5 ppm | -132.4 ppm | -89.4 ppm | `loop`: whole loop at tt and ss, settling run at ff |
| power of the analog blocks | at most 20 mW at tt | 6.62 mW |  |  | `loop`, whole loop |
| model against the loop, phase-step response | at most 20% | 5.00% | 3.53% | 1.35% | `loop`: whole loop at tt and ss, settling run at ff |
| lowest bandwidth over every band, N and lock point, after trim, with the count's edge | at least 8 MHz | 9.67 MHz | 9.94 MHz | 7.37 MHz, not met | `model` |
| the same at ss devices, 0.665 V and -40 C | at least 8 MHz | | 10.47 MHz (-40 C) | | `bandwidth` |
| highest bandwidth, after trim, with the count's edge | at most 16 MHz | 14.22 MHz | 14.75 MHz | 14.97 MHz | `model` |
| the same at ss devices, 0.665 V and -40 C | at most 16 MHz | | 14.97 MHz (-40 C) | | `bandwidth` |
| lowest phase margin | at least 50 deg | 66.3 deg | 65.5 deg | 56.6 deg | `model` |
| the same at ss devices, 0.665 V and -40 C | at least 50 deg | | 65.4 deg (-40 C) | | `bandwidth` |
| reference spur, worst of N = 16, 18, 20 | at most -35 dBc | -47.4 dBc | -51.2 dBc | -40.6 dBc | `model` |
| random jitter, 10 kHz to 100 MHz, worst of N = 16, 18, 20 | at most 4 ps (stretch 3 ps) | 2.63 ps | 2.60 ps | 3.19 ps, stretch missed | `model`, estimate |
| cold start, reset release to lock, worst of N = 16, 18, 20 | at most 5 us | 4.25 us | 4.25 us | 4.25 us | `model`, the logic in Icarus around the plant |
| failed cases of the logic bench, bring-up program included | 0 | 0 of 89 | | | `logic`, once against plant files of every corner |
| output bits unknown after reset | 0 | 0 | | | `logic` |
| worst setup and hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 ps | 53.2 ps and 19.8 ps | | | `flow`, once |
| detailed-route violations of the routed logic | 0 | 0 | | | `flow` |

The project's own rows, from the same run:

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| least tuning gain over every band and the window, negative | at least 0.01 GHz/V | 0.63 GHz/V | 0.69 GHz/V | 0.42 GHz/V | `vco` |
| tuning gain's flatness over each half window | at most 15% | 27.4%, not met | 14.7% | 39.8%, not met | `vco` |
| nominal spacing, no mismatch | at most 1 deg | 0.23 deg | 0.13 deg | 0.39 deg | `vco` |
| centring of 4.0, 4.5 and 5.0 GHz in a band | at least 10% | 38.1% | 37.4% | 47.2% | `vco` |
| single-ended swing of a full cell, least and largest | 170 to 230 mV | 199 to 222 mV | 184 to 202 mV | 199 to 213 mV | `vco` |
| pump's gain in the transistor check, over Icp | 0.5 to 2 | 0.86 | 0.89 | 0.94 | `loop`: every cycle of the whole loop at tt and ss, the ten-cycle check at ff |
| cycles to spare after settling within 25 ps | at least 0 | 10 | 7 | 8 | `loop`: whole loop at tt and ss, settling run at ff |

The trim fits a quadratic through the band's three tap counts and takes its slope where
it meets the target, with a gain of 1090. The trimmed codes, the count's edge included,
run 42 to 106 at tt, 125 to 210 at ss, 14 to 76 at ff and 36 to 135 at ss devices and
-40 C, which keeps at least 36.8% of Icp to the bottom stop and 19.2% to the top, with a
step of 2.63% at ff's lowest code. The pump delivers 0.876 and 0.874, 0.918 and 0.872,
0.838 and 0.885 of Icp t at the lowest and highest of those codes at tt, ss and ff. At ff
the lowest bandwidth, 7.37 MHz, is N = 16 in band 7 at 0.512 V, next to the high tap,
where the tuning gain bends faster than the quadratic (signoff/pending, `bandwidth_low`).
The band that the search keeps reads 12.35 to 13.89, 12.09 to 14.75 and 12.68 to 13.38 MHz
at tt, ss and ff, and 12.77 to 13.93 MHz at ss devices and -40 C.

The loop bench starts in its band from the settled lock voltage with a 200 ps reference
lead, at the pump code that the logic's trim takes from the lock point's tap counts. At tt
and ss it runs the whole transistor loop at the default charge tolerance, with every
output to the logic loaded as the logic loads it and the wide flag's clear driven as the
logic drives it (design failures, "Whole loop stopped at refdrive: bare logic outputs").
The divider is released after 16 ns of the ring, and the run lasts until 26 cycles after
the model, started from the ring's frequency before the first reference edge, has settled
within 25 ps: 46 cycles at tt (band 9, code 54), settled at cycle 16 against the model's
17, and 31 at ss (band 13, code 181), settled at cycle 4 against the model's 5. Over every
cycle it counted 18 ring edges in each divider period, and the pump's gain read 0.86 and
0.89 of Icp. The model takes the ring's local gain, the run's start and the pump's charge
from the pump-pulse bench (`doc/model.rst`).

At ff the whole loop stops with a time step too small at the default charge tolerance, and
at the fine tolerance it takes about twice the CPU time, so CI keeps the two-run form
there. `make loop CORNER=ff` on commit 0b2e68e ran the whole loop at ff to its end at the
fine tolerance: 41 cycles, settled at cycle 15 (the model's 15), 10.8 ps and -197.1 ppm
over the last 20 cycles, 6.88 mW and 3.49% of step error, in 46.7 CPU-minutes. The same
commit's whole loop at tt at a 2 ps maximum step read, over the same 20 cycles, 12.17 ps
and -191.1 ppm against 11.76 ps and -188.1 ppm at 4 ps (bench notes, "Whole loop as the
loop bench").

The pump delivers 0.84 to 0.92 of Icp t into the filter within 50 ps of zero at the
trimmed codes' ends at every corner, against 0.46 to 0.86 before its slices were moved onto bypassed reference lines
and made denser (design failures, "Pump charge lost while vctrl moves"). Every loop that
the model builds for a row (bandwidth, margin, jitter, and the cold start's plant) takes
the delivered share measured at its corner and code. The pump-pulse bench still reads
4.77%, 5.17% and 6.78% either side of the middle at tt, ss and ff for leads and lags of 20
to 200 ps (commit 2bba1b9), against a 5% target, and the denser slices miss the pump's
window at two crossings. Every miss above and every part not built yet is in
`signoff/pending` with its reason.

The release check, `signoff run signoff/pangolin.toml --release` on commit ada2e92 (8
cores shared with other runs, 39 minutes and 175 CPU-minutes), ended SIGNOFF FAIL: 28 of
32 specification rows passed and all four planted faults were caught. The four rows that
fail, which a release may not leave open, are `quadrature_error` (6.97 deg at ff, 3.90
at tt), `bandwidth_low` (7.35 MHz at tt), `bandwidth_high` (17.23 MHz at ff) and
`tuning_gain_flatness` (39.6% at ff). Each has three or more recorded attempts in
`doc/design_failures.rst` and stands as a candidate for `out_of_reach`, which only the
locked limits can grant. The project's own open rows in `signoff/pending` remain open too.

The wire-load study (`make wireload` at ss and at ff, run on commit 698ce7d, whose design
is that of commit 081de98) leaves these rows within 10% of their limits at wire = 1 or 2: the
top of the range at ss (5.7% and 4.5%), the highest bandwidth at ss (3.1% at wire = 1) and
at ff (7.8% and 6.4%), the flatness at ss (3.2% and 2.2%), the least swing at ss (7.9% and
8.0%), the lowest bandwidth at ff at wire = 2 (7.9% short), the phase margin at ff (6.3% at
wire = 1) and the largest swing at ff (7.7% and 7.4%). At wire = 1 the lowest bandwidth at
ff falls to 6.19 MHz. At ff at wire = 1 the loop bench's settling run stopped with a time
step too small, so its rows have no figure there (signoff/pending, `wireload_ff_wire1`).

Random jitter is set by the ring's own noise (2.82 ps of the 3.19 at ff, with nswing 0.99,
pump 0.72, R1 0.68, R3 0.43 and pload 0.23 ps). The ring's share comes from a kick run whose
impulse sensitivity spreads by about 30% between lock points 0.4 mV apart (2.16 ps in a
`signoff sim` of the model bench at ff on commit ead2b52), so ff's figure over the 3 ps
stretch is listed in `signoff/pending` (`random_jitter_stretch_ff`). The datasheet, `doc/datasheet.rst`, holds the results at
every corner with each figure's source, the pins, registers and operating conditions, the
wire-load margins, the technique's comparison and its plots (tuning curves, lock
transients, phase noise by source, supply-ripple jitter and the quadrature spread over the
seeds), each made by `make datasheet` from the clean-clone run of `.ci/run` on commit
081de98, with `make wireload` at ss and ff and `make technique` at tt, ss and ff run on
commit 698ce7d, whose design is that of commit 081de98 (the wire-load tables name commit
a66ce5b, the head when they were written, which changed only documents).
The lock transient at ff there is the two-run form's settling run. The quadrature error is set by the ring cells' tails and loads, whose shares at ff
are about twice those at tt. The bandwidth's spread and the flatness come from the slvt
tuning devices near threshold at the high tap.

## Use

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the whole transistor loop at one corner through `signoff sim`, ff included: 16 ns of the ring started, then the loop from the lock voltage with a 200 ps reference lead until 26 cycles after the model has settled within 20 ps; its lock figures, power, transistor check and step error against the model |
| `make model CORNER=tt` | the z-domain model fitted to the block benches at one corner, then the whole transistor loop, which compares its step response with the model (`doc/model.rst`); the loop runs whatever the model's rows read, and the target ends with each bench's status (met, rows missed, or failed) and fails unless both are met |
| `make bandwidth-cold` | the `bandwidth` bench at ss devices, 0.665 V and -40 C with the ss passives, the point that its three rows take: the ring, pump and delivered-charge fits and the bandwidth and margin over every band and N that holds a target |
| `make loop-two-run CORNER=ff` | the two-run form that the loop bench runs at ff in CI: a settling run with a behavioural ring and divider, then ten cycles of the whole transistor loop |
| `make loop-half-step CORNER=tt` | the whole loop at a 2 ps maximum step, which backs the 4 ps step of the loop bench |
| `make test` | the Python packages if not yet installed, the unit tests, then `signoff run signoff/pangolin.toml` |
| `make vco CORNER=tt` | every band at seven points of the tuning window, with every load of the loop |
| `make supply CORNER=tt` | the supply ripple bench at 4.0 and 5.0 GHz |
| `make quadrature CORNER=tt` | the quadrature bench, ten mismatch seeds at 4.0 and 5.0 GHz |
| `make supply-dc CORNER=tt` | the ring's frequency against vdd at DC in bands 0, 8 and 15 |
| `make supply-step CORNER=tt` | the supply ripple bench with its ripple runs repeated at half the time step |
| `make quadrature-shares` | each device group's share of one spacing's sigma at ff (`CORNER=` for another), one device offset at a time at 4.0 and 5.0 GHz, eight runs at a time, with `shares.csv` in the run folder (bench notes, "Shares of one spacing's sigma at ff") |
| `make quadrature-settling CORNER=tt` | the quadrature seeds run for 26 ns, read early and after settling |
| `make diagnose-supply CORNER=tt` | the ring's supply sensitivity at DC and 100 MHz with pload, ntail and the tail currents held in turn |
| `make temperature` | every band at the centre tap at -40, 27 and 125 C, tt devices |
| `make loop-fine CORNER=tt` | the whole transistor loop with a charge tolerance of 1e-17 C, which `make loop` takes at ff |
| `make crossings` | each block's shortest bench at the four crossings of devices, supply, temperature and passives (`BLOCK=`, `CORNERS=` to narrow it) |
| `make logic` | the logic's cocotb bench around the behavioural plant, the bring-up program and the reset test |
| `make bringup` | the bring-up program's cases alone |
| `make plant-temperature` | every band at seven points at -40 and 125 C, tt devices, for the temperature plant files |
| `make plant-blocks` | the divider delay, detector reset and preset time constant at tt, ss and ff, and with tt devices at -40 and 125 C |
| `make plant-cases` | `make plant-blocks`, then the plant files in `tests/cases/` from its constants and the tuning runs |
| `make jitter CORNER=tt` | the random jitter estimate alone at N = 18, around a plain second-order loop, with its phase noise plot |
| `make pfd-wide CORNER=tt` | the detector's wide-pulse flag: threshold on both sides, a steady 50 ps offset, and the flag held to the logic's sample and cleared after it |
| `make pfd-wide-sample CORNER=ss` | the flag read by the logic's first flip-flop (the kit's, on refclk's fall) for up and dn leads of 0.3 and 1 ns |
| `make wide-thresholds` | `model/wide_thresholds.json`, the model's wide threshold at each corner, from the last `make pfd-wide` at tt, ss and ff |
| `make window CORNER=tt` | the window comparators' thresholds and response |
| `make div-state CORNER=tt` | the TSPC state capture against the edges counted from its waveforms, N = 16, 18, 20 |
| `make div-state-fast CORNER=ss` | the same at the top band's divide-by-two rate, every ratio |
| `make pload-leakage CORNER=ss` | a DC operating point of the ring in every band with pload's filter open, printing the leakage into the filtered side and the shift it makes; fails at 1 mV |
| `make dwell-check CORNER=ss` | bands 0, 8 and 15 of the tuning runs at the dwell and at twice it, printing the largest frequency move; fails over 0.05% |
| `make bias-mismatch CORNER=tt` | the ring at its 4.5 GHz band and vtune with seeds 1 to 10 of offsets on the bias and the swing control, together and apart, printing each frequency move |
| `make spacing-check` | the nominal spacing of band 8 at three points at tt against the `quadrature_nominal` limit, the converter fault's check |
| `make pump-unit` | the pump's unit times R1 over vdd at tt against its design value within 5%, the pump fault's check |
| `make flow` | the logic's flow bench, the stock OpenROAD flow from synthesis to detailed route in `build/flow/run` with the routed design timed at the slow and fast corners one at a time |
| `make flow-place` | the same flow to detailed placement alone, the floorplan fault's check |
| `make flow-layout` | `doc/logic_layout.png`, the routing layers of the last `make flow`, through KLayout's Python module in `$PYTHON_EXE` |
| `make phase-noise-plot CORNER=ff` | copies the phase noise by source at N = 18 from the newest model run at the corner to `doc/` |
| `make plots RUN="..."` | the lock transient and tuning curve PNGs of tt, ss and ff in `doc/` from a `signoff run`'s folder (`FOLDER=`, default `build/signoff/pangolin/spec`), each naming the run; with `TRANSIENTS=1 CORNERS=ff FOLDER=build/signoff/loop_ff/spec` the lock transient alone from `make loop` |
| `make pump-enable` | the pump's current after its enables at ss unless CORNER is given, references up with the bias and the steering at the close, codes 64 and 255, up and down: each first pulse within 1% of a settled pump's |
| `make preset-parked` | the preset bench at ss unless CORNER is given, as the model runs it and with the bias and the parked pump on vctrl: the taps held within 2 mV and the far step settled within 64 ns with the pump parked, and the shift that the pump makes |
| `make pump-pulse CORNER=tt` | the loop's detector, pump, filter and preset at the trimmed code and lock voltage, vctrl free, the charge into the filter for leads and lags of 20, 50, 100 and 200 ps against Icp t, its spread about the middle and the delivered share within 50 ps of zero |
| `make pump-delivery` | `model/pump_delivery.json`, each corner's delivered share for the plant files, from the last `make pump-pulse` at tt, ss and ff |
| `make tuning-step CORNER=tt` | vtune stepped by 10 mV either way at the lock point on the ring deck, the ring's own response read period by period for 10 ns |
| `make agreement CORNER=tt` | the model against a `make loop` run's waveforms (the whole loop's closed run, or the two-run form's settling run) and a pump-pulse run, without running the loop again |
| `make technique CORNER=tt` | the design's ring beside four equal full cells and four full cells loaded alike, band 9 at vtune 0.35 V, printing each ring's clk0 frequency, ring supply current, power, GHz per mW and the design's ratios, with `technique.json` in the run folder |
| `make wireload SCALE=2 CORNER=ss` | the `vco`, `supply`, `quadrature`, `model` and `loop` benches at one corner (default ss) at wire = 1 and at wire = SCALE side by side, then each row's figure and margin at both and the move; fails on any row that a run left without a figure |
| `make datasheet RUN="..."` | `doc/datasheet.rst` and its plots from the last `signoff run` in `build/signoff/pangolin`, which RUN names, with the tables that `make wireload` left at ss and ff and every `make technique` run |

The plant files in `tests/cases/` were written by `make plant-cases` on commit abeec11, with the block constants of `make plant-blocks` on that commit, each corner's delivered share from `model/pump_delivery.json` (the tt share serves the -40 and 125 C files) and 16 fixed pump units. No tuning runs were in that tree, so their curves are carried from the files written on commit 2c7f546 from the `vco` bench of the clean-clone run on commit 90e444e and from `make plant-temperature`, and the ring has not changed since (bench notes, "Plant and plant files").

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45, Icarus Verilog, gcc and Python 3 with numpy, scipy, matplotlib, pytest and
cocotb (`.ci/run` installs the Python packages), and for the logic's flow OpenROAD, Yosys
and OpenROAD-flow-scripts in `$FLOW_HOME`, which come with the machine. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
Every row not met yet, and every part not built yet, is listed with its reason in
`signoff/pending`. The design sweeps (`supply-dc`, `supply-step`, `quadrature-settling`,
`diagnose-supply`, `temperature`) run under the loop or supply bench's cells and print no
row of it, so `signoff sim` ends them with exit status 1 after printing their figures.

## CPU time

Every ngspice run has one thread. Every bench runs one ngspice at a time, except the loop
bench, whose fitted model's runs go beside its first-edge run and, at ff, whose settling
run and transistor check run side by side. Within one `signoff run` the vco bench's band
runs serve the lock points of the loop, quadrature and supply benches and the model bench's
fits, and the benches of a corner share those runs out (bench notes, "CI time"). A bench's
figure is its command's own count of its ngspice runs' CPU-minutes at one corner; it
includes the band runs that it took, so which bench of a corner shows them depends on the
order in which they started.

Machines of two kinds have run CI, one at about twice the other's CPU time for the same
decks: the faster kind, on which the runs on commits 199b0a0, be4bb20, dd95c60, ce458c0,
5562939, 8840730, 357b43d, 3d1fd23, e7fccd2 and 081de98 were made, and the slower kind, on
which the run on commit ab8d4f2 was made. The run on commit e7fccd2 is taken as the faster
kind from its band runs, 44 to 55 CPU-seconds each on the heavier ring, and its flow bench,
18.3 CPU-minutes on slightly larger logic against 13.6 to 14.2 on the faster kind before.

**Faster kind, clean-clone run on commit 081de98**, the quadratic trim, the model bench's
fits on the vco bench's band runs and the `bandwidth` bench at ss devices and -40 C: 45.7
minutes of wall time and 269.5 CPU-minutes (266.6 user, 2.9 system) on 8 cores of an AMD
EPYC machine, with the four faults caught in 178 s. Its first 15 minutes shared the cores
with three `make technique` runs (load about 9), and its band runs took 66 to 106
CPU-seconds each against 44 to 55 on commit e7fccd2, so the total is not a clean reading;
the machine is taken as the faster kind from its loop bench, 34.2, 27.7 and 30.3 against
33.1, 26.2 and 28.8. The model bench no longer repeats the bands that the vco bench runs
(20.1, 15.9 and 21.6 on commit e7fccd2), and the `bandwidth` bench adds one run.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 7.8 | 6.5 | 12.1 |
| `quadrature` | 17.8 | 17.3 | 14.3 |
| `supply` | 5.9 | 5.5 | 6.0 |
| `model`, with its two pump-pulse runs | 13.3 | 11.9 | 14.7 |
| `bandwidth`, at 0.665 V and -40 C | | 16.2, once | |
| `loop`: whole loop at tt and ss, two runs at ff at the fine charge tolerance | 34.2 | 27.7 | 30.3 |
| `logic` | 0.7, once | | |
| `flow`, on 2 cores, and the unit tests | about 27, once | | |

**Faster kind, clean-clone run on commit e7fccd2**, the eight-bit pump, KLU on the whole
loop, vco and pump enable decks, the quadrature bench at 2 ps: 42.8 minutes of wall time
and 258.7 CPU-minutes (256.1 user, 2.6 system) on 8 cores of an AMD EPYC machine, with the
four faults caught in 148 s. That is 25 CPU-minutes more than the run on commit 3d1fd23
(233.4), which was not split by run here. KLU takes about 0.85 of SPARSE's CPU on the whole
loop (bench notes, "KLU against SPARSE"), but the closed run at tt ran 47 cycles (43 on
commit 8840730), as the model's settling asks, and the eight-bit pump's pulse runs took 122
to 154 CPU-seconds each (119 on commit 0b2e68e).

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 7.4 | 7.1 | 11.5 |
| `quadrature` | 16.6 | 15.0 | 13.5 |
| `supply` | 5.9 | 5.1 | 5.6 |
| `model`, with its two pump-pulse runs | 20.1 | 15.9 | 21.6 |
| `loop`: whole loop at tt and ss, two runs at ff at the fine charge tolerance | 33.1 | 26.2 | 28.8 |
| `logic` | 0.7, once | | |
| `flow`, on 2 cores (10.7 minutes of wall time) | 18.3, once | | |

The same decks took 259.7 CPU-minutes in the clean-clone run on commit 6dfd0f4 (42.3
minutes) and 210.0 in the one on commit 2516ef7 (35.9 minutes, `CI=true`, SIGNOFF OPEN), on
the same machine, so one run's total moves by about a fifth; the per-bench split of the
last run was not read.

The tuning runs are shared out among the benches of a corner, so the vco, quadrature, model
and loop figures each hold some of them: 27 at tt (the folders band_ and fit_), 44 to 55
CPU-seconds each.

**Faster kind, clean-clone run on commit 357b43d**, with the logic's flow bench and the
floorplan fault: 27.0 minutes of wall time and 163.6 CPU-minutes (161.69 user, 1.92
system) on 8 cores of this session's machine, with the four faults caught in 124 s.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 4.0 | 3.0 | 6.5 |
| `quadrature` | 8.0 | 7.6 | 7.0 |
| `supply` | 4.1 | 3.8 | 4.2 |
| `model`, with its two pump-pulse runs | 9.6 | 9.1 | 9.9 |
| `loop`: whole loop at tt and ss, two runs at ff at the fine charge tolerance | 25.6 | 19.9 | 21.9 |
| `logic` | 0.7, once | | |
| `flow`, on 2 cores (8.6 minutes of wall time) | 14.2, once | | |

**Faster kind, clean-clone run on commit 8840730**, the whole loop at tt and ss: 27.2
minutes of wall time and 158.1 CPU-minutes (157.48 user, 0.59 system) on 8 cores, with the
three faults caught in 48 s.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 4.7 | 4.4 | 7.4 |
| `quadrature` | 9.5 | 7.7 | 7.1 |
| `supply` | 4.1 | 3.7 | 4.0 |
| `model`, with its two pump-pulse runs | 9.9 | 9.6 | 10.8 |
| `loop`: whole loop at tt and ss, two runs at ff at the fine charge tolerance | 27.1 | 21.6 | 23.0 |
| `logic` | 0.7, once | | |

Two earlier clean-clone runs of the same decks but for the logic's loads on the state bits
(1.6 fF, now 3.4 fF) printed the same figures at tt and ss: on commit 5562939 in 26.0
minutes and 149.3 CPU-minutes (loop bench 25.8, 20.5 and 21.4), and on commit dcfbf83 in
27.1 minutes and 155.4 CPU-minutes (loop bench 26.9, 21.3 and 23.6), on the same machine.
At ff the two-run form read 10.23 ps and -184.9 ppm there, against 10.22 ps and -184.1 ppm.

The loop bench's budget is 30 CPU-minutes a corner on this kind. At tt its runs took, on
commit 0b2e68e (`make loop`): the lock point's band runs 170 CPU-seconds and its check 8,
the local gain 14, the pump's curves 2, the pump-pulse run 119, the first-edge run (20 ns)
126 and the closed run (189.5 ns, 43 cycles) 1086. The closed run repeats
the first-edge run's first 17 ns, and the pump-pulse run's step cannot be lengthened
(design failures, "Pulse deck at a longer step").

**Faster kind, clean-clone run on commit dd95c60**, before the whole loop, with the
mended pump: 23.2 minutes and 142 CPU-minutes (141.4 user, 0.6 system). A second run on
commit ce458c0 (a shared helper, comments and docs after dd95c60) printed the same
figures in 25.2 minutes and 153 CPU-minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 4.0 | 3.1 | 6.5 |
| `quadrature` | 8.2 | 7.7 | 7.2 |
| `supply` | 4.3 | 3.9 | 4.2 |
| `model`, with its two pump-pulse runs | 9.9 | 9.4 | 10.4 |
| `loop`, two runs, tt and ff at the fine charge tolerance | 21.7 | 14.6 | 23.6 |
| `logic` | 0.7, once | | |

**Faster kind, clean-clone run on commit be4bb20**, the same decks as ab8d4f2 below: 16.7
minutes and 112 CPU-minutes (111.9 user, 0.5 system), its 48 band runs 33 to 52
CPU-seconds each against 70 to 98 on the slower kind.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 3.8 | 2.9 | 6.2 |
| `quadrature` | 7.9 | 7.4 | 6.7 |
| `supply` | 4.1 | 3.5 | 3.7 |
| `model` | 5.1 | 4.9 | 5.3 |
| `loop`, two runs | 13.5 | 13.7 | 20.9 |
| planted faults | 37 s of wall time in all | | |

**Slower kind, clean-clone run on commit ab8d4f2**, on 8 cores loaded throughout: 36.5
minutes (2193 s) and 253 CPU-minutes.

| bench | tt | ss | ff |
|---|---|---|---|
| `vco` | 10.0 | 8.9 | 15.6 |
| `quadrature` | 19.0 | 16.3 | 15.0 |
| `supply` | 8.7 | 7.7 | 8.0 |
| `model` | 9.9 | 9.5 | 9.5 |
| `loop`, two runs | 31.7 | 31.9 | 45.5 |
| `logic` | 1.7, once | | |
| planted faults (three short checks) | 61 s of wall time in all | | |

The plan's budget is now 100 CPU-minutes on the faster kind, so that CI lands within 120
minutes on two cores of the slower kind (plan, "Benches and figures"), with the loop bench
at 30 a corner. The run on commit 081de98 took 269.5 and the loop bench 34.2 at tt, so
both are missed, and the slower kind would take about twice that; no run was cut to hide
it (signoff/pending, `ci_cpu_budget`).

| other target | CPU-minutes | measured in |
|---|---|---|
| `make spacing-check`, `make pump-unit` | 0.9 and 0.3 | tt |
| `make pump-enable` | 2.5 a corner | tt, ss and ff, commit 2bba1b9 |
| `make preset-parked` | 4.1 | ss, commit 68fab6f, beside `make wireload` |
| `make flow`, `make flow-place` | 14.5 to 17.0 (8.7 to 10.1 minutes on 2 cores), and 2.3 | commits 8ee816c and a7fe914, this session's machine, shared |
| `make loop` (the whole loop) | 25.3 at tt, 20.1 at ss, 46.7 at ff (fine charge tolerance) | commit 0b2e68e, faster kind |
| `make loop-half-step` | 38.6 | tt, commit 0b2e68e, faster kind |
| `make loop-two-run` | 20.8 | ff, commit 2c4196a, faster kind |
| `make loop-fine` | 45 to 47 | tt and ff, before the swing control |
| `make crossings` | 239 for every block at the four crossings | the runs in the bench notes, "Crossings" |
| `make temperature` | 9.9 | tt |
| `make jitter` | 4.2 to 5.4 | tt, ss and ff, before the pload filter was taken out |
| `make pfd-wide` | 8.2 at tt, about 7 and 9 at ss and ff (wall time) | tt, ss and ff |
| `make pfd-wide-sample` | 4.1 and 4.0 | ss and ff |
| `make diagnose-supply` | 73.6 | tt, on the first ring |
| `make pload-leakage` | 0.6 | ss, two workers |
| `make dwell-check` | 10.9 (ss), 12.4 (tt) | at a 0.9 ns read, before the read grew to 1.2 ns |
| `make bias-mismatch` | 19 to 22 | tt and ss, with its lock search at ss |
| `make plant-temperature` | about 15 minutes of wall time on two workers | tt |
| `make technique` | 7.6 at tt, 7.1 at ss, 8.1 at ff, three runs side by side beside a clean-clone run | commit 698ce7d |
| `make bandwidth-cold` | 14.2, fits at a 4 ps step | commit ead2b52 |
| `make wireload` | 88 at ss (22 minutes of wall time), 115 at ff (31 minutes, the machine shared), both loads at once | commits 0b11f27 and 0907374, faster kind |

## Layout

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block (the window comparators and the TSPC state capture among them), and the levels `vco.sp`, `divider.sp`, `pll.sp` |
| `bench/` | ngspice decks; `bench/behavioural/` holds the behavioural loop used before the transistor loop |
| `model/` | Python that runs the decks at a corner and measures them, the loop's equations (`loopeq.py`), the fits and figures of the model bench, the random jitter estimate, the pump trim's arithmetic (`trim.py`) and the logic's behavioural plant |
| `rtl/` | the control logic in SystemVerilog, its cocotb bench (`rtl/tb/`) and the bench's runner |
| `flow/` | the logic's OpenROAD flow configuration and SDC, the flow bench, its timing script and the layout plot |
| `firmware/` | the bring-up program and its HAL for the bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the plant files in `tests/cases/`, and `tests/faults/` the planted faults |
| `doc/` | design review, design failures, bench notes and the loop model's notes |
