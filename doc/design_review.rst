Design review
=============

The plan was given to reviewers who had no part in it, with the requirements alone. They
worked concrete cases by hand from the plan's numbers and the kit's model cards, and
reported only faults they could show with a failing case. Nothing was simulated in the
review, so each figure in the table is a paper estimate until its run is done. A second
reading of the plan against the specification added the cases R2-1 to R2-5.

We keep the result here. The last column names the test or run that now covers each case,
with its figure. A case that still misses says so, with the figure of its row in the
pending list. "Not run yet" marks a run that comes with work not built yet: the logic's
OpenROAD flow, ``make wireload``, ``make datasheet`` and ``make technique``. Most figures
are from the clean-clone run on commit 8840730, a run of ``.ci/run`` on a fresh clone with
an empty HOME, whose results the README gives. The other runs are described in the bench
notes, the model notes and the design failures, under the section named.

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
       supply as source-gate voltage, so the fractional supply sensitivity is 1.3 to 1.8
       /V and supply jitter 20 to 28 ps pp against 8 ps.
     - serious
     - Fixed loads gated from pload, which hangs from vdd through a resistor and is
       bypassed to vdd. Only the slvt tuning pair sits on vtune, whose filter returns to
       vdd.
     - The fixed loads copy a pload diode hung from vdd. The ``supply`` bench in the
       clean-clone run on commit 8840730 gives 1.58, 1.88 and 3.27 ps pp at tt, ss and ff,
       the worse of 4.0 and 5.0 GHz. At DC ``make supply-dc CORNER=tt`` gives at most
       0.158 /V with the resized bias core (bench notes, "Bias under mismatch"). At ss and
       ff the last DC run, before the core was resized, gave at most 0.224 and 0.195 /V
       over bands 0, 8 and 15 (bench notes, "Swing control"). ``make diagnose-supply``
       splits the first ring's figure by path.
   * - DR2
     - Bandwidth follows Icp R1 Kvco. An NMOS bias lets the pump current and the tuning
       gain move with different mobilities (8.9 to 17.8 MHz over corners), and the fast
       corner's margin falls to about 49 degrees once the sampling lag and the passives'
       spread are counted.
     - serious
     - PMOS gm devices in the bias, pump currents flat to 5% over the window, trim steps
       of at most 2.5%, and the sampling lag in the margin budget.
     - ``model`` bench in the clean-clone run on commit 8840730, over every band, N and
       lock point with the count's edge: 7.35 to 14.57 MHz at tt, 8.99 to 12.69 MHz at ss
       and 8.53 to 17.23 MHz at ff, phase margin at least 59.0 degrees (ff).
       ``bandwidth_low`` at tt and ``bandwidth_high`` at ff are not met (pending). The
       pump's unit is 2/7 of vdd across a resistor of the filter's kind, and Icp R1 / vdd
       moved -1.4% and -1.7% from tt at ss_passives_low and ff_hot_low (``make crossings
       BLOCK=pump`` on commit 6d80e5c), where the pump still misses its 5% window
       (pending). A code is one unit in 16 + code, so the trim steps 3.7% at ff's lowest
       code (11), over the 2.5% of the fix.
   * - DR3
     - A typical span of 3.2 to 6.3 GHz leaves no margin at ss and ff, and binary slices
       step conductance arithmetically, leaving about 21% overlap at ss.
     - serious
     - Band plan set from the measured ss and ff spread with 10% margin at each end, and
       40% overlap as the design target.
     - ``vco`` bench in the clean-clone run on commit 8840730: 2.16 to 6.41 GHz at tt,
       2.05 to 5.40 GHz at ss and 2.40 to 7.65 GHz at ff, with at least 55.9% overlap
       (ss). 4.0, 4.5 and 5.0 GHz lie at least 38.5% deep inside a band
       (``target_centring``). The top at ss is 8% over 5.0 GHz, short of the 10% margin of
       the fix. The steps alternate between two sizes, as the slices add drain
       capacitance. ``make wireload`` at ss on commit 0b11f27 moves the top of the range
       from 5.46 GHz at wire = 1 to 5.40 GHz at wire = 2 (margin 9.2% and 8.1%), and at ff
       from 7.72 to 7.65 GHz (bench notes, "Wire loads").
   * - DR4
     - A tail-less clock pair in the divide-by-two, driven straight from cell 4, keeps 21
       to 34% of its current in the off device, and the latch current follows vdd.
     - moderate
     - The clock is AC-coupled onto clock-pair gates biased from nbias, and cell 2 carries
       a matching dummy input.
     - With the swing control in the divide-by-two bench's ring, ``python3 -m model
       crossings --block div2 --corners tt`` divides by 2 from 2.50 to 6.64 GHz (Design
       failures, "Block benches on a ring without its swing control"). At ss and ff
       ``bench/div2.sp`` was last run by hand on the first ring with a fixture bias: ratio
       2.00 from 1.89 to 3.94 GHz and from 4.91 to 10.85 GHz, swing 0.30 to 0.43 V and
       common mode 0.45 to 0.57 V (bench notes, "Divide-by-two over the bands"). It has
       not been rerun at ss or ff on the present ring. In the whole loop at tt and ss of
       the clean-clone run on commit 8840730 every divider period held 18 ring edges.
   * - DR5
     - The quadrature bench as first planned had no switch loads, no divider input and no
       dummy, so it missed the systematic load difference between the even cells.
     - moderate
     - The ``quadrature`` bench is the ``vco`` deck with every load, read at the sampling
       switches.
     - The ``quadrature`` bench holds every load and reads the falling edges at the
       switches: 3.90, 2.85 and 6.97 degrees at tt, ss and ff in the clean-clone run on
       commit 8840730, not met at tt and ff (pending). The ``vco`` bench reads the spacing
       without mismatch over every band, 0.47, 0.37 and 0.99 degrees in the same run. The
       one-seed run with and without the loads has not been run, because no bench or make
       target makes it.
   * - DR6
     - The ring drifts about -0.2 %/K while one band reaches about 4.5%, so vtune rails
       after 3 to 22 K of warming.
     - serious
     - Temperature coefficient at the lock point within 0.03 %/K as a design target,
       relock on loss as a backup, and the datasheet states the drift one calibration
       tolerates.
     - ``make temperature`` at tt gave +0.026 to +0.053 %/K at the centre tap over every
       band, against the 0.03 %/K target (bench notes, "Ring against temperature"). It has
       not been rerun since the bias core was resized. The logic bench's temperature cases
       (calibrated at one end, run at the other, N = 16, 18 and 20 each way) end locked in
       the clean-clone run on commit 8840730. In run L1 on commit 674e7fb, on earlier
       temperature plant files, they lost lock and relocked in 5 of 6, so one calibration
       does not hold the whole range (pending, ``temperature_hold``). The datasheet
       (``make datasheet`` on the clean-clone run on commit c90b582, section
       "Temperature")
       states the drift and that one calibration does not hold the whole range.
   * - DR7
     - A lock detector that compares 32-cycle counts measures frequency, so a ring 2% slow
       with vtune railed never sets loss of lock, and a band 0.5% short can assert lock.
     - serious
     - A running difference of divider and reference edges since the loop closed.
     - ``lock_detect`` in the logic. The logic bench's ``frequency_error_after_lock``
       cases (``rtl/tb/test_pll_ctrl.py``) force -0.5%, +2% and -5% on the ring after lock
       and need lost within two windows and no lock after. They pass in the clean-clone
       run on commit 8840730 (0 failed of 85 cases).
   * - DR8
     - A search for the band nearest the target at mid-window, with a one-count error, can
       pick a band whose reach misses the target, then waits for lock forever.
     - serious
     - Three preset taps, a band accepted only when its end-tap counts bracket the target,
       fail low or fail high otherwise, and a time-out to failed.
     - ``band_search`` and ``sequencer`` in the logic. The logic bench runs N = 16 at 0.97
       fref and N = 20 at 1.03 fref at ss and ff, references 2% inside and outside each
       end of the coverage at tt, ss and ff, cases one count either side of every search
       decision, the lock time-out in a band 0.44% short, and a reference out of range low
       and high. Each must end as the plant's counts predict (locked in a predicted band
       with vctrl between the end taps, or failed the predicted way). All pass in the
       clean-clone run on commit 8840730 (0 failed of 85). The bring-up program runs the
       3% cases and both out-of-range cases, but its 3% cases accept lock or failure
       (``locked_or_failed`` in ``firmware/bringup.c``) and do not check the prediction.
   * - DR9
     - With ordinary pair sizes one quadrature spacing has sigma near 5 degrees, and the
       worst of ten seeds near 12 degrees.
     - serious
     - Ring and converters sized from the mismatch budget first, currents following.
     - Not met. ``quadrature`` bench, seeds 1 to 10, in the clean-clone run on commit
       8840730: 3.90, 2.85 and 6.97 degrees at tt, ss and ff (pending,
       ``quadrature_error``). The converters were rebuilt first, to about 0.55 degrees a
       converter (Design failures, "Converter's falling edge set by its first inverter"),
       and the ring cells' tails and loads now set most of it. The sizing arithmetic is in
       the comments of ``ip/vco_cell.sp``, ``ip/cml2cmos.sp`` and ``ip/bias.sp``.
   * - DR10
     - A single short tail changes its current by about 0.9 /V as the common mode follows
       vdd, which alone gives 0.36 to 0.5 /V of supply sensitivity.
     - moderate
     - Two-device tails in every cell.
     - Each tail is a self-cascode (NT1 over NT2) on nswing from the swing control. At DC
       ``make supply-dc CORNER=tt`` gives at most 0.158 /V, and ss and ff gave at most
       0.224 and 0.195 /V before the bias core was resized (see DR1). The ``supply`` bench
       gives 1.58, 1.88 and 3.27 ps pp at tt, ss and ff in the clean-clone run on commit
       8840730.
   * - DR11
     - -100 dBc/Hz at 12.5 MHz gives 2.2 ps at 4.5 GHz, not 2.0 ps.
     - minor
     - Target corrected to -101 dBc/Hz at 12.5 MHz.
     - ``model`` bench: phase noise by source with the loop at every corner
       (``doc/phase_noise_ff.png``), random jitter 3.38, 2.74 and 3.52 ps at tt, ss and ff
       in the clean-clone run on commit 8840730, of which the ring's own devices give 3.02
       ps at ff. The free ring's own devices gave -98.8 dBc/Hz at 12.5 MHz at tt in ``make
       jitter CORNER=tt`` on an earlier ring (bench notes, "Random jitter estimate"), 2 to
       3 dB short of the corrected target. That figure is not recorded for the present
       ring.
   * - R2-1
     - A band accepted with 0.6% of reach left, at 0.03 %/K, loses lock after about 19 K,
       but must hold over 165 K, and the supply range can add 2.1%. No row calibrates at
       one temperature and runs at another.
     - serious
     - Choose the better-centred of the two bracketing bands, and size the reach so that
       half a band step plus the full temperature and supply drift fits inside it. The
       model gets a case calibrated at each temperature extreme.
     - The search keeps the better-centred of two bracketing bands. The logic bench's
       temperature cases end locked in the clean-clone run on commit 8840730, and in run
       L1 on commit 674e7fb they lost lock and relocked in 5 of 6 (DR6), so half a band
       step and the drift over 165 K do not fit one band's reach. Open as
       ``temperature_hold`` (pending).
   * - R2-2
     - With the vctrl railed and the ring 0.44% slow, the divider slips one edge every 225
       cycles, so the edge difference stays put for more than 128 cycles and lock is
       asserted on a loop that is 4400 ppm off.
     - serious
     - Lock also requires the detector's up and down pulses to stay under 0.25 ns through
       all four windows. The logic bench gets a small permanent frequency error case.
     - The detector's ``wide`` flag, through two flip-flops on refclk's fall, and the
       window comparators both gate lock. The logic bench's ``band_short_of_target`` case
       forces a band 0.44% short with vctrl at its rail, and locked stays low for 12 us
       (passes in the clean-clone run on commit 8840730). ``make pfd-wide`` at tt, ss and
       ff puts the pulse that first sets the flag at 240 to 244, 368 to 377 and 146 to 158
       ps, so ss and ff miss the 150 to 250 ps aim (pending, ``wide_flag``).
   * - R2-3
     - After trim, R alone leaves 0.83 to 1.25 of the bandwidth, and the allowed 25% of
       tuning gain and 5% of pump current make 7.4 to 20.5 MHz, a ratio of 2.8 against the
       limits' ratio of 2. The measured ring is worse than the plan allowed: band 9 at tt
       runs from -2.9 GHz/V at vtune 0.15 V to -0.5 GHz/V at 0.55 V.
     - serious
     - Flatten the tuning gain over the allowed lock range and set the nominal near 11
       MHz, or add a trim that corrects for R.
     - Not met. The tuning gain departs 27.0%, 14.5% and 39.6% from each half window's
       average at tt, ss and ff (``vco`` bench in the clean-clone run on commit 8840730),
       against the 15% target (pending, ``tuning_gain_flatness``). The pump's unit follows
       vdd/R, and the trim's gain (690) is centred on the delivered charge. The ``model``
       bench in the same run gives 7.35 to 17.23 MHz over every corner, band, N and lock
       point (``bandwidth_low`` and ``bandwidth_high`` pending).
   * - R2-4
     - The bias current follows 1/(mu_p R^2) and also sets the ring tails, so the ring's
       swing moves with the passives. Fast devices with R +20% give 0.6 of the nominal
       swing and a spacing error near 4 degrees, slow devices with R -20% give 1.84 of it
       and leave no headroom. No run crosses passives against transistors.
     - serious
     - Run the crossings before the corners close, keep failing cases as rows, and hold
       the ring's swing with a load replica instead of following 1/R^2.
     - A replica of the loads sets the ring tails through an amplifier, so the tails carry
       4/3 of what the loads pass at a drop of 0.285 vdd (``ip/vco_swing.sp``). The last
       swing figures in the notes are 205.8 to 220.1 mV at tt, 188.2 to 199.9 mV at ss and
       194.4 to 217.7 mV at ff (``vco`` bench, bench notes "Ring at the three corners")
       and 174 to 213 mV at the four crossings (``python3 -m model crossings --block
       ring``, run F), both before the noise and skew work. The ring, swing control and
       converter crossings have not been rerun since (pending,
       ``crossings_after_noise_and_skew``). ``swing_low`` and ``swing_high`` are not in
       the pending list. ``make crossings BLOCK=pump`` on commit 6d80e5c misses at
       ss_passives_low (13.0%) and ff_hot_low (8.3%), dn at code 127 against its
       mid-window value (pending).
   * - R2-5
     - The quadrature and supply benches name no operating frequency. A middle band at
       mid-window gives 4.5 GHz at tt but about 3.5 GHz at ss, where the swing is larger
       than at the 5.0 GHz the ADC needs, so a passing row can hide a miss.
     - moderate
     - Both benches set the band and vtune that give 4.0 and 5.0 GHz at the corner being
       run, and report the worse figure.
     - The ``supply`` and ``quadrature`` benches each find the band and vtune for 4.0 and
       5.0 GHz at the corner being run and report the worse: 1.58, 1.88 and 3.27 ps and
       3.90, 2.85 and 6.97 degrees at tt, ss and ff in the clean-clone run on commit
       8840730.

