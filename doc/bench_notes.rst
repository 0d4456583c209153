Bench notes
===========

Every figure here is from the schematic (no layout exists) and names the run that made
it. Block decks in ``bench/`` include ``corner.spice`` and ``cells.spice`` from their run
folder. The runs marked "by hand" were made outside ``signoff`` with the corner's header,
the blocks' files and fixture bias where the note says so. Only the quadrature bench
uses mismatch seeds. The ring, supply, quadrature and pump sections were run at
``wire=2``, the locked corners' value, and the rest at ``wire=1`` on the first ring.

Ring at the three corners
-------------------------

The ring takes its load bias from a two-stack slvt diode hung from vdd (pload), fed from
the self-cascoded constant-gm core. Its tails copy nswing, which the swing control sets
so that the tails carry 4/3 of what the loads pass at a drop of 0.285 vdd (see the next
section), and a saturated copy of the tuning load feeds a tail share that follows vtune.
The design steps and what failed on the way are in ``doc/design_failures.rst``.

The ``vco`` bench (``make vco CORNER=..``, ``python3 -m model vco``) runs each band once,
with vtune stepped through 0.15 V, 0.20 V, the two quarter points, vdd/2, vdd - 0.20 V and
vdd - 0.15 V. Each step holds 1.5 ns and is read over its last 1.0 ns from clk0's rising
edges, after a 1.5 ns start. The deck holds every load of the loop: converters with their
sampling switches, the divider on cell 4 and its dummy on cell 2. The swing is the
peak-to-peak voltage of ring2p, one output of full cell 2, in each read window. The runs
below are ``signoff sim`` runs of that bench at wire = 2 (``build/signoff/vco_tt``,
``vco_ss`` and ``vco_ff``), from the schematic, with the swing control in place. Each
took 6.1 to 6.8 minutes on two workers, about 12 to 14 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - lowest frequency, band 0 at vdd - 0.15 V (GHz)
     - 2.504
     - 2.432
     - 2.699
   * - highest frequency, band 15 at 0.15 V (GHz)
     - 6.577
     - 6.010
     - 7.357
   * - smallest overlap of adjacent bands (%)
     - 64.3
     - 41.3
     - 73.6
   * - tuning gain over every band and segment (GHz/V)
     - -0.35 to -2.74
     - -0.53 to -1.48
     - -0.14 to -4.18
   * - worst departure from each half window's average gain (%)
     - 26.5
     - 14.3
     - 38.9
   * - 4.0, 4.5, 5.0 GHz: depth inside the best band (%)
     - 47.7, 45.8, 38.1
     - 42.8, 34.3, 46.0
     - 49.3, 49.4, 47.4
   * - bands that hold 4.0, 4.5, 5.0 GHz nearest their middle
     - 5, 7, 9
     - 6, 9, 11
     - 3, 5, 7
   * - single-ended swing of full cell 2 over every band and step (mV)
     - 205.8 to 220.1
     - 188.2 to 199.9
     - 194.4 to 217.7
   * - worst spacing error of the four phases without mismatch (deg)
     - 0.31
     - 0.20
     - 0.46

The range, overlap and centring hold with margin at every corner, and the swing stays
between 188 and 221 mV, -6 to +10% of 200 mV. The weakest gain is the last segment at ff (vdd - 0.20 to
vdd - 0.15 V), where the slvt tuning devices see 0.15 to 0.20 V at -40 C and are nearly
off. The gain there comes from the swing control's follower on vtune. The gain is flat to
15% only at ss. The steps alternate between two sizes because the binary slices also
add their own drain capacitance.

On the ring before the swing control, a stepped run read within 0.2% of a settled ring. A
20 ns run at ff, band 0, vtune 0.585 V (the slowest case) read 2.805 GHz at 3 ns,
2.814 GHz at 5 ns and 2.821 GHz at 19 ns, with ntail settled within 3 ns and pload within
1 ns. That run has not been repeated with the swing control.

Swing control
-------------

The swing of a CML cell with triode loads is set by the ratio of its tail current to what
the loads pass near the swing itself, whatever the shape of their curve. A tail that
copies a fixed reference gave 126 to 452 mV over the corners and crossings (the ``vco``
runs and crossings of the ring before this change), because the loads' knee moves with
the mobility and the bias resistor. ``ip/vco_swing.sp`` therefore sets the ring tails'
gate (nswing) from a replica of the loads.

- The replica holds one side of two full cells' loads (base pair on pload, tuning pair on
  vtune and the four band slices with their own gate drivers, on the same band bits) and
  the tails of a full and a half cell on nswing, with their band shares and tuning share.
  Its pair device (1536 fins) has its gate at vdd, as a fully steered cell has.
- A symmetrical OTA with a 64-fin slvt pair, fed at 16 uA from an ntail copy, compares
  the replica's output (rep) with vref and drives nswing, which carries 1 pF.
- vref is 0.285 vdd below vdd from a divider of two resistors of the same kind, so the
  ratio sets the drop and the passives' spread cancels.
- The ring tails thus carry 4/3 of what their loads pass at that drop (0.20 V at tt).
  The replica draws as much as a full and a half cell, half as much again as the ring's
  four tails together.
- A one-fin rvt follower on vtune with 330 kOhm in its source draws from vref once
  vtune passes its threshold, which raises the swing a few percent at the top of the
  window and keeps the last segment's gain negative at ff.

The loop's step response was run by hand at tt, ss and ff with 0.8 and 1.2 times the
passives: the ``vco`` deck in band 8 at vdd/2, a 2 uA step into nswing at 6 ns held for
8 ns, rep - vref averaged over 0.3 ns. Every case found its operating point without
``uic`` and settled. The offset column is rep - vref before the step.

.. list-table::
   :header-rows: 1

   * - case
     - offset (mV)
     - step (mV)
     - overshoot (%)
     - within 10% after (ns)
   * - tt, 0.8
     - 1.46
     - -3.85
     - 0
     - 0.7
   * - tt, 1.2
     - 1.26
     - -6.49
     - 1
     - 0.8
   * - ss, 0.8
     - 0.54
     - -3.46
     - 0
     - 1.3
   * - ss, 1.2
     - 1.36
     - -5.75
     - 0
     - 2.4
   * - ff, 0.8
     - 1.16
     - -4.12
     - 10
     - 0.4
   * - ff, 1.2
     - 0.90
     - -6.62
     - 23
     - 0.8
   * - ff, 1.2, band 0 at vdd - 0.15 V
     - 0.56
     - -6.47
     - 44
     - 1.7

The loop is least damped at ff with 1.2 times the passives, in band 0 at the top of the
window. There the replica's loads run saturated at 0.21 V, so rep's pole lies well below
the crossover, and the overshoot corresponds to about 35 degrees of phase margin in a
two-pole loop. The same case with 3 pF on nswing gave
31%, so about 4 pF would be needed for 20%. That change has not been made or run.

``python3 -m model crossings --block ring`` ran the ring's check at the four crossings
(bands 0, 7, 8 and 15 at 0.15 V, vdd/2 and vdd - 0.15 V with 2 ns reads, and the lock
points of 4.0 and 5.0 GHz), one run at a time, in 40.1 CPU-minutes:

.. list-table::
   :header-rows: 1

   * - crossing
     - frequencies (GHz)
     - tuning gain (GHz/V)
     - swing (mV)
     - 4.0 and 5.0 GHz
     - CPU-minutes
   * - ss, -40 C, 0.665 V, 1.2 x passives
     - 2.12 to 5.62
     - -1.16 to -2.94
     - 183 to 199
     - band 8 at 0.296 V, band 13 at 0.249 V
     - 10.1
   * - ff, 125 C, 0.665 V, 0.8 x passives
     - 3.20 to 7.82
     - -1.37 to -2.03
     - 187 to 201
     - band 2 at 0.348 V, band 5 at 0.244 V
     - 8.7
   * - ss, 125 C, 0.665 V, 0.8 x passives
     - 3.10 to 7.47
     - -0.86 to -1.47
     - 192 to 203
     - band 2 at 0.230 V, band 6 at 0.295 V
     - 11.8
   * - ff, -40 C, 0.735 V, 1.2 x passives
     - 1.74 to 5.13
     - -2.18 to -3.45
     - 174 to 213
     - band 11 at 0.338 V, band 15 at 0.204 V
     - 9.6

Every crossing passes. Without the swing control the same crossings gave 130 to 191 mV,
up to 263 mV and 397 to 452 mV in the first three rows. The fast, cold case with high
passives is the tightest. Its swing comes within 4 mV of the floor in band 0 at the top
of the window, and 5.0 GHz lies only about 12% inside band 15 (from a hand run of bands
0 and 15), because the larger swing slows the ring at -40 C.

The DC supply sensitivity was run by hand with the function behind ``make supply-dc``
(``model.ring.supply_sensitivity``, vdd stepped by 10 mV either way with vtune held from
vdd) on the locked corners' headers, one run at a time. It took 2.3, 2.9 and 2.0
CPU-minutes at tt, ss and ff. The fractional sensitivity in /V:

.. list-table::
   :header-rows: 1

   * - band and vtune
     - tt
     - ss
     - ff
   * - band 0, 0.15 V
     - -0.054
     - 0.160
     - -0.140
   * - band 0, vdd/2
     - -0.121
     - 0.172
     - -0.119
   * - band 0, vdd - 0.15 V
     - -0.088
     - 0.224
     - -0.111
   * - band 8, 0.15 V
     - -0.081
     - 0.161
     - -0.160
   * - band 8, vdd/2
     - -0.122
     - 0.186
     - -0.124
   * - band 8, vdd - 0.15 V
     - -0.122
     - 0.205
     - -0.129
   * - band 15, 0.15 V
     - -0.114
     - 0.170
     - -0.179
   * - band 15, vdd/2
     - -0.126
     - 0.169
     - -0.178
   * - band 15, vdd - 0.15 V
     - -0.136
     - 0.195
     - -0.195

Every case is inside the 0.3 /V budget. The drop that sets the swing is a share of vdd,
so the swing moves 1.4 /V with vdd, and the worst case (0.224 /V, ss, band 0 at the top
of the window) is 0.07 /V above the ring without the swing control.

``signoff sim signoff/pangolin.toml supply --corner tt`` (``build/signoff/supply_tt``)
took 10.3 minutes on two workers, about 20 CPU-minutes. For 10 mV pp at 100 MHz it gives
1.255 ps pp at 4.0 GHz (band 5, vtune 0.315 V, s = 0.079 /V) and 1.233 ps pp at 5.0 GHz
(band 9, vtune 0.273 V, s = 0.078 /V), against 2.30 and 1.78 ps without the swing
control. Above the loop's bandwidth vref follows vdd through its capacitor, as rep does,
so the tails hold their current through the ripple. The supply bench was not run at ss
or ff with the swing control.

Ring against temperature
------------------------

``make temperature`` runs every band at the centre tap (vdd/2) at tt devices and
0.70 V, at -40, 27 and 125 C, from a settled start as the ``vco`` bench does. It took 9.9
CPU-minutes (5.2 minutes on two workers). The drift is positive in every band, so the
ring speeds up as it warms.

.. list-table::
   :header-rows: 1

   * - band
     - 27 C (GHz)
     - -40 to 27 C (%/K)
     - 27 to 125 C (%/K)
   * - 0
     - 2.795
     - 0.027
     - 0.053
   * - 4
     - 3.783
     - 0.033
     - 0.041
   * - 8
     - 4.717
     - 0.034
     - 0.039
   * - 12
     - 5.621
     - 0.035
     - 0.038
   * - 15
     - 6.230
     - 0.036
     - 0.037

The worst is 0.053 %/K (band 0, hot), against the 0.03 %/K design target, and every band
lies between 0.026 and 0.053 %/K. The first ring drifted about -0.2 %/K. Over the whole
165 K range a band that holds 4.5 GHz moves about 6%, so one calibration does not hold
from one end of the range to the other. The model's temperature-hold case, which decides
whether the reach covers the drift from a calibration at either end, comes with the
model.

Supply at DC, new ring
----------------------

The figures in this section are from the ring before the swing control. The present
figures are in the swing control section.

``make supply-dc CORNER=..`` steps vdd by 10 mV either way with vtune held from vdd, in
bands 0, 8 and 15 at the window's ends and middle. The fractional sensitivity in /V:

.. list-table::
   :header-rows: 1

   * - band and vtune
     - tt
     - ss
     - ff
   * - band 0, 0.15 V
     - -0.119
     - 0.024
     - -0.141
   * - band 0, vdd/2
     - -0.016
     - 0.110
     - -0.042
   * - band 0, vdd - 0.15 V
     - -0.003
     - 0.156
     - 0.016
   * - band 8, 0.15 V
     - -0.041
     - 0.067
     - -0.083
   * - band 8, vdd/2
     - 0.004
     - 0.095
     - -0.008
   * - band 8, vdd - 0.15 V
     - 0.001
     - 0.121
     - 0.007
   * - band 15, 0.15 V
     - -0.015
     - 0.064
     - -0.028
   * - band 15, vdd/2
     - 0.007
     - 0.080
     - 0.000
   * - band 15, vdd - 0.15 V
     - 0.005
     - 0.097
     - 0.008

Every case is inside the 0.3 /V budget. The largest term left at ss is pload's own
tracking (2.6 mV of source-gate voltage for a 20 mV step, from the sink's finite output
resistance at 0.17 V). At 0.15 V the tuning devices' share grows, and it follows vtune,
which the deck holds exactly from vdd.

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

Supply ripple bench
-------------------
The figures in this section were read on the first ring, before its bias was mended. The
new ring's ripple figures are at the end of the section.

``make supply CORNER=tt`` runs bench ``supply`` (``python3 -m model supply``) through
``signoff sim`` into ``build/signoff/supply``, with the corner's wire = 2. For 4.0 and for
5.0 GHz it finds its own band and lock voltage with the loop bench's tuning search, then
runs ``bench/supply.sp`` from that point. The deck holds the bias, the ring with its
converters, the sampling switch fixtures and the divider on cell 4, the filter holding
vtune, the pump enabled and idle (up and dn low, upb and dnb at vdd through 1 kOhm, icp
code 32) and the preset switched off. The filter starts at the lock voltage. The code
lines are driven from vdd, as logic on the same supply would drive them. vdd is flat for
25 ns while the ring settles and then carries 10 mV pp at 100 MHz for three periods.

The rising edges of clk0, clk90, clk180 and clk270 are read where they cross the nominal
vdd/2. Each phase's time-interval error against an ideal grid is fitted over the 30 ns
record with a + b t + c t^2 + A sin + B cos at 100 MHz, and its figure is
2 sqrt(A^2 + B^2). The bench reports the worse phase at each frequency and the worse
frequency as ``sj_pp_ps``. The sensitivity s is 2 pi 100 MHz times the fitted amplitude
over the 5 mV ripple amplitude, which is the fractional frequency amplitude per volt when
the error is all frequency modulation. The vtune drift is the change of the fitted trend
of vtune over the record, and the DC across the loads is the mean trend of vdd - vtune.

.. list-table::
   :header-rows: 1

   * - figure
     - 4.0 GHz
     - 5.0 GHz
   * - band
     - 7
     - 12
   * - lock voltage (V)
     - 0.3786
     - 0.3762
   * - clk0 frequency over the record (GHz)
     - 4.0099
     - 5.0263
   * - clk0 / clk90 / clk180 / clk270 (ps pp)
     - 9.58 / 9.57 / 9.58 / 9.58
     - 8.82 / 8.81 / 8.83 / 8.82
   * - worse phase (ps pp)
     - 9.58
     - 8.83
   * - s (/V)
     - 0.602
     - 0.555
   * - vtune drift over the record (mV)
     - -0.0031
     - -0.0031
   * - vdd - vtune (V)
     - 0.321
     - 0.324

So ``sj_pp_ps`` is 9.58 ps at tt, from the schematic, against the 8 ps limit and the 4 ps
stretch. The frequency is read from clk0 over the record and lies 0.25% and 0.53% above
target, which fits the search's 5 ns tuning runs reading a ring that has not settled.

The fit's two components in the same run, read from its records with ``model.measure``,
show that the error lags the ripple on vdd by 101 degrees at 4.0 GHz and 104 degrees at
5.0 GHz. Nearly all of it is frequency modulation, with the ring faster at high vdd. An
in-phase part of 0.9 ps (4.0 GHz) and 1.1 ps (5.0 GHz) amplitude puts the edges early at
high vdd, as the converters' falling delay would. vtune follows vdd to within 17 uV of the
5 mV amplitude, so the filter holds the control voltage as intended and the path lies in
the ring and its bias.

The whole run uses a maximum step of 4 ps. A second ``tran`` in the control block starts
again from time zero (tried here), and we found no command that changes the maximum step
of a paused run before ``resume``, so the step cannot be refined for the record alone. A
whole run at 2 ps costs 1.7 times as much, which the CPU budget does not allow. The
4 ps runs keep the step at its limit through the record (7501 points over 30 ns).
``make supply-step CORNER=tt`` runs the same bench with each ripple run repeated at 2 ps
(into ``build/signoff/supply-step``). Halving the step moved the figure from 9.58 to
9.61 ps at 4.0 GHz and from 8.83 to 8.85 ps at 5.0 GHz, by 0.35% and 0.31%, so 4 ps is
kept. A hand run of the deck at band 9 and vtune 0.35 V (4.48 GHz) took 185 s of CPU at
4 ps and 313 s at 2 ps.

The tt run took 18.7 CPU-minutes (9.8 minutes on two workers). The two ripple runs take
about 3 minutes each, and the rest goes to the two lock-point searches, each of which
tunes all 16 bands at mid-window and then sweeps the chosen band over the window, 5 ns at
4 ps a run. That is over the 12 minutes planned for the bench, and the saving has to come
from the search.

The bench has not been run at ss or ff. The tuning search that it starts with fails at
both corners today (no band reaches 5.0 GHz at ss, where the top is 4.41 GHz, and the
tuning deck finds no operating point at ff), and the bench then stops with an error.

