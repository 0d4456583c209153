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

```
 ref ──► PFD ──up/dn──► pump ──► filter (to vdd) ──vtune──► ring: 4 cells, 16 bands ──► 4 × cml2cmos ──► clk0 clk90 clk180 clk270
          ▲                        ▲ preset: 3 taps                │ cell 4 (cell 2 carries a matched dummy)
          └──── tspc ÷8/9/10 ◄── cml2cmos ◄── cml ÷2 ◄────────────┘
 bias (constant-gm, K = 16, weak inversion) ──► pload diode ──► 300 kΩ / 10 pF low-pass ──► the ring's triode loads (gates only)
                                       ──► ntail ──► swing control (load replica + amplifier) ──► nswing: ring tails
                                       ──► nbias: pump's amplifier, ÷2, converters
 pump unit: 2/7 vdd across a resistor of the filter's kind, Icp = (24 + code) units, code 0 to 127
 logic (rtl/, on refclk) ◄── wide flag (PFD), vlow/vhigh (window comparators on vctrl), div_phase (TSPC state latch)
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
divider at the preset's three taps, trims the pump current from the band's measured gain,
closes the loop and declares lock from the running edge difference, the detector's
wide-pulse flag and two comparators on vctrl. The counts resolve the divide-by-two output
through a latch on the TSPC divider's state. A z-domain model fitted to the block benches
at each corner gives the loop's bandwidth, margin, spur, random jitter and cold start
(`doc/model.rst`).

## Results

The quiet load bias, the resized bias, converters and tuning loads, and the quadrature read
at the sampling instant came after the run in the table below. Their clean-clone run, on
commit b88df33, was stopped after 50 minutes, when the whole loop at tt had already stopped
with a time step too small at a reference edge and the quadrature bench at ff at one seed's
start (Design failures). What it printed before then, from the schematic:

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| range (GHz) | 2.16 to 6.41 | 2.05 to 5.40 | 2.40 to 7.65 | `vco` |
| smallest overlap | 70.6% | 55.9% | 77.3% | `vco` |
| centring margin | 43.8% | 38.5% | 39.9% | `vco` |
| swing (mV) | 207 to 223 | 191 to 207 | 203 to 215 | `vco` |
| flatness | 27.0% | 14.5% | 39.6% | `vco` |
| nominal spacing, rising edges | 0.48 deg | 0.37 deg | 0.99 deg | `vco` |
| quadrature error, falling edges at the switches, seeds 1 to 10 | 3.95 deg, not met | 2.84 deg | stopped at seed 7 | `quadrature` |

The two stops are mended on the commits after it (the reference through 100 Ohm, the
quadrature deck's 0.2 V kick), and no whole run has been made since. On commit 7f3e124,
`signoff sim` at ff gave a quadrature error of 6.72 deg over all 10 seeds and, from the
model bench, random jitter of 3.57 ps (an estimate: ring 3.07, nswing 1.51, pump 0.51,
pload 0.28 ps), a cold start of 3.43 us, 57.9 deg of margin, a spur of -47.8 dBc and a
bandwidth of 7.96 to 16.22 MHz, which misses 16 MHz (Design failures). The supply and loop
figures of the new design and the model at tt and ss are not known yet.

Every figure below is from one clean-clone run of `.ci/run` (`signoff run
signoff/pangolin.toml`, on commit 945f570), which runs each bench at each corner, unless
the row says otherwise. Figures of the `model` bench come from the z-domain model fitted
to the schematic's block benches at that corner, and random jitter is an estimate. The
specification's limits are in `signoff/pangolin.limits.toml`.

| figure | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lowest frequency of band 0 | at most 4.0 GHz | 2.50 GHz | 2.43 GHz | 2.70 GHz | `vco`, schematic |
| highest frequency of band 15 | at least 5.0 GHz | 6.58 GHz | 6.01 GHz | 7.36 GHz | `vco`, schematic |
| smallest overlap of adjacent bands | at least 20% | 64.3% | 41.3% | 73.6% | `vco`, schematic |
| supply jitter, 10 mV pp at 100 MHz, worse of 4.0 and 5.0 GHz | at most 8 ps (stretch 4 ps) | 1.19 ps | 2.06 ps | 1.38 ps | `supply`, schematic |
| quadrature error, seeds 1 to 10 at 4.0 and 5.0 GHz | at most 3 deg | 11.3 deg, not met | 11.9 deg, not met | 13.8 deg, not met | `quadrature`, schematic |
| phase error over the last 20 cycles | at most 25 ps | 12.1 ps | 9.52 ps | 5.45 ps (settling run) | `loop`, schematic |
| frequency error over the last 20 cycles | at most 500 ppm | -111 ppm | -79.5 ppm | not printed (see below) | `loop`, schematic |
| power of the analog blocks | at most 20 mW at tt | 3.95 mW | | | `loop`, schematic |
| model against the transistor loop, phase-step response | at most 20% | 13.2% | 36.2%, not met | 26.0% (settling run), not met | `loop`, model and schematic |
| lowest bandwidth over every band, N and lock point, after trim | at least 8 MHz | 7.97 MHz, not met | 10.89 MHz | 8.72 MHz | `model` |
| highest bandwidth, after trim | at most 16 MHz | 13.88 MHz | 13.03 MHz | 15.37 MHz | `model` |
| lowest phase margin | at least 50 deg | 65.0 deg | 66.6 deg | 59.3 deg | `model` |
| reference spur, worst of N = 16, 18, 20 | at most -35 dBc | -54.3 dBc | -55.8 dBc | -48.1 dBc | `model` |
| random jitter, 10 kHz to 100 MHz, worst of N = 16, 18, 20 | at most 4 ps (stretch 3 ps) | 30.7 ps, not met | 18.4 ps, not met | 33.2 ps, not met | `model`, estimate |
| cold start, reset release to lock, worst of N = 16, 18, 20 | at most 5 us | 3.43 us | 3.43 us | 3.43 us | `model`, the logic in Icarus around the plant |
| failed cases of the logic bench, bring-up program included | 0 | 0 of 43 | | | `logic`, once against plant files of every corner |
| output bits unknown after reset | 0 | 0 | | | `logic` |
| flow slack and routing | the specification's | not built yet | | | none |

The loop starts in its band from the settled lock voltage with a 200 ps reference lead,
at the pump code that the logic's trim takes from the lock point's tap counts (32 at tt,
114 at ss). It settles within 25 ps in 28 cycles at tt and 24 at ss, with 7 and 11 of
its 55 cycles to spare. At ff the bench runs the specification's two-run substitute. Its
settling run, with a behavioural ring and divider fitted at ff, settled in 20 cycles. Its
ten-cycle transistor check then stopped with "timestep too small" at the reference
driver, so the bench printed no figure at ff. The same check deck runs through at a 2 ps
step (9 divider periods of 18 ring periods, a 19 ps lead corrected to -8 ps), and the
check now uses that step, on commit b1e5207, after this run (Design failures). That run
ended SIGNOFF FAIL on the ff loop rows and on the lowest bandwidth at tt, which now has a
pending row. All three planted faults were caught. The run took 61 minutes of wall time
on 8 cores, over the 60-minute limit, mostly in the model bench and its fault's reruns.

The random jitter estimate is dominated by noise on pload, the ring loads' bias. A
100 kOhm low-pass on pload brought it to 3.6, 3.1 and 4.3 ps (clean-clone run on commit
1135e83), but it also cut the band overlap at ss to 16.3%, so it was taken out again. The
lowest bandwidth at tt is 0.4% under 8 MHz, at a lock point near the high tap where the
tuning gain falls below the average that the trim measures. The project's own rows hold
at every corner for the sign of the tuning gain, the centring of 4.0, 4.5 and 5.0 GHz in
a band (at least 34% deep), the phase spacing without mismatch (at most 0.46 deg) and the
swing (188 to 220 mV against 170 to 230 mV). The gain's flatness is not met at tt and ff
(26.5 and 38.9% against 15%), and the quadrature error comes from the converters'
self-biased first inverter. Every open row and part is in `signoff/pending`, with its
reason.

## Use

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the loop bench at one corner through `signoff sim`: the settling run with a behavioural ring and divider, then ten cycles of the whole transistor loop |
| `make loop-whole CORNER=tt` | the whole transistor loop for 55 cycles or more, which the loop bench no longer runs, because its closed run at tt had not finished in 47 minutes |
| `make model CORNER=tt` | the z-domain model fitted to the block benches at one corner, then the loop bench, which compares its step response with the model (`doc/model.rst`) |
| `make test` | the unit tests, then `signoff run signoff/pangolin.toml` |
| `make vco CORNER=tt` | every band at seven points of the tuning window, with every load of the loop |
| `make supply CORNER=tt` | the supply ripple bench at 4.0 and 5.0 GHz |
| `make quadrature CORNER=tt` | the quadrature bench, ten mismatch seeds at 4.0 and 5.0 GHz |
| `make supply-dc CORNER=tt` | the ring's frequency against vdd at DC in bands 0, 8 and 15 |
| `make supply-step CORNER=tt` | the supply ripple bench with its ripple runs repeated at half the time step |
| `make quadrature-settling CORNER=tt` | the quadrature seeds run for 26 ns, read early and after settling |
| `make diagnose-supply CORNER=tt` | the ring's supply sensitivity at DC and 100 MHz with pload, ntail and the tail currents held in turn |
| `make temperature` | every band at the centre tap at -40, 27 and 125 C, tt devices |
| `make loop-fine CORNER=ff` | the whole transistor loop with a charge tolerance of 1e-17 C, which the closed run at ff needs |
| `make crossings` | each block's shortest bench at the four crossings of devices, supply, temperature and passives (`BLOCK=`, `CORNERS=` to narrow it) |
| `make logic` | the logic's cocotb bench around the behavioural plant, the bring-up program and the reset test |
| `make bringup` | the bring-up program's cases alone |
| `make plant-temperature` | every band at seven points at -40 and 125 C, tt devices, for the temperature plant files |
| `make plant-cases` | the plant files in `tests/cases/` from the tuning runs |
| `make jitter CORNER=tt` | the random jitter estimate alone at N = 18, around a plain second-order loop, with its phase noise plot |
| `make pfd-wide CORNER=tt` | the detector's wide-pulse flag: threshold on both sides and a steady 50 ps offset |
| `make window CORNER=tt` | the window comparators' thresholds and response |
| `make div-state CORNER=tt` | the divider phase latch against the edges counted from its waveforms, N = 16, 18, 20 |
| `make pload-leakage CORNER=ss` | a DC operating point of the ring in every band with pload's filter open, printing the leakage into the filtered side and the shift it makes; fails at 1 mV |
| `make dwell-check CORNER=ss` | bands 0, 8 and 15 of the tuning runs at the dwell and at twice it, printing the largest frequency move; fails over 0.05% |
| `make bias-mismatch CORNER=tt` | the ring at its 4.5 GHz band and vtune with seeds 1 to 10 of offsets on the bias and the swing control, together and apart, printing each frequency move |
| `make spacing-check` | the nominal spacing of band 8 at three points at tt against the `quadrature_nominal` limit, the converter fault's check |
| `make pump-unit` | the pump's unit times R1 over vdd at tt against its design value within 5%, the pump fault's check |
| `make phase-noise-plot CORNER=ff` | copies the phase noise by source at N = 18 from the newest model run at the corner to `doc/` |
| `make plots CORNER=tt` | the lock transient and tuning curve PNGs in `doc/` from the last `make loop` and `make vco` |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45, Icarus Verilog, gcc and Python 3 with numpy, scipy, matplotlib, pytest and
cocotb (`.ci/run` installs the Python packages). `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off.
Every row not met yet, and every part not built yet, is listed with its reason in
`signoff/pending`. The design sweeps (`supply-dc`, `supply-step`, `quadrature-settling`,
`diagnose-supply`, `temperature`) run under the loop or supply bench's cells and print no
row of it, so `signoff sim` ends them with exit status 1 after printing their figures.

