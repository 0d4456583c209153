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
     - Fixed loads now copy a pload diode hung from vdd, from a bias that moves
       0.08 /V. ``make supply-dc`` gives at most 0.16 /V at DC over bands 0, 8 and 15 at
       tt, ss and ff. The ``supply`` bench in the clean-clone run on commit 5cfc68f,
       with the swing control, gives 1.26, 2.07 and 1.51 ps pp at tt, ss and ff (0.08,
       0.13 and 0.09 /V). ``make diagnose-supply`` splits the first ring's figure by
       path.
   * - DR2
     - Bandwidth follows Icp R1 Kvco. An NMOS bias lets the pump current and the
       tuning gain move with different mobilities (8.9 to 17.8 MHz over corners), and
       the fast corner's margin falls to about 49 degrees once the sampling lag and
       the passives' spread are counted.
     - serious
     - PMOS gm devices in the bias, pump currents flat to 5% over the window, trim
       steps of at most 2.5%, and the sampling lag in the margin budget.
     - The pump's unit current is now 2/7 of vdd across a resistor of the filter's kind, so
       Icp R1 / vdd stays within 1.2% of tt at ss and ff and within 0.7% at three of the
       four crossings (bench notes, pump crossings). The trim takes the band's gain from
       the search's counts over a seven-bit code. ``model`` bench: bandwidth and margin
       over every band, N and lock point at each corner (README results).
   * - DR3
     - A typical span of 3.2 to 6.3 GHz leaves no margin at ss and ff, and binary slices
       step conductance arithmetically, leaving about 21% overlap at ss.
     - serious
     - Band plan set from the measured ss and ff spread with 10% margin at each end,
       and 40% overlap as the design target.
     - ``vco`` bench in the clean-clone run on commit 5cfc68f: 2.50 to 6.58 GHz at tt,
       2.43 to 6.01 GHz at ss and 2.70 to 7.36 GHz at ff, with at least 41.3% overlap
       (ss). Every target lies at least 34% deep inside a band. The steps alternate between two sizes, as the slices add
       drain capacitance.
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
     - The ``quadrature`` bench holds every load and reads the switches: 11.3, 11.9
       and 13.8 degrees at tt, ss and ff in the clean-clone run on commit 5cfc68f, 0.04
       to 0.39 degrees without mismatch. The one-seed run with and without loads is not
       yet run, because the converter that makes most of those loads is still to be
       replaced. The ``vco`` bench prints the spacing without mismatch over every band (at
       most 0.46 degrees).
   * - DR6
     - The ring drifts about -0.2 %/K while one band reaches about 4.5%, so vtune rails
       after 3 to 22 K of warming.
     - serious
     - Temperature coefficient at the lock point within 0.03 %/K as a design target,
       relock on loss as a backup, and the datasheet states the drift one calibration
       tolerates.
     - ``make temperature``: +0.026 to +0.053 %/K at the centre tap over every band
       at tt, against -0.2 %/K for the first ring and the 0.03 %/K target. The logic
       bench calibrates on the tt curves at -40 C and runs on those at 125 C, and the
       reverse: the loop loses lock and relocks in 5 of 6 runs, so one calibration does
       not hold the whole range (``temperature_hold`` in pending).
   * - DR7
     - A lock detector that compares 32-cycle counts measures frequency, so a ring 2%
       slow with vtune railed never sets loss of lock, and a band 0.5% short can assert
       lock.
     - serious
     - A running difference of divider and reference edges since the loop closed.
     - ``lock_detect`` in the logic. The logic bench forces -0.5%, +2% and -5% on the
       ring after lock, and lost is set within two windows in each case.
   * - DR8
     - A search for the band nearest the target at mid-window, with a one-count error,
       can pick a band whose reach misses the target, then waits for lock forever.
     - serious
     - Three preset taps, a band accepted only when its end-tap counts bracket the
       target, fail low or fail high otherwise, and a time-out to failed.
     - ``band_search`` and ``sequencer`` in the logic. The logic bench and the bring-up
       program run a reference 3% beyond each end of the range at ss and ff (locked with
       vctrl between the end taps), a target on a band boundary, and a reference out of
       range low and high (search fails in the right direction, nothing hangs).
   * - DR9
     - With ordinary pair sizes one quadrature spacing has sigma near 5 degrees, and
       the worst of ten seeds near 12 degrees.
     - serious
     - Ring and converters sized from the mismatch budget first, currents following.
     - ``make quadrature CORNER=tt`` on the first ring: 13.6 degrees, set by the
       converters' self-biased inverter (Design failures, "Converter inverter offset sets
       the quadrature"). With the swing control 11.3 to 13.8 degrees (clean-clone run on
       commit 5cfc68f). A limiting-chain converter read 2.6 to 10.3 degrees in its own
       runs, the rest set by the ring cells' tail devices, and is not kept yet (Design
       failures). Still open.
   * - DR10
     - A single short tail changes its current by about 0.9 /V as the common mode
       follows vdd, which alone gives 0.36 to 0.5 /V of supply sensitivity.
     - moderate
     - Two-device tails in every cell.
     - Ring tails are self-cascodes from their own reference (0.17 /V at tt, 0.23 /V
       at ss, against 1.2 and 2.2 /V before), and in the triode regime the frequency
       barely follows the tail (``make supply-dc``, at most 0.16 /V).
   * - DR11
     - -100 dBc/Hz at 12.5 MHz gives 2.2 ps at 4.5 GHz, not 2.0 ps.
     - minor
     - Target corrected to -101 dBc/Hz at 12.5 MHz.
     - ``model`` bench: the ring's phase noise from its impulse sensitivity and .noise,
       by source, with the loop around it. The free ring's own devices give -98.8 dBc/Hz
       at 12.5 MHz at tt (jitter job), 2 to 3 dB short of the corrected target.
   * - R2-1
     - A band accepted with 0.6% of reach left, at 0.03 %/K, loses lock after about 19 K,
       but must hold over 165 K, and the supply range can add 2.1%. No row calibrates
       at one temperature and runs at another.
     - serious
     - Choose the better-centred of the two bracketing bands, and size the reach so that
       half a band step plus the full temperature and supply drift fits inside it. The
       model gets a case calibrated at each temperature extreme.
     - The search keeps the better-centred of two bracketing bands. The logic bench's
       temperature case (DR6) shows that half a band step and the drift over 165 K do not
       fit one band's reach. Open as ``temperature_hold``.
   * - R2-2
     - With the vctrl railed and the ring 0.44% slow, the divider slips one edge every
       225 cycles, so the edge difference stays put for more than 128 cycles and lock is
       asserted on a loop that is 4400 ppm off.
     - serious
     - Lock also requires the detector's up and down pulses to stay under 0.25 ns through
       all four windows. The logic bench gets a small permanent frequency error case.
     - The detector's ``wide`` flag (a pulse over about 0.23 ns at tt) and the window
       comparators both gate lock. The logic bench forces a band 0.44% short with vctrl
       at its rail, and locked stays low. The flag was measured at tt only
       (``wide_flag`` in pending).
   * - R2-3
     - After trim, R alone leaves 0.83 to 1.25 of the bandwidth, and the allowed 25% of
       tuning gain and 5% of pump current make 7.4 to 20.5 MHz, a ratio of 2.8 against the
       limits' ratio of 2. The measured ring is worse than the plan allowed: band 9 at tt
       runs from -2.9 GHz/V at vtune 0.15 V to -0.5 GHz/V at 0.55 V.
     - serious
     - Flatten the tuning gain over the allowed lock range and set the nominal near
       11 MHz, or add a trim that corrects for R.
     - The tuning gain departs 25% (tt), 15.5% (ss) and 36% (ff) from each half
       window's average (``make vco``), against the 15% target. Open as
       ``tuning_gain_flatness``. The pump's unit now follows vdd/R, and the trim's gain is
       set 10% over the window's average so that lock points near the high tap keep 8 MHz.
       ``model`` bench: bandwidth at every band, N and lock point (README results).
   * - R2-4
     - The bias current follows 1/(mu_p R^2) and also sets the ring tails, so the ring's
       swing moves with the passives. Fast devices with R +20% give 0.6 of the nominal
       swing and a spacing error near 4 degrees, slow devices with R -20% give 1.84 of
       it and leave no headroom. No run crosses passives against transistors.
     - serious
     - Run the crossings before the corners close, keep failing cases as rows, and hold
       the ring's swing with a load replica instead of following 1/R^2.
     - A replica of the loads sets the ring tails through an amplifier, so the tails
       carry 4/3 of what the loads pass at a drop of 0.285 vdd (``ip/vco_swing.sp``).
       A full cell's swing is 205.8 to 220.1 mV at tt, 188.2 to 199.9 mV at ss and
       194.4 to 217.7 mV at ff (``vco`` bench), and 174 to 213 mV over the four
       crossings (``python3 -m model crossings --block ring``). ``swing_low`` and
       ``swing_high`` are met. ``make crossings`` runs every block's shortest bench at
       the four crossings (bench notes, "Crossings"). Every block passes there except the
       pump, whose Icp R1 / vdd moves -39 to +31% until it has its vdd/R unit current; its
       cases are in the pending list.
   * - R2-5
     - The quadrature and supply benches name no operating frequency. A middle band at
       mid-window gives 4.5 GHz at tt but about 3.5 GHz at ss, where the swing is larger
       than at the 5.0 GHz the ADC needs, so a passing row can hide a miss.
     - moderate
     - Both benches set the band and vtune that give 4.0 and 5.0 GHz at the corner being
       run, and report the worse figure.
     - The ``supply`` and ``quadrature`` benches each find the band and vtune for 4.0 and
       5.0 GHz at the corner being run and report the worse.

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
     - ``vco`` bench in the clean-clone run on commit 5cfc68f: gain from -0.35 to
       -2.74 GHz/V at tt, -0.53 to -1.48 at ss, -0.14 to -4.18 at ff (row
       ``tuning_gain_sign``). The operating point failure was the
       divide-by-ten's floating nodes at -40 C (Design failures).
   * - R3-2
     - Span 2.50 to 6.24 GHz at tt, 2.10 to 4.41 at ss, 2.60 to 4.90 at ff.
     - serious
     - Find the cause at each corner, then a band plan with 10% margin.
     - ``make vco`` at tt, ss and ff (see DR3). ``range_low``, ``range_high`` and
       ``band_overlap`` are met at every corner.
   * - R3-3
     - 10.2 ps pp for the ripple at tt, 2.4 to 3.3 /V at DC.
     - serious
     - Diagnose the path, then 0.19 /V at 100 MHz and 0.3 /V at DC.
     - ``make diagnose-supply`` at tt on the first ring (bench notes, "Supply path at
       tt"). DC met at every corner (``make supply-dc``, at most 0.224 /V with the swing
       control). At 100 MHz the ``supply`` bench in the clean-clone run on commit 5cfc68f
       gives 0.08, 0.13 and 0.09 /V at tt, ss and ff (worse of 4.0 and 5.0 GHz).
   * - R3-4
     - A 5 ns tuning run reads the first ring 1% low.
     - moderate
     - Settled benches, pload near 25 ns.
     - pload now settles in about 4 ns and ntail in under 3 ns. A stepped ``vco`` run
       reads within 0.2% of a 20 ns run at ff. The supply bench settles 25 ns first.
   * - R3-5
     - The closed loop took 45 CPU-minutes, CI 48 minutes with tt alone.
     - serious
     - CPU budget per bench, loop length from settling, sweeps as make targets.
     - README, "CPU time". The loop runs 55 cycles (26.6 CPU-minutes at tt with the swing
       control, and two runs of 22.1 CPU-minutes at ff). Sweeps are make targets. The
       clean-clone ``.ci/run`` on commit 5cfc68f took 31.0 minutes on 8 cores.
   * - R3-6
     - The transistor loop overshoots 62%, started 0.8% fast.
     - moderate
     - Lock voltage from a settled ring.
     - ``loop`` bench in the clean-clone run on commit 5cfc68f: from 200 ps it settles
       within 25 ps in 17 cycles at tt and 25 at ss, and holds 6.4 and 9.1 ps over the
       last 20. The pump's static offset (Design failures) is mended.
       ``model_agreement`` is not built yet.
   * - R3-7
     - The speed claim against conventional rings.
     - note
     - The datasheet shows r against these rings.
     - Not yet run (datasheet and its make target come later).
   * - R3-8
     - One divider edge moves the measured gain by 22%.
     - serious
     - Counts at the divide-by-two output, preset on the zero node.
     - The divider phase latch (checked at tt) gives the counts divide-by-two
       resolution. The preset holds the zero node, and vctrl and zero settle within 1 mV
       in 17, 26 and 10 ns at tt, ss and ff (``bench/preset.sp``). The logic bench's
       trimmed slope is within 4.2% of the plant's own at every corner.
   * - R3-9
     - pload's 130 ns time constant makes the first counts read slow.
     - serious
     - pload near 25 ns, bias wait from the bias bench at ss.
     - pload's diode (1/gm near 400 ohm) with 10 pF settles in about 4 ns. The sequencer
       waits 64 cycles (256 ns) after the bias bench at ss. pload now sits behind a
       100 kOhm low-pass for noise, bypassed while the preset holds: within 2 mV 231 ns
       after enable at ss_cold. The ``model`` bench's cold start includes the bias wait.
   * - R3-10
     - The benches as sketched need 620 core-minutes.
     - serious
     - See R3-5.
     - See R3-5.
   * - R3-11
     - The first filter's margin is 38 to 47 degrees.
     - serious
     - C2 0.2 pF, R3 3 kOhm, C3 0.08 pF.
     - Filter re-sized as planned. ``model`` bench: phase margin over every band, N and
       lock point (README results). The spur is rechecked in the same bench.
   * - R3-12
     - A disabled pump leaks 0.62 to 0.68 uA at ss.
     - serious
     - Enabled and idle pump in the supply bench, quadratic trend in the fit.
     - Pump switches parked while disabled (17 nA at ss, ``bench/pump.sp``). The supply
       bench keeps the pump enabled and idle and prints the vtune drift (-0.005 mV at tt).
       The loop showed a second effect, the dump node's static offset (Design failures).
   * - R3-13
     - The wide-pulse flag alone lets a railed loop within 700 ppm read quiet.
     - moderate
     - Window comparators on vctrl.
     - ``ip/window.sp``, measured at tt (thresholds within 5.5 mV of their taps). The
       logic bench forces a band 0.05% short with vctrl railed, and locked stays low.
   * - R3-14
     - A 50-cycle run reads cycles the first loop had not settled by.
     - moderate
     - Run until settled plus 20 cycles.
     - The loop bench prints ``settle_cycles`` and ``spare_cycles`` (row
       ``loop_settled``): 18 spare cycles at tt and 10 at ss in the clean-clone run on
       commit 5cfc68f, 20 at ff in its settling run. At
       ff the run needs a charge tolerance of 1e-17 C (Design failures, "Loop deck at
       ff"). ``make loop-fine CORNER=ff`` then settles in 16 cycles with 19 to spare, on
       the ring before its swing control, in about 45 CPU-minutes, so the bench runs the
       specification's two-run substitute at ff (bench notes, "Loop at ff: two runs"):
       15 cycles to settle and 20 to spare in the settling run.
   * - R3-15
     - The search never counts band 0.
     - minor
     - A fifth count when the search ends at band 0.
     - ``band_search`` counts band 0 when the approximation ends there. The logic
       bench's case locks in 3.72 us.
   * - R3-16
     - Binary slices step conductance arithmetically.
     - minor
     - Reach from the largest step, or decoded slices.
     - The tuning range is 8/3 slice units, so the overlap is set by the largest step:
       55.9% at ss, 70.6% at tt, 77.3% at ff (clean-clone run on commit b88df33).
   * - R3-17
     - 0.25 /V of ring plus 1 ps of converters misses the 4 ps stretch.
     - minor
     - Ring budget 0.19 /V.
     - ``supply`` bench in the clean-clone run on commit 5cfc68f: 1.26, 2.07 and 1.51 ps
       at tt, ss and ff (``supply_jitter_stretch`` met).

Fourth review
-------------

The loop, the logic and the model had landed, and random jitter and the quadrature error
were far off. The plan was read again with the figures of the clean-clone runs on commits
945f570 and 46164ff. R4-1 to R4-6 and R4-22 concern the ring's noise and skew, and the
rows below give the run that now covers each. R4-7 to R4-21 concern the evidence behind
the logic, the model and the ff check. A clean-clone run below is a run of ``.ci/run`` on
a fresh clone with an empty HOME.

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
       tunnelling. Opening the bypass moves pload 0.019 mV at ss. pload's share of the
       jitter (``rj_pload_ps``) and ``random_jitter``: 3.42 ps at tt and 2.96 ps at ss
       (model bench on commit 7f7c864, pload 0.23 and 0.14 ps) and 3.57 ps at ff (model
       bench on commit 7f3e124, pload 0.28 ps). ``band_overlap``: 70.6%, 55.9% and 77.3%
       at tt, ss and ff in the clean-clone run on commit d15de79.
   * - R4-2
     - The converters' self-biased inverter (NN1 at 2 fins) gives about 3.4 deg of one
       spacing's sigma, the half cells' small tail-share devices about 1.4 deg, so the
       worst of 80 samples reads 11 to 14 deg.
     - serious
     - Converter inverters at 48/16 fins behind a 600 uA front end into 300 Ohm (about
       0.55 deg a converter at its falling edge). The tuning tail share's copy at 66
       fins and its diode at 704/176. The bias and the swing control sized for matching.
     - ``quadrature_error``: 3.88, 2.85 and 6.72 deg at tt, ss and ff in the clean-clone
       run on commit d15de79, still over 3 deg at tt and ff and pending. Ring cells at
       twice their fins read 4.07 deg at tt but took the swing to 236 mV at ff, so they are
       not kept (Design failures).
   * - R4-3
     - The bench read rising edges, but the NMOS switch samples as its gate falls.
     - serious
     - ``error_deg`` is the worst falling-edge spacing at each switch's own turn-off
       level, read from a cubic through the samples around each crossing. The rising
       spacing, each phase's duty cycle and the switch levels are printed beside it.
     - ``quadrature`` bench at every corner in the clean-clone run on commit d15de79:
       falling-edge errors without mismatch 0.24 and 0.74 deg at tt, 0.13 and 0.17 deg at
       ss, 0.32 and 0.80 deg at ff (4.0 and 5.0 GHz).
   * - R4-4
     - Mismatch missed the sampling switches, the swing control, the bias and the
       divider's TSPC stage.
     - minor
     - Every device of the deck gets its offset, the switches through a bench subcircuit.
       The bias joined once its core was sized for matching, and with the bias's and the
       swing control's offsets the ring moves at most 4.0% at tt and 2.2% at ss
       (``make bias-mismatch``).
     - ``offsets.csv`` of every seed in the quadrature bench's folders, every device
       with its fins.
   * - R4-5
     - The stepped tuning runs read 0.5 ns after each step, while the swing control
       needs 0.7 ns at tt and 2.4 ns at ss.
     - serious
     - Each point held 3.2 ns and read over its last 1.2 ns from a period common to
       every edge of the four phases. vtune follows the held vctrl through R3 and C3.
     - ``make dwell-check`` at ss: 0.047% against 0.05%. At tt the same check moves
       0.281%, because the swing reference lags a staircase (Design failures); that is
       pending.
   * - R4-6
     - The jitter estimate typed the pump's on-time, R1, C1 and a fixed 0.5 ps.
     - minor
     - The on-time is the detector bench's reset at the corner, the filter's values come
       from its subcircuit with the corner's passives, and no fixed term is added. The
       detector's and divider's own noise is not in the estimate, which the bench says.
     - ``model`` bench (``pump_on_time_ps``): 87.8 and 122.1 ps at tt and ss (commit
       7f7c864) and 64.9 ps at ff (commit 7f3e124).
   * - R4-22
     - The pload filter was sized from the noise above the bandwidth, while below it the
       loop suppresses a control input's noise only as f/fc.
     - moderate
     - The model integrates each control input's noise through 1 - H of the sampled loop
       and prints pload's share. A unit test checks that integral on a one-pole spectrum
       against its closed form, with and without a loop.
     - ``rj_pload_ps``: 0.28 ps at ff, which has the passives' low end (0.8 and 0.8),
       on commit 7f3e124, and 0.23 and 0.14 ps at tt and ss on commit 7f7c864.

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
     - Unit tests on both made-up cases (both fail). ``loop`` bench at tt, ss and ff in
       the clean-clone run on commit 90e444e: 9 periods of 18 edges, errors under a quarter
       period and moving toward zero at every corner, pump's gain 0.80, 0.48 (pending)
       and 0.86.
   * - R4-8
     - The cold start read 3.304 or 3.432 us on every plant file and did not move with
       the pump.
     - moderate
     - The model bench also prints ``settle_time_us``, the time until the plant's phase
       error stays within 25 ps. The shortest lock time that the count lengths allow
       (3.456 us) is a floor below which the figure fails.
     - Unit test with a pump a tenth as strong (both figures move). ``cold_start``
       4.008 us at tt and ff in the model bench on commit 12486cf.
   * - R4-9
     - The plant files predated the swing control and carried the same block constants
       at every corner.
     - serious
     - ``make plant-cases`` runs ``make plant-blocks`` (divider delay, detector reset,
       preset time constant at tt, ss, ff, -40 and 125 C) and writes each file with its
       commit and target. The wide threshold comes through the model's own function.
     - Files at tt, ss and ff from the current ring on commit e286275. The -40 and
       125 C files keep an earlier ring's curves until ``make plant-temperature`` is run
       (pending).
   * - R4-10
     - Range-end cases accepted failure inside the coverage, and the band-boundary case
       sat on none of the search's decisions.
     - serious
     - Expected results come from the plant's counts in Python (``model/search.py``),
       apart from the RTL. Cases sit one count either side of the compare, both brackets
       and the centring decision, and references 2% inside and outside each end at every
       corner must lock or fail as predicted.
     - ``logic`` bench: 80 cases, no failure. The ``band_search_compare`` fault fails
       most of them.
   * - R4-11
     - The reset test declared icp as 6 bits and discarded the width warning.
     - moderate
     - Output widths from the top's port list, every bit checked, any Icarus warning
       fails.
     - Icarus reset test in the ``logic`` bench, with unit tests.
   * - R4-12
     - In lock at N = 16 and 20 refclk's fall landed inside the state latch's aperture;
       2 of 12 samples were wrong at tt.
     - serious
     - The count, the TSPC state and the divide-by-two phase are captured together after
       the first divide-by-two edge after refclk's fall and cross into refclk as one
       word through a Gray pointer. A state that the ratio never reaches clamps.
     - ``make div-state`` at tt, ss and ff at N = 16, 18 and 20, 33 captures each, 9 at
       the lock alignment: no wrong word. The count's path into the capture slots needs
       a timing constraint in the flow (pending).
   * - R4-13
     - vlow and vhigh reached about 20 flip-flops with no synchroniser, and the harness
       moved them 20 ps before the fall.
     - moderate
     - Two-flop synchronisers on vlow, vhigh and wide. The harness changes wide, vlow
       and vhigh at a seeded random point of each cycle, and the ring starts at a seeded
       random phase.
     - ``logic`` bench.
   * - R4-14
     - The model's step response differed from the run by 13.2%, 36.2% and 26.0%.
     - serious
     - The model takes the settling run's ring slope and start (frequency and filter
       state) and the pump's charge into the moving filter from the pump-pulse bench. The
       vtune step bench found no ring pole under 1.5 GHz, so it has no share.
     - ``model_agreement``: 5.3%, 8.8% and 1.7% at tt, ss and ff in the clean-clone run
       on commit 90e444e. Shares by cause in the model notes.
   * - R4-15
     - The bandwidth spread over every band that holds a target was 7.97 to 15.37 MHz,
       and the count's edge was not modelled.
     - serious
     - Trim gain centred, the count's edge at both taps in both signs, the chosen band's
       figure printed beside.
     - ``bandwidth_low`` and ``bandwidth_high``, still pending with three attempts
       (Design failures, "Bandwidth with the count's edge").
   * - R4-16
     - The model typed the wide threshold from a broken flag bench, and the window
       comparators' bench found no operating point at ff.
     - moderate
     - The flag bench times each pulse from its own reference edge, and the model reads
       each corner's threshold from the bench's runs (``make wide-thresholds``). The window
       bench holds its outputs while its operating point is found and shunts every node,
       as the whole PLL deck does.
     - ``make pfd-wide`` at tt, ss and ff: the pulse that first sets the flag is 240 to
       244, 368 to 377 and 146 to 158 ps, so ss and ff miss the 150 to 250 ps aim
       (pending). ``make window`` passes at tt, ss and ff (thresholds within 6.7 mV of their
       taps, 1.16 to 2.27 ns for 50 mV).
   * - R4-17
     - The whole ``signoff run`` took 61 minutes on 8 cores.
     - moderate
     - Lock points from the shared band runs, which the benches of a corner share out,
       the tuning deck at reltol 3e-3, the ff check at 4 ps, the faults on short checks.
     - The clean-clone run on commit ab8d4f2: 36.5 minutes on 8 cores, 253 CPU-minutes
       against the 240 of the plan (pending), 61 s for the three faults (README, CPU
       time).
   * - R4-18
     - The lock transient PNG showed the first loop's 100 cycles.
     - minor
     - ``make plots`` draws the PNGs from a signoff run's folders and names the run.
     - ``make plots`` on the clean-clone run on commit 90e444e: the lock transient and
       tuning curves at tt, ss and ff in ``doc/``.
   * - R4-19
     - During the search the fraction and the count were sampled 1.56 to 2.0 ns apart,
       so a window end could be a whole ratio off.
     - serious
     - As R4-12: the count and the state describe one instant and cross as one word.
     - cocotb case with the divider edge at 16 sub-cycle phases at both window ends for
       N = 16, 18 and 20: every count within one divide-by-two cycle of the Python count.
       A made-up capture at refclk's fall is a whole ratio off in 12 of 48 windows and
       fails the checker's unit test.
   * - R4-20
     - The detector cleared the wide flag at the reference edge, so refclk never sampled
       a flag set by a 0.3 ns lead.
     - serious
     - The flag is set-only in the detector and cleared by a new input, which the logic
       pulses after it samples the flag through two flip-flops on refclk's fall.
     - A detector deck with the kit's flip-flop clocked by refclk (``make
       pfd-wide-sample``) reads the flag set at 4 of 4 edges for up and dn leads of 0.3
       and 1 ns at ss and ff, and never for a 50 ps lead. The cocotb plant sets the flag
       at a divider or reference edge plus the threshold and holds it until the clear
       (five cases). Both loop decks hold the clear low (pending).
   * - R4-21
     - With the trim gain centred the count's edge took the spread to 2.13.
     - serious
     - 256-cycle slope counts on the chosen band and 16-cycle search and bracket counts,
       which still resolve a band step by 5.5 to 6 edges. Cold start 4.008 us.
     - ``bandwidth_low`` 7.47 MHz at tt and ``bandwidth_high`` 17.08 MHz at ff in the
       model bench on commit 12486cf, pending. A quadratic trim through the three tap
       counts, worked in Python, gives 8.36 to 15.18 MHz and is not built.

