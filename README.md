# pangolin-quad

pangolin-quad is the sampling clock of a four-way time-interleaved ADC on ASAP7. It is
an integer-N charge-pump PLL that makes 4.0, 4.5 or 5.0 GHz from a 250 MHz reference
(N = 16, 18 or 20) with a 12.5 MHz loop bandwidth. Its oscillator is a pseudo two-stage
ring: four differential CML cells, the odd cells scaled down by r = 2 and buffers on the
even cells only, after *A design and analysis of pseudo 2-stage ring CMOS VCO for 1.8-GHz
frequency synthesizer* (Section III). The two even cells give four phases 90 degrees apart,
each through its own CML-to-CMOS converter into one ADC sampling switch. The supply is
0.70 V within 5% over -40 to 125 C. It is a pre-layout design on the kit's predictive
models, and every figure below is from the schematic.

```
 ref ──► PFD ──up/dn──► pump ──► filter (to vdd) ──vtune──► ring: 4 cells, 16 bands ──► 4 × cml2cmos ──► clk0 clk90 clk180 clk270
          ▲                        ▲ preset: 3 taps                │ cell 4 (cell 2 carries a matched dummy)
          └──── tspc ÷8/9/10 ◄── cml2cmos ◄── cml ÷2 ◄────────────┘
 bias (PMOS constant-gm, with start-up) ──► pump, ring tails and band loads, ÷2, converters
```

## Results

Figures are from the schematic at the typical corner (tt: 0.70 V, 27 C) unless a row
says otherwise. The loop figures come from `make loop CORNER=tt`, which runs the whole loop
on transistors at N = 18 from the lock voltage with a 200 ps reference lead for 100
reference cycles, and are read over the last 20 cycles.

| figure | limit | value | run |
|---|---|---|---|
| phase error at the detector | at most 25 ps | 6.5 ps | `make loop CORNER=tt` |
| oscillator frequency error | at most 500 ppm | -0.29 ppm | `make loop CORNER=tt` |
| power of the analog blocks | at most 20 mW | 3.68 mW | `make loop CORNER=tt` |
| lock at ss and ff | as at tt | not met: no band holds 4.5 GHz at ss (top 4.41 GHz), and the tuning deck's operating point does not converge at ff | `signoff run` |
| band range at tt | 4.0 to 5.0 GHz at every corner | 2.50 to 6.24 GHz at tt, no sign-off bench yet | `make supply-dc CORNER=tt` |
| supply jitter, 10 mV pp at 100 MHz | at most 8 ps (stretch 4 ps) at every corner | not met: 9.58 ps at 4.0 GHz and 8.83 ps at 5.0 GHz at tt, not run at ss and ff | `make supply CORNER=tt` |
| range, overlap, quadrature, random jitter, spur, bandwidth, phase margin, cold start, model agreement | the specification's | not built yet | none |
| quadrature error at the sampling switches, seeds 1 to 10 at 4.0 and 5.0 GHz | at most 3 degrees | not met: 13.6 degrees at tt (seed 4, 5.0 GHz), set by the converters' first inverter. Not run at ss and ff | `make quadrature CORNER=tt` |
| range, overlap, supply jitter, random jitter, spur, bandwidth, phase margin, cold start, model agreement | the specification's | not built yet | none |
| logic bench, reset test, flow slack and routing | the specification's | not built yet | none |

The loop settles to within 25 ps in 34 cycles, after a 124 ps overshoot, and holds a
static offset of -6.4 ps ([lock transient](doc/lock_transient_tt.png), [tuning curve of
band 9](doc/tuning_tt.png), both made by `make plots` from that run). The whole loop at tt
takes about 50 CPU-minutes on one core, 45 of them in the 400 ns closed-loop run, which is
over the 30 minutes a corner that the sign-off flow aims at. Every open row and part is in
`signoff/pending`.

## Use

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors at one corner, through `signoff sim` |
| `make test` | the unit tests, then `signoff run signoff/pangolin.toml` |
| `make supply CORNER=tt` | the supply ripple bench at 4.0 and 5.0 GHz, through `signoff sim` |
| `make supply-dc CORNER=tt` | the ring's frequency against vdd at DC in bands 0, 9 and 15 |
| `make supply-step CORNER=tt` | the supply ripple bench with its ripple runs repeated at half the time step |
| `make quadrature CORNER=tt` | the quadrature bench, ten mismatch seeds at 4.0 and 5.0 GHz |
| `make quadrature-settling CORNER=tt` | the same seeds run for 26 ns, read early and after settling |
| `make diagnose-supply CORNER=tt` | the ring's supply sensitivity at DC and 100 MHz with pload, nbias and the tail currents held in turn |
| `make plots CORNER=tt` | the lock transient and tuning curve PNGs in `doc/` from the last `make loop` |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45 and Python 3 with numpy, matplotlib and pytest (`.ci/run` installs the Python packages).
`signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. Every
row not met yet, and every part not built yet, is listed with its reason in
`signoff/pending`.

## Layout

| folder | contents |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block, and the levels `vco.sp`, `divider.sp`, `pll.sp` |
| `bench/` | ngspice decks; `bench/behavioural/` holds the behavioural loop used before the transistor loop |
| `model/` | Python that runs the decks at a corner and measures them |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement code |
| `doc/` | design review, design failures and bench notes |