On the new ring, the clean-clone run of ``.ci/run`` (commit 5d8df14) gives, in ps pp of
the worse phase, with s in /V:

.. list-table::
   :header-rows: 1

   * - corner
     - 4.0 GHz band, vtune
     - 4.0 GHz sj, s
     - 5.0 GHz band, vtune
     - 5.0 GHz sj, s
   * - tt
     - 5, 0.343 V
     - 2.30, 0.144
     - 9, 0.313 V
     - 1.78, 0.112
   * - ss
     - 6, 0.272 V
     - 2.94, 0.185
     - 11, 0.285 V
     - 2.65, 0.167
   * - ff
     - 2, 0.340 V
     - 4.05, 0.254
     - 6, 0.358 V
     - 2.97, 0.187

The limit of 8 ps holds at every corner. The 4 ps stretch and the 0.19 /V budget hold
at tt and ss, and at ff only at 5.0 GHz (4.05 ps and 0.254 /V at 4.0 GHz). The vtune drift over each record is under 0.01 mV.

Supply path at tt
-----------------
``make diagnose-supply CORNER=tt`` runs ``bench/diagnose_supply.sp``, the tuning deck's
circuit (ring, converters, switch loads and divider) with the bias nodes held in turn by
ideal sources. It was run once on the first ring, at tt only, in bands 0, 8 and 15 at
vtune = vdd/2. Every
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
``bench/pump.sp`` and ``bench/pump_detector.sp`` by hand with the bias block, at tt, ss and
ff with the locked corners' settings (wire = 2). Each deck was run on the previous pump,
whose steering switches followed up and dn while disabled, and on the current pump, whose
switch gates pass through gates with the enable and whose sink and source are held at vdd
and vss while disabled. ``bench/pump_detector.sp`` also includes ``ip/pfd.sp``. Currents
at code 32 in uA at vctrl of 0.15 V, vdd/2 and vdd - 0.15 V:

.. list-table::
   :header-rows: 1

   * - corner
     - pump
     - up (sink)
     - down (source)
     - mismatch at vdd/2
   * - tt
     - previous
     - 99.68 / 101.26 / 101.70
     - 100.79 / 100.09 / 98.15
     - 1.16%
   * - tt
     - current
     - 99.68 / 101.26 / 101.70
     - 100.79 / 100.09 / 98.14
     - 1.16%
   * - ss
     - previous
     - 93.60 / 96.67 / 97.20
     - 95.93 / 95.25 / 91.35
     - 1.50%
   * - ss
     - current
     - 93.59 / 96.66 / 97.19
     - 95.92 / 95.24 / 91.34
     - 1.49%
   * - ff
     - previous
     - 100.20 / 101.19 / 101.62
     - 100.82 / 100.04 / 98.56
     - 1.15%
   * - ff
     - current
     - 100.20 / 101.19 / 101.62
     - 100.82 / 100.04 / 98.56
     - 1.15%

Over codes 0, 32 and 63 the two pumps agree within 0.012 uA and 0.01 points of mismatch.
The largest deviation from mid-window is 2.1% at tt, 4.5% at ss and 1.5% at ff (code 63,
down), and up and down match within 1.7% at mid-window.

Leakage into vctrl in nA at the same three voltages, with up and dn low:

.. list-table::
   :header-rows: 1

   * - corner
     - disabled, previous
     - disabled, current
     - enabled and idle
   * - tt
     - 7.6 / 6.0 / 4.5
     - 0.48 / -0.03 / -0.78
     - 0.34 / -0.03 / -0.56
   * - ss
     - 672 / 621 / 565
     - 17.1 / -0.14 / -43.9
     - 13.5 / 0.18 / -31.6
   * - ff
     - 0.01 / -0.05 / -0.36
     - 0.01 / -0.05 / -0.37
     - 0.01 / -0.05 / -0.37

With up or dn held high while disabled, the previous pump leaked up to 1.79 uA at ss (dn
high, 0.15 V). The current pump stays within 0.5 nA of its figures above. At the window's
ends its disabled leakage comes from one 96-fin slvt switch on vctrl with 0.15 V of reverse
gate bias, as the enabled idle pump's does, so the two are close. The enabled idle figures
are the same for both pumps within 0.03 nA.

Charge put on vctrl in fC by one 60 ps pulse on up or on dn while disabled, at the same
three voltages:

.. list-table::
   :header-rows: 1

   * - corner
     - up, previous
     - dn, previous
     - up and dn, current
   * - tt
     - 21.9 / 4.7 / 0.8
     - 15.3 / 16.1 / 7.5
     - below 0.002
   * - ss
     - 16.9 / 3.7 / 0.7
     - 20.0 / 18.8 / 10.3
     - below 0.002
   * - ff
     - 27.1 / 4.6 / 0.2
     - 9.8 / 12.0 / 2.4
     - below 0.002

The pulse charge is read over 2 ns around the pulse less the disabled leakage over the
same time. The same read with the pump enabled at code 63 gave -11.7 fC for up and
10.7 fC for down at tt, against 11.3 fC from 140 uA over the 80 ps pulse seen at the
pump's up input.

Net charge in fC over one 4 ns cycle at zero phase error, enabled at code 32 and vdd/2.
``bench/pump.sp`` drives the pump from its fixture inverters, and ``bench/pump_detector.sp``
from the detector with the reference and divider edges together:

.. list-table::
   :header-rows: 1

   * - corner
     - fixture, previous
     - fixture, current
     - detector, previous
     - detector, current
   * - tt
     - -0.36
     - -0.67
     - -0.30
     - 0.17
   * - ss
     - 0.21
     - 0.70
     - 0.41
     - 0.72
   * - ff
     - -0.69
     - -2.10
     - -0.83
     - -0.16

The fixture drives up one inverter after upb and dn one after dnb. The current pump's
vctrl switches follow upb and dn, where the previous ones followed up and dnb, so under the
fixture the order of the two sides reversed. Read by hand from the switch gates in the ff
transient, the sink now turns on 8.6 ps ahead of the source where it used to be 10 ps
behind, with the two widths within 2.1 ps of each other, and the net charge follows that
order.
Behind the detector, whose outputs cross together, the current pump stays within 0.72 fC
at every corner (0.83 fC before).

The enable input now carries about 90 fins of gate, against 12 before. The loop was not
rerun with the current pump.

Pump across the lock range
--------------------------
The pump's idle current now goes to a dump node that a two-stage amplifier holds at
vctrl, where a self-biased inverter held it near vdd/2 before (see the design failures).
Every figure in this section is from the schematic, from hand runs of the block decks at
tt, ss and ff with the locked corners' settings (wire = 2) and the bias block. "Before"
is the pump and preset of the previous commit, "after" the present ones, each run with
the present decks.

``bench/pump_detector.sp`` now holds vctrl at the ladder's end taps (0.20 V and
vdd - 0.20 V) and at three points between, and reads the net charge into vctrl over one
4 ns cycle at zero phase error, code 32, behind the detector. Net charge in fC:

.. list-table::
   :header-rows: 1

   * - corner
     - vctrl (V)
     - before
     - after
   * - tt
     - 0.200 / 0.275 / 0.350 / 0.425 / 0.500
     - 17.69 / 9.47 / 0.17 / -9.60 / -18.21
     - 0.44 / 0.37 / 0.36 / 0.34 / 0.35
   * - ss
     - 0.200 / 0.266 / 0.333 / 0.399 / 0.465
     - 16.14 / 8.70 / 0.70 / -7.66 / -15.71
     - 0.17 / 0.03 / -0.01 / -0.02 / -0.08
   * - ff
     - 0.200 / 0.284 / 0.368 / 0.451 / 0.535
     - 19.90 / 10.80 / -0.10 / -11.29 / -20.65
     - 0.75 / 0.69 / 0.68 / 0.71 / 0.68

The worst case is now 0.75 fC at ff, inside the 1 fC that the lock range needs. What
remains is nearly flat over the range and comes from the switching itself. Before, the
dump sat 2.0 mV below vctrl at mid-window at tt, 3.8 mV above at ss and 6.1 mV below at
ff, worth -0.24, +0.45 and -0.73 fC, which is why the old mid-window figures were close
to zero at tt and ff.

``bench/pump.sp`` now also prints the dump's offset from vctrl and the idle leakage at
the lock range's ends. Its idle points run at code 63, the last code of its sweep.

.. list-table:: Dump offset from vctrl (mV) at 0.15 V, 0.20 V, vdd/2, vdd - 0.20 V, vdd - 0.15 V
   :header-rows: 1

   * - corner
     - before
     - after
   * - tt
     - 198.0 / 148.0 / -2.0 / -152.0 / -202.0
     - -0.13 / -0.05 / -0.01 / -0.03 / -0.53
   * - ss
     - 186.2 / 136.3 / 3.8 / -128.7 / -178.7
     - 0.14 / -0.02 / -0.06 / -0.35 / -3.10
   * - ff
     - 211.4 / 161.4 / -6.1 / -173.6 / -223.6
     - -0.23 / -0.07 / -0.01 / 0.00 / -0.02

At ss the amplifier runs out of headroom just above the high end tap, so the offset
grows to 3.1 mV at vdd - 0.15 V.

.. list-table:: Idle leakage into vctrl (nA) at the same five points
   :header-rows: 1

   * - corner
     - before
     - after
   * - tt
     - 0.33 / 0.05 / -0.03 / -0.20 / -0.56
     - -0.10 / -0.02 / -0.03 / -0.12 / -0.06
   * - ss
     - 13.5 / 3.4 / 0.2 / -7.1 / -31.6
     - -4.6 / -1.3 / 0.1 / 5.4 / 15.5
   * - ff
     - 0.01 / 0.00 / -0.05 / -0.26 / -0.37
     - 0.00 / 0.00 / -0.05 / -0.26 / -0.37

Currents at code 32 in uA at vctrl of 0.15 V, vdd/2 and vdd - 0.15 V:

.. list-table::
   :header-rows: 1

   * - corner
     - pump
     - up (sink)
     - down (source)
     - mismatch at vdd/2
   * - tt
     - before
     - 99.01 / 100.57 / 101.02
     - 100.11 / 99.41 / 97.48
     - 1.17%
   * - tt
     - after
     - 98.89 / 100.48 / 100.94
     - 100.11 / 99.41 / 97.49
     - 1.07%
   * - ss
     - before
     - 99.22 / 102.54 / 103.10
     - 101.80 / 101.08 / 96.80
     - 1.44%
   * - ss
     - after
     - 97.27 / 100.85 / 101.65
     - 101.79 / 101.09 / 96.82
     - -0.24%
   * - ff
     - before
     - 92.47 / 93.39 / 93.79
     - 93.04 / 92.31 / 90.97
     - 1.17%
   * - ff
     - after
     - 92.47 / 93.38 / 93.79
     - 93.04 / 92.31 / 90.94
     - 1.17%

The down current is unchanged. The up figure at ss reads 1.6% lower because the bench
holds up on for its DC sweep, so the source's whole current goes to the dump. The
amplifier sinks only its 20 uA standing current, the dump rises to vdd, and the off
source switch, with no reverse gate bias left, leaks up to 1.7 uA into vctrl. An
operating point at vctrl = 0.3325 V with up held showed the sink node and its reference
at the same voltages as before. The largest deviation over codes 0, 32 and 63 is still
4.7% (ss, code 63, down), and the disabled figures (leakage, and charge from a pulse on up
or dn) agree with the previous pump within 0.03 nA and 0.002 fC. The fixture's net charge
at vdd/2 is -0.47, -0.04 and -1.00 fC at tt, ss and ff (-0.68, 0.78 and -2.16 before),
which carries the fixture's own switch order described above.

A hand deck with the pump enabled and idle (up and dn low, code 32) and vctrl driven by a
source gave the dump's closed-loop bandwidth at vctrl = 0.35 V as 35, 23 and 52 MHz at tt,
ss and ff, with no peaking above 0.01 dB. The amplifier draws 27 uA, against 35 uA for
the inverter it replaces. Its random offset was not simulated. From the fin counts
(input pair of 32 slvt fins, mirror bottoms of 8 lvt fins) it is near 17 mV for one
sigma, about 2 fC, so a design with mismatch needs a larger first stage.

Whole loop with the mended pump
-------------------------------
``signoff sim signoff/pangolin.toml loop --corner tt --out build/signoff/loop_tt`` was
run once at tt with this pump and preset (schematic, wire = 2). The search chose band 7
with a lock voltage of 0.3256 V. ss and ff were not run.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - largest phase error, last 20 cycles (``phase_error_ps``)
     - 6.99 ps
   * - frequency error, last 20 cycles (``freq_error_ppm``)
     - -90.3 ppm
   * - power (``power_mw``)
     - 3.32 mW
   * - cycles to settle within 25 ps (``settle_cycles``)
     - 19
   * - first phase error
     - 199.96 ps

The loop had not finished settling. Over the last 20 cycles the phase error moves steadily
from -6.98 ps to -0.15 ps, about 0.35 ps a cycle at the end, and that drift is the
frequency error. The static error that the pump leaves at tt is 0.36 fC, or about 3.6 ps
at 100 uA. The closed-loop run took 21.5 minutes on one core.

Whole loop at ff and tt
-----------------------
With a charge tolerance of 1e-17 C (design failures, "Loop deck at ff"), the loop
bench ran through at ff, and then at tt. Both runs were ``signoff sim`` of the loop
bench with that tolerance in ``bench/loop.sp``, which is what ``make loop-fine`` now
runs, on the ring before its swing control. Both are from the schematic with wire = 2.
The search chose band 4 with a lock voltage of 0.3506 V at ff and band 7 with 0.3296 V
at tt. ss was not run with this tolerance.

.. list-table::
   :header-rows: 1

   * - figure
     - ff
     - tt
   * - largest phase error, last 20 cycles (``phase_error_ps``)
     - 4.99 ps
     - 4.21 ps
   * - frequency error, last 20 cycles (``freq_error_ppm``)
     - -15.1 ppm
     - -60.1 ppm
   * - power (``power_mw``)
     - 3.22 mW
     - 3.31 mW
   * - cycles to settle within 25 ps (``settle_cycles``)
     - 16
     - 20
   * - spare cycles (``spare_cycles``)
     - 19
     - 15
   * - overshoot
     - -53.7 ps at cycle 9
     - -67.9 ps at cycle 10
   * - first phase error
     - 200.08 ps
     - 200.08 ps
   * - steps in the closed run
     - 98485
     - 88958
   * - CPU time of the bench
     - 47 minutes
     - 45 minutes

Over the last 20 cycles the phase error rises from 3.5 to 5.0 ps at ff and from -4.2 to
0.0 ps at tt. The closed run at the 4 ps maximum alone would take about 56000 steps, and
the closed run is about 41 of each bench's minutes on one core.

Loop at ff: two runs
--------------------
The whole transistor loop at ff needs a charge tolerance of 1e-17 C and takes about 45
CPU-minutes, so at ff the loop bench runs two shorter runs in its place. Both use 1e-17 C.
tt and ss keep the whole transistor run. The corner list is ``TWO_RUN_CORNERS`` in
``model/loop.py``.

- The settling run (``bench/loop_settling.sp``) has the bias, detector, pump, filter and
  preset on transistors and a behavioural ring and divider. The ring is a phase integrator
  whose frequency is the ring's curve at the five taps in the chosen band, measured on the
  ring bench at the corner, linear between taps. The divider output rises every 18 ring
  periods, after a delay fitted from the transistor run that times the first divider edge
  (the first divider edge after the reset less the ring edge before it). Its first edge
  falls where the transistor divider's did. The run has the same 200 ps reference lead, the
  same 55 reference cycles and the same figures as the whole loop.
- The transistor check is ten reference cycles of the whole transistor loop
  (``bench/loop.sp``) from the lock voltage, with the reference 20 ps ahead of the divider
  edge. It counts the ring edges (clk0) between successive divider edges, which must be
  exactly 18 in every period (``count_ok``). The correction must move the phase error
  from its start toward zero, so the mean of the last three errors must lie on the zero
  side of the first error (``correction_sign`` is +1, ``correction_sign_ok`` is 1). The bench fails if
  either check fails. ``power_mw`` is read over this run.