Third review
------------

The first transistor loop was then run at the extreme corners and on supply, and the plan
was read once more with those figures. R3-1 to R3-7 were measured, R3-8 to R3-17 are paper
estimates. The rows below give the run that now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - At ff the ring's operating point does not converge, and started with ``uic`` its
       frequency rises with vtune.
     - serious
     - Negative gain in every band at every corner, every deck from an operating point.
     - Every tuning gain is negative (``tuning_gain_sign``, not in the pending list):
       -0.35 to -2.74 GHz/V at tt, -0.53 to -1.48 at ss and -0.14 to -4.18 at ff in the
       last figures of the ``vco`` bench that the notes record (bench notes, "Ring at the
       three corners"). The operating point failure was the divide-by-ten's floating nodes
       at -40 C (Design failures, "TSPC operating point at -40 C"). The tuning, supply,
       quadrature and loop decks start from their operating point, the whole loop at ff
       included (``make loop CORNER=ff`` on commit 0b2e68e). The divider and detector
       block decks (``bench/div_tspc.sp``, ``bench/div_state.sp``,
       ``bench/divider_delay.sp`` and ``bench/pfd.sp``) still start from ``uic`` with a
       reset, so that part of the fix is not met.
   * - R3-2
     - Span 2.50 to 6.24 GHz at tt, 2.10 to 4.41 at ss, 2.60 to 4.90 at ff.
     - serious
     - Find the cause at each corner, then a band plan with 10% margin.
     - ``range_low``, ``range_high`` and ``band_overlap`` are met at every corner in the
       clean-clone run on commit 8840730 (see DR3). The top at ss, 5.40 GHz, is 8% over
       5.0 GHz, short of the 10% margin of the fix.
   * - R3-3
     - 10.2 ps pp for the ripple at tt, 2.4 to 3.3 /V at DC.
     - serious
     - Diagnose the path, then 0.19 /V at 100 MHz and 0.3 /V at DC.
     - ``make diagnose-supply`` at tt on the first ring (bench notes, "Supply path at
       tt"). DC is inside 0.3 /V at every corner (``make supply-dc``, see DR1). At 100 MHz
       the ``supply`` bench in the clean-clone run on commit 8840730 gives 1.58, 1.88 and
       3.27 ps pp at tt, ss and ff. By the bench's own s (2 pi 100 MHz times the fitted
       amplitude over 5 mV), 3.27 ps at ff is about 0.21 /V, over the 0.19 /V of the fix.
   * - R3-4
     - A 5 ns tuning run reads the first ring 1% low.
     - moderate
     - Settled benches, pload near 25 ns.
     - The stepped tuning runs hold each point 3.2 ns and read its last 1.2 ns. ``make
       dwell-check`` at ss on commit 12e61e4 moved no frequency by more than 0.047% at
       twice the dwell, and at tt on commit 10f49fe 0.281%, because the swing reference
       lags the staircase (pending, ``dwell_settled_tt``). Both ran at the earlier 0.9 ns
       read, and the 1.2 ns read has not been put through the check. The whole loop's ring
       starts 1080 ppm fast at tt and 321.5 ppm slow at ss against its tuning run (``make
       loop`` on commit 0b2e68e), and the model takes that start. The supply bench settles
       12 ns before its fit.
   * - R3-5
     - The closed loop took 45 CPU-minutes, CI 48 minutes with tt alone.
     - serious
     - CPU budget per bench, loop length from settling, sweeps as make targets.
     - README, "CPU time". The clean-clone run on commit 8840730 took 27.2 minutes and
       158.1 CPU-minutes on 8 cores of the faster kind, the loop bench 27.1, 21.6 and 23.0
       CPU-minutes at tt, ss and ff. The loop runs the model's settling plus 26 cycles (43
       at tt, 31 at ss). Sweeps are make targets. On the slower kind the same decks would
       take about 315 CPU-minutes, over the 240 of the plan (pending, ``ci_cpu_budget``).
   * - R3-6
     - The transistor loop overshoots 62%, started 0.8% fast.
     - moderate
     - Lock voltage from a settled ring.
     - The whole loop at tt and ss in the clean-clone run on commit 8840730 settles within
       25 ps at cycle 17 and cycle 5, as its model does, and reads 11.76 and 22.62 ps over
       the last 20 cycles. ``model_agreement`` is 5.07% and 3.70%. The ring starts 1080
       ppm fast at tt (``make loop`` on commit 0b2e68e), and the model takes that start.
   * - R3-7
     - The speed claim against conventional rings.
     - note
     - The datasheet shows r against these rings.
     - ``make technique`` at tt, ss and ff on commit 0b3b6ae, band 9 at vtune 0.35 V: the
       design runs at 1.19 to 1.20 times the speed of four full cells loaded alike, with
       1.93 to 2.03 times the GHz per mW, and at 0.87 to 0.90 times the speed of four full
       cells with loads on the even cells only (bench notes, "The pseudo two-stage ring
       against equal rings"). The speed gain is short of the 22% that the plan expected.
       The datasheet carries the table.
   * - R3-8
     - One divider edge moves the measured gain by 22%.
     - serious
     - Counts at the divide-by-two output, preset on the zero node.
     - The state capture gives the counts divide-by-two resolution (``make div-state`` at
       tt, ss and ff, no wrong word in 33 captures each), and the slope counts run 256
       cycles (R4-21). The preset holds the zero node: vctrl and the zero node settle
       within 1 mV in 17.0 and 17.9 ns at tt, 25.7 and 27.4 ns at ss and 10.4 and 10.9 ns
       at ff (``bench/preset.sp`` by hand). The logic bench's ``trimmed_gain`` case holds
       the trimmed slope within 5% of the plant's own at every corner in the clean-clone
       run on commit 8840730 (worst 4.2% at ss in run L1). ``bandwidth_low`` (7.35 MHz,
       tt) and ``bandwidth_high`` (17.23 MHz, ff) are not met in that run (pending).
   * - R3-9
     - pload's 130 ns time constant makes the first counts read slow.
     - serious
     - pload near 25 ns, bias wait from the bias bench at ss.
     - pload is held on its diode by the bypass until the pump is enabled, and at ss it
       comes within 2 mV 121 ns after enable (``bench/bias_settle.sp``, bench notes "Quiet
       load bias"), inside the sequencer's 64-cycle (256 ns) bias wait. The ``model``
       bench's cold start takes the bias settling from that bench: 4.01 us at tt, ss and
       ff in the clean-clone run on commit 8840730.
   * - R3-10
     - The benches as sketched need 620 core-minutes.
     - serious
     - See R3-5.
     - See R3-5.
   * - R3-11
     - The first filter's margin is 38 to 47 degrees.
     - serious
     - C2 0.2 pF, R3 3 kOhm, C3 0.08 pF.
     - Filter re-sized as planned. ``model`` bench in the clean-clone run on commit
       8840730: phase margin at least 64.2, 66.8 and 59.0 degrees at tt, ss and ff over
       every band, N and lock point, and the reference spur -45.9, -51.4 and -41.3 dBc.
   * - R3-12
     - A disabled pump leaks 0.62 to 0.68 uA at ss.
     - serious
     - Enabled and idle pump in the supply bench, quadratic trend in the fit.
     - The pump's switches are parked while it is disabled (17 nA at ss, ``bench/pump.sp``
       by hand, before the pump's mend). The supply bench keeps the pump enabled and idle,
       fits a quadratic trend beside the tone and prints the vtune drift, under 0.01 mV
       over each record in the clean-clone run on commit 5d8df14, the last that the notes
       give. Unit tests: ``tests/test_measure.py``,
       ``test_ripple_jitter_of_ramp_and_sine`` and
       ``test_ripple_jitter_ignores_quadratic_trend``.
   * - R3-13
     - The wide-pulse flag alone lets a railed loop within 700 ppm read quiet.
     - moderate
     - Window comparators on vctrl.
     - ``ip/window.sp``: ``make window`` at tt, ss and ff puts every threshold within 6.7
       mV of its tap. The logic bench's ``band_short_of_target`` case forces a band 0.05%
       short with vctrl railed, and locked stays low (passes in the clean-clone run on
       commit 8840730).
   * - R3-14
     - A 50-cycle run reads cycles the first loop had not settled by.
     - moderate
     - Run until settled plus 20 cycles.
     - The run lasts the model's settling plus the 20 cycles read and 6 of margin.
       ``loop_settled`` reads 6 spare cycles at tt, ss and ff in the clean-clone run on
       commit 8840730 (the whole loop at tt and ss, the two-run form's settling run at
       ff). ``make loop CORNER=ff`` on commit 0b2e68e ran the whole loop at ff at the fine
       charge tolerance and settled at cycle 15, as its model did.
   * - R3-15
     - The search never counts band 0.
     - minor
     - A fifth count when the search ends at band 0.
     - ``band_search`` counts band 0 when the approximation ends there. The logic bench's
       ``search_ending_at_band_zero`` case locks in band 0 and passes in the clean-clone
       run on commit 8840730. Its lock time, 3.72 us, was recorded in run L1 on commit
       674e7fb, before the search counts were cut to 16 cycles.
   * - R3-16
     - Binary slices step conductance arithmetically.
     - minor
     - Reach from the largest step, or decoded slices.
     - The tuning loads are 8/3 slice units, so the overlap is set by the largest step:
       70.6%, 55.9% and 77.3% at tt, ss and ff (``vco`` bench in the clean-clone run on
       commit 8840730).
   * - R3-17
     - 0.25 /V of ring plus 1 ps of converters misses the 4 ps stretch.
     - minor
     - Ring budget 0.19 /V.
     - ``supply`` bench in the clean-clone run on commit 8840730: 1.58, 1.88 and 3.27 ps
       at tt, ss and ff, so ``supply_jitter_stretch`` is met. The bench's s at ff comes to
       about 0.21 /V with the converters (see R3-3), over the ring's 0.19 /V.

Fourth review
-------------

The loop, the logic and the model had landed, and random jitter and the quadrature error
were far off. The plan was read again with the figures of the clean-clone runs on commits
945f570 and 46164ff. R4-1 to R4-6 and R4-22 concern the ring's noise and skew. R4-7 to
R4-21 concern the evidence behind the logic, the model and the ff check.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4-1
     - pload carries about 150 nV/sqrt(Hz) of the bias core's noise and moves the ring
       about 20 GHz/V, so random jitter reads 30.7, 18.4 and 33.2 ps. The 100 kOhm
       low-pass fixed the noise, but leakage through it at ss and 125 C cut the overlap at
       ss to 16.3%.
     - serious
     - pload behind RF 300 kOhm and CF 10 pF (53 kHz nominal), with only gates on the
       filtered side: the slice loads stay on pload and a switch between vdd and each
       slice sets the band. Bypass closed until the pump is enabled. Degenerated mirrors.
     - ``make pload-leakage`` at ss: 0.61 mV worst (band 0) against 1 mV, 1.7 nA of gate
       tunnelling (commit e22d2e2). Opening the bypass moves pload 0.019 mV at ss.
       ``random_jitter`` is 3.38, 2.74 and 3.52 ps at tt, ss and ff in the clean-clone run
       on commit 8840730, pload's share 0.27 ps at ff there, and 0.23 and 0.14 ps at tt
       and ss in the model bench on commit 7f7c864. ``band_overlap`` at ss is 55.9% in the
       clean-clone run on commit 8840730.
   * - R4-2
     - The converters' self-biased inverter (NN1 at 2 fins) gives about 3.4 deg of one
       spacing's sigma, the half cells' small tail-share devices about 1.4 deg, so the
       worst of 80 samples reads 11 to 14 deg.
     - serious
     - Converter inverters at 48/16 fins behind a 600 uA front end into 300 Ohm (about
       0.55 deg a converter at its falling edge). The tuning tail share's copy at 66 fins
       and its diode at 704/176. The bias and the swing control sized for matching.
     - Not met. ``quadrature_error`` is 3.90, 2.85 and 6.97 deg at tt, ss and ff in the
       clean-clone run on commit 8840730 (pending). Ring cells at twice their fins read
       4.07 deg at tt but took the swing to 236 mV at ff, so they were not kept (Design
       failures, "Ring cells at twice their fins").
   * - R4-3
     - The bench read rising edges, but the NMOS switch samples as its gate falls.
     - serious
     - ``error_deg`` is the worst falling-edge spacing at each switch's own turn-off
       level, read from a cubic through the samples around each crossing. The rising
       spacing, each phase's duty cycle and the switch levels are printed beside it.
     - ``quadrature`` bench at every corner in the clean-clone run on commit d15de79:
       falling-edge errors without mismatch 0.24 and 0.74 deg at tt, 0.13 and 0.17 deg at
       ss, 0.32 and 0.80 deg at ff (4.0 and 5.0 GHz), the last per-frequency figures in
       the notes. The ``vco`` bench's falling-edge spacing without mismatch over every
       band reads 0.47, 0.37 and 0.99 deg in the clean-clone run on commit 8840730. Unit
       tests: ``tests/test_ring.py``, ``test_spacing_is_read_on_the_falling_edges`` and
       ``test_spacing_is_read_at_each_switch_level``.
   * - R4-4
     - Mismatch missed the sampling switches, the swing control, the bias and the
       divider's TSPC stage.
     - minor
     - Every device of the deck gets its offset, the switches through a bench subcircuit.
       The bias joined once its core was sized for matching, and with the bias's and the
       swing control's offsets the ring moves at most 4.9% at tt and 2.2% at ss (``make
       bias-mismatch``).
     - ``offsets.csv`` of every seed in the quadrature bench's folders, every device with
       its fins. Unit test: ``tests/test_quadrature.py``,
       ``test_every_device_of_the_deck_is_in_the_offsets``.
   * - R4-5
     - The stepped tuning runs read 0.5 ns after each step, while the swing control needs
       0.7 ns at tt and 2.4 ns at ss.
     - serious
     - Each point held 3.2 ns and read over its last 1.2 ns from a period common to every
       edge of the four phases. vtune follows the held vctrl through R3 and C3.
     - ``make dwell-check`` at ss on commit 12e61e4: 0.047% against 0.05%. At tt on commit
       10f49fe the same check moves 0.281%, because the swing reference lags a staircase
       (pending, ``dwell_settled_tt``). Both ran at a 0.9 ns read, and the present 1.2 ns
       read has not been put through the check.
   * - R4-6
     - The jitter estimate typed the pump's on-time, R1, C1 and a fixed 0.5 ps.
     - minor
     - The on-time is the detector bench's reset at the corner, the filter's values come
       from its subcircuit with the corner's passives, and no fixed term is added. The
       detector's and divider's own noise is not in the estimate, which the bench says.
     - ``model`` bench (``pump_on_time_ps``): 87.8 and 122.1 ps at tt and ss (commit
       7f7c864) and 64.9 ps at ff (commit 7f3e124). Unit tests: ``tests/test_jitter.py``,
       ``test_pump_on_time_is_the_reset_or_fails`` and
       ``test_resistor_share_takes_the_corners_filter``.
   * - R4-22
     - The pload filter was sized from the noise above the bandwidth, while below it the
       loop suppresses a control input's noise only as f/fc.
     - moderate
     - The model integrates each control input's noise through 1 - H of the sampled loop
       and prints pload's share. A unit test checks that integral on a one-pole spectrum
       against its closed form, with and without a loop.
     - ``rj_pload_ps``: 0.27 ps at ff in the clean-clone run on commit 8840730, 0.23 and
       0.14 ps at tt and ss in the model bench on commit 7f7c864. Unit tests:
       ``tests/test_jitter.py``,
       ``test_control_input_without_a_loop_matches_its_closed_form``,
       ``test_control_input_in_a_first_order_loop_matches_its_closed_form`` and
       ``test_pload_share_is_its_control_input_integral``.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4-7
     - The ff transistor check passed on made-up waveforms with a divider that stops after
       3 edges and with a dead pump and a ring 0.5% fast.
     - serious
     - The check needs exactly 9 divider periods of 18 ring edges, every error under a
       quarter of a reference period and the error moving toward zero, and the pump's
       fitted gain is the row ``loop_pump_gain`` (0.5 to 2 of Icp).
     - Unit tests on both made-up cases, which must fail: ``tests/test_loop.py``,
       ``test_check_fails_a_divider_that_stops_after_three_edges`` and
       ``test_check_fails_a_dead_pump_with_a_fast_ring``, and for the whole run
       ``test_whole_run_check_fails_a_divider_that_stops_after_three_edges`` and
       ``test_whole_run_check_fails_a_dead_pump_with_a_fast_ring``. In the clean-clone run
       on commit 8840730 the whole loop at tt and ss and the ten-cycle check at ff count
       18 ring edges in every divider period, keep every error under a quarter period and
       move it toward zero, and read a pump gain of 0.92, 0.92 and 0.99 of Icp
       (``loop_pump_gain``).
   * - R4-8
     - The cold start read 3.304 or 3.432 us on every plant file and did not move with the
       pump.
     - moderate
     - The model bench also prints ``settle_time_us``, the time until the plant's phase
       error stays within 25 ps. The shortest lock time that the count lengths allow
       (3.456 us) is a floor below which the figure fails.
     - Unit test with a pump a tenth as strong, in which both figures move
       (``tests/test_coldstart.py``, ``test_weak_pump_slows_settling_and_lock``).
       ``cold_start`` 4.01 us at tt, ss and ff in the clean-clone run on commit 8840730.
   * - R4-9
     - The plant files predated the swing control and carried the same block constants at
       every corner.
     - serious
     - ``make plant-cases`` runs ``make plant-blocks`` (divider delay, detector reset,
       preset time constant at tt, ss, ff, -40 and 125 C) and writes each file with its
       commit and target. The wide threshold comes through the model's own function.
     - The plant files in ``tests/cases/`` were written by ``make plant-cases`` on commit
       abeec11, with the block constants of ``make plant-blocks`` on that commit and each
       corner's delivered share. Their curves are carried from the files written on commit
       2c7f546 from the ``vco`` bench of the clean-clone run on commit 90e444e and from
       ``make plant-temperature``, and the ring has not changed since (README). The logic
       bench runs on them (0 failed of 85 in the clean-clone run on commit 8840730).
   * - R4-10
     - Range-end cases accepted failure inside the coverage, and the band-boundary case
       sat on none of the search's decisions.
     - serious
     - Expected results come from the plant's counts in Python (``model/search.py``),
       apart from the RTL. Cases sit one count either side of the compare, both brackets
       and the centring decision, and references 2% inside and outside each end at every
       corner must lock or fail as predicted.
     - Logic bench in the clean-clone run on commit 8840730: 85 cases, no failure. The
       planted fault ``band_search_compare`` is caught in that run.
   * - R4-11
     - The reset test declared icp as 6 bits and discarded the width warning.
     - moderate
     - Output widths from the top's port list, every bit checked, any Icarus warning
       fails.
     - Icarus reset test in the ``logic`` bench: 0 unknown output bits in the clean-clone
       run on commit 8840730. Unit tests: ``tests/test_logic_bench.py``,
       ``test_width_warning_in_the_compile_log_fails`` and
       ``test_output_wider_than_the_testbench_net_fails``.
   * - R4-12
     - In lock at N = 16 and 20 refclk's fall landed inside the state latch's aperture; 2
       of 12 samples were wrong at tt.
     - serious
     - The count, the TSPC state and the divide-by-two phase are captured together after
       the first divide-by-two edge after refclk's fall and cross into refclk as one word
       through a Gray pointer. A state that the ratio never reaches clamps.
     - ``make div-state`` at tt, ss and ff at N = 16, 18 and 20, 33 captures each, 9 at
       the lock alignment: no wrong word. ``make div-state-fast`` at ss and ff, at the top
       band's rate: no wrong word. The flow bench (``make flow`` on commit a7fe914) holds
       the count's path into the capture slots above the strobe's delay and under a
       divide-by-two period at the top of band 15: 75.7 ps of setup and 154.5 ps of hold
       slack at the slow corner, 115.0 and 81.8 ps at the fast corner (bench notes,
       "Divider count into the slots"), with divider delays from the schematic's ss and
       ff benches. The capture has not been run at the crossings (pending).
   * - R4-13
     - vlow and vhigh reached about 20 flip-flops with no synchroniser, and the harness
       moved them 20 ps before the fall.
     - moderate
     - Two-flop synchronisers on vlow, vhigh and wide. The harness changes wide, vlow and
       vhigh at a seeded random point of each cycle, and the ring starts at a seeded
       random phase.
     - ``logic`` bench (0 failed of 85 in the clean-clone run on commit 8840730), with the
       harness's seeded random timing of wide, vlow and vhigh and its random start phase.
   * - R4-14
     - The model's step response differed from the run by 13.2%, 36.2% and 26.0%.
     - serious
     - The model takes the settling run's ring slope and start (frequency and filter
       state) and the pump's charge into the moving filter from the pump-pulse bench. The
       vtune step bench found no ring pole under 1.5 GHz, so it has no share.
     - ``model_agreement``: 5.07% and 3.70% at tt and ss against the whole loop and 1.22%
       at ff against the two-run form's settling run in the clean-clone run on commit
       8840730, and 3.49% against the whole loop at ff (``make loop CORNER=ff`` on commit
       0b2e68e). ``make tuning-step`` found no ring pole under 1.5 GHz at any corner.
       Shares by cause in the model notes.
   * - R4-15
     - The bandwidth spread over every band that holds a target was 7.97 to 15.37 MHz, and
       the count's edge was not modelled.
     - serious
     - Trim gain centred, the count's edge at both taps in both signs, the chosen band's
       figure printed beside.
     - Not met. ``bandwidth_low`` 7.35 MHz at tt and ``bandwidth_high`` 17.23 MHz at ff in
       the clean-clone run on commit 8840730 (pending). The band that the search keeps
       reads 10.36 to 11.70 MHz at tt and 11.41 to 12.15 MHz at ff in the clean-clone run
       on commit dd95c60 (pending). Three attempts are in the design failures ("Bandwidth
       with the count's edge").
   * - R4-16
     - The model typed the wide threshold from a broken flag bench, and the window
       comparators' bench found no operating point at ff.
     - moderate
     - The flag bench times each pulse from its own reference edge, and the model reads
       each corner's threshold from the bench's runs (``make wide-thresholds``). The
       window bench holds its outputs while its operating point is found and shunts every
       node, as the whole PLL deck does.
     - ``make pfd-wide`` at tt, ss and ff: the pulse that first sets the flag is 240 to
       244, 368 to 377 and 146 to 158 ps, so ss and ff miss the 150 to 250 ps aim
       (pending, ``wide_flag``). ``make window`` passes at tt, ss and ff (thresholds
       within 6.7 mV of their taps, 1.16 to 2.27 ns for 50 mV). Unit tests in
       ``tests/test_wide.py`` and ``tests/test_window.py``.
   * - R4-17
     - The whole ``signoff run`` took 61 minutes on 8 cores.
     - moderate
     - Lock points from the shared band runs, which the benches of a corner share out, the
       tuning deck at reltol 3e-3, the ff check at 4 ps, the faults on short checks.
     - The clean-clone run on commit 8840730: 27.2 minutes on 8 cores of the faster kind
       and 158.1 CPU-minutes, with the three faults caught in 48 s (README, "CPU time").
       The slower kind would take about 315 CPU-minutes, over the 240 of the plan
       (pending, ``ci_cpu_budget``).
   * - R4-18
     - The lock transient PNG showed the first loop's 100 cycles.
     - minor
     - ``make plots`` draws the PNGs from a signoff run's folders and names the run.
     - ``make plots`` on the clean-clone run on commit 8840730: the lock transients at tt
       and ss and the tuning curves at tt, ss and ff in ``doc/``. The lock transient at ff
       is from ``make loop CORNER=ff`` on commit 0b2e68e. Each plot names its run. Unit
       test: ``tests/test_plots.py``, ``test_plots_need_the_run_named``.
   * - R4-19
     - During the search the fraction and the count were sampled 1.56 to 2.0 ns apart, so
       a window end could be a whole ratio off.
     - serious
     - As R4-12: the count and the state describe one instant and cross as one word.
     - cocotb case ``count_holds_at_every_window_end_phase`` (``rtl/tb/test_divcount.py``)
       with the divider edge at 16 sub-cycle phases at both window ends for N = 16, 18 and
       20: every count within one divide-by-two cycle of the Python count. A made-up
       capture at refclk's fall is a whole ratio off in 12 of 48 windows and fails
       ``tests/test_capture.py``, ``test_capture_at_the_fall_fails``. The bundle's 1.1 ns
       maximum delay into refclk leaves 41.3 ps at the slow corner and 567.8 ps at the
       fast corner in the flow bench (``make flow`` on commit a7fe914).
   * - R4-20
     - The detector cleared the wide flag at the reference edge, so refclk never sampled a
       flag set by a 0.3 ns lead.
     - serious
     - The flag is set-only in the detector and cleared by a new input, which the logic
       pulses after it samples the flag through two flip-flops on refclk's fall.
     - A detector deck with the kit's flip-flop clocked by refclk (``make
       pfd-wide-sample``) reads the flag set at 4 of 4 edges for up and dn leads of 0.3
       and 1 ns at ss and ff, and never for a 50 ps lead. The cocotb plant sets the flag
       at a divider or reference edge plus the threshold and holds it until the clear
       (five cases in ``rtl/tb/test_wide_flag.py``). The loop decks now drive the clear as
       the logic does (R5-7), but no bench reads the flag inside the loop (pending,
       ``wide_flag``).
   * - R4-21
     - With the trim gain centred the count's edge took the spread to 2.13.
     - serious
     - 256-cycle slope counts on the chosen band and 16-cycle search and bracket counts,
       which still resolve a band step by 5.5 to 6 edges. Cold start 4.008 us.
     - Not met. ``bandwidth_low`` 7.35 MHz at tt and ``bandwidth_high`` 17.23 MHz at ff in
       the clean-clone run on commit 8840730, on the delivered charge (pending). Cold
       start 4.01 us at every corner in the same run. The quadratic trim (R5-4) is not
       built.