## CPU time

Every ngspice run has one thread. The `vco` bench and the ring searches run two at a
time, and the other benches one at a time, because `signoff run` starts every bench at
every corner at once and the closed loops must keep a core each. Minutes are CPU-minutes
at one corner, from the schematic.

| bench | CPU-minutes | measured in |
|---|---|---|
| `vco` | 13 | `signoff sim` of the bench at tt, ss and ff, with the swing control |
| `supply` | 20 | `signoff sim` of the bench at tt, with the swing control |
| `quadrature` | 15.5 | `make quadrature CORNER=tt`, on the first ring |
| `model` | 14.2 (tt), 11.7 (ss), 15.5 (ff) | the clean-clone run on commit 945f570, two workers |
| `loop`, whole loop at tt and ss | 26.6 (tt), 27.3 (ss) | `signoff sim` of the bench, with the swing control |
| `loop` at ff, two runs | 22.1 | `signoff sim` of the bench at ff |
| whole `signoff run`, 8 cores | 61 minutes of wall time (spec rows 2480 s, faults 1205 s), over the 60-minute limit | the clean-clone run on commit 945f570 |
| `make loop-fine` | 45 to 47 | tt and ff, before the swing control |
| `make crossings` | 239 for every block at the four crossings | the runs in the bench notes, "Crossings" |
| `make temperature` | 9.9 | tt |
| `make jitter` | 4.2 to 5.4 | tt, ss and ff, before the pload filter was taken out |
| `make pfd-wide` | 6 | tt |
| `make diagnose-supply` | 73.6 | tt, on the first ring |
| `logic` | 0.5 | `signoff sim` of the bench, run L1 in the bench notes |
| `make plant-temperature` | about 15 minutes of wall time on two workers | tt |

## Layout

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block (the window comparators and the divider phase latch among them), and the levels `vco.sp`, `divider.sp`, `pll.sp` |
| `bench/` | ngspice decks; `bench/behavioural/` holds the behavioural loop used before the transistor loop |
| `model/` | Python that runs the decks at a corner and measures them, the loop's equations (`loopeq.py`), the fits and figures of the model bench, the random jitter estimate, the pump trim's arithmetic (`trim.py`) and the logic's behavioural plant |
| `rtl/` | the control logic in SystemVerilog, its cocotb bench (`rtl/tb/`) and the bench's runner |
| `firmware/` | the bring-up program and its HAL for the bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the plant files in `tests/cases/`, and `tests/faults/` the planted faults |
| `doc/` | design review, design failures, bench notes and the loop model's notes |
