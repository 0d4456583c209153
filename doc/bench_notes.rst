Bench notes
===========

Every figure here is from the schematic (no layout exists) and names the run that made
it. Block decks in ``bench/`` include ``corner.spice`` and ``cells.spice`` from their run
folder. The runs marked "by hand" were made outside ``signoff`` with the corner's header,
the blocks' files and fixture bias where the note says so. Only the quadrature bench
uses mismatch seeds, and only it was run with ``wire=2``, the locked corners' value.

Behavioural loop
----------------
``python3 bench/behavioural/check.py`` closes the loop on behavioural blocks (detector,
pump, ring and divider) around the filter in ``ip/filter.sp``, with 100 uA, -2 GHz/V and
N = 18, from a 200 ps reference lead.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cycles to settle within 25 ps
     - 17
   * - overshoot
     - 40.8 ps (20.4%)
   * - largest phase error, last 20 cycles
     - 0.26 ps
   * - frequency error, last 20 cycles
     - -0.76 ppm

Whole loop on transistors
-------------------------
``make loop CORNER=tt`` first runs ``bench/vco_tune.sp`` for every band at vtune = vdd/2,
picks the band nearest 4.5 GHz, and sweeps it over the window. Band 9 holds 4.5 GHz.

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - 0.15
     - 0.25
     - 0.35
     - 0.45
     - 0.55
   * - band 9 (GHz)
     - 5.020
     - 4.727
     - 4.476
     - 4.328
     - 4.278

The bands step by 0.20 GHz at vdd/2, from 2.655 GHz (band 0) to 5.665 GHz (band 15), so
band 9's 0.74 GHz reach overlaps its neighbours by about 70%. The tuning gain falls from
-2.9 GHz/V at the low end of the window to -0.5 GHz/V at the high end.

The lock voltage from that curve is 0.3404 V. ``bench/loop.sp`` then runs once with the
reference held low to time the first divider edge after the reset and the fixture's
delay, and once closed for 100 reference cycles.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - first phase error
     - 200.1 ps
   * - largest phase error, last 20 cycles
     - 6.49 ps
   * - frequency error, last 20 cycles
     - -0.29 ppm
   * - power, last 20 cycles
     - 3.68 mW
   * - overshoot
     - -123.6 ps at cycle 11
   * - cycles to settle within 25 ps
     - 34

The phase errors are read at the 20 reference edges 80 to 99. The frequency is read from
clk0's rising edges between a quarter cycle before edge 80 and a quarter cycle after edge
100 (20.5 cycles), and the power over 20.25 cycles from a quarter cycle before edge 80.
The windows are a fraction of a cycle longer than the last 20 cycles. In lock that moves
neither figure visibly, but the windows should be trimmed to exactly 20 cycles with the
next change to the loop script.

The overshoot is 62% against the behavioural loop's 20%, so the transistor loop has less
phase margin than the filter was set for. The tuning gain at the lock point is steeper
than the -2 GHz/V used to set the filter, and the model fit will show by how much. The
slow tail from cycle 30 on has a time constant near 100 ns. The bias's pload node (10 pF
and 13 kOhm, about 130 ns) is the likely source, which has not been checked yet.

Ring against vdd at DC
----------------------
``make supply-dc CORNER=tt`` runs ``bench/vco_tune.sp`` with vdd moved by plus and minus
10 mV and vtune held from vdd, as the filter holds it. The figure is the fractional
frequency change per volt.

.. list-table::
   :header-rows: 1

   * - band
     - vtune
     - frequency (GHz)
     - sensitivity (/V)
   * - 0
     - 0.15 V
     - 3.141
     - 2.39
   * - 0
     - 0.55 V
     - 2.499
     - 2.57
   * - 9
     - 0.15 V
     - 5.029
     - 2.85
   * - 9
     - 0.55 V
     - 4.288
     - 3.04
   * - 15
     - 0.15 V
     - 6.236
     - 2.98
   * - 15
     - 0.55 V
     - 5.462
     - 3.33

A hand run of band 9 at 0.55 V with pload held 0.595 V below vdd gave 1.18 /V.

Divide-by-two over the bands
----------------------------
``bench/div2.sp`` by hand: the ring with its converters and switch loads drives the
divide-by-two on cell 4 and its dummy on cell 2. pload was a 0.10 V fixture and nbias came
from a 40 uA diode fixture.