The bench prints a ``note:`` line naming the run behind each figure. The settling run was
first tried at the default tolerance and stopped (design failures, "Settling run at ff at
the default tolerance").

``signoff sim signoff/pangolin.toml loop --corner ff --out build/signoff/loop_ff`` was run
once with the present ring and its swing control. The figures are from the schematic with
wire = 2. The search chose band 5 with a lock voltage of 0.3301 V, and the fitted divider
delay was 53.37 ps. ``lock_phase``, ``lock_frequency``, ``loop_settled`` and ``power`` were
met. ``model_agreement`` was not measured, because the bench prints no
``step_error_pct``.

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - value
   * - largest phase error, last 20 cycles (``phase_error_ps``)
     - settling
     - 3.26 ps
   * - frequency error, last 20 cycles (``freq_error_ppm``)
     - settling
     - -6.34 ppm
   * - cycles to settle within 25 ps (``settle_cycles``)
     - settling
     - 15
   * - spare cycles (``spare_cycles``)
     - settling
     - 20
   * - overshoot
     - settling
     - -33.99 ps at cycle 10
   * - first phase error (``first_error_ps``)
     - settling
     - 200.04 ps
   * - ring edges in each of 9 divider periods (``count_ok``)
     - transistor check
     - 18 in every period
   * - phase error, first and tenth cycle
     - transistor check
     - 19.94 ps, -6.00 ps
   * - correction sign (``correction_sign``)
     - transistor check
     - +1
   * - power (``power_mw``)
     - transistor check
     - 3.93 mW

The settling run's phase error comes to rest at about 3.2 ps, which is the pump's static
offset at ff. The bench took 22.1 CPU-minutes in all (21.4 minutes of wall time, with the
ring search on two workers). On one core each, the run that times the first divider edge
took about 2.8 minutes of wall time, the settling run 5.7 minutes and the transistor check
10.0 minutes. The whole
transistor loop was not run at ff with this ring, so the settling run's figures are not
compared with it here.

Leakage out of vctrl in the whole loop
--------------------------------------
The leakage was read from operating points of a hand-made copy of ``bench/loop.sp``
(band 9, N = 18, code 32, preset off) with vctrl held by a source and the reference
and divider reset held low. In that copy the detector's outputs are held idle by sources,
because its reset loop has no stable DC state (see the design failures). Current into
vctrl in nA at 0.20 V, 0.318 V, vdd/2 and vdd - 0.20 V:

.. list-table::
   :header-rows: 1

   * - corner
     - before
     - after
   * - tt
     - -0.08 / -0.32 / -0.39 / -0.91
     - -0.13 / -0.35 / -0.43 / -1.03
   * - ss
     - 37.6 / 33.4 / 33.2 / 24.5
     - 0.42 / -0.23 / -0.25 / -0.37
   * - ff
     - -0.21 / -0.40 / -0.52 / -1.19
     - -0.18 / -0.40 / -0.56 / -1.46

At ss before, the same copy took -7.4 to 3.4 nA into vctrl without the preset and 31.8
to 34.3 nA without the pump, so the preset leaked. With the detector left to its own
operating point, the copy gave 1.37 uA out of vctrl at ss and 0.90 uA at tt, which is the
pump's up and down mismatch with both sides on.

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

Preset while off
----------------
Each half of each tap gate is now a T-switch (see the design failures). ``bench/preset.sp``
now runs with gear and reads the off leakage into vctrl from operating points with pre
low and vctrl held at 0.20 V, vdd/2 and vdd - 0.20 V. Its drift figure now uses the
filter capacitor's own value, 4 pF times cscale. Hand runs at tt, ss and ff, from the
schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - settling to the high tap, 2 mV on 4 pF (ns), before
     - 30.25
     - 46.36
     - 18.51
   * - settling, after
     - 30.40
     - 46.53
     - 18.64
   * - off leakage into vctrl (nA), before
     - 0.00 / -0.04 / -0.18
     - 34.8 / 33.8 / 32.7
     - -0.00 / -0.07 / -0.31
   * - off leakage, after
     - 0.01 / -0.09 / -0.37
     - 1.36 / -0.10 / -3.60
     - -0.01 / -0.14 / -0.62
   * - drift of vctrl after release, as a current (nA), before
     - -0.04
     - 33.8
     - -0.07
   * - drift, after
     - -0.09
     - -0.09
     - -0.15

The taps and the held errors (under 0.02 mV) are unchanged. At ff the deck used to stop
at the select edges at 300 ns, so the ff settling in the table above came from a run
that had not read the centre tap. With pre low the ladder floats near 0.58 V at ss, and
the leak before came from it through the 32-fin lvt switches.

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

Crossings
---------
The locked corners move the devices, the supply, the temperature and the passives
together. A crossing takes each of them from one of the locked corners, but not all from
the same one, to catch a block that holds only while its devices, supply and passives
move the same way. Every crossing
keeps wire = 2.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - vdd (V)
     - temperature (C)
     - rscale, cscale
   * - ss_cold
     - ss
     - 0.665
     - -40
     - 1.2
   * - ff_hot_low
     - ff
     - 0.665
     - 125
     - 0.8
   * - ss_passives_low
     - ss
     - 0.665
     - 125
     - 0.8
   * - ff_passives_high
     - ff
     - 0.735
     - -40
     - 1.2

``make crossings`` (``python3 -m model crossings``) runs the shortest bench of each block
at the four crossings, one run at a time on one core, and prints a row for each block
and crossing with its verdict and its CPU time. ``BLOCK=`` narrows it to one block, and
``CORNERS=`` to some crossings or to tt, ss and ff, which is how a mended block is
rechecked. It exits non-zero when a row fails or a run stops. The pump's and the bias's
figures are compared with their own run at tt.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - passes when
   * - detector
     - ``bench/pfd.sp``
     - a 50 ps lead or lag gives its net width within 20%, a 5 ps lag gives at least
       2.5 ps, and the reset overlap spans three of up's 10-90% rise times
   * - pump
     - ``bench/pump.sp``
     - up and down stay within 5% of their mid-window value and of each other at codes
       0, 32, 63, 64 and 127, and Icp R1 / vdd at code 32 is within 5% of tt
   * - preset
     - ``bench/preset.sp``
     - the taps are within 2% of 2/7, 1/2 and 5/7 of vdd, each is held within 2 mV, and
       the high tap settles within 64 ns
   * - bias
     - ``bench/bias.sp``
     - it starts within 250 ns of the supply ramp, its currents stay within a factor of 2
       of tt, it parks within 50 mV of the rails while disabled and comes back within 1%.
       The disabled supply current is printed only
   * - divide-by-two
     - ``bench/div2.sp``
     - every one of the six runs divides by 2 within 0.02
   * - TSPC divider
     - ``bench/div_tspc.sp``
     - codes 0 to 3 divide by 8, 9, 10 and 10 within 0.02 at 2.0, 2.25, 2.5, 3.6 and
       4.0 GHz
   * - converter
     - ``bench/cml2cmos.sp``
     - the duty cycle of every one of the five runs is within 45 to 55%
   * - ring
     - ``bench/vco.sp``
     - bands 0, 7, 8 and 15 at vtune 0.15 V, vdd/2 and vdd - 0.15 V meet the ``vco``
       bench's gain sign and swing rows, and the lock points of 4.0 and 5.0 GHz meet its
       centring row

4.0 GHz is the TSPC divider's highest input, half of the fastest band's top over the
corners and crossings (7.9 GHz at ff_hot_low). The ring reads each step over 2 ns
after a 0.5 ns settle, in the lock point's search too, because band 0 runs near 1.9 GHz
at ff_passives_high and leaves a single rising edge in the ``vco`` bench's 1 ns read.
Every run ends on a whole 0.1 ns (see the design failures). The ``vco`` bench itself
keeps its 1 ns read.

The results below are from the schematic. Run A is the first whole ``make crossings``.
The later runs each cover one block after a change: B the preset with its wider enable
switches, C the bias with its disabled current printed only, D the TSPC divider with its
4.0 GHz input, and E the ring with the lock point's longer read.

.. list-table::
   :header-rows: 1

   * - block
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - run
   * - detector
     - pass
     - pass
     - pass
     - pass
     - A
   * - pump
     - pass
     - up against down -5.3% at code 0
     - dn 6.1% off mid-window at code 127
     - pass
     - G
   * - preset
     - pass
     - pass
     - pass
     - pass
     - B
   * - bias
     - pass
     - pass
     - pass
     - pass
     - C
   * - divide-by-two
     - pass
     - pass
     - pass
     - pass
     - A
   * - TSPC divider
     - pass
     - pass
     - pass
     - pass
     - D
   * - converter
     - pass
     - pass
     - pass
     - pass
     - A
   * - ring
     - pass
     - pass
     - pass
     - pass
     - F

The converter in these runs is the first one (``ip/cml2cmos.sp``). A redesigned converter
is on its way, and its rows must be run again when it lands. Runs B and D also passed at
tt, ss and ff. In run B the preset's taps at ss_passives_low were 0.191, 0.331 and
0.471 V against 0.190, 0.333 and 0.475 V. The bias's disabled supply current was
1.35 uA at ff_hot_low and 0.67 uA at ss_passives_low (run C), against 0.01 uA at the
cold crossings.

Run G is the seven-bit pump with its vdd/R unit. Icp R1 / vdd holds within 0.5% of tt at
every crossing, and the two hot crossings miss.

.. list-table::
   :header-rows: 1

   * - figure (run G)
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - up at code 32, mid-window (uA)
     - 54.0
     - 81.3
     - 80.9
     - 59.8
   * - worst departure from mid-window (%, limit 5)
     - 1.1
     - 4.5 (dn, code 127)
     - 6.1 (dn, code 127)
     - 1.5
   * - up against down, worst (%, limit 5)
     - +3.3
     - -5.3 (code 0)
     - -2.9 (code 0)
     - +2.8
   * - Icp R1 / vdd against tt (%, limit 5)
     - -0.3
     - -0.0
     - -0.5
     - -0.2

At ff_hot_low down carries 1.586 uA a unit at code 0, 1.478 at code 63 and 1.460 at
code 127. The excess (3.0, 1.6 and 0 uA) follows the fins of the slices that are off,
about 1.5 nA for each off slvt fin of the source slices at 125 C, while up gains 1.3 uA
at code 0. The off slices' leakage is therefore a larger share of the 24 fixed units at
code 0 on the down side. At ss_passives_low down falls from 215.9 to 202.8 uA at
vdd - 0.15 V at code 127. There the source node sits at 0.541 V, 26 mV above vctrl, and
the slices' middle node at 0.568 V, so the top devices of the self-cascode have only
27 mV left.

Before its swing control the ring's swing missed the ``vco`` bench's 170 mV floor at
ss_cold (130 to 166 mV) and ff_passives_high (102 to 159 mV, run E), and its 230 mV
ceiling at ff_hot_low (up to 263 mV) and ss_passives_low (397 to 452 mV), because a full
cell's swing followed its load diode's overdrive, which goes as 1/(mu R) of the bias.
Run F is the ring with its swing control, with figures in "Swing control" above.
The divide-by-two and converter rows (run A) were made with those benches' own ring
without its swing control, and were not run again at the crossings since the benches
took it in (design failures, "Block benches on a ring without its swing control").
Every failing row is listed in the sign-off pending list.

.. list-table::
   :header-rows: 1

   * - run
     - command
     - CPU minutes
   * - A
     - ``make crossings``
     - 126.1
   * - B
     - ``python3 -m model crossings --block preset --corners tt ss ff ss_cold ff_hot_low
       ss_passives_low ff_passives_high``
     - 5.0
   * - C
     - ``python3 -m model crossings --block bias``
     - 4.5
   * - D
     - ``python3 -m model crossings --block div_tspc --corners tt ss ff ss_cold ff_hot_low
       ss_passives_low ff_passives_high``
     - 52.6
   * - E
     - ``python3 -m model crossings --block ring --corners ff_passives_high``
     - 11.1
   * - F
     - ``python3 -m model crossings --block ring``
     - 40.1
   * - G
     - ``make crossings BLOCK=pump``
     - 24.5

Run A took 127 minutes of wall time on one core. An earlier rerun of the TSPC divider did
not finish, and two attempts at run E stopped in ngspice (2.2 CPU-minutes, see the design
failures). Neither is counted. Runs A to F come to 239.4 CPU-minutes. The TSPC
divider's 4.0 GHz input adds about 1.7 CPU-minutes a crossing.


Control logic
-------------
The logic in ``rtl/`` runs on refclk, apart from the divider edge counter and its
capture. The counter runs on divclk. Once a reference cycle the state capture
(``ip/div_state.sp``) sends a strobe (div_capture) that rises on a falling divide-by-two
edge, when the TSPC state is latched (div_state), and falls on the next rising edge, when
the logic takes the counter into one of four slots with that state. Both parts of the
word describe the divider just after the same edge, the first rising divide-by-two edge
after refclk's fall. A Gray pointer to the newest slot crosses to refclk through two
flip-flops, and the logic reads the slot it points to, so no bit is read while it
changes. The divide-by-two edges between two words are the divider edges times the ratio
plus the difference of the phases decoded from the state. A state that the ratio never
reaches is read as the ratio less one.

The counter's path to the slots is a timed path. Its divider edge is launched by a
rising divide-by-two edge and reaches divclk 106 ps later at tt, while the strobe falls
38 ps after the same edge (run S2). The flow must therefore hold the counter's delay to
the slots above the strobe's delay to their clock, and under a divide-by-two period.

.. list-table::
   :header-rows: 1

   * - module
     - job
   * - ``pll_ctrl``
     - top, analog interface, ratio from nsel
   * - ``synchroniser``
     - two flip-flops a bit on refclk's rising edge, for vlow and vhigh
   * - ``divcount``
     - divider edges on divclk, the captured word in four slots, Gray pointer crossing,
       phase decode clamped to the ratio, divide-by-two edges between two captures
   * - ``sequencer``
     - reset, bias wait (64 cycles), search, trim, close, wait for lock (1024 cycles, then
       failed), locked, relock on loss when enabled
   * - ``band_search``
     - successive approximation over the 16 bands at the centre tap, a fifth count when
       it ends at band 0, the end-tap counts of the chosen band and of its neighbour on
       the target's side, the better-centred of two bracketing bands, fail low or fail
       high, all in 16-cycle counts; then the kept band's slope counts of 256 cycles at
       the centre tap and at the end tap of the half window that holds the target
   * - ``pump_trim``
     - icp code from the half window that holds the target, by the arithmetic of
       ``model/trim.py`` in a restoring divider; register override
   * - ``lock_detect``
     - running difference of divide-by-two edges and N/2 per reference cycle since the
       loop closed, the wide flag and vlow/vhigh; locked after 4 quiet windows of 32
       cycles, lost when any of them stays up for 16 cycles
   * - ``regs``
     - APB register block

A window is quiet when the difference stays within one edge of its value at the start
of the run, no wide pulse is seen and vctrl stays between the end taps. The window
comparators are asynchronous to refclk, so vlow and vhigh reach the detector two cycles
late through the synchroniser. Lost is sticky in STATUS until a 1 is written to it.

.. list-table::
   :header-rows: 1

   * - register
     - offset
     - bits
   * - ID
     - 0x00
     - 0x50510001
   * - CTRL
     - 0x04
     - 0 enable, 1 start (a pulse, restarts the search), 3:2 nsel, 4 relock on loss,
       5 band override, 6 icp override
   * - STATUS
     - 0x08
     - 0 locked, 1 lost (write 1 to clear), 2 search done, 3 search failed, 4 fail high,
       11:8 sequencer state
   * - BAND
     - 0x0C
     - 3:0 band applied, 11:8 override value
   * - ICP
     - 0x10
     - 6:0 code applied, 14:8 override value
   * - COUNT
     - 0x14
     - 11:0 divide-by-two edges in the last window, 27:16 edge difference
   * - TRIM
     - 0x18
     - 11:0 slope of the chosen band (edges per half window), 22:16 trimmed code

The bias wait is 256 ns. The bias bench at ss has nbias at 90% 98.4 ns into its supply
ramp (``python3 -m model crossings --block bias --corners ss``), and pload then settles
to 1% in 4.6 of its 25 ns time constants, 213 ns in all. Every file synthesises with
``yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"`` (4279 cells, no warning from the
reader).

Plant and plant files
~~~~~~~~~~~~~~~~~~~~~
``model/plant.py`` is the loop at reference-cycle resolution. It holds the preset on
vctrl and the zero node with the plant file's time constant, integrates R1, C1, C2, R3 and
C3 exactly over each constant-current piece of the detector's pulses, interpolates the
ring's frequency in vtune (flat beyond the window's ends) and places every
divide-by-two and divider edge at its exact time with the file's divider delay. The
ring starts slow after bias_en and reaches 1% of its frequency at bias_settle_s. The
bench can force the ring to a fixed error from N·fref, which rails vtune, or move its
curves to another plant file over a number of cycles.

Note that a falling edge that comes within the divider delay after the TSPC wraps reads
div_phase equal to the ratio, since divclk has not risen yet. The logic's sum of edges
stays right, because it adds the two as they are.

The plant files in ``tests/cases`` come from ``make plant-cases``, which first runs
``make plant-blocks``. That job runs only the model bench's divider, detector and preset
decks at each condition (13 minutes for the five in all), and each file names the commit
and target that wrote it. The divider delay is read from the divider deck, the detector
reset from the pump-ripple deck at mid-window, and the preset time constant from the
preset deck's settling within 2 mV. The wide threshold is the model's own
(``wide_threshold`` in ``model/fits.py``), so a threshold from the mended flag bench will
carry into the next files. The bias settle is still 213 ns at every condition.

.. list-table::
   :header-rows: 1

   * - condition
     - divider delay
     - detector reset
     - preset time constant
     - wide threshold
   * - tt
     - 102.6 ps
     - 87.8 ps
     - 3.58 ns
     - 229 ps
   * - ss
     - 139.1 ps
     - 122.1 ps
     - 5.60 ns
     - 330 ps
   * - ff
     - 77.4 ps
     - 64.9 ps
     - 2.13 ns
     - 147 ps
   * - tt at -40 C
     - 95.3 ps
     - 81.1 ps
     - 3.51 ns
     - 229 ps
   * - tt at 125 C
     - 110.1 ps
     - 95.5 ps
     - 3.61 ns
     - 229 ps

The curves are the schematic's tuning runs at the ``vco`` bench's seven points:

.. list-table::
   :header-rows: 1

   * - file
     - curves
   * - ``plant_tt.json``
     - ``signoff sim signoff/pangolin.toml vco --corner tt`` on the ip of commit 71946be
       (2.156 to 6.406 GHz)
   * - ``plant_ss.json``, ``plant_ff.json``
     - the same at ss and ff (2.046 to 5.403 GHz and 2.397 to 7.646 GHz)
   * - ``plant_tt_cold.json``, ``plant_tt_hot.json``
     - carried from the previous files (2.334 to 6.311 GHz and 2.735 to 6.782 GHz), which
       ``make plant-temperature`` wrote on an earlier ring; it has not been run on the
       current ring, so ``make plant-cases`` fails until it is

The passives are R1 7 kOhm, C1 9 pF, C2 0.2 pF, R3 3 kOhm and C3 0.08 pF scaled by the
corner's rscale and cscale, and the icp unit is 20/24 uA times vdd/0.70 V over rscale (1.25 uA
before the eighth code bit).
From -40 to 125 C a band's centre-tap frequency moves about 12% on the earlier ring
(band 7, 4.118 to 4.631 GHz).

