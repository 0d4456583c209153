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

RESULTS_TABLE

## Use

| command | what it does |
|---|---|
| `make loop CORNER=tt` | the whole loop on transistors at one corner, through `signoff sim` |
| `make test` | the unit tests, then `signoff run signoff/pangolin.toml` |
| `make supply-dc CORNER=tt` | the ring's frequency against vdd at DC in bands 0, 9 and 15 |

The project needs `signoff`, the sign-off command installed on this machine, with
ngspice 45 and Python 3 with numpy and pytest (`.ci/run` installs the Python packages).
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
