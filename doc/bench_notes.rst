Bench notes
===========

Every figure here is from the schematic (no layout exists) and names the run that made
it. Block decks in ``bench/`` include ``corner.spice`` and ``cells.spice`` from their run
folder. The runs marked "by hand" were made outside ``signoff`` with the corner's header,
the blocks' files and fixture bias where the note says so. Nothing here comes from a
mismatch seed, and nothing was run with ``wire=2``.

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

Supply path at tt
-----------------
``make diagnose-supply CORNER=tt`` runs ``bench/diagnose_supply.sp``, the tuning deck's
circuit (ring, converters, switch loads and divider) with the bias nodes held in turn by
ideal sources. It was run once, at tt only, in bands 0, 8 and 15 at vtune = vdd/2. Every
figure in this section is from the schematic and from that run unless it says otherwise.

vtune hangs from vdd in every case, as the filter holds it. The tuning deck already holds
it that way, so holding vtune from vdd (case 3) gives the same circuit as case 2 and was
not run again. The enable and the band bits follow vdd in this deck.

A first run in each band, as built at 0.70 V, gives the held values as their averages over
25 to 35 ns while the ring oscillates. pload sits 0.5948 V below vdd and nbias at 0.4865 V
in all three bands.

.. list-table::
   :header-rows: 1

   * - band
     - frequency (GHz)
     - full cell tail (uA)
     - half cell tail (uA)
   * - 0
     - 2.653
     - 433.6
     - 218.0
   * - 8
     - 4.282
     - 674.7
     - 338.7
   * - 15
     - 5.679
     - 884.2
     - 443.6

Each case then holds one more node at that value:

- case 2 holds pload from vdd,
- case 4 also holds nbias from ground, on every block that takes it,
- case 5 also feeds each ring cell's tail from an ideal current source, in a copy of the
  cell text in the run folder.

The DC figure comes from two runs at vdd less and plus 10 mV, each read from the ring's
differential crossings over 25 to 35 ns. The 100 MHz figure comes from one run with 10 mV
pp on vdd from time zero. After 25 ns of settling, the edge count over 30 ns is fitted with
a cubic in time (a quadratic frequency trend) plus a sine and a cosine at 100 MHz. The
100 MHz column gives the tone's size per volt of ripple amplitude, signed by its part in
phase with vdd, and the jitter is the tone's peak-to-peak time error. Both are the ring's
own, read at ring4p and ring4n, so the converters are left out. Every run has a 4 ps
maximum step. A hand run of case 5 in band 8 at 2 ps moved the 100 MHz figure by 4%.

.. list-table:: Fractional sensitivity, bands 0 / 8 / 15
   :header-rows: 1

   * - case
     - s at DC (/V)
     - s at 100 MHz (/V)
     - jitter for 10 mV pp (ps)
   * - 1, as built
     - 2.42 / 3.04 / 3.29
     - -0.590 / -0.556 / -0.537
     - 9.39 / 8.85 / 8.54
   * - 2, pload held from vdd
     - -1.03 / -1.39 / -1.54
     - -0.596 / -0.574 / -0.566
     - 9.48 / 9.14 / 9.00
   * - 3, vtune also held from vdd
     - as case 2
     - as case 2
     - as case 2
   * - 4, nbias also held from ground
     - -0.481 / -0.354 / -0.297
     - -0.483 / -0.355 / -0.292
     - 7.68 / 5.65 / 4.65
   * - 5, ideal tail currents as well
     - -0.021 / -0.001 / 0.002
     - -0.017 / -0.012 / 0.012
     - 0.28 / 0.19 / 0.19

What the cases show:

- pload carries most of the DC figure (4.4 /V in band 8) and almost none of the ripple,
  which its 10 pF bypass takes.
- nbias rises with vdd, so the tail current rises and the ring slows. Holding nbias
  removes 1.0 /V at DC and 0.22 /V at 100 MHz in band 8.
- With nbias held, a full cell's tail current still moves from 672.1 to 677.3 uA between
  the two DC runs in band 8, through the tail stack's output resistance. That alone gives
  -0.35 /V at DC and at 100 MHz, above the 0.19 /V ripple budget.
- With ideal tails less than 0.021 /V remains. In bands 8 and 15 the remaining tone is
  close to quadrature with vdd (-105 and -86 degrees), which points to a capacitive path,
  so its sign there means little.

The ripple budget therefore needs an nbias that does not follow vdd and a tail whose
current does not follow its drain, and the DC budget needs pload to track vdd as well
(*pangolin-quad architecture*, section "Control polarity and supply reference").

Case 5 runs 2.3% slower than as built in band 0 and 0.3% slower in band 8 at the same
average current. The ideal source leaves out the tail stack's capacitance and the current's
ripple at twice the ring frequency, which is the likely cause.

The run took 73.6 CPU-minutes on one core for 39 ngspice runs, one at a time. As with
``make supply-dc``, ``signoff sim`` exits with status 1 at the end because this job prints
none of the loop bench's rows. The figures are in the bench's ``command.log``.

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