.. list-table::
   :header-rows: 1

   * - corner
     - band, vtune
     - input (GHz)
     - ratio
     - output swing (V)
     - common mode (V)
   * - tt
     - 0, 0.15 / 0.55 V
     - 3.35 / 2.60
     - 2.00
     - 0.43 / 0.44
     - 0.50 / 0.51
   * - tt
     - 15, 0.15 / 0.55 V
     - 6.68 / 5.89
     - 2.00
     - 0.42 / 0.43
     - 0.50
   * - ss
     - 0, 0.15 / 0.55 V
     - 2.13 / 1.89
     - 2.00
     - 0.42
     - 0.45 / 0.47
   * - ss
     - 15, 0.15 / 0.55 V
     - 3.94 / 3.71
     - 2.00
     - 0.41
     - 0.46
   * - ff
     - 0, 0.15 / 0.55 V
     - 5.59 / 4.91
     - 2.00
     - 0.35 / 0.36
     - 0.57
   * - ff
     - 15, 0.15 / 0.55 V
     - 10.85 / 10.29
     - 2.00
     - 0.30 / 0.32
     - 0.57

The same runs show the ring's spread: with this fixture bias no band reaches 4.0 GHz at ff
or 5.0 GHz at ss. With the bias block, the tuning runs of ``signoff run`` at ss give 2.18 GHz
(band 0 at mid-window) to 4.41 GHz (band 15 at vtune 0.15 V), so no band holds 4.5 GHz
there, and at ff the tuning deck's operating point does not converge.

Converter
---------
``bench/cml2cmos.sp`` by hand, clk0 on the sampling switch fixture, same fixture bias.

.. list-table::
   :header-rows: 1

   * - corner
     - input (GHz)
     - duty (%)
     - rise / fall (ps)
     - current (uA)
   * - tt
     - 2.61 to 6.70
     - 50.2 to 50.5
     - 9.1 to 9.3 / 7.3 to 7.7
     - 301 to 313
   * - ss
     - 1.89 to 3.94
     - 50.2 to 50.7
     - 13.4 to 14.5 / 9.9 to 11.6
     - 272 to 286
   * - ff
     - 4.91 to 10.85
     - 50.4 to 51.7
     - 7.2 to 7.4 / 6.0 to 6.2
     - 321 to 333

TSPC divider
------------
``bench/div_tspc.sp`` by hand. Every ratio was correct at 2.0, 2.25, 2.5 and 3.6 GHz at
tt, ss and ff, and at 5.45 GHz at ff. The output is low through reset, and its duty is
50%, 55.5% and 60% at 8, 9 and 10. The whole divider path draws 922 uA at tt.

Pump
----
``bench/pump.sp`` by hand with the bias block. Currents in uA at vctrl of 0.15 V, vdd/2
and vdd - 0.15 V.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - up (sink)
     - down (source)
   * - tt
     - 0
     - 59.9 / 60.8 / 61.1
     - 60.6 / 60.1 / 59.0
   * - tt
     - 32
     - 99.7 / 101.3 / 101.7
     - 100.8 / 100.1 / 98.2
   * - tt
     - 63
     - 138.2 / 140.5 / 141.1
     - 139.7 / 138.8 / 136.0
   * - ss
     - 32
     - 93.6 / 96.7 / 97.2
     - 95.9 / 95.3 / 91.4
   * - ff
     - 32
     - 100.2 / 101.2 / 101.6
     - 100.8 / 100.0 / 98.6

The largest deviation from mid-window is 2.1% at tt, 4.5% at ss and 1.5% at ff, and up and
down match within 1.7% at mid-window. With the enable low the pump leaks 7 and 43 nA at
tt, but its steering switches still move charge onto vctrl when the detector toggles (see
the design failures).

Detector, bias and preset
-------------------------
``bench/pfd.sp``, ``bench/bias.sp`` and ``bench/preset.sp`` by hand.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - detector reset overlap (ps)
     - 64.2
     - 87.8
     - 48.6
   * - up minus down width at 5 ps late (ps)
     - 8.3
     - 9.2
     - 8.0
   * - nbias (V)
     - 0.486
     - 0.521
     - 0.447
   * - vdd - pbias (V)
     - 0.543
     - 0.585
     - 0.497
   * - vdd - pload (V)
     - 0.595
     - 0.603
     - 0.496
   * - bias supply (uA)
     - 137
     - 126
     - 138
   * - preset taps (V)
     - 0.200 / 0.350 / 0.500
     - 0.190 / 0.329 / 0.469
     - 0.210 / 0.369 / 0.528
   * - preset settling to 2 mV on 4 pF (ns)
     - 30.2
     - 46.3
     - 18.5

