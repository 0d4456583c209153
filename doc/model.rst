Loop model
==========

The loop model is sampled at the reference and takes every gain from block benches run at
the same corner. Its equations sit in ``model/loopeq.py``, apart from the code that runs
decks (``model/fits.py``) and the code that turns the fits into figures
(``model/figures.py``). The ``model`` bench (``python3 -m model figures``) runs the fits
and prints the figures, and ``make model CORNER=..`` runs it and then the ``loop`` bench.
Every figure here is from the model fitted to the schematic (no layout exists).

Equations
---------

The filter is R1 in series with C1, C2 beside them, and R3 into C3 for the third pole,
every capacitor returned to vdd. The pump current reaches vtune through

.. math::

   Z(s) = \left(\frac{1}{R_1 + 1/sC_1} + sC_2 + \frac{1}{R_3 + 1/sC_3}\right)^{-1},
   \qquad F(s) = \frac{Z(s)}{1 + sR_3C_3}

The detector and pump put a charge :math:`Q_k = I_{cp} e_k` on vctrl at each reference
edge, where :math:`e_k` is the reference's lead over the divider in seconds. The ring
integrates :math:`K_{vco}` (Hz/V, taken as a magnitude since the loop's sign is right by
construction), so the divider edge moves by :math:`K_{vco} T_{ref} / N` seconds for each
volt-second on vtune.

We use the impulse-invariant form. Let :math:`a(t)` be the divider edge's advance after a
charge of :math:`I_{cp} \cdot 1` s at t = 0. Then

.. math::

   G(z) = \sum_{n \ge 1} a(nT_{ref}) z^{-n} = C A_d (zI - A_d)^{-1} B,
   \qquad A_d = e^{A T_{ref}}

with states on C1, C2, C3 and the divider phase. It is exact while the pump pulse is short
beside the reference period, and it carries the sampling lag without an added term. At
low frequency it tends to the continuous :math:`I_{cp} K_{vco} F(s) / (N s)`.

- Bandwidth is the open-loop unity-gain frequency, :math:`|G(e^{j\omega T})| = 1`, and the
  phase margin is 180° plus the phase of G there.
- The phase error after a reference step :math:`e_0` is
  :math:`e_k = e_0 - \sum_{j<k} a((k-j)T) e_j`. It has settled at the first cycle after
  which every error stays within 25 ps.
- The spur treats the detector bench's net charge per cycle Q as a pulse each reference
  cycle, whose fundamental current is :math:`2 Q f_{ref}`. Then
  :math:`V_{tune} = 2 Q f_{ref} |F(j 2\pi f_{ref})|` and, for narrowband FM,
  spur = 20 log10(Kvco Vtune / (2 fref)). The loop's static phase offset cancels the mean
  of that charge, so this is an upper bound.

The divider's delay (about 0.1 ns at tt) is not in G. It would cost under 0.5° at 13 MHz.

Fits
----

.. list-table::
   :header-rows: 1

   * - quantity
     - deck
     - what is read
   * - tuning curves
     - ``bench/vco.sp``, the 7 window points
     - every band that the band search visits for 4.0, 4.5 and 5.0 GHz, then outward from
       its result until a band on each side no longer holds the target at the end taps;
       each band is run once for all three ratios
   * - pump currents
     - ``bench/pump_curve.sp``
     - up and down against vctrl at codes 0, 127 and every trimmed code; the unit current
       is the least-squares fit of (24 + code) times a unit at vdd/2
   * - detector reset and net charge
     - ``bench/pump_ripple.sp``
     - reference and divider aligned, code 32, vctrl at the two end taps and vdd/2; the
       reset is the mean up and dn width at vdd/2, the charge the largest of the three
   * - divider delay
     - ``bench/divider_delay.sp``
     - TSPC divide by 9 at 2.25 GHz, clock edge to output edge
   * - bias settling
     - ``bench/bias_settle.sp``
     - the later of nbias within 1% and pload within 2 mV after enable
   * - preset time constant
     - ``bench/preset.sp``
     - settling from the low to the high tap within 2 mV on its 4 pF, divided by
       ln(0.3 V / 2 mV)
   * - filter
     - the netlist text of the filter subcircuit
     - R1, C1, C2, R3 and C3 times the corner's rscale and cscale
   * - wide-pulse threshold
     - ``bench/pfd_wide.sp``, read from ``model/wide_thresholds.json``
     - the shorter of the lag and lead sides' threshold pulses at the corner. The bench costs
       about 6 CPU-minutes a corner, so ``make wide-thresholds`` writes the file from the
       last ``make pfd-wide`` at tt, ss and ff, and the file names that run