Fifth review
------------

The clean-clone run on commit 199b0a0 ended SIGNOFF OPEN with 24 of 32 specification items
passed, in 20.5 minutes and 127 CPU-minutes. The review read the ring cell, swing control,
converter and pump netlists and the loop bench's logs, and reran the whole transistor loop
at tt (R5-1 to R5-7). A reading of the revised plan against the specification added R5-8
to R5-12, and the model bench's printed codes added R5-13. The fixes of R5-3 and R5-10 are
built in part, and those of R5-4, R5-6 and R5-12 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R5-1
     - The lock rows at every corner came from the settling run, whose ring and divider
       are behavioural; ``make loop`` ran that substitute; the whole loop at tt stopped
       with a time step too small at node refdrive.
     - serious
     - The loop decks load every output to the logic with a flip-flop pin and a wire
       (capture had swung rail to rail within one 4 ps step before the NaN; Design
       failures, "Whole loop stopped at refdrive: bare logic outputs"). The loop bench
       runs the whole loop at tt and ss at the default tolerance, ``make loop`` runs it at
       every corner, and its length is the model's settling plus 26 cycles.
     - The loop bench in the clean-clone run on commit 8840730 runs the whole loop at tt
       and ss: 43 cycles, 11.76 ps and -188.1 ppm at tt, 31 cycles, 22.62 ps and -187.1
       ppm at ss. ``make loop CORNER=ff`` on commit 0b2e68e: 41 cycles, 10.8 ps and -197.1
       ppm at the fine charge tolerance. ``make loop-half-step CORNER=tt`` on the same
       commit: over the same 20 cycles 12.17 ps and -191.1 ppm (bench notes, "Whole loop
       as the loop bench").
   * - R5-2
     - The pump delivered 0.65 to 0.78 of Icp t at tt, 0.46 to 0.67 at ss and 0.76 to 0.86
       at ff with vctrl free (0.98 with vctrl held), ``loop_pump_gain`` read 0.48 at ss,
       and the model's rows took the DC current.
     - serious
     - Slice tops on nref and pref behind 2 pF bypasses, slices at four times the density
       (Design failures, "Pump charge lost while vctrl moves"). Every loop of the model
       bench takes the delivered share measured at its corner and code.
     - ``make pump-pulse`` at tt, ss and ff on commit abeec11: 0.88 to 0.95 of Icp t
       within 50 ps of zero, 5.1%, 5.5% and 6.3% either side of the middle over 20 to 200
       ps, so the 5% is still missed (pending, ``pump_pulse_spread``). In the clean-clone
       run on commit 8840730 ``loop_pump_gain`` reads 0.92, 0.92 and 0.99, and the model's
       delivered share is 0.879 to 0.886, 0.935 to 0.954 and 0.879 to 0.922 at tt, ss and
       ff. Unit tests: a half-delivering pump gives the bandwidth of half the current in
       the model and half the charge in the plant (``tests/test_figures.py``,
       ``test_half_delivery_acts_as_half_the_current``, ``tests/test_plant.py``,
       ``test_half_delivery_halves_the_charge``).
   * - R5-3
     - Quadrature reads 3.90, 2.85 and 6.97 degrees at tt, ss and ff. At ff the ring tails
       run near weak inversion, where more area barely lowers their offset (NT2 from 1.82
       to 1.67 degrees at four times the area), and the spacing without mismatch already
       reads 0.993 degrees against its 1 degree row.
     - serious
     - Degenerate the tails or run them at a higher overdrive, sized at ff, give the loads
       the largest source-gate drive, and hold the spacing without mismatch at 0.7 degrees
       or less.
     - Not met. Every ring tail leg sits on a resistor of the passives' kind (0.1 V at
       tt), the base loads are four high at twice the fins, and the swing control's CC
       is 0.4 pF. ``make quadrature-shares`` at ff puts the base tails at 0.60 and 0.57
       degrees of one spacing's sigma, from 2.1 and 2.0. ``quadrature_error`` reads 3.21,
       2.23 and 3.90 degrees at tt, ss and ff on the cells of commit e1ef0ae at the 2 ps
       step (pending). The spacing without mismatch read 0.99 degrees at ff because of the
       4 ps step, not the ring. The band runs at 2.5 ps read 0.22, 0.11 and 0.36 degrees
       (design failures, "Spacing read at a 4 ps step"). The tails' headroom at ss is in
       the bench notes ("Headroom of the degenerated tails at ss").
   * - R5-4
     - With the count's edge the bandwidth spans 7.47 MHz (tt, N = 20, band 13 near the
       high tap) to 17.08 MHz (ff), because a trim that takes the half window's average
       gain cannot follow a tuning gain that departs 40% from it.
     - serious
     - A quadratic trim through the three tap counts, in ``pump_trim``, the model and the
       bring-up program alike.
     - Not met, and not built. ``bandwidth_low`` 7.35 MHz at tt and ``bandwidth_high``
       17.23 MHz at ff in the clean-clone run on commit 8840730 (pending). Worked in
       Python on earlier curves with the DC current, the quadratic trim gave 8.36 to 15.18
       MHz (Design failures, "Bandwidth with the count's edge"). Its cocotb case comes
       with the trim. Today ``rtl/tb/test_pump_trim.py`` checks the linear trim's code
       against ``model/trim.py``.
   * - R5-5
     - CI's CPU depends on the machine kind: 127 CPU-minutes on commit 199b0a0's machine
       against 253 on commit ab8d4f2's with the same decks; the README quoted only the
       slower.
     - moderate
     - The README's CPU tables name the commit and the machine kind of each run. The loop
       bench's runs were measured one by one at tt (README, "CPU time"). The pump-pulse
       deck's step was lengthened where nothing moves, and stopped at its start at ss
       (Design failures, "Pulse deck at a longer step"), so no bench was cut.
     - The clean-clone run on commit 8840730 on the faster kind: 27.2 minutes and 158.1
       CPU-minutes, the loop bench at 27.1, 21.6 and 23.0 CPU-minutes. The slower kind
       would take about twice that, about 315 CPU-minutes and 54 for the loop bench at tt
       (pending, ``ci_cpu_budget``).
   * - R5-6
     - A band calibrated at one end of the temperature range lost lock and relocked in 5
       of 6 runs at the other end, since the centre-tap frequency moves about 12% over -40
       to 125 C.
     - moderate
     - Planned after the specification's rows. The drift is cancelled through pload, and
       loss is still read at the end taps.
     - Not built. The logic bench's temperature cases
       (``calibrated_at_other_temperature``, cold to hot and hot to cold at N = 16, 18 and
       20) end locked in the clean-clone run on commit 8840730, and a loss and relock
       passes them. The 5 of 6 is from run L1 on commit 674e7fb, on earlier temperature
       plant files, and the count on the present files is not recorded. Open as
       ``temperature_hold`` (pending).
   * - R5-7
     - Both loop decks held ``wide_clear`` low because pulsing it stopped the run.
     - moderate
     - The clear rises 60 ps after each fall of the reference and falls 60 ps after the
       next rise, as the logic's flip-flops drive it, in both loop decks, with the flag
       loaded by a flip-flop pin and a wire. The flag's first-set pulse width is still
       open (pending, ``wide_flag``).
     - The whole loop at tt, ss and ff and the two-run form at ff ran to their ends with
       the clear pulsed (``make loop`` on commit 0b2e68e, ``make loop-two-run CORNER=ff``
       on commit 2c4196a), and so did the loop bench in the clean-clone run on commit
       8840730. ``make pfd-wide`` at tt, ss and ff: 240 to 244, 368 to 377 and 146 to 158
       ps, so the threshold is not met at ss and ff (pending, ``wide_flag``).
   * - R5-8
     - At ff the whole loop needs the fine tolerance, over any per-corner budget; a fixed
       4-cycle margin was thinner than the 4 to 6 cycles that the model's error moves the
       25 ps crossing.
     - serious
     - ff keeps the two-run form in CI as a listed exception (pending, ``whole_loop_ff``),
       with ``make loop CORNER=ff`` recorded. Every run's margin is 6 cycles after the
       model's settling, started from the run's ring frequency.
     - ``make loop CORNER=ff`` on commit 0b2e68e: 46.7 CPU-minutes at the fine tolerance.
       In the clean-clone run on commit 8840730 ``loop_settled`` reads 6 spare cycles at
       tt, ss and ff, and the loop bench took 27.1, 21.6 and 23.0 CPU-minutes (faster
       kind). At tt the slower kind would take about 54, over the 30 a corner (pending,
       ``ci_cpu_budget``).
   * - R5-9
     - The quadratic trim's 8.36 to 15.18 MHz was worked with the DC current. A delivered
       charge anywhere in 0.8 to 1.2 spreads it to about 6.7 to 18.2 MHz.
     - serious
     - The delivered share is held near one value at every corner, and the trim's gain
       (690) is centred on the loops built from it. The quadratic trim is later work.
     - Not met. ``bandwidth_low`` 7.35 MHz at tt and ``bandwidth_high`` 17.23 MHz at ff in
       the clean-clone run on commit 8840730, on the delivered charge (pending).
   * - R5-10
     - With a sigma of 1 degree a spacing and up to 0.7 degrees of spacing without
       mismatch, the worst sample lands near 0.7 + 3 x 1 = 3.7 degrees against 3.
     - serious
     - A sigma of at most 0.75 degrees at ff with at most 0.7 degrees without mismatch, or
       a sigma near 0.9 degrees with 0.3 degrees without mismatch.
     - Not met. ``make quadrature-shares`` at ff reads one spacing's sigma at 1.78 and
       1.62 degrees at 4.0 and 5.0 GHz on commit e1ef0ae, with the spacing without
       mismatch at 0.06 and 0.02 degrees in its nominal runs. The sigma is spread over
       the band slices, the base tails, the converters' first stage and the half cells'
       loads and pair (bench notes, "Shares of one spacing's sigma at ff"), and
       ``quadrature_error`` stays pending at 3.90 degrees at ff.
   * - R5-11
     - The step-error row compared the model with the settling run, whose ring is a table;
       against the whole loop at tt it read 21.4%.
     - serious
     - The model is compared with the whole loop's own step at tt and ss, started from the
       ring's frequency read over the 3 ns before the first edge after 16 ns of the ring
       started, with the local gain and the pump's pulse charge (``doc/model.rst``, "Whole
       loop against the model"). The run's early start read had been taken while the ring
       was still starting, which gave 26.9%.
     - ``model_agreement`` 5.07% at tt and 3.70% at ss against the whole loop in the
       clean-clone run on commit 8840730, and 3.49% at ff against the whole loop (``make
       loop CORNER=ff`` on commit 0b2e68e).
   * - R5-12
     - A temperature slope on the tails only moves the swing, which may move 15% and
       shifts the ring 1 to 2%. Reading loss at the window's ends instead would let the
       loop sit where the gain is 0.14 GHz/V at ff, with its crossover near 0.35 MHz and
       about 10 degrees of margin, while lock is still reported.
     - serious
     - Cancel the drift through pload (about 0.1 to 0.2 mV/K at 20 GHz/V), keep reading
       loss at the end taps, and judge the temperature case on the bandwidth and margin at
       the drifted point with the calibrated code.
     - Not built. Loss of lock is read at the end taps (vlow and vhigh in
       ``lock_detect``). pload has no temperature slope yet, and the logic bench's
       temperature cases do not print the model's bandwidth and margin at the drifted lock
       point. Open as ``temperature_hold`` (pending).
   * - R5-13
     - At ff the trim sat at codes 1 and 2 for N = 16 in bands 2 to 4, on the pump's 24
       fixed units.
     - moderate
     - 16 fixed units, so every code rises by 8 at the same current.
     - ``model`` bench in the clean-clone run on commit 8840730: codes 29 to 67 at tt, 75
       to 127 at ss and 11 to 34 at ff, the count's edge included. ff keeps 11 codes of
       room at the bottom, but ss has none at the top (pending, ``pump_code_range``).
       ``bandwidth_high`` at ff is 17.23 MHz, not met (pending).