Expected results
~~~~~~~~~~~~~~~~
The logic bench takes each case's expected search result from ``model/search.py``, which
runs the search's decisions on the plant's own counts and never reads the RTL's logic.
A count of K reference cycles reads the ring's ideal edge count exactly when that is a
whole number, and otherwise one of the two whole numbers around it. The ring's slow start
after bias_en and the preset's step from the previous tap widen the range, and a count that
can fall either side of a decision takes both branches, so the result is a set of bands.
The count lengths and the decision rules come from ``model/trim.py`` and the parameters
of ``pll_ctrl``, so a change there carries into the cases.

* A reference that some band holds between its end taps must lock in a predicted band,
  with vctrl between the end taps. Only a reference that no band holds may fail, and then
  in the predicted direction.
* The decision cases run on plants of whole counts (fast bias and preset, straight curves)
  one count either side of the centre-tap compare, of the bracket at the chosen band's low
  tap and at the next band's high tap, and of the centring between two bands that both
  hold the target. Each side must end the search exactly as predicted. The two sides of
  every pair are checked to differ before the logic runs.
* The time-out case forces a band short of the target and must reach FAILED between
  LOCK_CYCLES − 1 and LOCK_CYCLES + 4 cycles after the loop closes.
* wide, vlow and vhigh change at a seeded random point of each cycle, never on a clock
  edge, and the ring starts from a seeded random phase, so the divider's edges fall at
  random points as well.

Logic bench
~~~~~~~~~~~
``python3 -m rtl.bench`` runs the cocotb cases in Icarus around the plant, the
bring-up program against the same plant, and the reset test. The bring-up program
(``firmware/bringup.c``, built with ``gcc -O2 -Wall -Wextra -Werror``) runs as a child
of the bench and its HAL sends each register access down a pipe. Run L1 is
``signoff sim signoff/pangolin.toml logic --corner tt`` on commit 674e7fb, 26 CPU
seconds in all. All figures below are from the plant files above, so from the
schematic.

The reset test takes every output net from the port list of ``pll_ctrl``, as the bench
reads it, and fails on any Icarus warning. A net narrower than its port only draws a
warning, and the bits it drops go unchecked. In run L1 the test still declared icp with
6 bits, so icp[6] was not checked there.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
     - L1
   * - cold start, N = 16, 18, 20 at tt, ss and ff (9)
     - lock within 5 us in a predicted band, held 4 windows, vctrl between the end taps, ring within 0.1%
     - pass
   * - band and icp override
     - band and code from the registers, lock
     - pass
   * - loss and relock
     - a 3% error sets lost, relock after a fresh search, lost clears on a write
     - pass
   * - frequency error after lock, -0.5%, +2%, -5% (DR7)
     - lost within two windows, no lock after
     - pass
   * - reference 3% beyond each end at ss and ff (DR8, 4)
     - N = 16 at 0.97 fref, N = 20 at 1.03 fref; the expected result of the plant's counts
     - pass, all locked (then any result passed)
   * - reference 2% inside and outside each end of the coverage at tt, ss and ff (12)
     - lock in a predicted band inside, fail in the predicted direction outside
     - not in L1
   * - one count either side of each search decision, N = 16, 18, 20 (24)
     - the search ends in the predicted band, or fails the predicted way
     - not in L1 (it had one boundary case, on none of the decisions)
   * - search ending at band 0 (R3-15)
     - curves scaled so 4.0 GHz sits just above band 0's centre; fifth count, lock in
       band 0
     - pass, 3.72 us
   * - reference out of range, low and high (2)
     - search failed with the right direction, no hang
     - pass
   * - band 0.44% and 0.05% short, vctrl railed (R2-2, R3-13)
     - locked stays low for 12 us
     - pass
   * - lock time-out in a band 0.44% short
     - FAILED within LOCK_CYCLES − 1 to LOCK_CYCLES + 4 cycles of the loop closing
     - not in L1
   * - trimmed gain at tt, ss and ff (R3-8)
     - TRIM slope within 5% of the plant's own over N = 16, 18, 20
     - pass, worst 4.2% (ss, N = 20)
   * - calibrated cold, run hot, and the reverse (R2-1)
     - N = 16, 18, 20, the curves moved over 4 us; locked at the end, vctrl between the taps
     - pass, lost and relocked in 5 of 6
   * - bring-up: the three ratios, override, loss and relock
     - the program's own checks and lock
     - pass
   * - bring-up: 3% beyond each end at ss and ff, out of range low and high
     - locked or failed with the right direction
     - pass
   * - pump trim alone, slopes 1 to 159 and five larger, both half windows, N = 16, 18, 20
     - code exactly as ``model/trim.py`` gives it
     - pass
   * - pump trim alone, tap counts that do not fall
     - flagged bad
     - pass
   * - reset test
     - unknown output bits after reset
     - 0

Run L1 counts 43 cases and 0 failures. The trimmed slopes and codes were:

.. list-table::
   :header-rows: 1

   * - corner
     - bands (N = 16, 18, 20)
     - slope, plant's own
     - icp code
   * - tt
     - 5, 7, 9
     - 48 / 49.6, 48 / 49.0, 49 / 48.8
     - 4, 11, 16
   * - ss
     - 7, 9, 11
     - 20 / 19.5, 24 / 24.3, 25 / 24.0
     - 63, 63, 63
   * - ff
     - 3, 4, 6
     - 61 / 61.2, 67 / 67.3, 66 / 66.5
     - 0, 0, 0

At ss one edge is 4 to 5% of the slope, so the 5% check has little room there. The codes
clamp at ss and ff (design failures, "Pump trim out of range at ss and ff").

Cold start (run L2, ``python3 -m model.coldstart`` on the five plant files), reset
release to locked:

.. list-table::
   :header-rows: 1

   * - plant
     - N = 16
     - N = 18
     - N = 20
   * - tt
     - 3.304 us
     - 3.432 us
     - 3.432 us
   * - ss
     - 3.304 us
     - 3.304 us
     - 3.304 us
   * - ff
     - 3.304 us
     - 3.304 us
     - 3.432 us
   * - tt at -40 C
     - 3.304 us
     - 3.432 us
     - 3.304 us
   * - tt at 125 C
     - 3.432 us
     - 3.432 us
     - 3.304 us

Lock is declared at a window's end, so the times fall on 32-cycle steps. The bias wait
(0.256 us) and eight counts of 72 cycles (2.304 us) take most of it.

Because lock falls on the detector's windows after a fixed schedule, ``lock_time_us`` read
the same with the pump's unit current halved or doubled. The cold start now also gives
``settle_time_us``, reset release until the plant's phase error at the detector stays
within 25 ps (Loop model, "Fits"). We ran ``python3 -m model.coldstart``
on the five plant files and on a copy of the tt file with a tenth of the pump's unit
current, on the parent of this change (4ab5955) with the change applied:

.. list-table::
   :header-rows: 1

   * - plant
     - lock, N = 16, 18, 20 (us)
     - settled, N = 16, 18, 20 (us)
   * - tt
     - 3.304, 3.432, 3.432
     - 2.840, 2.912, 2.888
   * - ss
     - 3.304, 3.304, 3.304
     - 2.860, 2.720, 2.796
   * - ff
     - 3.304, 3.432, 3.432
     - 2.788, 2.884, 2.884
   * - tt at -40 C
     - 3.304, 3.432, 3.304
     - 2.868, 2.928, 2.836
   * - tt at 125 C
     - 3.432, 3.432, 3.304
     - 2.976, 3.000, 2.844
   * - tt, a tenth of the pump
     - 4.072, 4.328, 4.328
     - 4.648, 4.876, 4.976

The ff lock at N = 18 reads one window later than in run L2. With the nominal pump every
ratio settles 0.4 to 0.6 us before lock, and lock waits on the quiet windows. With a tenth
of the pump lock moves by 0.8 to 0.9 us, but it is declared 0.5 to 0.7 us before the error
settles. At N = 18 the loop rings with a period of about 150 cycles, the error reached
80 ps in the four windows that the detector judged quiet, and it still swings by 45 ps
after lock. The detector allows two divide-by-two edges of drift and flags pulses wider
than 0.2 ns, so it cannot see a phase error of that size.

The planted fault (``tests/faults/band_search_compare.patch``) was applied by hand to a
copy of commit fa2a04e and the bench run there, which gave 26 failures in 43 cases.
``signoff run --only project`` was started to run it through sign-off but stopped at
300 s, since it reruns every fault, so the fault's row has not been judged by sign-off.
The lock detector was not run against the transistor loop, and the wide flag and window
comparators are taken as the plant's ideal thresholds.


Random jitter estimate
----------------------
ngspice has no periodic noise analysis, so random jitter is an estimate from simulated
sensitivities and device noise, in the impulse sensitivity form of "A General Theory of
Phase Noise in Electrical Oscillators" (Hajimiri and Lee, IEEE Journal of Solid-State
Circuits, 1998), in its sections on the impulse sensitivity function, cyclostationary
noise sources and the upconversion of 1/f noise. Neither of the project's reference
documents covers the method. The model bench calls ``measure_sources()`` and
``loop_jitter()`` in ``model/jitter.py`` and writes ``phase_noise_n18.png`` into its run
folder at every corner. ``python3 -m model jitter`` (``make jitter CORNER=..``) runs the
same estimate at N = 18 with the corner's filter and the sampled loop of the model, and
writes ``phase_noise_by_source.png`` into its run folder.

The ring's own noise comes from two runs.

- ``bench/jitter_kick.sp`` is the ``vco`` deck held at the lock voltage, with 24
  triangular current pulses of 1 fC and 4 ps base into ring4p, the output of full cell 4.
  They are 5.38 cycles apart, so they spread over the cycle. The phase step of each is
  read from clk0's rising edges between kicks, leaving out two cycles after each kick, by
  a least-squares line with a shared quadratic drift and a step at the kick. The kick's
  place in the cycle is read from the last rising zero crossing of ring4p - ring4n. A
  Fourier series to the fourth harmonic through the 24 points gives Γ(φ).
- ``bench/jitter_noise.sp`` holds full cell 4 and half cell 1 at 12 phases of the last
  whole cycle before the first kick. Every input, output and bias node is held at the
  voltage that the kick run read there, and the held outputs carry their real loads. Each
  output is held through a noiseless 1 Ω resistor, so .noise gives its short-circuit
  noise current. At each phase we keep the density at the ring's frequency as the white
  floor, and the K of a fit of A + K/f from 1 kHz to 10 MHz as the flicker noise. An ac
  analysis at 4.5 GHz gives each node's capacitance, and q_max is that capacitance times
  the node's single-ended peak-to-peak swing.

Each node adds Γ²·S over the cycle for the white part and (mean of Γ·√K)² / f for the
flicker part, over 2 q_max² (2πf)². Cells 2 and 4 are alike and so are cells 1 and 3, and
the two outputs of a cell see the same noise half a cycle apart, so each measured node
stands for four. Only ring4p is kicked. The half cell's node takes the same Γ(φ) shifted
by its measured phase (about 222°) and normalised to its own q_max, which is an
assumption rather than a measurement.

The bias nodes that the ring shares are a source of their own. ``bench/jitter_bias.sp``
gives the .noise density on pload, and on nswing with pload's noise shorted by a 1 F
capacitor, because the ring's gain from pload already contains the swing control's answer
to it. ``bench/jitter_bias_gain.sp`` steps pload (between the bias and the ring) and
nswing (between the swing control and the ring tails) by ±5 mV, 1.5 ns a step, to give
the ring's gain from each. Their frequency noise is k²·S_v, and the phase noise is that
over f². pload and nswing are two sources, each through ``|1 - H|²`` from a control
input of the ring.

The sources inside the loop are these.

- The pump, from .noise of ``bench/jitter_pump.sp`` with both sides held on at the lock
  voltage, times the detector's reset width over the reference period. The reset width
  is read from ``bench/pump_ripple.sp`` at vdd/2 at the same corner
  (``pump_on_time_ps``). Icp is the mean of the measured up and down currents.
- R1, as the current 4kT R1 drives into vctrl through R1 + 1/(jωC1), with R1 and C1 of
  the corner's filter.
- R3, as the voltage 4kT R3 leaves on vtune between C3 and the impedance at vctrl, a
  control input with the lock point's Kvco.

The detector's and divider's own noise is not in the estimate, and the bench prints a
note that says so.

The ring and bias noise reach the output through ``|1 - H|²``, and the sources inside the
loop through ``N²|H|²`` after referring them to the input by 2π/Icp, with H = G/(1 + G).
Each is integrated from 10 kHz to 100 MHz on a grid of 40 points a decade and turned
into time at the output frequency. The job's loop is the model's sampled loop with the
corner's filter (R1, C1, C2, R3 and C3), Icp measured at code 26, N = 18 and ``|Kvco|``
read from the ring's curve at that corner. Icp is not trimmed, so its crossover follows
``|Kvco|``. The job finds its band by successive approximation at vdd/2 and its tuning
voltage and gain from one run over the half window that holds 4.5 GHz.

Results
~~~~~~~

The table below came from the job's earlier loop and the 88 ps on-time, and stays as the
record of those runs. Each column is one ``make jitter CORNER=..`` run (``signoff sim`` bench ``loop`` with
``-D job=jitter``, folders ``build/signoff/jitter_tt``, ``jitter_ss`` and ``jitter_ff``),
at wire = 2 on the schematic. Every figure is an estimate. The ring runs at 4.48 to
4.50 GHz in these runs.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band, vtune (V)
     - 7, 0.302
     - 8, 0.236
     - 5, 0.332
   * - Kvco (GHz/V), crossover of the job's loop (MHz)
     - -2.63, 14.7
     - -1.41, 8.2
     - -4.04, 22.2
   * - Γ rms, Γ dc (ring4p)
     - 0.435, 0.109
     - 0.361, 0.049
     - 0.510, 0.178
   * - q_max of ring4p, ring1p (fC)
     - 11.0, 7.1
     - 10.4, 6.0
     - 10.4, 7.1
   * - flicker corner of ring4p, ring1p (kHz)
     - 315, 231
     - 308, 256
     - 264, 191
   * - free ring from its devices, L at 1 MHz and 12.5 MHz (dBc/Hz)
     - -76.8, -98.8
     - -77.5, -99.5
     - -75.2, -97.2
   * - pload noise at 1 MHz (nV/sqrt(Hz)), ring gain from pload (GHz/V)
     - 148, -22.4
     - 182, -12.1
     - 109, -29.3
   * - nswing noise at 1 MHz (nV/sqrt(Hz)), ring gain from nswing (GHz/V)
     - 3.4, -25.7
     - 8.5, 2.9
     - 1.9, -79.2
   * - free ring from the bias nodes, L at 1 MHz (dBc/Hz)
     - -52.6
     - -56.1
     - -52.9
   * - Icp at code 26 (uA)
     - 92.5
     - 93.3
     - 85.9
   * - rj, ring devices (ps)
     - 2.40
     - 3.03
     - 2.35
   * - rj, bias nodes (ps)
     - 22.96
     - 21.72
     - 19.02
   * - rj, pump (ps)
     - 0.68
     - 0.53
     - 0.83
   * - rj, R1 (ps)
     - 0.32
     - 0.26
     - 0.40
   * - rj, detector and divider floor (ps)
     - 0.50
     - 0.50
     - 0.50
   * - rj, total (ps)
     - 23.1
     - 21.9
     - 19.2
   * - CPU (minutes)
     - 4.2
     - 4.6
     - 5.4

The ring's own devices come near their 2.0 ps share of that budget, 2 to 3 dB short of
the -101 dBc/Hz at 12.5 MHz that it sets. The noise on pload carried through the ring's gain from it
dominates at every corner and puts the estimate about five times over the
specification's 4 ps (design failures, "Ring frequency noise from pload"). The nswing
noise is the swing control's own and is small beside it.

Runs of the job's earlier version, with 30 kicks and without the bias nodes, gave 2.58,
3.12 and 2.49 ps at tt, ss and ff from the ring, pump, R1 and floor alone. Their folders
were overwritten by the runs above.

Two by-hand kick runs at tt (band 7, 0.3023 V, 30 kicks, q_max of 10.98 fC) check the
read against the time step and the kick's size.

.. list-table::
   :header-rows: 1

   * - kick run
     - Γ rms
     - Γ dc
     - Γ peak
   * - 1 fC, 4 ps largest step (as the job)
     - 0.435
     - 0.101
     - 0.762
   * - 1 fC, 2 ps largest step
     - 0.421
     - 0.113
     - 0.701
   * - 2 fC, 4 ps largest step
     - 0.436
     - 0.092
     - 0.783

The rms value, which sets the white part, moves 3% with the step and not with the
charge, so the kicks are small enough. The dc value, which sets the flicker part, moves
about 10% either way, which is about 1 dB in the 1/f^3 region.

What was not run or is left out:

- N = 16 and 20, and any band or lock point other than the one the job finds at N = 18.
  ``random_jitter()`` takes them, and the model bench is meant to call it.
- The trimmed loop with R3 and C3. The job's loop keeps Icp at 92 uA, so its crossover
  runs from 8.2 to 22.2 MHz over the corners.
- The output converters' noise (0.5 ps in the budget) and R3's thermal noise.
- A kick into a half cell's node. Its Γ is the full cell's, shifted, as stated above.
- The detector and divider, which stand as a floor, and the pump noise between the
  reset pulses, which is taken as nothing.
- The crossings and temperature ends other than the three corners' own.
- The ``loop`` bench's rows, which this job does not print, so ``signoff sim`` lists them
  as not measured and exits 1. The job printed every figure and no error, and it fails
  on any failed run.


Load bias filter
----------------
The pload diode now reaches the ring through RF (100 kΩ) with CL (10 pF to vdd) on the
ring's side, a pole near 160 kHz at tt (115 kHz at ss and 250 kHz at ff with the
corners' rscale and cscale). NNF, 48 fins of nmos_slvt, shorts RF while the bias's fast
input is high. In the loop fast is the preset enable, high through the bias wait and the
band search and low once the loop is closed. Benches whose ring runs in steady state from
the operating point tie fast low, as in lock. ``bench/bias.sp`` holds fast high until
250 ns and ``bench/bias_settle.sp`` until 300 ns, and both read pload's step when it falls.