Fifth review
------------

The clean-clone run on commit 199b0a0 ended SIGNOFF OPEN with 24 of 32 specification
items passed, in 20.5 minutes and 127 CPU-minutes. The review read the ring cell, swing
control, converter and pump netlists and the loop bench's logs, and reran the whole
transistor loop at tt. The rows below are those that the pump's mend and the whole loop's
time step cover. R5-3, R5-4, R5-6, R5-10 and R5-12 are not covered yet and stand in the
pending list under the rows that they name.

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
     - ``make loop`` on commit 0b2e68e: tt 43 cycles, 11.76 ps, -188.1 ppm; ss 31 cycles,
       22.62 ps, -187.1 ppm; ff (fine tolerance) 41 cycles, 10.8 ps, -197.1 ppm.
       ``make loop-half-step CORNER=tt``: over the same 20 cycles 12.17 ps and -191.1 ppm
       (bench notes, "Whole loop as the loop bench").
   * - R5-2
     - The pump delivered 0.65 to 0.78 of Icp t at tt, 0.46 to 0.67 at ss and 0.76 to
       0.86 at ff with vctrl free (0.98 with vctrl held), ``loop_pump_gain`` read 0.48
       at ss, and the model's rows took the DC current.
     - serious
     - Slice tops on nref and pref behind 2 pF bypasses, slices at four times the
       density (Design failures, "Pump charge lost while vctrl moves"). Every loop of
       the model bench takes the delivered share measured at its corner and code.
     - ``make pump-pulse`` at tt, ss and ff on commit abeec11: 0.88 to 0.95 of Icp t
       within 50 ps of zero, 5.1%, 5.5% and 6.3% either side of the middle over 20 to
       200 ps (pending). ``loop_pump_gain`` 1.00, 0.92 and 0.99 in the clean-clone run
       on commit dd95c60. Unit tests: a half-delivering pump gives the bandwidth of half
       the current, in the model and in the plant.
   * - R5-9
     - The quadratic trim's 8.36 to 15.18 MHz was worked with the DC current. A delivered
       charge anywhere in 0.8 to 1.2 spreads it to about 6.7 to 18.2 MHz.
     - serious
     - The delivered share is held near one value at every corner, and the trim's gain
       (690) is centred on the loops built from it. The quadratic trim is later work.
     - ``bandwidth_low`` 7.35 MHz at tt and ``bandwidth_high`` 17.23 MHz at ff in the
       clean-clone run on commit dd95c60, on the delivered charge (pending).
   * - R5-13
     - At ff the trim sat at codes 1 and 2 for N = 16 in bands 2 to 4, on the pump's
       24 fixed units.
     - moderate
     - 16 fixed units, so every code rises by 8 at the same current.
     - Model bench in the clean-clone run on commit dd95c60: codes 11 to 34 at ff, 29
       to 67 at tt and 75 to 127 at ss, so ss has no room at the top (pending).
   * - R5-5
     - CI's CPU depends on the machine kind: 127 CPU-minutes on commit 199b0a0's machine
       against 253 on commit ab8d4f2's with the same decks; the README quoted only the
       slower.
     - moderate
     - The README's CPU tables name the commit and the machine kind of each run. The
       loop bench's runs were measured one by one at tt (README, "CPU time"). The
       pump-pulse deck's step was lengthened where nothing moves, and stopped at its
       start at ss (Design failures, "Pulse deck at a longer step"), so no bench was cut.
     - Clean-clone run on commit 5562939 on the faster kind: 26.0 minutes and 149.3
       CPU-minutes, the loop bench at 25.8, 20.5 and 21.4 CPU-minutes. The slower kind
       would take about twice that (pending, ``ci_cpu_budget``).
   * - R5-7
     - Both loop decks held ``wide_clear`` low because pulsing it stopped the run.
     - moderate
     - The clear rises 60 ps after each fall of the reference and falls 60 ps after the
       next rise, as the logic's flip-flops drive it, in both loop decks, with the flag
       loaded by a flip-flop pin and a wire. The flag's first-set pulse width is still
       open (pending, ``wide_flag``).
     - The whole loop at tt, ss and ff and the two-run form at ff ran to their ends with
       the clear pulsed (``make loop`` on commit 0b2e68e, ``make loop-two-run CORNER=ff``
       on commit 2c4196a).
   * - R5-8
     - At ff the whole loop needs the fine tolerance, over any per-corner budget; a fixed
       4-cycle margin was thinner than the 4 to 6 cycles that the model's error moves the
       25 ps crossing.
     - serious
     - ff keeps the two-run form in CI as a listed exception (pending, ``whole_loop_ff``),
       with ``make loop CORNER=ff`` recorded. Every run's margin is 6 cycles after the
       model's settling, started from the run's ring frequency.
     - ``make loop CORNER=ff`` on commit 0b2e68e: 46.7 CPU-minutes at the fine tolerance.
       ``loop_settled`` reads 6 spare cycles where the model's settling matched the
       run's (tt, ss and ff on that commit).
   * - R5-11
     - The step-error row compared the model with the settling run, whose ring is a table;
       against the whole loop at tt it read 21.4%.
     - serious
     - The model is compared with the whole loop's own step at tt and ss, started from
       the ring's frequency read over the 3 ns before the first edge after 16 ns of the
       ring started, with the local gain and the pump's pulse charge (``doc/model.rst``,
       "Whole loop against the model"). The run's early start read had been taken while
       the ring was still starting, which gave 26.9%.
     - ``model_agreement`` 5.06% at tt and 3.70% at ss against the whole loop, 3.49% at
       ff (``make loop`` on commit 0b2e68e).

