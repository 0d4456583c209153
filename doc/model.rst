Loop model
==========

The loop model is sampled at the reference and takes every gain from block benches run at
the same corner. Its equations sit in ``model/loopeq.py``, apart from the code that runs
decks (``model/fits.py``) and the code that turns the fits into figures
(``model/figures.py``). The ``model`` bench (``python3 -m model figures``) runs the fits
and prints the figures, and ``make model CORNER=..`` runs it and then the ``loop`` bench.
The ``bandwidth`` bench (``python3 -m model bandwidth``) runs the ring, pump and delivered
charge fits alone and prints the bandwidth and margin figures. Its rows run it at ss
devices, 0.665 V and -40 C with the ss corner's passives, a crossing that the locked
corners do not hold.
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
       each band is run once for all three ratios, at the ``vco`` bench's 2.5 ps step, so
       that a ``signoff run`` reads the ``vco`` bench's run of the band
   * - pump currents
     - ``bench/pump_curve.sp``
     - up and down against vctrl at codes 0, 255 and every trimmed code; the unit current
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
   * - pump settling
     - ``bench/pump_enable.sp``, read from ``model/enable.py``
     - the time after its references come up that the pump takes to stay within 1% of a
       settled pump's current, the latest over codes 64 and 255, up and down, from ``make
       pump-enable`` at tt, ss and ff; the plant starts it at the bias enable
   * - preset time constant
     - ``bench/preset.sp``
     - read as the bench reads it: for vctrl and the zero node, the time to come within
       1 mV of the high tap after the step from the level held at the low tap, divided by
       ln of that step over what is left of it at 1 mV, and the later of the two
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
there. The pump code is the logic's (``model.trim.trim_code``) from the counts that the
curve gives at the taps: the 256-cycle slope counts at the centre and at the end tap of the
half window that holds the target, and the far end tap's 16-cycle bracket count times 16.
The trim takes the quadratic through the three counts and its slope where it meets the
target count. With the taps at -1, 0 and +1 half windows, that slope is half the square
root of (low - high)² - 8 (low + high - 2 centre)(centre - target), so the lock point is
never solved for; a target past the quadratic's turning point has no slope and takes code
255. Icp is the mean of up and dn at the lock point at that code. A count can read one
divide-by-two edge either way, so every count is also moved by one edge up and down (16
slope-count edges at the far tap), and the pump is run at every code that this gives. The
bandwidth and margin rows take the lowest and highest of those codes at each point, and
the centre count's edge can also move the lock point into the other half window. The
bench prints the same figures for the band that the search keeps at each ratio
(``bw_chosen_min_mhz`` and ``bw_chosen_max_mhz``), beside the rows over every band. The
spur scales the detector bench's charge (taken at code 32) by (24 + code)/56.

The pump's eight-bit code keeps room for the trim. Icp is (24 + code) units of 0.83 uA at
0.70 V, so the share of Icp that a code can still move down is code/(24 + code) and up is
(255 - code)/(24 + code), and one code's step is 1/(24 + code). The corners ask for about
40 to 225 units, which is the seven-bit codes 11 to 127 of the clean-clone run on commit
dd95c60 at 1.5 new units an old one (codes 16 to 201). Code 16 steps Icp by 2.5%
and keeps 40% below it, and code 201 keeps 24% above it. Seven bits at this unit would
stop at 151 units, and at the old 1.25 uA unit the lowest point stepped by 3.7%. The
bench prints ``headroom_*_bottom_pct`` and ``headroom_*_top_pct`` for every point over
the codes that the count's edge gives, the least of each over all points, the lowest
code's step (``lowest_code_step_pct``) and ``code_headroom_ok``, which needs 10% each way
and a step under 3%.

Every loop that the bench builds for a row takes the charge that the pump delivers into
the filter per second of phase error, never its DC current alone. The bench runs the
pump-pulse deck (detector, pump, filter and preset, vctrl free) at the lowest and the
highest trimmed code over every band and ratio, each at its own lock voltage, and takes
the delivered share as the least-squares slope of the charge a cycle against the lead
over the leads and lags up to 50 ps, over Icp. A code between the two takes the share
by linear interpolation. The loop's pump gain is then Icp times that share, for the
bandwidth, margin and jitter rows, and the plant file carries the mean of the two shares
as ``pump_delivery`` for the cold start. The bench prints ``delivery_codeN`` for both
runs, ``delivery_*`` and ``icp_delivered_*_ua`` beside each point's code, and
``bw_min_delivery``, ``bw_max_delivery`` and ``pm_min_delivery`` beside the rows. The
pulse deck is the costliest of the bench's fits, about 1.5 CPU-minutes a run at ss.