We picked RF from the tt pload spectrum of the earlier jitter run (148 nV/sqrt(Hz) at
1 MHz), passed through a first-order pole with RF's own 4kT RF added and put through the
same loop. That gave a bias share of 1.80, 0.96 and 0.51 ps for 50, 100 and 200 kΩ on
10 pF. 100 kΩ keeps the pole inside 100 to 300 kHz at every corner.

The jitter figures are from ``signoff sim signoff/pangolin.toml loop -D job=jitter`` at
each corner (folders ``build/signoff/jitter_tt``, ``jitter_ss`` and ``jitter_ff``), the
noise at 12.5 MHz is read from those runs' ``noise_pload.txt``, and the start figures are
from ``bench/bias.sp`` and ``bench/bias_settle.sp`` run by hand with signoff's corner
headers. Every figure is from the schematic at wire = 2.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - pload noise at 1 MHz, fast low (nV/sqrt(Hz))
     - 24.0
     - 20.9
     - 27.3
   * - pload noise at 12.5 MHz, fast low (nV/sqrt(Hz))
     - 1.36
     - 0.96
     - 1.87
   * - rj, bias nodes (ps)
     - 1.29
     - 0.93
     - 1.58
   * - rj, ring devices (ps)
     - 2.40
     - 3.00
     - 2.41
   * - rj, total (ps)
     - 2.87
     - 3.23
     - 3.07
   * - nbias at 90% after the supply ramp starts, ``bias.sp`` (ns)
     - 94.6
     - 98.4
     - 84.2
   * - pload within 2 mV, ``bias.sp`` (ns)
     - 154.0
     - 179.1
     - 128.9
   * - pload within 2 mV after enable, ``bias_settle.sp`` (ns)
     - 82.9
     - 105.6
     - 62.8
   * - pload step when fast falls (mV)
     - -0.067
     - -0.061
     - -0.087
   * - pload 500 ns after fast falls (mV)
     - -0.040
     - -0.041
     - -0.040
   * - vdd - pload, disabled 180 ns (mV)
     - 0.05
     - 4.7
     - 0.01

Before the filter the same job gave 148, 182 and 109 nV/sqrt(Hz) at 1 MHz and 23.1, 21.9
and 19.2 ps (results of the random jitter estimate above). The bias wait is 256 ns, so
pload is settled with 77 ns to spare at ss. The step when fast falls is the switch's
charge, well under the 1 mV allowed, and it decays with RF and CL's time constant (1 us
at tt).

The ``supply`` bench at tt (``build/signoff/supply_tt``, 13.4 minutes on one worker)
gives ``sj_pp_ps`` = 1.232 ps, against 1.26 ps before. The ``vco`` bench at tt
(``build/signoff/vco_tt``, 6.6 minutes on two workers) gives 2.505 to 6.568 GHz against
2.504 to 6.577 GHz before, a worst gain departure of 26.46% against 26.5%, and swings of
205.7 to 220.4 mV. Each jitter run took about 4.8 minutes on one worker.

``python3 -m model crossings --block bias`` at ss, ff and the four crossings (7.5
CPU-minutes, folders under ``build/crossings``) passes everywhere. pload comes within
2 mV latest at ss_cold (230.6 ns) and ff_passives_high (218.3 ns), both inside the bias
wait. At ss_cold the bias before the filter took 219.0 ns in a by-hand run of the same
deck, so the core's own start sets that margin, and doubling NNF gained only 5.6 ns.
The step when fast falls stays under 0.11 mV at every crossing.

What was not run:

- The supply and ``vco`` benches at ss and ff, and the ring's crossings.
- The whole loop on transistors, which needs the preset enable wired to fast in the top
  deck, and the model bench, whose plant files take the bias settling from
  ``bench/bias_settle.sp``.
- Noise of the bypass switch and the clamps while fast is high, which only the band
  search sees.


Wide-pulse flag, window comparators and phase latch
---------------------------------------------------
These blocks feed the lock detector and the pump trim. Every figure in this section is
from the schematic at ``wire=2``. The window comparators' runs are ``make window`` through
``signoff sim``. The others were run by hand with the locked corner's header as
``model.crossings`` writes it, one ngspice run at a time.

The detector's flag is set once up or dn has been high longer than an RC delay of
16 kOhm and 12 fF, and it holds until the rising edge of ``wide_clear``, which starts a
clear of three gate delays. The logic raises ``wide_clear`` just after each fall of
refclk, where its first flip-flop samples the flag, so every sample holds the wide pulses
since the one before. The latch is reset-dominant, so a pulse still running when the clear
ends sets it again. The clear chain's old gates stay on ref's first inverter as load, and
``bench/pfd.sp`` at tt reads the same up and dn figures as before to 0.001 ps.

``bench/pfd_wide.sp`` (``make pfd-wide``) drives four detectors into the pump's switch load
with a 500 MHz reference and a clear 50 ps after each fall of ref. Two have a divider that
lags or leads by 50 ps in the first cycle and 15 ps more in each of 18 cycles, and two hold
a 50 ps lag or lead throughout. The flag is read at each falling edge of ref and 0.48 ns
after it. The pulse that first sets the flag is timed from 0.5 ns before its own reference
edge. The earlier read counted edges from the start of the run and paired a rise with the
previous cycle's fall, which printed -1770 ps.

.. list-table::
   :header-rows: 1

   * - figure (``make pfd-wide``, runs in ``build/signoff/pfd-wide-CORNER``)
     - tt
     - ss
     - ff
   * - offset that first sets the flag, lag and lead (ps)
     - 155, 155
     - 245, 260
     - 80, 95
   * - detector pulse that first sets it, lag and lead (ps)
     - 244.3, 240.0
     - 368.2, 376.9
     - 146.5, 158.3
   * - cycles past that offset read clear at ref's fall
     - 0, 0
     - 0, 0
     - 0, 0
   * - sets by a steady 50 ps offset in 17 cycles
     - 0
     - 0
     - 0
   * - flags still set 0.48 ns after ref's fall
     - 0
     - 0
     - 0
   * - CPU-minutes
     - 8.2
     - about 7, wall time
     - about 9, wall time

The flag is held to the sample and cleared after it at every corner, and a steady 50 ps
offset never sets it. The threshold does not hold the 150 to 250 ps aim over the corners:
the pulse that first sets it is 368 to 377 ps at ss and 146 ps on the lag side at ff, a
spread of 2.5 to 1. The RC follows the passives, but the squaring inverter and the NOR
follow the devices, and the pulse includes the reset overlap (88 ps at tt, 122 ps at ss).
The pulse is timed at the detector's outputs, so the flag's own threshold lies between
the last pulse that left it clear and the first that set it, 15 ps apart. The model takes the
shorter side at each corner from ``model/wide_thresholds.json``, which ``make
wide-thresholds`` writes from these runs.

The loop decks hold ``wide_clear`` low, because neither reads the flag. A clear pulse once
a cycle stopped the transistor check at tt with a time step too small 0.13 ns after ref's
fall, and the settling run at a reference edge 11.7 ns in. With the clear held low, the
transistor check's deck was run by hand at tt with the settings of the clean-clone run on
commit 93efce3 (9.4 CPU-minutes). Its ten phase errors agree with that run's within
0.03 ps (19.86 ps first, -18.84 ps last) and its power reads 6.377 mW against 6.377 mW.
The settling run was not rerun.

``bench/pfd_wide_sample.sp`` (``make pfd-wide-sample``) puts the logic's first flip-flop on
the flag: the kit's DFFHQNx1 from its CDL netlist behind a clock inverter, clocked by ref
at 250 MHz, with 1 fF of wire. Four detectors have up leads (ref first) and dn leads
(divider first) of 0.3 and 1 ns, and a fifth a steady 50 ps dn lead. ``wide_clear`` rises
40 ps after ref's source, earlier than the logic can raise it, so the deck errs toward a
race with the flip-flop's hold.

.. list-table::
   :header-rows: 1

   * - figure (``make pfd-wide-sample``, runs in ``build/signoff/pfd-wide-sample-CORNER``)
     - ss
     - ff
   * - edges read set, up 0.3 and 1 ns, dn 0.3 and 1 ns, of 4
     - 4, 4, 4, 4
     - 4, 4, 4, 4
   * - edges read set with a 50 ps dn lead, of 4
     - 0
     - 0
   * - the flag's fall after ref's fall at the detector, least (ps)
     - 113.8
     - 78.6
   * - CPU-minutes
     - 4.1
     - 4.0

``bench/pfd.sp`` was run by hand at tt on the detector before the flag (run D0) and with it
(run D1), 1.0 and 1.7 CPU-minutes. The flag's NAND puts one fin on each first-stage output.

.. list-table::
   :header-rows: 1

   * - figure (tt)
     - before (D0)
     - with the flag (D1)
   * - reset overlap, the shortest pulse (ps)
     - 87.70
     - 87.70
   * - up 10-90% rise into the switch load (ps)
     - 11.13
     - 11.37
   * - up to upb skew (ps)
     - 3.62
     - 3.05

The window comparators each have an amplifier and a matched second stage, with one fin
of 12 switched into the mirror for the hysteresis, a 200 kOhm ladder at the preset's
ratios and a 1 uA bias. ``bench/window.sp`` (``make window``, ``python3 -m model window``)
crosses each tap at 40 uV/ns in both directions from 15 mV away, reads vctrl where the
output crosses vdd/2, and steps vctrl from 50 mV on one side of the tap to 50 mV on the
other in 1 ns for the response, timed from the step's middle. A disabled copy in the same
deck gives the off current and shows its outputs stay low. Thresholds are in mV from the
tap (enter is the edge that raises the output).

Every node carries 10 GOhm to ground, as in the whole PLL deck, because at -40 C the
middle node of each comparator's idle hysteresis leg and most nodes of the disabled copy
are held by leakage alone. Each output is held at the level its start asks for while the
operating point is found, and released at the first step. The response runs take 5 ps
steps, because at ff a 10 ps step through the low comparator's snap sent an iterate to
NaN. Runs C3, C4 and C5 are ``make window`` at tt, ss and ff, which took 7.0, 7.7 and
7.4 minutes of wall time on a shared machine, and each passes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (C3)
     - ss (C4)
     - ff (C5)
   * - vhigh rises, from the high tap (mV)
     - -2.63
     - -3.05
     - -2.40
   * - vhigh falls (mV)
     - -5.45
     - -6.67
     - -4.58
   * - vlow rises, from the low tap (mV)
     - +1.13
     - +0.63
     - +1.42
   * - vlow falls (mV)
     - +4.36
     - +4.94
     - +3.93
   * - hysteresis, high and low (mV)
     - 2.8, 3.2
     - 3.6, 4.3
     - 2.2, 2.5
   * - response to 50 mV, vhigh rise and fall (ns)
     - 1.67, 0.49
     - 2.27, 0.59
     - 1.16, 0.39
   * - response to 50 mV, vlow rise and fall (ns)
     - 1.46, 0.46
     - 1.96, 0.57
     - 0.99, 0.37
   * - supply enabled (uA)
     - 13.5
     - 11.3
     - 17.4
   * - supply disabled (uA)
     - 0.007
     - 0.087
     - 0.003
   * - outputs inside the window and disabled (V, largest)
     - 2e-6
     - 1e-4
     - 2e-8

Every threshold is within 6.7 mV of its tap, against the 10 mV that the check allows. The
earlier design with an eight-fin mirror read -3.2 and -8.3 mV on the high side at ss (its
hysteresis was 5.1 mV), which is why the mirror went to twelve fins.

The first phase latch took pre1, pre2, count0 and count1 of the TSPC divider into four
master-slave flip-flops on ref's falling edge, and a static decode of 20 product terms
with nsel gave dp0 to dp3. Run S1 checked it at tt only (12.4 CPU-minutes), with 12
samples a ratio spread over the divider's phases and the clock period. No sample was
wrong outside the aperture, but 2 a ratio were wrong from 3 to 81 ps after a clock edge,
where the latch took the ripple from pre1 through count0 to count1 half done. In lock at
N = 16 and 20 refclk falls exactly there, one divider delay after a rising edge.

The state capture that replaces it never samples the TSPC state near a clock edge:

- armed takes ref low on each rising divide-by-two edge, and late follows it one edge
  later. Only armed sees the asynchronous reference, and it has half a clock period to
  settle before the strobe opens.
- The strobe is high while armed is set, late is not and the clock is low, so it rises
  on the falling edge after the arming edge and falls on the next rising edge.
- Four master-slave flip-flops take pre1, pre2, count0 and count1 on the strobe's rise
  and drive ds0 to ds3. The ripple from the arming edge has half a clock period and the
  strobe's own delay to finish.

The decode of the state to the divide-by-two phase moved into the logic (``divcount``),
where it is clamped to the ratio. Every device of ``ip/div_state.sp`` carries its reason.

``bench/div_state.sp`` (``make div-state``, ``python3 -m model div-state``) clocks the
divider at 2.0, 2.25 and 2.5 GHz (N = 16, 18 and 20) with real edges. Its reference falls
11 times a ratio, seven clock periods and 20 ps apart, from 27 ps before a rising clock
edge to 173 ps after it. That visits every state of each ratio, covers the arming
aperture, and puts 3 falls a ratio at the lock alignment (77 to 139 ps after a rising
edge, the divider delay from ff to ss). ``model/div_state.py`` finds the clock
edge that armed each capture (the last rising edge before the strobe), and checks that
it is the first rising edge after the fall, or the second when the fall lies within
30 ps of the first. It reads the word at the next fall and compares its decode with the
clock edges counted since the launch of the last divider edge. A late or missing strobe
and a wrong word both count as wrong, and the run fails on any.

Runs S2, S3 and S4 are ``make div-state`` at tt, ss and ff. Every figure is from the
schematic with wire = 2.

.. list-table::
   :header-rows: 1

   * - figure (N = 16, 18 and 20 each)
     - S2, tt
     - S3, ss
     - S4, ff
   * - captures checked
     - 11
     - 11
     - 11
   * - of them at the lock alignment
     - 3
     - 3
     - 3
   * - wrong words
     - 0
     - 0
     - 0
   * - late or missing captures
     - 0
     - 0
     - 0
   * - strobe rise after the falling clock edge (ps)
     - 31 to 32
     - 41 to 42
     - 24 to 25
   * - strobe fall after the rising clock edge (ps)
     - 38
     - 51
     - 29 to 30
   * - divider edge after its rising clock edge (ps)
     - 106
     - 143 to 144
     - 80
   * - CPU-minutes, three ratios
     - 9.6
     - 8.6
     - 10.3

During the search the ring can run at the top of its highest band, so ``make
div-state-fast`` runs the same falls with every ratio clocked at that band's
divide-by-two rate (3.005 GHz at ss and 3.68 GHz at ff, from the ring's 6.01 and
7.36 GHz). Run S5 at ss and run S6 at ff checked 11 captures a ratio each, with no wrong
word and no late capture (7.2 and 6.2 CPU-minutes). There the strobe rises 211 ps (ss)
and 162 ps (ff) after the arming edge, against the ripple's end at 143 and 80 ps. It was
not run at tt.


Pump reference, filter and preset on the zero node
--------------------------------------------------
The pump's unit current is now a fixed share of vdd across a resistor of the filter's
kind. A divider takes 2/7 of vdd, the ladder's end-tap share, and a two-stage amplifier
holds it across a 10 kOhm resistor (``{10k*rscale}``). Its pass device feeds the sink's
diode, and a cascoded copy feeds the source's. The amplifier's tail and second stage take
their current from nbias. At tt the resistor carries 20.1 uA and code 32 gives 97.8 uA,
so Icp R1 / vdd follows neither the passives nor the temperature. Every figure below is
from the schematic with wire = 2.

The pump bench (``bench/pump.sp``) prints the same figures as before. Its disabled
figures now come from transients that start enabled, and its idle points from sweeps from
vdd/2 (see the design failures). Currents at code 32 in uA at vctrl of 0.15 V, vdd/2 and
vdd - 0.15 V, with up as the sink. The tt column is the typical run of ``make crossings
BLOCK=pump``, and ss and ff are ``bench/pump.sp`` run by hand at the locked corners. Icp
R1 / vdd at code 32 is -1.2% at ss and -0.1% at ff against tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - up
     - 96.3 / 97.8 / 98.3
     - 73.9 / 76.5 / 77.2
     - 127.0 / 128.3 / 128.8
   * - down
     - 95.9 / 95.2 / 93.4
     - 78.2 / 77.7 / 74.9
     - 125.6 / 124.7 / 122.8
   * - worst departure from mid-window, codes 0, 32 and 63 (%)
     - 2.0
     - 3.9
     - 1.5
   * - up against down at code 32 (%)
     - +2.7
     - -1.5
     - +2.9

``make crossings BLOCK=pump`` judged the four crossings against the typical run. Three
ran on the present pump and bench, ff_passives_high on the same pump after the bench's
idle sweep was mended (``python3 -m model crossings --block pump --corners
ff_passives_high``). The runs took 17.5 and 7.2 CPU-minutes on one core.

.. list-table::
   :header-rows: 1

   * - crossing
     - code 32 (uA)
     - worst departure (%)
     - up against down (%)
     - Icp R1 / vdd against tt (%)
     - verdict
   * - ss_cold
     - 77.2
     - 1.0
     - +3.3
     - -0.3
     - pass
   * - ff_hot_low
     - 115.5
     - 4.1
     - -3.3
     - -0.6
     - pass
   * - ss_passives_low
     - 115.4
     - 5.1 (down at code 63)
     - +0.8
     - -0.7
     - fail
   * - ff_passives_high
     - 85.4
     - 1.5
     - +2.8
     - -0.2
     - pass

Before this change the same crossings read Icp R1 / vdd at -21.4, +31.0, +3.3 and -39.1%.
The remaining failure is the source side at the top of the window (design failures).

