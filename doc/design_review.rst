Design review
=============

The plan was given to reviewers who had no part in it, with the requirements alone.
They worked concrete cases by hand from the plan's numbers and the kit's model cards,
and reported only faults they could show with a failing case. Nothing was simulated
in the review, so each figure in the table is a paper estimate until its run is done.
A second reading of the plan against the specification added the cases R2-1 to R2-5.

We keep the result here. The last column names the run that covers each case, or
says "not yet run" where that run comes with later work. Runs named here are listed
with their figures in ``doc/bench_notes.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR1
     - With every load device on vtune the ring gain is 13 GHz/V or more. With a small
       tuning share and the fixed share gated at vss, each fixed load sees the whole
       supply as source-gate voltage, so the fractional supply sensitivity is 1.3 to
       1.8 /V and supply jitter 20 to 28 ps pp against 8 ps.
     - serious
     - Fixed loads gated from pload, which hangs from vdd through a resistor and is
       bypassed to vdd. Only the slvt tuning pair sits on vtune, whose filter returns
       to vdd.
     - ``make supply-dc CORNER=tt``: 2.4 to 3.3 /V at DC, because pload follows vdd only
       71% at DC. With pload held from vdd, as its bypass holds it at 100 MHz, band 9
       still gives 1.2 /V. ``make supply CORNER=tt`` gives 9.58 ps pp (0.60 /V) at
       4.0 GHz and 8.83 ps (0.55 /V) at 5.0 GHz for the 100 MHz ripple. Still open.
   * - DR2
     - Bandwidth follows Icp R1 Kvco. An NMOS bias lets the pump current and the
       tuning gain move with different mobilities (8.9 to 17.8 MHz over corners), and
       the fast corner's margin falls to about 49 degrees once the sampling lag and
       the passives' spread are counted.
     - serious
     - PMOS gm devices in the bias, pump currents flat to 5% over the window, trim
       steps of at most 2.5%, and the sampling lag in the margin budget.
     - ``bench/pump.sp`` at tt. The model's bandwidth and margin rows are not yet run.
   * - DR3
     - A typical span of 3.2 to 6.3 GHz leaves no margin at ss and ff, and binary slices
       step conductance arithmetically, leaving about 21% overlap at ss.
     - serious
     - Band plan set from the measured ss and ff spread with 10% margin at each end,
       and 40% overlap as the design target.
     - ``make supply-dc CORNER=tt`` gives 2.50 to 6.24 GHz at tt over the window.
       ``bench/div2.sp`` with a fixture bias shows the ring topping out at 3.94 GHz at ss
       and bottoming at 4.91 GHz at ff, a spread near 45%. Still open, listed in
       ``signoff/pending``.
   * - DR4
     - A tail-less clock pair in the divide-by-two, driven straight from cell 4, keeps
       21 to 34% of its current in the off device, and the latch current follows vdd.
     - moderate
     - The clock is AC-coupled onto clock-pair gates biased from nbias, and cell 2
       carries a matching dummy input.
     - ``bench/div2.sp``: ratio 2.00 from 2.60 to 6.68 GHz at tt, 1.89 to 3.94 GHz at
       ss and 4.91 to 10.85 GHz at ff, bands 0 and 15 at both window ends.
   * - DR5
     - The quadrature bench as first planned had no switch loads, no divider input and
       no dummy, so it missed the systematic load difference between the even cells.
     - moderate
     - The ``quadrature`` bench is the ``vco`` deck with every load, read at the
       sampling switches.
     - ``make quadrature CORNER=tt``, seeds 1 to 10 with every load. The run of one
       seed without the loads is not yet made.
   * - DR6
     - The ring drifts about -0.2 %/K while one band reaches about 4.5%, so vtune rails
       after 3 to 22 K of warming.
     - serious
     - Temperature coefficient at the lock point within 0.03 %/K as a design target,
       relock on loss as a backup, and the datasheet states the drift one calibration
       tolerates.
     - Not yet run.
   * - DR7
     - A lock detector that compares 32-cycle counts measures frequency, so a ring 2%
       slow with vtune railed never sets loss of lock, and a band 0.5% short can assert
       lock.
     - serious
     - A running difference of divider and reference edges since the loop closed.
     - Not yet run (logic not built).
   * - DR8
     - A search for the band nearest the target at mid-window, with a one-count error,
       can pick a band whose reach misses the target, then waits for lock forever.
     - serious
     - Three preset taps, a band accepted only when its end-tap counts bracket the
       target, fail low or fail high otherwise, and a time-out to failed.
     - ``bench/preset.sp`` at tt for the taps. The search is not yet built.
   * - DR9
     - With ordinary pair sizes one quadrature spacing has sigma near 5 degrees, and
       the worst of ten seeds near 12 degrees.
     - serious
     - Ring and converters sized from the mismatch budget first, currents following.
     - Sizing arithmetic in ``ip/vco_cell.sp`` and ``ip/cml2cmos.sp``.
       ``make quadrature CORNER=tt`` reads 13.6 degrees, not met, set by the
       converters' self-biased inverter (Design failures, "Converter inverter offset
       sets the quadrature"). Not yet run at ss.
   * - DR10
     - A single short tail changes its current by about 0.9 /V as the common mode
       follows vdd, which alone gives 0.36 to 0.5 /V of supply sensitivity.
     - moderate
     - Two-device tails in every cell.
     - See DR1. The ``supply`` bench is not yet run at ss and ff.
   * - DR11
     - -100 dBc/Hz at 12.5 MHz gives 2.2 ps at 4.5 GHz, not 2.0 ps.
     - minor
     - Target corrected to -101 dBc/Hz at 12.5 MHz.
     - Not yet run (phase noise comes with the model).
   * - R2-1
     - A band accepted with 0.6% of reach left, at 0.03 %/K, loses lock after about 19 K,
       but must hold over 165 K, and the supply range can add 2.1%. No row calibrates
       at one temperature and runs at another.
     - serious
     - Choose the better-centred of the two bracketing bands, and size the reach so that
       half a band step plus the full temperature and supply drift fits inside it. The
       model gets a case calibrated at each temperature extreme.
     - Not yet built (band search and model). Listed in ``signoff/pending``.
   * - R2-2
     - With the vctrl railed and the ring 0.44% slow, the divider slips one edge every
       225 cycles, so the edge difference stays put for more than 128 cycles and lock is
       asserted on a loop that is 4400 ppm off.
     - serious
     - Lock also requires the detector's up and down pulses to stay under 0.25 ns through
       all four windows. The logic bench gets a small permanent frequency error case.
     - Not yet built (logic). Listed in ``signoff/pending``.
   * - R2-3
     - After trim, R alone leaves 0.83 to 1.25 of the bandwidth, and the allowed 25% of
       tuning gain and 5% of pump current make 7.4 to 20.5 MHz, a ratio of 2.8 against the
       limits' ratio of 2. The measured ring is worse than the plan allowed: band 9 at tt
       runs from -2.9 GHz/V at vtune 0.15 V to -0.5 GHz/V at 0.55 V.
     - serious
     - Flatten the tuning gain over the allowed lock range and set the nominal near
       11 MHz, or add a trim that corrects for R.
     - Still open. The model's bandwidth rows are not yet built.
   * - R2-4
     - The bias current follows 1/(mu_p R^2) and also sets the ring tails, so the ring's
       swing moves with the passives. Fast devices with R +20% give 0.6 of the nominal
       swing and a spacing error near 4 degrees, slow devices with R -20% give 1.84 of
       it and leave no headroom. No run crosses passives against transistors.
     - serious
     - Run the crossings before the corners close, keep failing cases as rows, and hold
       the ring's swing with a load replica instead of following 1/R^2.
     - Not yet run. Listed in ``signoff/pending``.
   * - R2-5
     - The quadrature and supply benches name no operating frequency. A middle band at
       mid-window gives 4.5 GHz at tt but about 3.5 GHz at ss, where the swing is larger
       than at the 5.0 GHz the ADC needs, so a passing row can hide a miss.
     - moderate
     - Both benches set the band and vtune that give 4.0 and 5.0 GHz at the corner being
       run, and report the worse figure.
     - The ``supply`` and ``quadrature`` benches each find the band and vtune for 4.0 and
       5.0 GHz at the corner being run and report the worse.