The share is taken within 50 ps of zero because the loop at lock sees small errors, and
there the charge is steeper than over 200 ps (about 1.0 against 0.92 of Icp at tt and
ss in the make pump-pulse runs on the pump of commit abeec11, Design failures, "Pump charge
lost while vctrl moves"). The
settling comparison keeps the whole measured table.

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
length is the model's settling cycle, started from the run's ring frequency where that is
known before the run, plus the 20 cycles read and 6 of margin. After the run the model
starts from the run's own first error, and ``step_error_pct`` is the largest difference
in phase error after the start, as a share of that first error. Both series go to
``model_errors.csv``. At tt and ss the comparison is made with the whole transistor loop;
at ff the bench runs its two-run form and compares the model with the settling run, and
says so in a note.

Compared with the whole loop, the model takes the ring's local gain as its slope, the
run's start (the ring's frequency over the 3 ns before the first reference edge, referred
to the lock voltage, and the filter's offset) and the pump's pulse charge. The model
compared with the settling run takes four inputs from that run or from benches at its
lock point, in place of the typed ones:

- The ring's slope is that of the settling run's own ring, a pwl table between the five
  taps, on the segment that holds the lock voltage.
- The start is read from the settling run before its first reference edge. The ring's
  frequency is a least-squares period over the last 3 ns, referred to the lock voltage,
  and enters the model as a fixed advance of the divider each cycle. The filter's nodes
  start at vctrl's offset from the lock voltage, since the run saves vctrl alone and the
  filter carries no current before the first edge.
- The pump's charge is a table against the measured lead, from the ``pump-pulse`` job
  (``bench/pump_pulse.sp``). Its detector, pump, filter and preset are those of the
  settling run, at the trimmed code and the lock voltage, and the reference comes through
  the same fixture. The divider is a pwl source that gives leads and lags of 20 to 200 ps
  and zero, two cycles each, and the second cycle's charge through a 0 V source between
  the pump and vctrl is read. Leads and lags alternate so that the filter stays near the
  lock voltage. Between the table's points the charge is linear, and beyond its ends it
  follows the end slopes.
- The ring's tuning response is a pole fitted behind the filter's R3-C3 pole, from the
  ``tuning-step`` job on the ring deck of the tuning runs (steps of +10 and -10 mV at the
  lock voltage, 10 ns each, read a pair of ring periods at a time). It found no pole
  under 1.5 GHz at any corner (below), so the loop bench does not run it and its model
  has no tuning pole. The settling run's ring is a table, which follows vtune at once, so
  its comparison would have none either.

The bench prints ``step_error_typed_pct`` (the fitted Kvco and Icp t, started at rest),
then ``step_error_slope_pct``, ``step_error_start_pct`` and ``step_error_pulse_pct`` as
each input joins in that order. The last is ``step_error_pct``. ``make agreement
CORNER=..`` repeats the comparison from a loop run's settling waveforms and a
``pump-pulse`` run at the same lock voltage and code, without running the loop again.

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
at ff just above the middle (N = 16 in band 5 at 0.393 V with 5.02 GHz/V). That trim gave
each band its half window's average, so the spread followed the tuning gain's flatness.
The ring's own noise sets the random jitter at every corner. nswing's share is small at ss
because the swing control's gain onto the ring falls to 0.7 GHz/V there, against 29.9 at
tt.

The loop bench fits the model at its own band and lock point and compares it with the
settling run of its two runs at every corner (commit 7f7c864): ``step_error_pct`` read
28.1% at tt, 17.2% at ss and 11.0% at ff. At tt the settling run undershoots to -86 ps
from the 200 ps lead where the model reaches -30 ps.

Whole loop against the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
``make loop`` at tt and ss on commit 0b2e68e (``build/signoff/loop_tt`` and ``loop_ss`` of
that worktree) compared the model with the whole transistor loop. The step error as each
input joins, in the bench's order (the slope is the local gain, as in the fitted model, so
it moves nothing):

.. list-table::
   :header-rows: 1

   * - step error (%), limit 20
     - tt
     - ss
   * - fitted Kvco, Icp t, started at rest
     - 6.07
     - 5.40
   * - the ring's local gain
     - 6.07
     - 5.40
   * - the run's start (1080 and -321.5 ppm)
     - 4.66
     - 4.26
   * - the pump's measured pulse charge
     - 5.06
     - 3.70