The filter keeps R1 (7 kOhm) and C1 (9 pF). C2 is now 0.2 pF, R3 3 kOhm and C3 0.08 pF,
and the zero node is a port so that the preset can hold it. We sized them with a linear
open-loop model by hand (Python, not committed): the filter's impedance and third pole,
the ring as an integrator, the sampling lag of half a reference period, and a gain that
puts R1 alone at the stated crossover. Phase margin in degrees at the crossover that
results:

.. list-table::
   :header-rows: 1

   * - nominal crossover
     - passives 0.8
     - passives 1.0
     - passives 1.2
   * - 8.6 MHz
     - 55.5
     - 60.9
     - 62.9
   * - 11.3 MHz
     - 57.1
     - 60.7
     - 61.1
   * - 14.6 MHz
     - 57.2
     - 58.9
     - 57.7

The previous filter gave 40.5 to 50.8 degrees in the same model. The ring's own load on
vtune is not in it.

The preset now holds the zero node on the selected tap through its own T-switches,
three times the width of those on vctrl, and its ladder is 1.2 kOhm end to end. The
preset bench (``bench/preset.sp``) now drives the filter itself and reads the time from
the far tap change (low to high, at 100 ns) until vctrl and the zero node stay within
1 mV of the high tap. Hand runs at the locked corners:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - taps (V)
     - 0.200 / 0.350 / 0.500
     - 0.190 / 0.332 / 0.474
     - 0.210 / 0.368 / 0.526
   * - settling of vctrl to 1 mV (ns)
     - 17.0
     - 25.7
     - 10.4
   * - settling of the zero node to 1 mV (ns)
     - 17.9
     - 27.4
     - 10.9
   * - ladder current while pre is high (uA)
     - 582
     - 459
     - 766
   * - off leakage into vctrl at 0.20 V / vdd/2 / vdd - 0.20 V (nA)
     - 0.03 / -0.35 / -1.48
     - 5.42 / -0.41 / -14.35
     - -0.03 / -0.57 / -2.47

Every corner settles within the search's 8 settle cycles (32 ns), so ``SETTLE_CYCLES``
stays at 8. The held errors are under 0.003 mV on both nodes. The off leakage is about
four times what it was, because the zero node's switches add three times the fins, and
it now flows into the whole filter.

The whole loop bench ran at tt and ss with these blocks, as ``signoff sim
signoff/pangolin.toml loop --corner tt --out build/signoff/loop_tt`` and the same with
``--corner ss`` and ``build/signoff/loop_ss``, one core each (schematic, wire = 2). Both
hold the pump at code 32, since the trim is not in the loop bench yet, so the loop at ss
runs with 77 uA where tt has 98 uA. The search chose band 7 at 0.2963 V at tt and band 9
at 0.3567 V at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - largest phase error, last 20 cycles (``phase_error_ps``)
     - 9.14 ps
     - 18.77 ps
   * - frequency error, last 20 cycles (``freq_error_ppm``)
     - -56.5 ppm
     - -192.1 ppm
   * - cycles to settle within 25 ps (``settle_cycles``)
     - 20
     - 30
   * - spare cycles (``spare_cycles``)
     - 15
     - 5
   * - power (``power_mw``)
     - 3.96 mW
     - 3.70 mW

Every loop row that the bench prints was met at both corners. ``model_agreement`` printed
no value, as before.

At ff the loop bench runs its two-run substitute (``signoff sim signoff/pangolin.toml
loop --corner ff --out build/signoff/loop_ff``, schematic, wire = 2). The search chose
band 5 at 0.3301 V. The settling run, with a behavioural ring and divider, read
``phase_error_ps`` 2.04 ps, ``freq_error_ppm`` -10.98 ppm, ``settle_cycles`` 13 and
``spare_cycles`` 22. The 10-cycle transistor check counted 18 in all 9 divider periods,
moved the phase error from 19.87 ps to -8.65 ps, and drew 3.99 mW (``power_mw``). Every
loop row that it prints was met.

Quiet load bias
---------------
pload now reaches the ring through RF (300 kΩ) and CF (10 pF to vdd), a 53 kHz corner
nominal, 83 kHz at ff (0.8 and 0.8 passives) and 37 kHz at ss. NNF shorts RF until the pump
is enabled (``quiet`` is the PLL's ``pumpen``), so the bias wait and the band search see a
settled pload. The band slices' loads sit on pload for good, and a pmos_slvt switch between
vdd and each slice sets the band, so only gates hang on the filtered side.

``make pload-leakage`` runs a DC operating point of the ring with its bias and every load of
the ``vco`` deck in each of the 16 bands, with the bypass open. The leakage into the
filtered pload is the current through RF plus what the deck's 10 GΩ shunts drain from the
filtered net, and a 0 V source between the bias and the ring gives the ring's part. The job
prints each band's current and shift (current times RF at the corner's rscale), then the
worst, and fails at 1 mV. It takes about 20 s on two workers.

.. list-table::
   :header-rows: 1

   * - corner
     - commit
     - leakage
     - worst shift
   * - ss, old cells (drivers on pload)
     - bad0bf1
     - 0.75 nA in band 0, about 41 nA more a band bit
     - 58.5 mV (band 15)
   * - ss
     - 5da239f
     - 1.66 to 1.69 nA
     - 0.607 mV (band 0)
   * - ss, resized bias core
     - e22d2e2
     - 1.69 nA
     - 0.609 mV (band 0)
   * - tt
     - 5da239f
     - 0.80 to 0.94 nA
     - 0.281 mV (band 15)
   * - ff
     - 1c9593b
     - 0.30 to 0.41 nA
     - 0.099 mV (band 15)

The bias benches now print pload's step when the bypass opens. At ss opening it moved pload
by +0.000 and -0.019 mV (``bench/bias_settle.sp``) and -0.026 mV (``bench/bias.sp``, through
``make crossings BLOCK=bias CORNERS=ss`` on 28d85d4, 2.9 CPU-minutes), against 0.1 mV. With
the resized core, pload comes within 2 mV 121 ns after enable at ss (136 ns before).

pload's share of the random jitter, from ``make jitter`` with the filter (before the core
was resized): 0.362 ps at tt (1c9593b) and 0.361 ps at ff (1c9593b), where pload's density
falls from 1160 nV/sqrt(Hz) at 1 kHz to 10 nV/sqrt(Hz) at 1 MHz. RSQ and RSL, the
degeneration of the load-bias sink and its reference, moved it only from 0.366 ps.

Bias under mismatch
-------------------
``make bias-mismatch`` holds the ring at the 4.5 GHz band and vtune of the corner (band 9 at
0.29555 V at tt, band 12 at 0.33866 V at ss) and runs seeds 1 to 10 with offsets on the bias
and the swing control together, on the bias alone and on the swing control alone. It prints
each seed's frequency and the worst move in each group.

.. list-table::
   :header-rows: 1

   * - run
     - both
     - bias
     - swing control
     - CPU-minutes
   * - tt, first core (8d34458)
     - -63.3%
     - -61.4%
     - -3.25%
     - 20.7
   * - ss, resized core (e22d2e2)
     - -2.23%
     - -2.19%
     - -0.13%
     - 22.2
   * - tt, resized core with RSV (82c2696)
     - -4.90%
     - -3.59%
     - -2.82%
     - 19.0

``make supply-dc CORNER=tt`` (4.5 CPU-minutes a run) gave a worst fractional sensitivity of
-0.158 /V before the core was resized, -0.233 /V with the resized core, and -0.158 /V with
RSV, which restores the old rise of pload with vdd.

Settled tuning runs
-------------------
The stepped tuning runs drive a node vctrl from vdd, and vtune follows through the filter's
R3 and C3 as in the loop. After a 1 ns start each point is held 3.2 ns and read over its last
1.2 ns, from a least-squares period common to the rising and falling edges of all four
phases, each sequence with its own offset. The divider is cut to its divide-by-two and that
stage's converter, which carries 2 fF for the counter's clock gate. Bands 0 and 15 at ss with
and without the counter agreed within 0.0017% at every point, and a run took 62 and 68 s
against 97 and 105 s.

``make dwell-check`` runs bands 0, 8 and 15 at all seven points at the dwell and at twice it
and prints the largest move. At ss on 12e61e4 (2 ns settle, 0.9 ns read, 10.9 CPU-minutes) it
is 0.047% (band 0 at vdd - 0.15 V) against 0.05%. At tt on 10f49fe it is 0.281% (band 15 at
vdd - 0.15 V, 12.4 CPU-minutes), because the swing reference lags the staircase (Design
failures), so the dwell is shown settled at ss only. The 1.2 ns read was not put through the
check.

Quadrature at the sampling instant
----------------------------------
The ADC's NMOS switch samples as its gate falls, so ``error_deg`` is the worst spacing error
of the falling edges, each read where its own switch turns off. ``bench/switch_level.sp``
sweeps every switch with its own offset, its source at vdd/2 and its drain 1 mV above, and
``model/sampler.py`` takes the turn-off level as the tangent at the conductance's steepest
point extrapolated to zero. One sweep serves every seed and both targets in under a second.
The levels without mismatch are 0.572 V at tt, 0.526 V at ss and 0.606 V at ff. The crossing
is read from a cubic through the two samples either side of it. The rising-edge spacing at
vdd/2, each phase's duty cycle and the seeds' frequency range are printed beside it.

Every device of the deck carries its offset: the four ring cells, the swing control, the
converters, the divide-by-two and its dummy, the divider's converter and TSPC counter, the
four switches (a bench subcircuit) and the bias, 482 devices a seed before the bias. Each
seed's folder holds ``offsets.csv`` with every device and its fins. vtune follows the held
vctrl through R3 and C3.

One device at +1 sigma at a time (tt, 4.0 GHz, band 5 at 0.3150 V, commit 23c07d5 before the
converters were resized), the largest change of the falling and rising spacings:

.. list-table::
   :header-rows: 1

   * - device
     - fins
     - sigma (mV)
     - falling (deg)
     - rising (deg)
   * - converter NP1 (self-biased inverter)
     - 6
     - 12.2
     - 1.5
     - 0.4
   * - converter NN1
     - 2
     - 21.2
     - 0.1
     - 2.4
   * - converter NN2 (output inverter)
     - 4
     - 15.0
     - 0.6
     - 0.3
   * - converter input pair
     - 512
     - 1.33
     - 0.24
     - 0.15
   * - switch
     - 32
     - 5.3
     - 0.25
     - 0
   * - half cell base tail NT2
     - 46
     - 4.4
     - 0.9
     - 0.5
   * - half cell base load NLBp1
     - 15
     - 7.7
     - 0.4
     - 0.35
   * - half cell tuning tail share NTT2
     - 9
     - 10
     - 0.35
     - 0.3
   * - full cell base tail NT2
     - 92
     - 3.1
     - 0.6
     - 0.3

Repeat runs show about 0.1 deg of read noise. At ff the ring's shares are about twice these
(NT2 1.82 and 1.56 deg, the base loads 1.15 to 1.44 deg), as the same density runs at a lower
overdrive at -40 C.

.. list-table:: Quadrature bench, seeds 1 to 10, bias without offsets, commit a88093b
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - ``error_deg`` (falling)
     - 7.45
     - 3.80
     - 18.81
   * - ``rise_error_deg``
     - 7.44
     - 3.47
     - 18.44
   * - nominal falling, 4.0 and 5.0 GHz
     - 0.46 and 0.85
     - 0.27 and 0.37
     - 0.35 and 0.72
   * - seeds' duty cycle
     - 48.1 to 50.7%
     - 47.5 to 49.8%
     - 47.9 to 52.4%

The ff figure of that run came before the bias was resized, when the swing control's offsets
moved the seeds' rings by up to -27%. Each run took about 19 CPU-minutes on the shared
machine.

CI time
-------
The clean-clone run on commit 46164ff took 399 CPU-minutes and the landing run on this
ring did not finish in 120 minutes, so the benches were cut back to the plan's budget
where that could be done without losing a figure.

- Every bench command runs one ngspice at a time. signoff hands each command one core,
  and on a small machine the vco bench's and model bench's second worker only slowed the
  other benches.
- The planted faults are aimed at short checks at tt. ``make spacing-check`` runs band 8
  at the low tap, the middle and the high tap and fails when the worst nominal spacing
  passes the ``quadrature_nominal`` limit (0.09 deg, 0.9 CPU-minutes; 33.7 deg with the
  converters on cell 3). ``make pump-unit`` runs the pump at codes 0, 32 and 255 and
  fails when its unit times R1 over vdd is more than 5% off the design's 0.00833 (+0.7% at
  tt on commit eda965b, 0.1 CPU-minutes, and +100% with the sink's diode at half its fins,
  the planted fault).
- The supply bench settles for 12 ns and fits two ripple periods. On the lock points of
  the clean-clone run on commit d15de79 at tt it read 1.585 and 1.436 ps at 4.0 and
  5.0 GHz against 1.531 and 1.359 ps with 25 ns and three periods, in 58% of the time.
- The model bench's detector and pump runs read the second edge pair (5 to 9 ns). At tt
  the net charge was 0.1396 fC against 0.1419 fC on the third pair, and the reset width
  87.80 ps on both. A 2 ps step gave 0.05 fC, so the step stays at 1 ps.
- Runs that several benches make alike are made once a signoff run. The vco bench runs
  every band at the window points, and the loop, quadrature and supply benches take their
  lock points from those same runs: successive approximation on the band at the window's
  middle, the band of the chosen one and its neighbours that holds the target nearest its
  middle, vtune interpolated on its seven points, then one read at that vtune to take out
  the curve's bend. The loop bench waits only for the bands that its search reads, and
  the quadrature and supply benches first help with every band. The model bench reads the bands that hold its targets. Whichever bench
  asks first runs a band and writes it to the run's spec folder (``tuning_runs/`` and
  ``lock_points/``), under a digest of the corner header, the cells of the tuning deck,
  the ring's level, the deck and the points. A bench first runs the bands that no other
  bench holds and then waits for the rest, so the benches of one corner share the
  sixteen band runs out between them, and each prints a note naming the run it read.
  signoff empties that folder at the start of every run. The successive-approximation
  search on the ring, which each bench ran before, is kept for the crossings and
  ``make bias-mismatch`` (``search_lock_point``).
- The tuning deck runs at ``reltol=3e-3``. Band 8 at tt ran 21% faster and its seven
  frequencies moved by under 0.001%, its spacings by under 0.01 deg. The 4 ps step sets
  the accuracy: at 2 ps the frequencies read 0.05 to 0.10% higher, and 5 or 6 ps moved
  them by up to 0.26% and the nominal spacing by up to 1.1 deg, while 8 ps stopped with a
  time step too small at 0.26 ns. The loop decks keep ngspice's default: at ff the
  transistor check stopped at 6.2 ns with ``reltol=3e-3``.
- The ten-cycle transistor check at ff runs at 4 ps steps with the fine charge tolerance.
  It used 1273 CPU-seconds against 1430 at 2 ps, with the pump's gain at 0.870 against
  0.867.
- Every run folder holds the ngspice run's own CPU time (``cpu_seconds``).

The five bench commands were run at ff side by side with one spec folder, on commit
f88144e, whose check still ran at 2 ps and whose supply bench still waited for the lock
points instead of helping with the bands. They used 8.1 (vco), 17.4 (quadrature), 8.1
(supply), 13.3 (model) and 49.6 (loop) CPU-minutes, 96.5 in all against 149 in the
clean-clone run on commit 93efce3. The vco bench ran 5 of the 16 bands, the quadrature
bench 5, the loop bench 5 and the model bench 1, at about 98 CPU-seconds a band. The
figures matched that clean-clone run's, apart from those that the lock points move: the
quadrature error read 6.97 deg against 6.72, the step error 15.1% against 11.0%, and the
lowest bandwidth 8.01 MHz against 7.96.

- The loop bench reads only the bands of its own successive approximation, and runs its
  fitted model's runs (the local gain, the pump and the pump-pulse run) beside its
  first-edge run.

The clean-clone run on commit 90e444e took 47.8 minutes on 8 cores and 243 CPU-minutes.
With the two loop-bench changes above and the pump-pulse run cut from twelve leads to
eight, the clean-clone run on commit ab8d4f2 took 36.5 minutes and 253 CPU-minutes: the
loop bench at ff had its lock point 8.5 minutes after the start against 12.5, but with more
processes than cores the same runs took more CPU time. The CPU budget of 240 is still
missed (pending).

- The quadrature deck at ``reltol=3e-3`` was tried at tt on commit be4bb20, beside a run
  at ngspice's default, each with three workers: its 23 run folders used 210.8 CPU-seconds
  against 219.7, 4% less, and the worst error read 3.894 deg against 3.895 (nominal
  errors within 0.02 deg). The deck keeps the default, because 4% of its runs is about
  0.2 CPU-minutes a corner.
- The same two runs timed a band run at 38 to 43 CPU-seconds on the machine of a later
  session, with six ngspice runs side by side, against 70 to 98 in the clean-clone run on
  commit ab8d4f2. The CPU-minutes of two clean-clone runs compare only on one machine.

The clean-clone run on commit be4bb20 on that machine took 16.7 minutes and 112
CPU-minutes, its 48 band runs 33 to 52 CPU-seconds each, and ended SIGNOFF OPEN with
the same figures as the run on ab8d4f2. Its loop
bench used 13.5, 13.7 and 20.9 CPU-minutes at tt, ss and ff: the ten-cycle transistor
check 254, 242 and 538 CPU-seconds, the settling run 249, 251 and 363, the pump-pulse run
87, 81 and 95 and the first-edge run 47, 43 and 81. Those two runs are where a cut would
have to come from on the slower machine.

- The loop bench runs the whole transistor loop at tt and ss and its two-run form at ff
  (below).