Quadrature bench
----------------
``make quadrature CORNER=tt`` runs ``signoff sim signoff/pangolin.toml quadrature --corner
tt --out build/signoff/quadrature``, which runs ``python3 -m model quadrature`` at the
locked tt corner (0.70 V, 27 C, wire = 2). The bench finds the band and vtune for 4.0 and
5.0 GHz once each on the tuning deck with nominal devices. It then runs
``bench/quadrature.sp``, the ring with its converters, switch loads, divide-by-two and
dummy, for 4 ns at each frequency, once without mismatch and once for each of seeds 1
to 10.

A seed gives its own threshold offset to every device of the four ring cells, the four
output converters, the dummy divide-by-two and the divider's input divide-by-two. The
offsets are drawn from numpy's ``default_rng(seed)`` in a fixed device order, with sigma
``vt_sigma_fin/sqrt(nfin)`` (30 mV for one fin), and written on each instance as BSIM-CMG's
``delvtrand``, where a positive value lowers the threshold. Each of those instances gets
its own copy of its subcircuit in the run folder's netlist (``vco_cell_x2`` and so on),
so the files in ``ip/`` are used as they are.

The phases are read on the clk nets at the gates of the 32-fin sampling switches, at
their rising crossings of vdd/2. Each spacing (clk0 to clk90, clk90 to clk180, clk180 to
clk270, clk270 to the next clk0) is taken as a share of its clk0 period and averaged over
the whole periods between 3 and 4 ns. Its error is the spacing less 90 degrees.
``error_deg`` is the largest magnitude over the seeds, both frequencies and the four
spacings, and ``seeds`` counts the seeds that ran. A seed whose run fails, or a phase
with a missing or extra edge in a period, fails the bench.

Results at tt, from the schematic, all from ``make quadrature CORNER=tt``:

.. list-table::
   :header-rows: 1

   * - figure
     - 4.0 GHz
     - 5.0 GHz
   * - band, vtune
     - 7, 0.379 V
     - 12, 0.376 V
   * - worst error without mismatch (deg)
     - 0.11
     - 0.17
   * - worst error over seeds 1 to 10 (deg)
     - 11.81 (seed 4)
     - 13.55 (seed 4)

.. list-table::
   :header-rows: 1

   * - seed
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - worst at 4.0 GHz (deg)
     - 2.21
     - 0.73
     - 3.62
     - 11.81
     - 5.81
     - 3.82
     - 7.13
     - 4.43
     - 1.98
     - 3.20
   * - worst at 5.0 GHz (deg)
     - 2.56
     - 2.74
     - 4.37
     - 13.55
     - 6.44
     - 5.54
     - 9.59
     - 4.79
     - 2.19
     - 3.63

So ``error_deg`` is 13.55 degrees against the 3 degree limit, and ``seeds`` is 10. Seven of
the ten seeds miss the limit at one frequency or both. The converters' self-biased
inverter sets the error (see the design failures). The bench was not run at ss or ff. At
ss no band reaches 5.0 GHz, and at ff the tuning deck finds no operating point, so the
bench fails there until the ring is mended.

A spacing is a ratio of times within one period, so the slow drift of a ring whose bias is
still settling barely moves it, and each run lasts only 4 ns. ``make quadrature-settling
CORNER=tt`` checks this. It runs the same seeds at the same band and vtune for 26 ns, and
reads each run over 3 to 4 ns and over 25 to 26 ns.

.. list-table::
   :header-rows: 1

   * - worst error (deg)
     - 4.0 GHz
     - 5.0 GHz
   * - read over 3 to 4 ns
     - 11.81
     - 13.55
   * - read over 25 to 26 ns
     - 11.80
     - 13.64

The worst error moves by 0.085 degrees, inside the 0.1 degree that the short run is
allowed. Single spacings move by up to 0.37 degrees (seed 7 at 4.0 GHz), so a seed near
the limit should be read after settling as well. The short read also needs the
converters' coupling capacitor to settle well inside 3 ns. In a hand run with the
converters' first inverter at four times the fins and CC at 40 fF, seed 4 read 9.1
degrees over 3 to 4 ns against 5.4 degrees after 25 ns, so the check must be repeated
whenever the converter changes.

The bench took 15.5 CPU-minutes at tt (8.2 minutes on two workers). The two lock-point
searches on the tuning deck take about 10 of them, and the 22 phase runs of about 15 s
each take the rest. That is over the 10 CPU-minutes a corner that the bench was budgeted.
The settling check took 41.5 CPU-minutes on one core.

With the planted fault (the clk90 and clk270 converters on cell 3), a hand run without
mismatch in band 9 at vtune 0.35 V read spacing errors of plus and minus 17.8 degrees.
The faulted bench itself has not been run through ``signoff``, and one seed with and
without the switch loads, divide-by-two and dummy has not been run.