The fits are written to ``plant.json`` in the bench's folder. Bands that were not run are
interpolated across band index in log frequency (linearly beyond the measured ends), and
the file's ``source`` says which.

Each figure is taken over every band and ratio whose end-tap frequencies hold N·fref.
The lock point comes from a monotone cubic through the 7 points and Kvco is its slope
there. The pump code is the logic's (``model.trim.icp_code``) from the counts that the
curve gives at the three taps, and Icp is the mean of up and dn at the lock point at that
code. The spur scales the detector bench's charge (taken at code 32) by (24 + code)/56.

Random jitter comes from ``model.jitter``. Its kick run, the cells' .noise and the bias
and pump runs are made once a corner, at the best-centred lock point of N = 18. For N = 16
and 20 the free ring's and the bias nodes' phase noise are scaled by the carrier squared
and the pump's noise current by its current, and each ratio gets its own loop. This is
an estimate on top of the estimate, chosen to keep the bench near its CPU budget.

Every constant of the estimate is measured at the corner or taken from the netlists. The
pump's on-time is the detector bench's reset width at vdd/2, and R1, C1, R3 and C3 are the
filter subcircuit's values times the corner's rscale and cscale, the same values the loop
uses. The detector's and divider's own noise is not in the estimate, and the bench prints
a note that says so.

.. list-table::
   :header-rows: 1

   * - source
     - density
     - to the output
   * - ring's own devices
     - impulse sensitivity and .noise of the cells at 12 phases of the cycle
     - 2 L(f) |1 - H|^2
   * - pload, nswing
     - .noise at the lock point, and the ring's gain from a 5 mV step either side
     - Kp^2 S_v / f^2 |1 - H|^2, a control input of the ring
   * - R3
     - 4kT R3 left on vtune between C3 and the impedance at vctrl
     - Kvco^2 S_v / f^2 |1 - H|^2
   * - pump
     - .noise with both sides on, times the on-time over the reference period
     - (2 pi / Icp)^2 N^2 |H|^2
   * - R1
     - 4kT R1 into vctrl through R1 + 1/(j w C1)
     - (2 pi / Icp)^2 N^2 |H|^2

The bench prints each source's share at the worst ratio (``rj_ring_ps``, ``rj_pload_ps``,
``rj_nswing_ps``, ``rj_pump_ps``, ``rj_r1_ps``, ``rj_r3_ps``), the on-time
(``pump_on_time_ps``) and each bias node's gain and density at 1 MHz. It writes the phase
noise by source at N = 18 to ``phase_noise_n18.png`` in its folder at every corner, and
``make phase-noise-plot CORNER=..`` copies the newest one to ``doc/``.

The cold start is ``model.coldstart`` on the bench's own plant file, with the logic in
Icarus around the plant, for N = 16, 18 and 20. Both figures are times from reset release,
and the bench prints the worst ratio of each:

.. list-table::
   :header-rows: 1

   * - figure
     - end of the interval
   * - ``lock_time_us``
     - the sequencer's locked is asserted
   * - ``settle_time_us``
     - the plant's phase error at the detector stays within 25 ps

The phase error is the reference edge's lead over the divider edge in each pair that the
plant's detector closes, taken once a reference cycle. A cycle in which no pair closes
counts as outside. The error has settled at the first cycle after which it stays inside,
and the run goes on until it has stayed inside for 256 cycles, which is longer than the
loop's ringing period with a tenth of the pump. A run fails the bench if it has not
locked 5 us after release or settled 20 us after release.