Loop bench in two runs
~~~~~~~~~~~~~~~~~~~~~~
The whole transistor loop had not finished in 47 minutes at tt or ss in the clean-clone
run on commit d15de79 (Design failures, "Whole transistor loop too slow for CI"), so the
two runs that stood in at ff stood in at every corner until the whole loop's time step
was mended (below, "Whole loop as the loop bench"). They now stand in at ff alone, and
``make loop-two-run`` runs them at any corner. The settling run has the bias,
detector, pump, filter and preset on transistors and a behavioural ring and divider
fitted at the corner, and gives the lock, settling and model-agreement figures. It
integrates by gear, because by trapezoids it stopped at reference edges at ff. ff keeps
the fine charge tolerance, and tt and ss run at the whole loop's own settings.

The ten-cycle transistor check on the whole loop must now show all of the following, and
the bench fails otherwise:

- exactly 9 divider periods of 18 ring edges each (``count_ok``);
- every phase error under a quarter of a reference period (``errors_ok``);
- the error moving toward zero over the run (``correction_sign_ok``).

The pump's part is the row ``loop_pump_gain``. The charge on C1, C2 and C3 is read just
before each reference edge, when the pump is off, and each cycle's gain is fitted against
that cycle's phase error with a constant for the pump's own offset. The slope over -Icp
(``pump_gain_ratio``) must lie between 0.5 and 2. The zero node alone did not serve: at ff
the pump's offset of 0.38 fC a cycle moved it the wrong way over the first five cycles,
and with the charge of C1 only the fit lagged by R1 C2. In the clean-clone run on commit
e5890c1 the fit read 0.83 at tt, 0.48 at ss and 0.87 at ff, with offsets of -0.04, -0.33
and 0.38 fC a cycle. ss is pending.

Unit tests feed it made-up runs of a divider that stops after three edges and of a dead
pump with a ring 0.5% fast, whose error runs from 20 ps past -160 ps. The correction
sign alone passed the second, and both now fail. A made-up pump with an offset of 1 fC a
cycle still reads its gain.

Whole loop as the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The loop bench runs the whole transistor loop at tt and ss, and ``make loop`` runs it at
any corner (``-D job=loop-whole``). Its steps:

- The lock point and trimmed code, as before, then the fitted model's runs (the local
  gain 25 mV either side of the lock voltage, the pump's curves and its pulse charge at
  the code) beside the first-edge run.
- The first-edge run holds the reference back, releases the divider at 16 ns and sends
  one late reference edge, which times the first divider edge and the fixture's delay.
  The closed run is the same deck up to its first reference edge, so the ring's start,
  read over the 3 ns before that edge and referred to the lock voltage with the local
  gain, is known before the closed run starts.
- The closed run's length is the model's cycle of settling within 25 ps, started from
  that ring frequency, plus the 20 cycles read and 6 of margin. At tt that is 17 + 26 =
  43 cycles, at ss 5 + 26 = 31.
- Its figures: the phase and frequency error and the power over the last 20 cycles, the
  transistor check over every cycle (the divider's count of 18 ring edges a period, every
  error under a quarter period, the correction's sign, the pump's gain), and the model
  against the run from the run's own start (``step_error_pct``).