The first whole run on the mended pump released its divider at 3 ns, while the ring was
still starting from the operating point. Its start read -2686 ppm, while the ring at the
same vtune ran 1100 to 1700 ppm fast of the tuning run once started, so the start took the
step error from 6.5% to 20.7%, and to 26.9% with the pulse charge; with the ring's
measured offset cycle by cycle the model came within 2.7% (Design failures, "Whole loop
against the model at tt"). The ring's offset from its tuning run is the one cause that
moved the error by more than 2 points: it sets when the run settles (cycle 17 at tt,
against 5 for the model started at rest), because the loop must move vtune by 1.5 mV
through its slow tail. With the divider released at 16 ns, the start read takes it in. The
offset still moves after 16 ns (1070 ppm at 15 ns and 1190 at 20 ns in the idle copy of
the deck), and with the pump's nonlinearity that accounts for the rest. The tuning runs read the ring before it has settled this far
(signoff pending, ``dwell_settled_tt``), which is where the 1080 ppm comes from.

Model agreement by cause
~~~~~~~~~~~~~~~~~~~~~~~~

We repeated the comparison with ``make agreement`` from the settling waveforms of the loop
runs in ``build/signoff/loop_tt``, ``loop_ss`` and ``loop_ff`` (commit 7f7c864, whose
settling deck and cells are those of this commit), and ``pump-pulse`` runs at the same
lock voltages and codes (``build/signoff/pump-pulse-tt``, ``-ss`` and ``-ff``). The step
error as each measured input joins the model, in the bench's order:

.. list-table::
   :header-rows: 1

   * - step error (%), limit 20
     - tt
     - ss
     - ff
   * - fitted Kvco, Icp t, started at rest
     - 28.05
     - 17.23
     - 10.97
   * - the settling run's ring slope
     - 28.10
     - 18.87
     - 10.10
   * - its start (ring frequency and filter)
     - 11.63
     - 25.22
     - 14.06
   * - the pump's measured pulse charge
     - 5.05
     - 8.60
     - 1.49
   * - start alone, pulse charge alone, both without the slope
     - 11.08, 35.04, 5.36
     - 23.66, 21.07, 9.49
     - 16.28, 17.99, 2.51

The loop bench itself, run at tt on commit e9702d7 (``build/signoff/loop-agree-tt``), read
the same 5.05% with the pulse and tuning-step runs inside it, in 31.6 CPU-minutes. It was
not run at ss or ff.

The two large causes work against each other, so their shares do not add. The settling
run's ring starts 3820 ppm fast at tt (1180 at ss, 2720 at ff), because its table,
linear between the five taps, gives 4.517 GHz at tt at the lock voltage where the
transistor ring's search found 4.5 GHz, and that drift alone removes 15.3 ps of the lead a
cycle. The pump puts less charge
into the filter than Icp t, which slows the correction by about as much. The typed model
had neither, which is why it came near the run at ss and ff. The ring's slope moves the
figure by under 2 points at every corner (3.185 against 3.145 GHz/V at tt, 1.748 against
1.693 at ss, 4.716 against 4.97 at ff). Neither loop deck releases the preset: pre is held
low and the filter starts at the lock voltage. At the first reference edge vctrl was
within 3 uV of it at every corner, so the filter's start has no share.

The pulse bench's charge over Icp t, against the zero-lead cycle:

.. list-table::
   :header-rows: 1

   * - lead (ps)
     - tt (Icp 54.4 uA)
     - ss (Icp 88.9 uA)
     - ff (Icp 42.7 uA)
   * - 200 lead, 20 lead
     - 0.75, 0.72
     - 0.55, 0.58
     - 0.78, 0.78
   * - 20 lag, 200 lag
     - 0.78, 0.67
     - 0.66, 0.48
     - 0.88, 0.77
   * - zero-lead charge (fC)
     - 0.05
     - 0.01
     - 0.32

These figures are of the pump before its mend. The shortfall held at 20 ps as well as at 200 ps, so it was not the long pulses alone.
With vctrl held at the lock voltage by a source instead of the filter, the same pump gave
0.99 of Icp t from -200 to 200 ps at tt and 0.98 at ss (``build/signoff/pump-pulse-held-tt``
and ``-ss``, commit db28fbb). The loss came with vctrl's excursion on C2, and was traced to the
slices' gate lines and switched nodes (Design failures, "Pump charge lost while vctrl
moves"). It also accounted for most of the transistor check's
``pump_gain_ratio`` of 0.48 at ss, where the pulse bench reads 0.58 and 0.66 at 20 ps,
so the pump rather than the fit is low there.

The ``tuning-step`` job found the transistor ring's response complete within about 1.2 ns
of a 10 mV step. Behind the R3-C3 pole the fitted ring pole is 1.5 GHz at tt (41 and
170 ps for the step up and down), 3.0 GHz at ss (none resolved up, 106 ps down) and
1.6 GHz at ff (71 and 124 ps), with an rms misfit of 0.07, 0.09 and 0.05 from a ripple of
about 10% between pairs of periods (``build/signoff/tuning-step-tt``, ``-ss`` and ``-ff``). No
lag near 160 MHz is there, and the settling run's table ring has none, so the tuning
response has no share of the settling run's step error.