Sixth review
------------

The clean-clone run on commit 071808f ended SIGNOFF OPEN with 28 of 32 specification items
and the four faults caught, in 27.2 minutes and 163 CPU-minutes. The review read the pump
netlist, the loop bench's deck, logs and CPU by run, the model's trim and loop equations,
the pending list and ``.ci/run``, and ran the whole loop deck's first 20 ns at tt on KLU and
on SPARSE. R6-1 to R6-4 and R6-11 are taken here; R6-5 to R6-10 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R6-1
     - CI took 163 CPU-minutes on the faster kind, about 325 on the slower, which on two
       cores is over CI's 120 minutes.
     - serious
     - Covered only as far as KLU goes: ``.options klu`` on the whole loop, vco and pump
       enable decks. The other transient decks keep SPARSE, because KLU found no
       operating point or stopped on an edge in the pump's crossing deck, the bias deck
       and the quadrature deck (design failures, "Operating points on KLU"). The rest of
       the CPU plan is not built.
     - KLU against SPARSE at tt on commit 4744537: lock phase 7.772 ps on both, frequency
       within 0.013 ppm, clk0's edges within 0.078 ps, the vco bench's 112 points within
       0.0018%, the quadrature cases within 0.0078 degrees; CPU 0.85 of SPARSE for the
       whole loop and 0.95 for the vco bench (bench notes, "KLU against SPARSE"). The clean-clone run on commit e7fccd2 took 258.7 CPU-minutes on 8 cores, the loop bench 33.1, 26.2 and 28.8 at tt, ss and ff (README, "CPU time"), over the 100 of the plan
       (pending, ``ci_cpu_budget`` and ``klu_on_transient_decks``).
   * - R6-2
     - The trimmed codes ran from 11 at ff to 127 at ss, N = 20 in band 15 clamped on the
       top stop, and ff's lowest code stepped Icp by 3.7%.
     - moderate
     - An eighth binary slice pair (512/128 fins) and port ``icp7``, through ``ip/pll.sp``,
       ``pump_trim``, the ICP and TRIM fields, ``pll_ctrl``, the reset test, the bring-up
       program and the plant files. The unit is 0.83 uA (20 uA over 24 fins) with 24
       fixed units, so Icp = (24 + code) units.
     - The model bench in the clean-clone run on commit e7fccd2: codes 43 to 105 at tt, 119 to 188 at ss and 16 to 55 at ff, the count's edge included, at least 40.0% of Icp to the bottom stop (ff) and 31.6% to the top (ss), a step of 2.50% at the lowest code (ff); the pump-pulse runs at the lowest and highest trimmed codes deliver 0.891 and 0.890, 0.919 and 0.917, 0.859 and 0.888 of Icp t. The headroom check's unit tests (``tests/test_trim.py``,
       ``test_headroom_to_the_top_stop`` and ``test_headroom_to_the_bottom_stop``) fail a
       code 9% of Icp from a stop and pass one at 11%. ``make crossings BLOCK=pump`` on
       commit 97d7330: ss_cold and ff_passives_high pass, ff_hot_low and ss_passives_low
       miss at code 255 (pending).
   * - R6-3
     - The pump's 2 pF reference bypasses took 78 ns to 99% of its current after enable at
       ss, and the sequencer enabled the pump as the loop closed.
     - moderate
     - The unit reference, nref, pref, their bypasses and the dump buffer come up with the
       bias (port ``refen``); the steering waits for the close, parked into the dump. The
       sequencer waits 32 cycles after the trim before it closes. The plant files take
       the references' settling as ``pump_settle_s`` from the bias enable.
     - ``make pump-enable`` at tt, ss and ff on commit 2bba1b9: every first pulse within
       0.07%, 0.04% and 0.21% of a settled pump's; the references stepped at the close
       take 82, 118 and 54 ns to stay within 1% (bench notes, "Pump references with the
       bias"). ``make preset-parked`` at ss on commit 68fab6f: the parked pump moves the
       held taps by at most 0.0072 mV and the settling by 0.017 ns. Cold start 4.01, 4.01 and 4.14 us at tt, ss and ff in the clean-clone run on commit e7fccd2. Unit test
       ``tests/test_coldstart.py``, ``test_slow_pump_references_slow_settling``.
   * - R6-4
     - ``model/fits.py`` read the preset's time constant from a 2 mV band and a step of
       vdd - 0.4 V, where the bench reads 1 mV and the step it made.
     - moderate
     - ``fits.preset_time_constant`` reads vctrl and the zero node as the preset bench
       does, from the level held at the low tap to the level held at the high tap, in
       the bench's 1 mV band, and takes the later.
     - Unit tests ``tests/test_fits.py``, ``test_preset_fit_recovers_a_known_exponential``
       and four more. ``make plant-blocks`` on commit 79e3096: 3.143, 4.841 and 1.899 ns
       at tt, ss and ff, 3.077 and 3.174 ns at -40 and 125 C, against 3.579, 5.599 and
       2.135 ns read the old way; the plant files were rewritten from it (commit
       0a7a97b), and their cold start reads at most 4.136 us to lock and 3.688 us to
       settle.
   * - R6-11
     - Slow devices, 0.665 V, -40 C: the linear trim read 18.3 MHz at N = 16, band 11.
     - serious
     - Quadratic trim at the lock point, gain 1090.
     - The ``bandwidth`` bench's three rows at that point.
   * - R6-5 to R6-10
     - Supply jitter at ripple below 100 MHz, the duty-cycle corrector's comparator
       offset, drive and bench cost, the temperature case at the drifted point, and the
       static phase offset at ff.
     - serious and moderate
     - Not built.
     - Not run. The temperature case stays open as ``temperature_hold`` (pending).