The loop decks load every output to the logic with a flip-flop pin and a wire, and drive
the wide flag's clear as the logic does (Design failures, "Whole loop stopped at refdrive:
bare logic outputs"). tt and ss run at the default charge tolerance with a 4 ps maximum
step. ff needs the fine tolerance (Design failures, "Whole loop at ff at the default charge
tolerance"), at about twice the CPU time, so CI keeps the two-run form there, and
``make loop CORNER=ff`` runs the whole loop at the fine tolerance.

The two-run form's length follows its own model in the same way: the settling run's ring
is a table that keeps its own frequency at the lock voltage from the start (2720 ppm off
the target at ff on commit 7f7c864), so its model starts there.

``make loop`` at tt and ss on commit 0b2e68e, on this session's machine, from the schematic at
wire = 2 as in CI (the logic's state bits then carried 1.6 fF, design failures, "Whole loop
stopped at refdrive: bare logic outputs"):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
   * - cycles run, settled within 25 ps at, model's settling
     - 43, 17, 17
     - 31, 5, 5
   * - phase error over the last 20 cycles
     - 11.76 ps
     - 22.62 ps
   * - frequency error over the last 20 cycles
     - -188.1 ppm
     - -187.1 ppm
   * - power over the last 20 cycles
     - 6.365 mW
     - 5.767 mW
   * - step error against the model
     - 5.06%
     - 3.70%
   * - ring's start, referred to the lock voltage
     - 1080 ppm
     - -321.5 ppm
   * - pump's gain over every cycle, over Icp
     - 0.919
     - 0.917
   * - CPU-minutes of the bench
     - 25.3
     - 20.1

``make loop CORNER=ff`` on the same commit ran the whole loop at ff at the fine charge
tolerance to its end: 41 cycles, settled within 25 ps at cycle 15 (the model's 15),
10.8 ps and -197.1 ppm over the last 20 cycles, 6.879 mW, 3.49% of step error, a pump
gain of 0.905, the ring's start 1581 ppm fast, in 46.7 CPU-minutes.
``make loop-two-run CORNER=ff`` on commit 2c4196a, the form that CI runs at ff, read 43
cycles, settled at 17, 10.23 ps, -184.9 ppm and 1.22% from its settling run and a pump
gain of 0.997 from its ten-cycle check, in 20.8 CPU-minutes.

``make loop-half-step CORNER=tt`` on commit 0b2e68e ran the same whole loop at a 2 ps
maximum step. The ring ran faster at 2 ps, as the tuning runs do (0.05 to 0.10% higher at
2 ps, "CI time" above): its start read 1759 ppm against 1080, so its model settled at
cycle 19 and the run took 45 cycles, two more than at 4 ps, and its last 20 cycles sit two
cycles later on the loop's slow tail. The bench's own figures therefore read 9.06 ps,
-151.4 ppm and 6.356 mW against 11.76 ps, -188.1 ppm and 6.365 mW. Over the same 20
cycles as the 4 ps run (cycles 23 to 42) the 2 ps run reads 12.17 ps, -191.1 ppm and
6.356 mW: 0.41 ps and 3.0 ppm from the 4 ps run, inside the 1 ps and 20 ppm that the time
step is held to. The step error read 4.96% against 5.06%, and the run took 38.6 CPU-minutes.

Both settle on the loop's slow tail. At ss the error undershoots to -22.6 ps at cycle 10
and comes back by about 0.6 ps a cycle, so the last 20 cycles, which begin at cycle 11,
read 22.6 ps; the model undershoots to -18.6 ps.

The pseudo two-stage ring against equal rings
---------------------------------------------
``make technique CORNER=..`` runs the design's ring beside two rings of four full cells,
each built from the cells in ``ip/`` by instance in ``bench/technique.sp``:

- the design, half, full, half and full cells, with the converters on cells 2 and 4, the
  divide-by-two on cell 4 and its dummy on cell 2;
- equal, four full cells with the same loads on cells 2 and 4 and none on cells 1 and 3;
- dummy, four full cells loaded alike, where cells 1 and 3 each carry two dummy converters
  with their sampling switches and a dummy divide-by-two.

Every ring keeps the design's swing control and bias and the loads of the ``vco`` deck.
The point is band 9 at vtune 0.35 V, the first measurement's, which lies inside the control
window at every corner. Each ring starts from its operating point and is read after 20 ns,
from clk0's rising edges over the next 64 cycles. The run is long enough for 64 cycles at
2.5 GHz, and the job fails when fewer edges come, when a figure is missing or not
positive, when a run fails, and when clk0 moves by more than 0.05% from the first half of
the read to the second. In the runs below every ring came within 0.02% of its final
frequency by 13 to 17 ns, and moved by under 0.012% across the read.

The supply current is the current into the ring's own vdd pin, which feeds its four cells,
the swing control and every converter and divide-by-two dummy that the ring carries. The
bias, the divider's stage on cell 4 and its converter are common to the three rings and
are left out. Power is that current times vdd. The ratios are the design's clk0 frequency
and GHz per mW over the other ring's, as in the table of *pangolin-quad architecture*,
section "The pseudo two-stage ring, measured". The job prints every figure as
``name = number`` and writes them with the run's commit to
``build/signoff/technique-CORNER/spec/loop/CORNER/technique.json``.

``make technique`` at tt, ss and ff on commit 0b3b6ae, from the schematic at wire = 2:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - design: clk0 (GHz), ring supply (mA)
     - 4.380, 6.471
     - 3.860, 6.009
     - 5.185, 7.528
   * - design: power (mW), GHz per mW
     - 4.530, 0.967
     - 3.996, 0.966
     - 5.533, 0.937
   * - equal: clk0 (GHz), ring supply (mA)
     - 4.956, 6.950
     - 4.451, 6.452
     - 5.767, 8.046
   * - equal: power (mW), GHz per mW
     - 4.865, 1.019
     - 4.291, 1.037
     - 5.914, 0.975
   * - dummy: clk0 (GHz), ring supply (mA)
     - 3.666, 10.81
     - 3.251, 10.29
     - 4.307, 12.07
   * - dummy: power (mW), GHz per mW
     - 7.568, 0.484
     - 6.845, 0.475
     - 8.872, 0.485
   * - design over equal: speed, GHz per mW
     - 0.884, 0.949
     - 0.867, 0.931
     - 0.899, 0.961
   * - design over dummy: speed, GHz per mW
     - 1.195, 1.996
     - 1.187, 2.034
     - 1.204, 1.930
   * - CPU-minutes of the design, equal and dummy runs
     - 1.35, 1.45, 1.77
     - 1.17, 1.24, 1.60
     - 1.36, 1.38, 1.74

Each corner took 4.0 to 4.6 CPU-minutes and under 2 minutes of wall time with the three
runs side by side.

Against four equal full cells the design runs at 0.87 to 0.90 of the speed and 0.93 to
0.96 of the GHz per mW. That table, from the first ring at tt and wire = 1, read 0.87 and
equal per mW, so the comparison holds on the final ring. The half cells save only 0.44 to
0.52 mA, because the converters take most of the ring supply, and a full cell in places 1
and 3 drives the next cell's input with twice the current of a half cell.

Against four full cells loaded alike, which is the reference's own baseline, the design is
1.19 to 1.20 times as fast at 0.58 to 0.62 of the ring supply, and gives 1.93 to 2.03
times the GHz per mW. That table read 1.23 and about 2 per mW. Of the 4.34 mA that the
design saves at tt, 3.86 mA is the dummy converters and dummy divide-by-twos.

*A design and analysis of pseudo 2-stage ring CMOS VCO for 1.8-GHz frequency synthesizer*
gives, in Section III, a gain-bandwidth product of the delay cells 18.6% above the
conventional four-stage ring's at r = 2 (2.1 against 1.77 GHz, simulated). Its Section IV
measures 1.87 against 1.542 GHz (21.3%), and its conclusion (Section V) states 26.3%. It
compares no power. Our 19 to 20% lies between its Section III estimate and its
measurement. The claim in *pangolin-quad architecture* of "22 to 26% faster at half the
power", which it ascribes to that Section III, is not met: the speed gain is 1.6 to 3.3 points short of 22%, and the
design draws 0.58 to 0.62 of the loaded ring's supply, not half. The architecture table's
ring of four half cells is not part of ``make technique``.

Wire loads
----------
Nothing analog is drawn, so every local net carries 0.15 fF times ``wire``, and the
locked corners set wire = 2. ``make wireload SCALE=2 CORNER=..`` runs the ``vco``,
``supply``, ``quadrature``, ``model`` and ``loop`` benches at one corner at wire = 1 and
at wire = 2, side by side through ``signoff sim --at``, and prints each row's figure and
margin at both and the move. A margin is the distance to the limit as a share of the
limit, or in the row's unit where the limit is zero. The ss columns are from
``make wireload`` on commit 0b11f27, whose benches are those of the clean-clone run on
commit 8840730. The ff columns are from the rerun on commit 0907374, after the mends of
the design failures' entry "Runs at ff with the wire loads halved", which move no wire = 2
figure at ff by more than 0.002 in its last digit.

.. list-table::
   :header-rows: 1
   :widths: 22 18 15 15 15 15

   * - row
     - limit
     - ss, wire = 1
     - ss, wire = 2
     - ff, wire = 1
     - ff, wire = 2
   * - lock_typical_phase
     - at most 25 ps
     - 24.64 (+1.4%)
     - 22.62 (+9.5%)
     - no figure
     - 10.22 (+59.1%)
   * - lock_typical_frequency
     - at most 500 ppm
     - -217.8 (+56.4%)
     - -187.1 (+62.6%)
     - no figure
     - -184.1 (+63.2%)
   * - lock_phase
     - at most 25 ps
     - 24.64 (+1.4%)
     - 22.62 (+9.5%)
     - no figure
     - 10.22 (+59.1%)
   * - lock_frequency
     - at most 500 ppm
     - -217.8 (+56.4%)
     - -187.1 (+62.6%)
     - no figure
     - -184.1 (+63.2%)
   * - power
     - at most 20 mW
     - 6.093 (+69.5%)
     - 5.767 (+71.2%)
     - no figure
     - 6.895 (+65.5%)
   * - model_agreement
     - at most 20 %
     - 3.099 (+84.5%)
     - 3.696 (+81.5%)
     - no figure
     - 1.219 (+93.9%)
   * - range_low
     - at most 4 GHz
     - 2.101 (+47.5%)
     - 2.046 (+48.9%)
     - 2.464 (+38.4%)
     - 2.397 (+40.1%)
   * - range_high
     - at least 5 GHz
     - 5.458 (+9.2%)
     - 5.403 (+8.1%)
     - 7.717 (+54.3%)
     - 7.646 (+52.9%)
   * - band_overlap
     - at least 20 %
     - 58.05 (+190.2%)
     - 55.86 (+179.3%)
     - 78.23 (+291.2%)
     - 77.31 (+286.6%)
   * - quadrature_error
     - at most 3 deg
     - 2.792 (+6.9%)
     - 2.846 (+5.1%)
     - no figure
     - 6.974 (-132.5%)
   * - quadrature_seeds
     - at least 10
     - 10 (+0.0%)
     - 10 (+0.0%)
     - no figure
     - 10 (+0.0%)
   * - supply_jitter
     - at most 8 ps
     - 1.926 (+75.9%)
     - 1.88 (+76.5%)
     - 3.415 (+57.3%)
     - 3.269 (+59.1%)
   * - supply_jitter_stretch
     - at most 4 ps
     - 1.926 (+51.8%)
     - 1.88 (+53.0%)
     - 3.415 (+14.6%)
     - 3.269 (+18.3%)
   * - random_jitter
     - at most 4 ps
     - 2.673 (+33.2%)
     - 2.743 (+31.4%)
     - 3.554 (+11.2%)
     - 3.524 (+11.9%)
   * - random_jitter_stretch
     - at most 3 ps
     - 2.673 (+10.9%)
     - 2.743 (+8.6%)
     - 3.554 (-18.5%)
     - 3.524 (-17.5%)
   * - reference_spur
     - at most -35 dBc
     - -54.31 (+55.2%)
     - -51.41 (+46.9%)
     - -42.91 (+22.6%)
     - -41.33 (+18.1%)
   * - bandwidth_low
     - at least 8 MHz
     - 8.245 (+3.1%)
     - 8.989 (+12.4%)
     - 5.99 (-25.1%)
     - 8.529 (+6.6%)
   * - bandwidth_high
     - at most 16 MHz
     - 14.54 (+9.1%)
     - 12.69 (+20.7%)
     - 17.17 (-7.3%)
     - 17.23 (-7.7%)
   * - phase_margin
     - at least 50 deg
     - 65.67 (+31.3%)
     - 66.84 (+33.7%)
     - 52.47 (+4.9%)
     - 58.96 (+17.9%)
   * - cold_start
     - at most 5 us
     - 4.008 (+19.8%)
     - 4.008 (+19.8%)
     - 4.008 (+19.8%)
     - 4.008 (+19.8%)
   * - loop_settled
     - at least 0
     - 0 (+0)
     - 6 (+6)
     - no figure
     - 6 (+6)
   * - loop_pump_gain
     - at least 0.5, at most 2
     - 0.9148 (+83.0%)
     - 0.9172 (+83.4%)
     - no figure
     - 0.9903 (+98.1%)
   * - tuning_gain_sign
     - at least 0.01 GHz/V
     - 0.7521 (+7421.0%)
     - 0.729 (+7190.0%)
     - 0.4942 (+4842.0%)
     - 0.4773 (+4673.0%)
   * - tuning_gain_flatness
     - at most 15 %
     - 15.11 (-0.7%)
     - 14.49 (+3.4%)
     - 39.34 (-162.3%)
     - 39.58 (-163.9%)
   * - target_centring
     - at least 10 %
     - 32.34 (+223.4%)
     - 38.54 (+285.4%)
     - 44.1 (+341.0%)
     - 39.92 (+299.2%)
   * - quadrature_nominal
     - at most 1 deg
     - 0.3167 (+68.3%)
     - 0.3716 (+62.8%)
     - 1.103 (-10.3%)
     - 0.993 (+0.7%)
   * - swing_low
     - at least 170 mV
     - 191.2 (+12.5%)
     - 191.3 (+12.5%)
     - 202 (+18.8%)
     - 203.1 (+19.5%)
   * - swing_high
     - at most 230 mV
     - 207.1 (+10.0%)
     - 207.2 (+9.9%)
     - 213.8 (+7.0%)
     - 214.6 (+6.7%)

At ss every bench ran at both loads. Most rows move by a few percent. The loop at wire = 1
locked in band 11 at 0.250 V and settled at cycle 11, where the model gave 5, so the run's
last 20 cycles began at once and read 24.64 ps with no spare cycle. The bandwidth rows
follow the lock points that the model picks on the moved curves. The flatness row misses
at ss at wire = 1 (15.11%) and meets at wire = 2 (14.49%).

At ff at wire = 1 the first run on commit 0b11f27 lost the ``loop``, ``quadrature`` and
``model`` benches to a time step too small. After the three mends the ``model`` bench runs
through, and its lowest bandwidth falls to 5.99 MHz at wire = 1 against 8.53 MHz at
wire = 2, with the phase margin at 52.5 deg, because the lock points move on the faster
curves. The ``loop`` bench's ten transistor cycles then stopped at 22.07 ns (node
refdrive) and the first quadrature seed at 5.0 GHz at 0.39 ns (node vtune), so the loop
and quadrature rows still have no figure at wire = 1 at ff, and the make target fails
(``signoff/pending``, ``wireload_ff_wire1``). The nominal spacing at ff reads 1.103 deg
at wire = 1 against its 1 deg limit, so it is met only with the doubled load.

Rows whose margin is under 10% of the limit at either load:

- ``lock_phase`` and ``lock_typical_phase`` at ss (1.4% and 9.5%);
- ``range_high`` at ss (9.2% and 8.1%);
- ``quadrature_error`` at ss (6.9% and 5.1%), missed at ff;
- ``bandwidth_low`` at ss at wire = 1 (3.1%), at ff at wire = 2 (6.6%) and missed at ff
  at wire = 1, and ``bandwidth_high`` at ss at wire = 1 (9.1%), missed at ff;
- ``phase_margin`` at ff at wire = 1 (4.9%);
- ``tuning_gain_flatness``, missed at ss at wire = 1 and at ff;
- ``quadrature_nominal`` at ff, missed at wire = 1 and 0.7% at wire = 2;
- ``swing_high`` at ss (10.0% and 9.9%) and ff (7.0% and 6.7%);
- ``loop_settled`` at ss at wire = 1 (no spare cycle);
- the stretch row ``random_jitter_stretch``.

The ss target took 88 CPU-minutes and 22 minutes of wall time with the machine to itself,
and the ff rerun 115 CPU-minutes and 31 minutes with the machine shared, both loads at
once, on the faster kind.

Logic flow
----------
The logic goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform
asap7) from ``flow/config.mk`` and ``flow/constraint.sdc``. Yosys reads the SystemVerilog
through read_slang and synthesises at the slow corner. Placement, the clock trees, routing
and their repairs run with the slow and fast libraries loaded together, with 20 ps of setup
and hold margin. The flow bench (``python3 -m flow``, run by ``make flow``) takes the flow
to its final database in ``build/flow/run``. It then times ``6_final.odb`` with the
parasitics that the flow extracted from the routed layout, one corner loaded at a time,
with a 5% derate early and late and the committed SDC. It prints the worse corner's setup
and hold slack, and the detailed router's violations after its last iteration, which must
equal the markers in the router's report. A report that is missing, cut short or holds a
line the bench does not know stops it with no figure, and so does a check_setup warning or
a loaded net without parasitics.

The floorplan targets 40% utilization in a square core with a 2 um margin.

.. list-table::
   :header-rows: 1

   * - figure (``make flow`` on commit a7fe914)
     - value
   * - die
     - 41.3 um by 41.3 um
   * - core
     - 37.2 um by 37.0 um, 1376 um2
   * - cells after synthesis
     - 4551 (557 um2), 410 of them flip-flops
   * - cells after routing, fill aside
     - 5401 (598 um2, 43.4% of the core): 414 tie cells, 343 end caps, 34 clock buffers,
       63 clock inverters and 214 repair buffers among them
   * - detailed router's violations by iteration
     - 1014, 100, 44, 0
   * - CPU time and wall time of the flow bench
     - 17.0 CPU-minutes, 10.1 minutes on 2 cores (the machine shared with other runs; on
       commit 8ee816c, with the same flow, 14.5 CPU-minutes and 8.7 minutes)
   * - of which detailed routing, and global routing
     - 11.0 and 2.3 CPU-minutes

.. list-table::
   :header-rows: 1

   * - slack (ps), 5% derate
     - slow corner
     - fast corner
   * - worst setup
     - 41.32
     - 115.00
   * - worst hold
     - 62.78
     - 19.02
   * - count into the slots, setup and hold
     - 75.7 and 154.5
     - 115.0 and 81.8
   * - word and pointer into refclk, within 1.1 ns
     - 41.3
     - 567.8

The worst setup path at the slow corner is the word's crossing, from a slot through the
half-edge arithmetic to delta. The flow's own report with both corners loaded read 41.3 ps
of setup and 18.4 ps of hold slack.

Divider count into the slots
----------------------------
Everything runs on refclk but the divider-edge counter on divclk and the four slots on the
strobe's fall. A divider edge and the strobe's fall follow the same rising divide-by-two
edge, so the count must reach the slots after the strobe has fallen on that edge and before
it falls on the next. The SDC states this from that edge: divclk and the strobe carry
source latencies of their delays after it, and the paths from divclk to the strobe's clock
carry a minimum delay of 0 and a maximum of one divide-by-two period. The period is taken
at the top of band 15, where the band search can drive the divider, rather than at the
5.0 GHz target (400 ps), because a capture during the search must be right too.

.. list-table::
   :header-rows: 1

   * - SDC figures (ps)
     - slow corner
     - fast corner
     - flow, both loaded
   * - divclk after the divide-by-two edge (``make div-state``)
     - 143 to 144
     - 80
     - 80 to 144
   * - strobe's fall after the same edge
     - 51
     - 29 to 30
     - 29 to 51
   * - divide-by-two period at the top of band 15 (``vco`` bench)
     - 370 (5.40 GHz)
     - 261 (7.65 GHz)
     - 370

The bench names the corner to the SDC (TIMING_CORNER), so each corner is timed with its own
divider figures. The flow repairs at the slow corner's period, where setup binds, with the
delays of both corners. The other exceptions:

- The slots and the Gray pointer cross to refclk within 1.1 ns (maximum delay, no hold
  check), the plan's bound on the bundle.
- divclk and refclk are asynchronous groups. No path joins them but through the slots.
- rst_n is cut to divclk and the strobe, because at reset release the sequencer holds the
  bias off and the divider in reset.
- wide, vlow and vhigh have 500 ps to their first flip-flops and no hold check.
- div_state is taken as ready at the strobe's fall at the port, where the state capture's
  bench reads it, and held until the next strobe.
- The register bus and every output have 800 ps against refclk.

What this does not cover: the typical corner is not timed, and the divider figures are the
schematic's at wire = 2 at the analog corners, whose supply and temperature are not those
of the kit's slow and fast libraries (0.63 V at 100 C, 0.77 V at 25 C). The strobe's delay
was measured at divide-by-two rates of 2.0 to 2.5 GHz.

Floorplan fault
---------------
The plan's fault for the flow is a floorplan too small to route. On ASAP7 no floorplan that
places fails to route this logic. At 85% utilization the global router used 18% of its
resources (42% of M2) with no overflow, and at 87% the detailed router reached no
violation at its fifth iteration (1317, 215, 220, 5, 0), in 23.8 CPU-minutes for the whole
flow. A core 50 times wider than tall at 70% also routed globally with no overflow. At 95%
the global placer stops at 106.6% utilization, because the flow adds the end caps and a tie
cell for every flip-flop, before anything is routed.

The planted fault (``tests/faults/floorplan_too_small.patch``) is therefore a core at 95%.
The flow bench prints no figure then, and signoff reads its rows as not measured, which is
no catch, so the fault is aimed at ``make flow-place``, the flow to detailed placement
alone. It was checked by hand on copies of commit a7fe914: the clean copy placed in 2.3
CPU-minutes (2.0 minutes on 2 cores) and the patched copy failed with "Utilization 106.644 %
exceeds 100%" in 1.0 CPU-minute. With the fault first aimed at the flow_violations row
(commit 12eb56b), signoff's run of that row on the patched copy gave it no value and the
status error.

Shares of one spacing's sigma at ff
-----------------------------------
``make quadrature-shares`` (``CORNER=ff`` unless given) offsets one device at a time in one
place of each kind, at the 4.0 and 5.0 GHz lock points, and reads the falling edges at the
switches' turn-off level over 3 to 4 ns. A place stands for the places that the ring's
symmetry maps onto it: half cell 3 for cells 1 and 3, full cell 4 for cells 2 and 4, the
clk90 converter and switch for all four. The divide-by-two on cell 4 and its dummy on
cell 2 count once each. A group's share is the root of its devices' summed mean square
move over the four spacings, and one spacing's sigma is the root of the sum over every
group. The bias and the swing control feed every cell alike and are left out, as are the
band drivers and the slices whose band bit is low. Each device takes three sigma and its
move is scaled back to one, so the 2 ps step's residue of about 0.1 deg stays small
against it. The job runs its runs eight at a time and writes ``shares.csv`` with every
device's share.

The table gives each share in degrees at 4.0 / 5.0 GHz. The first column is from commit
071808f at the old 4 ps step and one sigma. Its moves carry up to about 0.5 deg of the
step's wander (design failures, "Spacing read at a 4 ps step"), which is why the
unchanged converter tail reads 0.86 / 3.04 deg there and 0.14 / 0.02 deg at 2 ps. The
other columns are from the same job at 2 ps, run with the cells of each step on top of
commit 8366fff.

.. list-table:: Shares at ff (deg, 4.0 / 5.0 GHz)
   :header-rows: 1

   * - group
     - commit 071808f, 4 ps
     - tails degenerated
     - and loads four high
     - base loads alone four high (kept)
   * - half cell base tail
     - 1.96 / 2.25
     - 0.57 / 0.43
     - 0.55 / 0.37
     - 0.57 / 0.40
   * - full cell base tail
     - 2.12 / 1.86
     - 0.57 / 0.42
     - 0.60 / 0.42
     - 0.60 / 0.44
   * - half cell band slices
     - 1.39 / 2.46
     - 0.52 / 0.66
     - 0.60 / 0.67
     - 0.62 / 0.69
   * - full cell band slices
     - 1.22 / 1.95
     - 0.43 / 0.52
     - 0.51 / 0.56
     - 0.52 / 0.57
   * - half cell tuning tail share
     - 1.37 / 3.15
     - 0.22 / 0.15
     - 0.21 / 0.13
     - 0.23 / 0.14
   * - full cell tuning tail share
     - 1.27 / 3.65
     - 0.24 / 0.18
     - 0.26 / 0.18
     - 0.26 / 0.18
   * - half cell base loads
     - 1.15 / 2.76
     - 1.04 / 0.85
     - 0.54 / 0.42
     - 0.53 / 0.43
   * - full cell base loads
     - 0.79 / 1.81
     - 0.69 / 0.58
     - 0.38 / 0.31
     - 0.38 / 0.31
   * - half cell tuning loads
     - 0.61 / 3.05
     - 0.48 / 0.39
     - 0.25 / 0.19
     - 0.48 / 0.37
   * - full cell tuning loads
     - 0.69 / 2.86
     - 0.34 / 0.29
     - 0.19 / 0.15
     - 0.35 / 0.29
   * - half cell pair
     - 0.53 / 0.91
     - 0.50 / 0.53
     - 0.51 / 0.54
     - 0.52 / 0.50
   * - full cell pair
     - 0.24 / 0.84
     - 0.21 / 0.19
     - 0.24 / 0.21
     - 0.23 / 0.22
   * - converter pair
     - 0.47 / 0.20
     - 0.49 / 0.50
     - 0.47 / 0.48
     - 0.44 / 0.44
   * - converter tail
     - 0.86 / 3.04
     - 0.14 / 0.02
     - 0.11 / 0.02
     - 0.12 / 0.02
   * - converter first inverter
     - 0.57 / 0.38
     - 0.60 / 0.64
     - 0.54 / 0.64
     - 0.53 / 0.59
   * - converter output inverter
     - 0.31 / 0.26
     - 0.32 / 0.33
     - 0.29 / 0.31
     - 0.27 / 0.25
   * - sampling switch
     - 0.17 / 0.23
     - 0.17 / 0.18
     - 0.14 / 0.16
     - 0.13 / 0.13
   * - divide-by-two dummy on cell 2
     - 0.10 / 1.77
     - 0.09 / 0.01
     - 0.09 / 0.01
     - 0.09 / 0.01
   * - divide-by-two on cell 4
     - 0.05 / 1.16
     - 0.06 / 0.01
     - 0.07 / 0.01
     - 0.06 / 0.01
   * - one spacing's sigma
     - 4.45 / 9.25
     - 2.04 / 1.88
     - 1.70 / 1.59
     - 1.78 / 1.62

The first column's job took 47 CPU-minutes and the last one's 83, eight runs at a time.
With the tails degenerated and the base loads four high, one spacing's sigma at ff is 1.78
and 1.62 deg, against the 0.75 deg that a worst of 80 samples under 3 deg needs with the
nominal part near 0.1 deg. The quadrature bench's worst at ff, 3.90 deg, sits 2.2 sigma out.
What is left is spread over many groups, and no single one holds more than an eighth of
the variance. The band slices (their loads behind the switches and their tail legs), the
base tails, the converters' first inverter and input pair, the half cells' base loads and
their input pair each hold 0.44 to 0.69 deg. The next steps are the slice loads four high
as the base loads are, a larger drop on the tail legs where the headroom at ss allows it,
and the converters' first stage.

Headroom of the degenerated tails at ss
---------------------------------------
The shared band runs of bands 0 and 15 at ss (cells of commit e1ef0ae, 2.5 ps) were run
again with the full cell's tail nodes saved. Over every window point the resistor drops
105 to 107 mV, NT2 keeps at least 137 mV and NT1 at least 111 mV, and the tail node never
falls below 355 mV (band 15) or 386 mV (band 0). A DC sweep of the full cell's tail stack
alone at ss with nswing at 0.40 V keeps 99% of its current at 0.45 V down to 0.29 V and 98%
down to 0.26 V, so the lowest tail node sits 65 mV above the 99% point.

The input pair's headroom is set by the tail node, which follows the higher input less
the pair's gate-source voltage, and the degeneration does not move it. At ss the pair
runs in weak inversion (gate-source 0.15 to 0.19 V at the crossing against a threshold
near 0.28 V) with 74 to 111 mV across the conducting device at the crossing, 2.2 to 3.3
thermal voltages at 125 C. The least drain-source voltage over a cycle, at full steering,
is 31 to 56 mV, where that device already carries the whole tail.

KLU against SPARSE
------------------
The whole loop deck (``bench/loop.sp``) and the vco deck run on KLU, and so does the pump
enable deck, at the fine charge tolerance. Every other deck keeps SPARSE. The quadrature
deck ran on KLU until its first seed at 5.0 GHz found no operating point at ff (design
failures, "Operating points on KLU"); the comparison below is from before that. KLU went on every transient deck in commit 4744537, but its operating points and
time steps failed on three decks where SPARSE runs (design failures, "Operating points on
KLU"), and the block decks that remain are too short for KLU to save much, so they went
back to SPARSE until each is run on KLU at every corner and crossing. We ran the whole loop, the vco bench and the
quadrature bench at tt on commit 4744537 twice, once as committed and once with every
``.options klu`` line taken out, side by side under the same load.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - KLU
     - SPARSE
     - largest difference
   * - lock phase error over the last 20 cycles
     - 7.772 ps
     - 7.772 ps
     - 0.0007 ps, 0.015 ps over every cycle
   * - frequency error
     - -141.7 ppm
     - -141.7 ppm
     - 0.013 ppm from clk0's mean period over the last 400 edges
   * - clk0's rising edges (853 in each run)
     -
     -
     - 0.078 ps, a steady 0.05 ps over the last 400 edges
   * - step error against the model
     - 5.79%
     - 5.78%
     - 0.011%
   * - 112 tuning points of the vco bench
     -
     -
     - 0.0018% (band 2 at 0.20 V)
   * - 22 quadrature cases, falling edges
     - 3.178 deg
     - 3.178 deg
     - 0.0078 deg (seed 6 at 5.0 GHz)

Both loop runs took the same 48,434 time points, so KLU changes the cost of each solve and
not the steps. The CPU of each bench, KLU against SPARSE, was 23.9 against 28.2 minutes
for the whole loop (0.85), 15.3 against 16.2 for the vco bench (0.95) and 19.3 against 20.2
for the quadrature bench (0.96). The short quadrature runs scatter from 0.68 to 1.23 each,
so only their totals mean anything.

Pump references with the bias
-----------------------------
The pump's unit reference, nref, pref, their bypasses and the dump buffer come up with the
bias (port ``refen``, the PLL's ``biasen``); only the steering waits for the close (``en``,
the PLL's ``pumpen``), parked into the dump while it waits. ``make pump-enable`` runs a
copy of the pump curve deck (``bench/pump_enable.sp``) with vctrl held at vdd/2 and up or
down held on, at codes 64 and 255. The references come up 100 ns into the run, the code is
set 33 reference cycles before the close and the loop closes 64 cycles after the
references, the end of the sequencer's bias wait and earlier than any real close. Each
first pulse, the mean current over one reference cycle from 2 ns after the close, is read
against a settled pump's same edge.

.. list-table::
   :header-rows: 1

   * - make pump-enable on commit 2bba1b9
     - tt
     - ss
     - ff
   * - worst first pulse, references with the bias
     - 0.07%
     - 0.04%
     - 0.21%
   * - references stepped at the close (the pump as it was): time to stay within 1%
     - 82 ns
     - 118 ns
     - 54 ns

The limit is 1%. The second row is the references' own settling, which the plant files
take as ``pump_settle_s`` from the bias enable. The deck runs on KLU at the fine charge
tolerance (design failures, "Pump enable deck at the default charge tolerance") and the
job took 2.5 CPU-minutes a corner. With the code set 8 ns before the close at ss, code
255's down current read 2.16% off at the first pulse and came within 1% 14 ns later
(design failures, "Pump code set just before the close"), so the sequencer waits 32 cycles
after the trim.

``make preset-parked`` runs the preset bench twice at one corner, as the model runs it and
with the bias and the parked pump on vctrl (code 255, up and dn held on, ``parked = 1``).
At ss on commit 68fab6f the parked pump moved the three held taps by -0.0002, 0.0002 and
0.0072 mV, the zero node by at most 0.003 mV and the far step's settling by 0.017 ns (27.38
ns), against the preset's 2 mV and 64 ns; it took 4.1 CPU-minutes. It was not run at tt or
ff. The model's preset run leaves the pump out.