``lock_time_us`` falls on the lock detector's 32-cycle windows after a fixed schedule and
moves little with the loop, so ``settle_time_us`` is the figure that follows the loop's
own dynamics.

Loop bench comparison
---------------------

The ``loop`` bench fits the model at its own band and lock point: one stepped ring run
25 mV either side of the lock voltage for Kvco, and the pump at the code that the
logic's trim takes from the lock point's tap counts, which the transistor run also uses,
for Icp. The run's
length is the model's settling cycle plus 20, and never fewer than the 55 cycles that the
transistor runs have been shown to settle in. After the run the model starts from the
run's own first error, and ``step_error_pct`` is the largest difference in phase error
after the start, as a share of that first error. Both series go to ``model_errors.csv``.
The comparison is made with the settling run of the bench's two runs at every corner,
and the bench says so in a note.

Results
-------

We ran the model bench on the quiet load bias, the resized converters and the 8/3-unit
tuning loads, from the schematic at wire = 2. tt and ss are ``signoff sim
signoff/pangolin.toml model`` on commit 7f7c864 (``build/signoff/model_tt`` and
``model_ss``). ff is the model bench at ff on commit 7f3e124, the same design, whose
bandwidth, margin and spur the clean-clone run on commit d15de79 repeated before that run
stopped it at its 30-minute limit. The tt run stopped after its jitter figures, because
the cold start's module was replaced under it, so its cold start is not given here.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss
     - ff
   * - lowest bandwidth (MHz)
     - at least 8
     - 7.02, not met
     - 8.44
     - 7.96, not met
   * - highest bandwidth (MHz)
     - at most 16
     - 13.91
     - 11.85
     - 16.22, not met
   * - lowest phase margin (degrees)
     - at least 50
     - 63.7
     - 67.3
     - 57.9
   * - reference spur, worst of N = 16, 18, 20 (dBc)
     - at most -35
     - -54.4
     - -55.8
     - -47.8
   * - random jitter, worst of N = 16, 18, 20 (ps)
     - at most 4 (stretch 3)
     - 3.42
     - 2.96
     - 3.57
   * - ring, nswing, pump, R1, R3 and pload shares at the worst N (ps)
     -
     - 3.01, 1.24, 0.79, 0.54, 0.36, 0.23
     - 2.58, 0.06, 1.39, 0.32, 0.21, 0.14
     - 3.07, 1.51, 0.51, 0.70, 0.45, 0.28
   * - cold start (us)
     - at most 5
     - not run
     - 3.43
     - 3.43
   * - unit current (uA), detector reset (ps), divider delay (ps)
     -
     - 1.207, 87.8, 102.6
     - 0.965, 122.1, 139.1
     - 1.581, 64.9, 77.4
   * - bias settling (ns), preset time constant (ns)
     -
     - 97.6, 3.6
     - 121.2, 5.6
     - 73.2, 2.1
   * - operating points, ring bands run
     -
     - 11, 11 bands
     - 7, 8 bands
     - 12, 12 bands
   * - CPU-minutes
     -
     - about 35, one worker
     - 26.0, one worker
     - 37.3, two workers

The lowest bandwidths sit at lock points next to the high tap (tt: N = 20 in band 13 at
0.480 V with 1.42 GHz/V, ff: N = 16 in band 6 at 0.482 V with 2.35 GHz/V), and the highest
at ff just above the middle (N = 16 in band 5 at 0.393 V with 5.02 GHz/V). The trim gives
each band its half window's average, so the spread follows the tuning gain's flatness.
The ring's own noise sets the random jitter at every corner. nswing's share is small at ss
because the swing control's gain onto the ring falls to 0.7 GHz/V there, against 29.9 at
tt.

The loop bench fits the model at its own band and lock point and compares it with the
settling run of its two runs at every corner (commit 7f7c864): ``step_error_pct`` read
28.1% at tt, 17.2% at ss and 11.0% at ff. At tt the settling run undershoots to -86 ps
from the 200 ps lead where the model reaches -30 ps.
