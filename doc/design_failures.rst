Design failures
===============

Each entry is a failure seen on a bench while the first loop was built, with its cause
and the fix. Figures are from the typical corner (tt) unless a corner is named.

Ring too fast, with a 40 mV swing
---------------------------------
The first ring cell had single triode loads of 106 fins per side at a 0.25 V gate
bias. It ran at 22.7 GHz with a 40 mV swing, because the load conductance was five times
what the frequency plan needs. The loads are now two devices in series, driven from
pload near 0.1 V, and the tail current is about 1.8 times the load fins at 10 uA per
fin, which gives a 0.35 to 0.45 V swing and 2.5 to 6.2 GHz over the bands.

Swing that collapses in the low bands
-------------------------------------
With a fixed tail and switched loads, band 0 had a 0.5 V swing, the pair's tail left
saturation, and the ring stopped. Band 15 had 0.14 V. Each band slice now carries its own
tail share, switched with its loads, so the swing stays within 0.42 to 0.44 V from band 0
to band 15.

Half cell that cannot be halved
-------------------------------
The half cell must carry every device at half the fins of the full cell, so no device
of the full cell may have one fin. The slice-0 load, tuning pair and gate drivers were
raised to two fins, and the input pairs to 1024 fins, which also keeps the frequency
plan with more load capacitance and a better mismatch budget.

Disabled pump still moves vctrl
-------------------------------
The first loop deck held the pump's enable low for 12 ns while the ring started. The
detector kept toggling the steering switches, which put about 12 fC on vctrl at each
divider edge, and vctrl drifted from 0.344 V to 0.367 V in 18 ns. The deck now keeps the
pump enabled from the start and holds the divider in reset with the reference low until
the ring has started, so the detector is idle and vctrl stays at the lock voltage.

Disabled pump leaks into vctrl
------------------------------
With the enable low the slices were off, but the steering switches still followed up and
dn, and the sink, source and dump floated near 0.61 V. Each pulse shared their charge with
vctrl (up to 27 fC at ff), and the source switch, with its gate only 50 mV above its
source, leaked 0.57 to 0.67 uA into vctrl at ss. The switch gates now pass through NOR and
NAND gates with the enable, so all four switches are off while the pump is disabled, and
the sink is held at vdd and the source at vss. Both switches on vctrl then see at least
0.15 V of reverse gate bias. At ss the disabled pump leaks 17 nA at vctrl = 0.15 V and
-44 nA at vdd - 0.15 V, near the enabled idle pump's 14 and -32 nA, and a pulse moves
less than 0.002 fC.

Operating point warnings taken as a failure
-------------------------------------------
The run script treated ngspice's "singular matrix" warnings as a failed run. They come
from gmin stepping while the operating point is found with the detector held idle by
``.ic``, and source stepping then converges. The script now fails on errors, failed
measures, aborted runs, a time step too small and failed source stepping.

Band 0 frequency measure out of the window
------------------------------------------
The tuning deck counted eight periods after 2 ns of a 5 ns run. At 2.66 GHz (band 0)
the last crossing fell outside the run and the measure failed. It now counts six
periods after 1.5 ns.

Pump sources low at the window's ends
-------------------------------------
Plain two-device lvt stacks at 10 uA per fin were 21% low at vctrl = 0.15 V because of
drain-induced barrier lowering and a soft knee. The slices are now self-cascodes (a wide
slvt device over an lvt device) at 0.3125 uA per fin, within 2.1% over the window at tt
and 4.5% at ss.

Pump up and down mismatch
-------------------------
The source side first copied pbias, whose copy in the pump sat 0.1 V short of its diode's
drain voltage and read 3% low, for a 4.5% mismatch. Both sides now copy nbias, the
source through a local mirror, and match within 1.2%.

Enable switch in the current path
---------------------------------
A PMOS enable switch in the pump's feed dropped 0.18 V and made the sink 15% low. The
enable now acts on the gate lines, which carry no current.

Steering switch size
--------------------
12-fin steering switches dropped 36 mV and made the source 12% low at the top of the
window. 128-fin switches gave a 14 ps offset from their charge. The switches are 96 fins.

Detector output skew
--------------------
The detector's upb crossed 5 to 6 ps ahead of up, worth about 0.6 fC of offset per
cycle. A one-fin matching transmission gate in the true path brings the skew to 3.5 ps.

Detector reset too short
------------------------
A four-stage reset chain gave 47 ps of overlap. Eight stages give 64 ps at tt, 88 ps at
ss and 48.6 ps at ff, each more than three pump switching times.

Preset ladder switches
----------------------
8-fin ladder switches took 19% of the ladder voltage and the far tap settled in 52 ns.
24-fin ladder switches with the end resistors reduced, 32-fin tap gates and a 6 kOhm
ladder settle 4 pF to within 2 mV in 30 ns.

Divide-by-nine taken as divide-by-eight
---------------------------------------
The TSPC prescaler's clocked PMOS sat at the top of its stack. After the clock edge the
stack's precharged middle nodes shared charge onto the evaluation node (about 0.41 V),
and a wrong state was taken, so every ratio divided by 8. The clocked PMOS now sits next
to the evaluation node, and two or three minimum inverters delay the prescaler outputs
back into the stage inputs.

Divide-by-two running at its own rate at ss
-------------------------------------------
With matched latch pairs the hold path runs in triode, so a latch opened while the clock
still favoured hold by 0.23 V at ss. Both latches were then open through the ring's slow
edges, and the divider gave a ratio of 1.31 at 2.13 GHz. The hold side is now stronger
(hold pair 64 fins, data pair 24, clock pairs 16 and 64), which moves the opening point
to +4 mV at ss and +50 mV at tt. Skewing the clock pair alone (24 and 40 fins) was not
enough.

Counter state lost at the counter's rate
----------------------------------------
A dynamic TSPC counter bit leaks over the nanosecond-long low phase at a few hundred
megahertz. The two counter bits after the prescaler are static master-slave flip-flops
with an asynchronous reset.

Supply sensitivity far above the budget
---------------------------------------
``make supply-dc CORNER=tt`` gives a fractional sensitivity of 2.4 to 3.3 /V, against
the 0.3 /V budget and the 1.5 /V of a bare inverter ring. Most of it comes from pload,
whose sink has only 0.1 V across it and follows vdd by 71% at DC. With pload held from
vdd, band 9 still gives 1.2 /V. At 100 MHz the pload bypass removes all but 1.6% of the
ripple, so the DC figure overstates the ripple case, but the remaining 1.2 /V is
unexplained. The ripple case itself is the next entry.

Supply ripple jitter over the limit
-----------------------------------
``make supply CORNER=tt`` reads 9.58 ps pp at 4.0 GHz and 8.83 ps at 5.0 GHz for 10 mV pp
at 100 MHz, against the 8 ps limit, which is a sensitivity of 0.60 and 0.55 /V against the
0.19 /V budget. The edge error lags the ripple by about 100 degrees, so it is nearly all
frequency modulation of the ring, and the converters' delay adds only about 1 ps of
amplitude. vtune follows vdd to within 17 uV, so the filter is not the path. The cause
lies in the ring's bias or tails, as at DC. The diagnostic deck of
``make diagnose-supply`` holds pload, vtune, nbias and the tail current in turn, and found the rest in the ring's tail current. nbias rises with
vdd, which gives about 1.0 /V at DC and 0.22 /V at 100 MHz in band 8, and the tail stack's
output resistance lets the current follow its drain for another 0.35 /V at both. With
ideal tail currents less than 0.021 /V remains. The fix is not made yet. It needs pload
from a vdd-referenced source that stays saturated, an nbias that does not follow vdd, and
a tail with a cascode on a gate bias of its own.

Operating point at ff
---------------------
At ff the tuning deck's operating point fails to converge (gmin and source stepping both
fail), so the loop bench stops at ff before it reaches the loop. The block benches of the
dividers start from ``uic`` with a reset instead. The tuning and loop decks still need a
start that converges at ff, and the ring must first cover 4.5 GHz there.

Supply sensitivity traced to the tail current
---------------------------------------------
Hand runs at tt, band 8, vtune 0.35 V, with vdd stepped by 20 mV, split the 2.96 /V of the
first ring. Holding pload from vdd left -1.34 /V. Holding nbias from ground as well left
-0.016 /V. The constant-gm core moved its current 0.63 /V and the nbias mirror, with
0.15 to 0.2 V across it, took the ring tails to 1.2 /V at tt and 2.2 /V at ss. In that
ring the loads ran saturated, so the frequency fell as the tail current rose.

The fix has three parts. Every mirror in the bias is a self-cascode (a four-times-wider
slvt device over the lvt one), which brought the core to 0.08 /V. The ring tails take
their own reference (ntail, 2 uA a bottom fin, 0.31 V at ss) so its mirror keeps 0.35 V
of headroom. pload is now the gate of a two-stack slvt diode hung from vdd, copied by the
loads, so their source-gate voltage no longer moves with vdd.

Ring loads saturated, common mode lost
--------------------------------------
The first cut of the new cell kept the old tail currents (440 uA for 48 load fins). The
loads then carried more than their saturation current at pload, the output common mode
fell towards the tail, and the ring either drifted for tens of nanoseconds or latched
(24 load fins with 550 uA stopped at 0.168 V on both outputs). The swing and the tuning
gain jumped between runs, and band 0 at tt tuned the wrong way (2.78 to 2.86 GHz as vtune
rose). The tails are now tied to the loads: each carries 1.1 times what its loads pass in
saturation at pload's density, and both come from the same core, so the ratio holds at
every corner. Above about 1.3 the ring drifted again at tt and ff.

pload sink in triode at ss
--------------------------
With the pload diode at 8 uA a fin its source-gate voltage reached 0.54 V at ss, which
left its sink 0.13 V and a 50% error in tracking vdd (1.23 /V at ss, band 8). A wider
diode (5.5 uA a fin) and a sink that copies the core's own NMOS at its low density keep
pload within 2.6 mV for a 20 mV step at ss, and the ring within 0.16 /V at every corner.

Swing falls as vtune lowers
---------------------------
With the tail fixed, the tuning loads add conductance at low vtune and the swing fell from
0.21 to 0.09 V across the window at ff. A saturated copy of one tuning load now feeds a
share of the tail, so the tail follows the load conductance across the window. The swing
at ff band 0 now stays within 0.16 to 0.21 V across the window.

TSPC operating point at -40 C
-----------------------------
The ff operating point failure came from the divide-by-ten, not the ring: with the clock
held, the nodes between two off devices of its stacks float, and at -40 C nothing leaks
enough to define them. gmin stepping did not help. Every deck that holds the divider now
sets ``rshunt=1e10`` (10 Gohm from each node to ground, 70 pA at 0.7 V), which defines
those nodes without loading any working node. The ring alone, the bias and the
converters converge at ff without it.

Tuning gain not flat near the upper end tap
-------------------------------------------
The tuning loads are slvt devices with vtune on their gates. At the upper end tap
(vdd - 0.20 V) they see 0.2 V of source-gate voltage, within a few kT/q of threshold, so
the gain falls off across the upper half of the window.

- The first ring, band 9 at tt, ran from -2.9 GHz/V at 0.15 V to -0.5 GHz/V at 0.55 V.
- The present ring, two-stack slvt tuning pair of 6 fins with the tail share that follows
  it, departs by up to 25% at tt, 15.5% at ss and 36% at ff from each half window's
  average (``make vco``, every band). At ff its last segment, 0.535 to 0.585 V, keeps
  only 0.07 GHz/V.

A lower threshold is not in the kit, and a gate level-shifted below vtune would need
headroom that 0.665 V does not leave. The trim takes the gain of the half window that
holds the target from the search's counts, so the bandwidth error is the spread within
that half window. This stays open in ``signoff/pending`` as ``tuning_gain_flatness``.

Converter inverter offset sets the quadrature
---------------------------------------------
The quadrature bench at tt read 13.6 degrees at its worst seed against the 3 degree
limit, while the ring without mismatch reads under 0.2 degrees. Hand runs of seed 4 at
4.0 GHz, each with the offsets kept on one group of devices only, gave these worst
spacing errors:

- every device: 11.8 degrees
- the converters' self-biased inverter (NP1 of 6 fins, NN1 of 2 fins): 9.7 degrees
- the converters' output inverter: 0.9 degrees
- every device of the ring cells: 2.0 degrees (loads alone 1.6, tails alone 0.5)
- the input pairs of the cells and converters: under 0.25 degrees

The feedback resistor holds the inverter's input at its own trip point, so a threshold
offset there moves the output's duty cycle and with it the rising edge. At seed 4, clk180
runs at 48.4% duty against 50.4% without mismatch, and its rising edge is 8 degrees late
on clk0, which comes from the same cell. A hand run with that inverter at four times the
fins (NP1 24, NN1 8, CC 40 fF) still read 5.4 degrees after 25 ns, because four times
the fins only halves the offset.

These runs were made on the first ring. The converter needs a stage whose switching
point is set by the crossing of its two inputs instead of a single-ended trip point, and
the ring's small load and tail devices must then be sized for the 2 degrees that remain.

Limiting-chain converter, not kept yet
--------------------------------------
The second attempt replaced the self-biased inverter by a limiting chain. The ring drives
a 512-fin pair through 80 fF couplings, three more CML stages follow, and the last stage
drives two inverters through 90 fF couplings whose inputs rest on a replica inverter's
trip point, with a small cross-coupled latch so that both switch at the differential
crossing. The couplings block the DC offsets of the ring and of the first pair, and the
four converters draw 5.95 mA at tt. Hand runs offsetting one device of the clk0
converter by one sigma at a time gave 0.63 to 0.68 degrees rss for one converter. The
quadrature bench (seeds 1 to 10, schematic) then read:

.. list-table::
   :header-rows: 1

   * - run
     - tt (deg)
     - ss (deg)
     - ff (deg)
   * - first converter (clean-clone run on commit 5d8df14)
     - 11.6
     - 11.6
     - 11.7
   * - limiting chain, read 5 to 7 ns
     - 4.09
     - 2.63
     - 8.43 (read 3 to 4 ns)
   * - limiting chain with the ring's swing control, read 5 to 7 ns
     - 4.62
     - not run
     - 10.29

With the new converter the ring cells set most of what remains. Reruns of the worst
seeds with one group's offsets set to zero read 3.77 to 2.73 degrees at tt and 8.43 to
4.07 degrees at ff without the ring cells' lower tail device NT2 (92 fins in a full cell,
46 in a half cell), and 3.15 degrees at ff without any ring offsets. NT2 must grow about
four times to halve its share, and at ff the base loads and pairs must grow as well.

The converter is not kept yet for three reasons. Its 10 kOhm input bias resistors load
the ring, which lowered the smallest swing at tt from 163 to 144 mV before the swing
control. Its 4 ps edges are misread by the ``vco`` bench's 4 ps step, which at ff read
2.04 degrees of spacing without mismatch and a tuning gain of +0.012 GHz/V in band 7's
last segment, where 2 ps reruns of the same decks read 0.26 degrees and -0.12 GHz/V. And
with the 2 ps step, the 5 to 7 ns read and its larger netlist, the ``vco``, ``quadrature``
and ``loop`` benches together would take CI well beyond its 60 minutes. The next step is
the ring's tail devices, then the converter with larger input resistors, with the bench
costs cut to fit.

Loop deck at ff
---------------
The closed loop at ff stopped with "timestep too small" within its first reference
cycles, while the same deck at tt and ss ran through. In the run as committed it stopped
at 19.87 ns, 40 ps after the fifth divider edge, where dn rises and the detector's reset
begins. The node named in the log (refdrive, ref or biasen) changed with every edit to
the deck. With ``set ngdebug`` ngspice reports that node as NaN, so a Newton iterate had
left the range in which the models return numbers. Each retry at a smaller step started
again from that iterate, and the step fell to 5e-24 s without recovering.

The cause was the step control. ngspice bounds each charge's local error by the larger of
reltol times the charge and chgtol, whose default is 1e-14 C. Only the filter and the
bypass capacitors hold that much. A logic node with its wire and a few fins of gate holds
under 1e-15 C at 0.7 V, so no step was cut for the accuracy of the edges. 98%
of the 5037 steps in the first 19.87 ns were the 4 ps maximum, and the run crossed every
edge of the detector and the pump's drivers in one or two steps. The edges are sharpest at
ff and -40 C, and there one of those steps sent the iteration out of range. With chgtol
at 1e-17 C the same 21 ns ran through with 9100 steps (median 1.9 ps, 25% at the
maximum), and so did 1e-18 C with 11866 steps. 1e-16 and 1e-15 C stopped at 11.8 and
3.8 ns, and 1e-17 C with trtol 20 or an 8 ps maximum step stopped at 3.8 and 0.4 ns.
Control lines with 100 fF each and a 500 Ohm reference source, at the default
tolerance, stopped at 8.0 and 7.8 ns. The whole ff bench locked with 1e-17 C (Bench
notes, "Whole loop at ff and tt").

That run takes about 45 CPU-minutes a corner, twice the default's, which is beyond the
30 minutes a corner at which the specification's two-run substitute takes over, and
beyond CI's time. At ff the loop bench therefore runs the two-run substitute (Bench
notes, "Loop at ff: two runs"), and ``make loop-fine CORNER=ff`` runs the whole loop
with 1e-17 C. At tt and ss the whole loop keeps the default tolerance.

Earlier attempts each moved the stop without curing it, because none of them brought the
bound below the nodes' charge. Tightening trtol from 7 to 1 lowers the bound only seven
times, and a 3 ps maximum step, gear, xmu, a gmin of 1e-11, 1 Gohm of rshunt and a slower
reference edge leave it where it was. We also replaced one block at a time by an ideal one
in 21 ns copies of the closed run:

- the dump buffer by an ideal follower: stop at 8.00 ns
- the pump's steering drivers by ideal gates: stop at 3.83 ns, unchanged with the
  steering switches as lvt devices or as ideal conductances, with trtol at 1000 or with
  itl4 at 200
- the pump's current slices by ideal sources: stop at 7.99 ns
- the pump's references and slice gate lines by ideal sources: stop at 7.99 ns
- the whole pump by ideal switched currents: ran to 21 ns

No single block carries the stop, which moves with any change to the waveforms. The copy
with ideal drivers ran through at 0 C. An AC run of the dump buffer at ff with its loop
opened at the pair's input gave unity gain at 34, 40 and 45 MHz and a phase margin of 78,
76 and 78 degrees at vctrl = 0.20, 0.35 and 0.535 V, so it is stable.

The reference pin also carries a 20 fF capacitance, a real pin's, which the 50 Ohm node
lacked.

Pump charge that follows vctrl
------------------------------
The loop locked at tt and ss but held a static phase error of +44 ps at tt and about
+17 ps at ss, against 25 ps. The pump steered each side's idle current to a dump node
that a self-biased inverter held near vdd/2. When a switch changed side, the drain node
of its current source jumped between the dump level and vctrl, and the charge of that
step went into vctrl. Behind the detector at zero phase error the net charge a cycle was
+17.7 fC at vctrl = 0.20 V and -18.2 fC at 0.50 V at tt, about 120 fC/V, and at 100 uA
every fC is 10 ps of static phase error.

A two-stage amplifier in unity gain now holds the dump at vctrl and takes the idle
difference of the two sides. Its input pair is slvt at 0.075 uA a fin, so the pair and
its single-device tail keep their headroom from 0.20 V at ff to vdd - 0.20 V at ss. Its
mirror and output device are self-cascodes at the density of the pump's own reference,
so the pair balances with no load. Over the lock range the dump sits within 0.1 mV of
vctrl and the net charge stays within 0.75 fC at tt, ss and ff.

The output stage sinks only its 20 uA standing current. While up is held on for a DC
sweep, the source's whole current goes to the dump, which rises to vdd, and the off
source switch then leaks up to 1.7 uA into vctrl at ss. ``bench/pump.sp`` reads that as
an up current 1.6% lower at ss. The sink's own current has not changed.

Preset leakage into vctrl
-------------------------
An operating point of the whole loop with vctrl held at 0.318 V gave 1.37 uA out of
vctrl at ss. That figure was not leakage. The detector's reset loop has no stable DC
state, so the operating point put its flip-flop outputs and reset near 0.39 V with up
and dn both high, and the current was the pump's up and down mismatch with both sides on
vctrl (0.90 uA at tt). With the detector's outputs held idle the loop takes 33 nA into
vctrl at ss, and removing one block at a time showed that all of it came from the
preset. With pre low its ladder floats at 0.58 V, and the six 32-fin lvt halves of the
tap gates leak from it into vctrl.

Each half of each tap gate is now a T-switch, two 64-fin devices in series with the
middle pulled to vdd under an nmos and to vss under a pmos while off. Over the lock range
the device next to vctrl then has at least 0.20 V of reverse gate bias. The preset leaks
within 3.6 nA at ss and still settles 4 pF to the high tap in 46.5 ns at ss.

Block benches that stopped at ff
--------------------------------
``bench/preset.sp`` aborted at ff with a time step too small on the select edges at
300 ns, so the centre tap, the drift and the off supply were never read there. It now
runs with gear. ``bench/pump_detector.sp`` found no operating point at ff, because the
detector's reset loop has no stable DC state. The deck now starts the detector idle with
``.ic`` on its flip-flop outputs and reset.

Preset enable switches at the crossings
---------------------------------------
At the ss_passives_low crossing (ss devices at 125 C with rscale 0.8) the first
``make crossings`` run read the preset's taps at 0.193, 0.326 and 0.458 V against 0.190,
0.333 and 0.475 V, so the centre and high taps missed their 2% limit. The ladder's
resistors follow rscale and its two 24-fin enable switches do not. The switches were
about 300 and 220 Ohm at tt, and at the slow, hot case with a 4.8 kOhm ladder they pulled
the high tap 17 mV down. The same run stopped in ngspice at ff_passives_high before the
preset printed a figure, and that run folder was overwritten by the rerun, so the reason
for the stop is not known.

The enable switches now have 96 fins each (about 75 and 55 Ohm), which is near 2% of the
ladder, and the end resistors were raised to 1.64 and 1.66 kOhm to keep the taps at 0.20 V
and vdd - 0.20 V. The pre inverter that drives the switch gates went from 2 to 4 fins. The
rerun passes at tt, ss, ff and every crossing, and the preset runs at ff_passives_high.

Ring runs that stop on their last time point
--------------------------------------------
The crossings' ring check reads each step over 2 ns, so its runs stopped at 10.25 or
10.55 ns. Bands 0 and 15 of the unchanged ring at tt, and band 0 at ff_passives_high,
aborted with a time step too small exactly at that stop time (at tt on node vnsel, which
holds a DC level), although every point up to the stop had been written. The same decks
ran through when they stopped at 10.256, 10.56 or 10.60 ns. Every tuning run now ends on
a whole 0.1 ns after its last read window, which is also a whole number of the 4 ps
maximum step.

Block benches on a ring without its swing control
-------------------------------------------------
``bench/cml2cmos.sp`` and ``bench/div2.sp`` build their own ring from the cells, and after
the swing control was added their tails still hung on ntail, so those benches drove the
converter and the divide-by-two from a ring whose swing followed the bias (102 to 452 mV
over the crossings) instead of the product's. The cells now name their tail gate nswing,
and both benches include the swing control as ``ip/vco.sp`` does. With it both pass at tt
(``python3 -m model crossings --block div2 --corners tt``: 2.50 to 6.64 GHz, 7.8
CPU-minutes; ``--block cml2cmos``: duty 49.4 to 50.2%, 5.6 CPU-minutes). Their rows at
the crossings are from the ring before this change and were not run again.

Swing control from a fully steered replica
------------------------------------------
The first swing control copied one side of a half cell with its pair fully steered and
held its drop at 0.36 vdd (0.252 V at tt) with an amplifier on the ring tails' gate. The
swing was flat over the bands and the window but only 137 to 146 mV at tt (by hand, bands
0 and 15 at 0.15 V, vdd/2 and vdd - 0.15 V, 2 ns reads). The ring's pair never steers its
whole tail to one side, so the dynamic swing is only about 0.55 of the static drop. A drop
near 0.36 V would put the loads far into saturation at the cold fast corners.

Swing control from a replica at balance
---------------------------------------
The second held the common-mode drop instead: one side of a full cell at balance (the
full cell's loads, the half cell's tails, the pair device's gate on its drain) at
0.16 vdd. At tt the swing was 232 to 263 mV, and with ff devices at -40 C, 0.735 V and
1.2 times the passives it was 298 to 484 mV, with band 0 down to 1.16 GHz (by hand, as
above). The drop at balance (0.118 V) lies near the loads' knee there, so the tail came to
1.8 times what a load passes at 0.2 V and the loads saturated on every swing. The ratio
that sets the swing is the tail current to the loads' current near the swing itself,
whatever the shape of their curve. A DC run by hand of the unchanged bias put its base
tail at 1.22 times the base loads' current at a 0.2 V drop at ff, 1.32 times at tt and
1.61 times at ss, where that ring's ``vco`` runs gave 126 to 205 mV, 163 to 223 mV and
228 to 287 mV. The present control therefore holds the tails at 4/3 of what the loads
pass at a drop of 0.285 vdd, from a replica of two full cells' loads and the tails of a
full and a half cell.

No tuning gain at the top of the window with the swing held
-----------------------------------------------------------
The first run of the present swing control at ff (``signoff sim`` bench ``vco``) held the
swing within 193.7 to 217.7 mV but missed ``tuning_gain_sign``. The last segment of the
window (vdd - 0.20 to vdd - 0.15 V) read -0.07 to +0.05 GHz/V over the bands. Read over
3 ns by hand it gave +0.005 GHz/V in band 0 and +0.017 GHz/V in band 15, so the slvt
tuning loads are off there at -40 C. The unchanged ring kept -0.07 GHz/V there, most
likely because its swing moved with vtune. A one-fin rvt follower on vtune with 330 kOhm in its
source now draws from vref, so the swing rises a few percent towards the top of the
window. Read over 3 ns by hand, the last segment then gives -0.094 GHz/V in band 0 and
-0.27 GHz/V in band 15 at ff.

Settling run at ff at the default tolerance
-------------------------------------------
The first settling run at ff, with the detector, pump and filter on transistors and a
behavioural ring and divider, used ngspice's default charge tolerance. It stopped with
"timestep too small" at 8.15 ns, at the first reference edge, with refdrive named in the
log, as the whole loop had. The detector and the reference fixture alone are enough to
cause it, so the settling run now uses 1e-17 C as well (design failures, "Loop deck at
ff").

Bandwidth under 8 MHz near the high tap
---------------------------------------
The model bench at tt (``signoff sim`` bench ``model``, ``build/signoff/model_tt``, on the
first filter) put N = 20 in band 11 at 0.472 V, 28 mV under the high tap. The curve's gain
there is 1.37 GHz/V, while the counts at the taps give the half window's average, so the
trim set code 39 for a gain that the lock point does not have, and the crossover came to
7.89 MHz against 8 MHz. The cause is the tuning gain's flatness near the top of the window
(the ``tuning_gain_flatness`` row, 26.5% at tt). No fix is made in the model or the trim,
because the lock point can lie anywhere between the taps.

Phase margin under 50 degrees at ss on the first filter
-------------------------------------------------------
The same bench at ss (``build/signoff/model_ss``) gave 47.6 to 50.6 degrees over the bands
that hold 4.0, 4.5 and 5.0 GHz. Its C3 (0.32 pF) is as large as C2 (0.3 pF), and the
passives at 1.2 times move the zero and poles together, as the third review found by hand.
The fix is the filter with C2 near 0.2 pF, R3 near 3 kOhm and C3 near 0.08 pF. Its bench
run is still to be made.

Transistor loop slower than the model
-------------------------------------
The loop bench at tt (``signoff sim`` bench ``loop``, ``build/signoff/loop_tt``, band 7 at
0.2963 V, code 32, first filter) gave ``step_error_pct`` 17.9% against 20%, so the row is
met there, but the shapes differ. The transistor loop's first correction is 22.6 ps where
the model's is 37 ps, and it undershoots to -65 ps where the model reaches -43 ps. The
model read by hand against the phase errors of the loop runs on 5cfc68f gives 22.1% at ss
and 40.5% against the settling run at ff, whose ring and divider are behavioural, so the
cause lies in the detector, pump or filter as they act in the loop. These were ruled out
by hand at tt:

- A 20 mV step on vtune, from a source and through 5 kOhm, moves the ring's frequency
  within one cycle (band 7, 0.29 to 0.31 V), so neither the ring nor its load on vtune
  lags.
- A 200 ps lead gives the pump 20.2 fC more charge a cycle than none, which is Icp at
  code 32 within 1%.
- The pump and preset add 7.8 fF to vctrl at 100 MHz (an AC run with the pump idle).

An extra 0.5 pF on C2 would fit the first five cycles within 10 ps. The cause is not found
yet, and the row stays pending until ss and ff are run.

Pump trim out of range at ss and ff
-----------------------------------
The logic bench's trim case (bench notes, "Control logic", run L1) measured the chosen
band's slope over the half window that holds the target as 48 to 49 edges at tt, 20 to 25
at ss and 61 to 67 at ff. The trim asks for (2·156·N + slope)/(2·slope) - 48, which is 4
to 16 at tt, 69 to 77 at ss and -7 to -1 at ff, so the code clamps at 63 at ss and at 0 at
ff. With the clamp, Icp·``|Kvco|``/N sits about 11% under its nominal at ss and up to 17% over
at ff (N = 16). The cause is the ring's gain spread over the corners, 3.3:1 in these
counts, against the pump's 111/48 = 2.3:1. Not mended yet. A wider pump range (more codes
or a smaller fixed share) or a narrower gain spread in the ring would hold it, and the
model bench must take the clamp into the bandwidth until then.

Relock into a lasting error
---------------------------
The first loss-and-relock case held a 3% ring error for three windows. Relock started a
fresh search as soon as lost set, so the search counted the ring while the error was
still forced (the forced ring ignores the band), and the loop had not relocked 5 us
later. The logic did what it should, since a search can only measure the ring as it is. The case now lifts the
error when lost sets, and the bring-up program must restart from failed with CTRL.start
where a fault lasts longer than a search.

Divider state across a change of N
----------------------------------
The plant first counted divide-by-two edges since the divider left reset and took
div_phase as that count less the ratio times the divider edges. When the bring-up program
wrote CTRL with a new nsel while the divider ran, the new ratio was applied to edges
counted at the old one, and div_phase read 789. The plant now keeps the divider's state
when the ratio changes and drops an edge in flight, as the TSPC divider does, and it
raises an error for any div_phase outside 0 to the ratio.

Kick train that stayed at one phase
-----------------------------------
The first impulse-sensitivity run at tt spaced its 24 kicks six nominal cycles plus a
24th of a cycle apart. The ring ran 0.7% slower than 4.5 GHz, so six cycles lost about
as much phase as the 24th gained, and every kick landed between 0.58 and 0.93 rad of the
cycle. The kicks are now 5.38 cycles apart (five cycles and the golden section), which
spreads them over the cycle for a ring within about 2% of its nominal period. The read
refuses a run whose kicks leave more than a fifth of the cycle bare, and a unit test
checks the spread at the nominal period and 0.7% and 1.5% away from it.

Phase step read a whole cycle off
---------------------------------
The first impulse-sensitivity run at ss read one kick's phase step as 6.24 rad, which put
the ISF's rms value at 7.8 and the ring's jitter at 72.6 ps. The read numbered each edge
by its time from the kick over the period, rounded, and that kick lay half a period from
an edge, so the step moved the edges after it across the rounding. Edges are now numbered
by their order in the run, and a step over 0.5 rad fails the run. Unit tests cover both.

Ring frequency noise from pload
-------------------------------
The jitter estimate with the ring's shared bias nodes counted in (``make jitter``, N = 18,
schematic, runs ``build/signoff/jitter_tt``, ``jitter_ss`` and ``jitter_ff``) misses the
specification's 4 ps by a factor of about five at every corner, while the ring's own
devices give 2.3 to 3.0 ps. The noise on pload is 109 to 182 nV/sqrt(Hz) at 1 MHz over
the corners. A by-hand .noise of the bias deck at tt, listing each device's share, puts
most of it at 1 MHz in the thermal noise of the constant-gm core's devices (NNA2, NNB2,
NPA2), which the load bias mirrors copy 60 times onto the pload diode, and the diode's 1/gm near 400 ohm with CL passes it up to about
40 MHz. The ring moves 12 to 29 GHz/V with pload, because pload drives the base loads and
the band slices, which hold seven to nine times the tuning loads' conductance in the
bands used here.

The diode now drives pload through a 100 kΩ resistor (RF), with CL on the ring's side,
so pload is low-passed near 160 kHz, far under the loop's 8 to 16 MHz bandwidth. An nmos
switch shorts RF while the bias's new fast input is high, which in the loop is the preset
enable, so the bias wait and the band search see the old settling and the closed loop a
quiet pload. The same job on the filtered bias gives 24.0, 20.9 and 27.3 nV/sqrt(Hz) on
pload at 1 MHz and 2.87, 3.23 and 3.07 ps at tt, ss and ff ("Load bias filter" in the
bench notes). The estimate still carries the path as its "bias" source.

Disable clamp leaking through the pload filter
----------------------------------------------
The first filtered bias kept the pmos that parks pload at vdd while disabled on pload
itself. At ss and 125 °C its leakage with the gate at vdd drove about 3 nA through the
100 kΩ resistor, and pload rose 0.36 mV in the 500 ns after the bypass opened and was
still rising. The pull-up now sits on the diode side, where 400 Ω swamps it, and a
second pmos joins the two sides while disabled. With both at 8 fins, pload is parked
within 4.7 mV of vdd 180 ns after the disable at ss, and the bypass's opening moves
pload by under 0.1 mV at every corner.


Window comparator with one gain stage
-------------------------------------
The first window comparator was a five-transistor amplifier followed by an inverter. Its
gain is only a few times at 20 nm, and the inverter trips near 0.33 V while the
amplifier's output sits near 0.5 V at balance, so vhigh rose with vctrl about 33 mV under
the high tap at tt. A second stage now follows each amplifier. Its device matches the
mirror and its current source is half the tail, so it trips where the pair balances and
the residue is divided by the first stage's gain.

Window benches that stopped at the comparators' edges
-----------------------------------------------------
The window testbench stopped with "timestep too small" whenever an output changed, at a
0.2 or 1 ns maximum step and with gear, smaller charge tolerances or the disabled copy
removed. ``set ngdebug`` showed NaN node voltages, and the node named in the log was
always the first one of the block. A hand deck of the high comparator alone stopped in
the same way. Three changes were needed. The hysteresis switch gate now follows the
output through 1 ns of RC, because the direct loop snapped through the hysteresis within
a few picoseconds. Each second-stage output carries 5 fF, without which a 50 mV step
still stopped the run. The testbench keeps a 10 ps maximum step, as the bias testbench
does, because the ramps stopped again at 0.2 ns. None of these changes moved a threshold
by more than 0.1 mV at tt.

Window operating point at ff
----------------------------
The window testbench finds no operating point at ff, where gmin and source stepping both
fail, while tt and ss run. A shunt of 1 TOhm on every node (``rshunt``) did not help.
Started from rest with ``uic`` and a supply ramped over 2 ns, the high comparator's
thresholds were read at ff (-2.4 and -4.6 mV from the tap), but two of the low
comparator's runs stopped with "timestep too small", one 3 ns into the start and one
during a 50 mV step. The same start at tt stopped in the same two runs, where the
operating point start had passed, so the testbench keeps the operating point and the
window is not measured at ff yet.

Phase latch testbench at a 2 ps step
------------------------------------
The first phase latch testbench ran the TSPC divider and the latch at a 2 ps maximum step
with 20 reference cycles a ratio. Every ratio stopped with "timestep too small" at tt, at
15.8 ns for N = 16, 35.5 ns for N = 18 and 15.6 ns for N = 20, and the run had reached
only 16 ns in its first CPU-minute. The testbench now keeps the 1 ps maximum step of the
div_tspc testbench and reads 12 reference cycles a ratio near 400 MHz instead of 20 near
250 MHz.

Wide-pulse flag too slow, and lost after its clear
--------------------------------------------------
The first wide-pulse flag had 20 kOhm and 12 fF in its delay and a clear of five gate
delays. The ``pfd_wide`` testbench at tt set it from an offset of 180 ps on either side,
which is a detector pulse of 255 to 259 ps, over the 0.25 ns aim. On the lead side the
flag read 0.15 ns after ref's rising edge was set again in only 7 of the 13 cycles past
the threshold, although the flag was set at every sample taken on ref's falling edge. The
waveforms were not kept, so the cause is not shown. The likely one is a clear that ended
close to the end of the reset overlap, when dn falls. The resistor is now 16 kOhm, and the
clear is three gate delays long. That brought the threshold to a 225 to 229 ps pulse at
tt, but the lead side still reads set again in only 7 of 11 cycles (bench notes, "Wide-pulse
flag, window comparators and phase latch"), so the cause is still open.

A clear at ref's rising edge also loses flags that the logic needs. A divider lead of
0.3 ns sets the flag about 0.1 ns before ref rises, and the clear removes it about 2 ns
before refclk's fall samples it. Only a dn pulse still high when the clear ends sets it
again, so lock could be declared with a standing error of 0.2 ns or more. The flag is now set-only. The detector clears it at the rising edge of its own input
``wide_clear``, which the logic raises just after its sample, half a reference period away
from the detector's pulses.


Pump reference amplifier out of its range
-----------------------------------------
The first unit reference held 2/7 of vdd across a 10 kOhm resistor with a single-stage
amplifier. With an slvt input pair the output sat 40 mV above the tail at ss, the input
device on the output side left saturation, and the resistor carried 17.7 mV less than its
share (operating points by hand, from the schematic). With an lvt pair the tail dropped,
but the offset still ran from -3.7 mV (ff devices at 125 C, low supply) to +7.3 mV (ss
devices at -40 C), up to 3.6% of the 0.2 V drop. The cause is that the pass gate sits two
gate drops above ground while the load diode sits one below vdd, and the two move apart
with the temperature. A second stage, a PMOS scaled as a copy of the load at twice its
current, now drives the pass gate, so the first stage's output rests at its diode's level.
The offset is then 0.1 to 1.1 mV over the locked corners and the four crossings.

Disabled pump operating point at ss and -40 C
---------------------------------------------
The pump bench read its disabled leakage from operating points found with the enable
low. At the ss_cold crossing these did not converge (gmin and source stepping both
failed), with the previous pump as well as the present one, because the dump buffer's
input pair and tail float while the pump is off. Holding the dump node and the pair's
diode did not help. The bench now reads every disabled figure from a transient that starts
enabled and is disabled within 0.3 ns, averaging i(vctl) over the last 5 ns of 20 ns for
each held level.

Source side gain high at ss after the reference moved
-----------------------------------------------------
With the reference current in the sink's diode, the source side became a copy of a copy.
At ss its copy device ran with 0.32 V more drain voltage than the diode, and down read
5.4% over up at code 32 (bench/pump.sp at ss, from the schematic), against 1.1% at tt and
0.8% at ff. A cascode on the copy, gated from the resistor node, now holds its drain within about
50 mV of the diode, and two more fins in the source diode centre the rest. Up against down
at code 32 is then -1.9 to +3.3% over the locked corners and crossings, from operating
points by hand.

Preset ladder too weak for the zero capacitor
---------------------------------------------
Holding the zero node on the tap puts C1 (9 pF, 10.8 pF at ss) on the ladder. The 6 kOhm
ladder would settle it in over 100 ns. A 1.5 kOhm ladder with 192-fin T-switches on the
zero node settled vctrl and the zero node to 1 mV in 32.0 ns at ss after the far tap
change (bench/preset.sp, from the schematic), just over the 8 settle cycles. The ladder
is now 1.2 kOhm end to end, which settles in 27.4 ns at ss. It draws 580 uA at tt, and
only while pre is high.

Source current at the top of the window, ss with low passives
-------------------------------------------------------------
At the ss_passives_low crossing (ss devices at 125 C, 0.665 V, 0.8 times the passives)
the unit current rises to 1.48 uA, and code 63 gives 160 uA. At vctrl = vdd - 0.15 V the
source slices then see 0.13 V, the top slvt device of each self-cascode drops to 30 mV,
and down falls 5.1% below its mid-window value against the 5% limit (``make crossings
BLOCK=pump``, from the schematic). The steering switch drops only 19 mV there. It is not
mended yet. Wider slvt tops in the source slices and their diode are the likely fix.


Bandwidth over 16 MHz at ff
---------------------------
With the pump's unit on vdd/R, a seven-bit code over a 24-unit floor and a trim gain of
172, the model bench (``signoff sim`` bench ``model`` on commit a33f96f) read 9.37 to
15.50 MHz at tt, 9.38 to 13.00 MHz at ss and 9.65 to 17.38 MHz at ff. The ff curves bend
hardest: in band 8 the gain is 4.19 GHz/V at 0.40 V and 1.8 GHz/V above 0.45 V, so a lock
point near the centre tap sees 1.5 times the half window's average, which is all that
the three tap counts can give. A quadratic through the three counts reads 2.97 GHz/V
there and does not help. The trim gain is now 153, which scales every point by 0.89 and
should give about 8.3 to 15.5 MHz over the three corners; the points at ss where the code
sits at 127 keep their figures. This is the third attempt at the bandwidth rows:

- the six-bit pump fed from nbias, gain 156: 7.89 MHz at tt and 7.35 MHz at ff, under 8;
- the vdd/R pump, seven bits, gain 172: 17.38 MHz at ff, over 16;
- gain 153, with pload straight from its diode (clean-clone run on commit 945f570): 7.97 to
  13.88 MHz at tt, 10.89 to 13.03 MHz at ss and 8.72 to 15.37 MHz at ff, so tt's lowest
  point (N = 20 in band 11, near the high tap) is still 0.4% under 8 MHz.

The lasting fix is a flatter tuning gain (``tuning_gain_flatness``).

Model bench over its CPU budget
-------------------------------
The same runs took 29.2, 29.3 and 31.6 CPU-minutes at tt, ss and ff against the 15 of
the budget. The detector's flag bench took 6 of them, and the jitter estimate ran its
kick, .noise and bias runs once for each ratio. The flag threshold is now taken from
the flag bench at tt and scaled with the passives, and the noise runs are made once, at
the lock point of N = 18, with N = 16 and 20 scaled to their carrier and pump current.

Random jitter over 4 ps at ff
-----------------------------
Three attempts so far, each an estimate from .noise and the ring's impulse sensitivity:

- pload straight from its diode: 23.1, 21.9 and 19.2 ps at tt, ss and ff (jitter job,
  N = 18), nearly all of it the bias core's noise copied onto pload;
- pload behind its 100 kOhm low-pass: 2.87, 3.23 and 3.07 ps in the jitter job's plain
  second-order loop;
- the model bench's trimmed loop at every ratio (commit a33f96f, trim gain 172): 3.63,
  3.04 and 4.20 ps, worst of N = 16, 18 and 20.

At ff the ring's own devices give about 2.4 ps, so the next steps are the ring's noise
(longer devices in the tails, as flicker noise sets it) and the bias nodes' share.

pload filter that cut the band overlap at ss
--------------------------------------------
The 100 kOhm low-pass on pload (bypassed while the preset holds) took the jitter job to
2.9 to 3.2 ps, and the ``vco`` bench at tt barely moved (2.505 to 6.568 GHz). It was not
run at ss before CI. In the clean-clone run on commit 1135e83 the ``vco`` bench at ss read
2.43 to 5.68 GHz with 16.3% overlap against 20%, where it had read 2.43 to 6.01 GHz and
41.3%: the top bands fell and the bottom ones rose, as if pload sat higher. The likely
cause is leakage into pload at 125 C through the 100 kOhm, from the slices' gate drivers
that hang off pload and from the clamps' junctions, which the diode's 400 ohm used to
swamp. It was not run down. The filter is taken out again, so pload comes straight from
its diode, and the random jitter estimate goes back to about 20 ps. A filter that keeps
pload within a millivolt of its diode at 125 C (a smaller resistor on a larger capacitor,
or the slices' drivers fed from the diode side) is the next attempt.

Transistor check at ff stopped at the reference driver
------------------------------------------------------
In the clean-clone run on commit 945f570 the ten-cycle transistor check of the loop at
ff stopped with "timestep too small" at 6.2 ns, with the reference driver named in the
log, after its settling run had settled in 20 cycles. The same deck, copied from that
run, runs through at a 2 ps time step and at a charge tolerance of 1e-18 C: 9 divider
periods of 18 ring periods each and a 19 ps lead corrected to -8 ps, the right sign. The
check now runs at 2 ps, which costs about five CPU-minutes more.

Gate drivers leaking into the filtered pload
--------------------------------------------
The band slices' gate drivers swung each slice's load gates between vdd and pload. With
pload behind a filter, the off pmos_lvt pull-up of every enabled slice leaked into it
from vdd, about 5.4 nA a fin at ss and 125 C. Each band bit added about 41 nA, and band
15 drew 162 nA into the filtered side (``make pload-leakage`` at ss on the old cells),
which is 58.5 mV through 360 kOhm and near 20 mV through the 120 kOhm of the first filter
at ss. That explains the 16.3% overlap of the run on commit 1135e83. An rvt or stacked
driver would still leave several nA a bit. The slice loads' gates now sit on pload for
good, and a pmos_slvt switch between vdd and each slice stack, three times the load's
fins, sets the band from the old drivers wired as an inverter. Only gates hang on pload,
and their tunnelling leaves 1.7 nA at ss, 0.61 mV through 360 kOhm.

Band switch at the output
-------------------------
The first band switch sat between the output and the slice stack. Its drain loaded the
output in every band, and band 15 fell from 6.01 to 5.14 GHz at ss. On the vdd side the
top band keeps 5.6 GHz. Off slices still hang their loads' channels on the output, which
slows the lower bands (band 0 from 2.43 to 2.16 GHz at ss) and left 40.7% overlap at ss.

Filter bypass on the preset enable
----------------------------------
The preset enable is low during the bias wait, so a bypass driven from it would have left
pload settling in RF times CF (4.3 us at ss) there and then jumping to the diode's level
when the band search began. The bypass is held closed from the pump enable instead, so it
opens only when the loop is closed. Opening it moves pload by 0.019 to 0.026 mV at ss.

Degenerated load-bias mirror
----------------------------
RSQ and RSL (26 mV at tt) under the load-bias sink and its reference lower only the
sink's own noise. At ff they moved pload's share of the random jitter from 0.366 to
0.361 ps, because the core's flicker noise below 100 kHz dominates and the 7.5 ratio
copies it unchanged. They are kept, as they cost nothing.

Bias offsets that move the ring off its lock point
--------------------------------------------------
With threshold offsets on every device of the quadrature deck, seeds 1 to 10 at tt ran
anywhere from 2.2 to 8.4 GHz at the 4.0 and 5.0 GHz lock points. A run with the bias's
offsets alone (seed 1) ran at 1.1 GHz, and one with the swing control's alone (seed 2)
at 3.86 GHz. In the beta multiplier the core current follows the gate-source difference
across RB (about 60 mV at tt), so one 2-fin device's 21 mV sigma moves every current by
about a third. The band search absorbs a few percent, not this.

Converter's falling edge set by its first inverter
--------------------------------------------------
One-sigma offsets one device at a time (tt, 4.0 GHz, falling edges at the switches'
turn-off level) put the converter's self-biased inverter first: NP1 at 6 fins moved the
spacing 1.5 deg and NN2 0.6 deg, while NN1, which set the rising edge, moved the falling
edge only 0.1 deg. Four attempts followed:

- inverters from 6/2 to 48/16 fins with CC at 40 fF and RF at 15 kOhm: NP1 0.52 deg,
  about 0.68 deg a converter;
- a second inverter on the other drain with a cross-coupled tie: ngspice stopped with a
  time step too small at 0.645 ns at tt, and it was not kept;
- the front end at 600 uA into 300 Ohm, the same 0.18 V drop at twice the bandwidth:
  about 0.55 deg a converter, kept;
- inverters at twice those fins: no gain, as the larger gate load slowed the front end
  by as much as the offset fell.

Staircase read before the swing reference settles
-------------------------------------------------
The stepped tuning runs then held each point 2.9 ns and read its last 0.9 ns. A run at
twice the dwell moves no frequency by more than 0.047% at ss, but 0.281% at tt (band 15
at vdd - 0.15 V). The swing reference (RT, RB and CR in the swing control, about 10 ns
at tt and 15 ns at ss) lags the staircase at the upper points, because the top-of-window
follower draws from it. Band 12 held 25 ns at tt reads 0.54 to 0.57% under the staircase
at its two upper points. A faster reference, or a follower that draws from a buffered
node, would remove it. It is not done, so the tuning curves at tt carry that lag.

Converter output left open in the tuning deck
---------------------------------------------
The tuning deck was cut to the divider's divide-by-two and its converter, which is all
the ring sees. With the larger converter inverters and nothing on the converter's
output, the model bench's ring run at ff (band 12) stopped with a time step too small at
0.977 ns. It failed at the same instant with 1 fF on the band bits, a larger reltol or
gear integration, and ran with a 2 ps step or with the old converter. Two fF on the
converter's output, the counter's clock gate, lets it run through at the 4 ps step.

Falling edges read between samples
----------------------------------
The sampling switch turns off at 0.53 V of a 0.665 V swing at ss, where the converter's
falling edge is curved. Read by linear interpolation between 4 ps samples, the nominal
spacing of the tuning runs wandered from 0.02 to 0.96 deg between neighbouring points of
one band. A cubic through the two samples either side of each crossing halves it (band 12
at 0.333 V: 0.96 to 0.38 deg) and is now the read at the switches' level.

Tests that could not fail
-------------------------
The jitter tests compared values near 1e-12 s and 1e-22 A^2/Hz with
``pytest.approx(x, rel=..)``, whose default absolute tolerance of 1e-12 accepts any such
value, so an expected value wrong by a factor of 2 passed. Every such comparison now
carries ``abs=0``, and a planted factor of 2 fails. The other test files compare values
of 1e-11 and above, where the default tolerance is 10% or less.

Bias core that sets the ring's frequency under mismatch
-------------------------------------------------------
In the first core a 1 mV offset on NNB2 moved the core current 3.3% and the ring about
2.7%, and seeds 1 to 10 with the bias's and the swing control's offsets moved the ring by
up to -63% at tt (``make bias-mismatch``). Wider devices alone were not enough, because
NPA2 is both the core's gm device and the reference of pgate's mirrors:

- the core at 16 times its fins and current with degenerated nmos mirrors left pload's
  sigma at 20.2 mV;
- a matched resistor under NPA2 and on every pgate mirror left 17.6 mV, as the nmos
  mirror's error now counts against a larger drop;
- K = 16 with NPA2 at 512 fins, NPB2 at 8192 and the nmos mirror at 1024 left 7.5 mV. This
  is kept, with the core deep in weak inversion (about 95 mV across RB).

With it the worst move is -4.90% at tt and -2.23% at ss. The wide devices leak when the
bias is disabled at ss and 125 C, so the clamps were widened. The new core also held
pload's source-gate voltage too well against vdd: the old rise with vdd had offset the
ring's own slowing, and the DC supply sensitivity at tt rose from 0.158 to 0.233 /V.
RSV (28.6 kOhm from the diode to vss) restores the old slope and the worst sensitivity
to 0.158 /V. The enable drivers of the bias benches had to grow from 2 to 8 fins, because
the settling bench at ff stopped on en with the wider clamps.

Ring cells at twice their fins
------------------------------
At ff the ring devices' shares are about twice those at tt (NT2 1.8 deg a sigma, the base
loads 1.2 to 1.4 deg), because the same density runs at a lower overdrive at -40 C. Three
attempts, each from hand runs at ff at the 4.0 GHz point:

- tails at four times their area and base loads as a four-high stack: NT2 only from 1.82
  to 1.67 deg, as the tails already run near weak inversion;
- every cell device and the replica at four times their fins: NT2 0.66 deg and the base
  loads 0.70 deg, but the ring ran 32% faster and one seed stopped in ngspice;
- every cell device at twice its fins, the replica kept (its loads and tails scale alike):
  4.07 deg at tt over seeds 1 to 10 against 7.45 deg.

The last one ran 19% faster and, with the larger tuning loads, took the swing at ff to
221 to 236 mV against 230 mV and the nominal spacing at the top bands past 1 deg, so it
was not kept. Its stops in the quadrature bench at ff came from the tuning deck's open
converter output (above), not from the cells.

Tuning loads for the overlap
----------------------------
With the band switches on the vdd side, the off slices' channel capacitance slowed the
low bands, and with the larger converters the smallest overlap at ss fell to 38.0%
between bands 13 and 14, where slice 1 replaces slice 0. The tuning loads went from two
to 8/3 slice units (NLT 4 and 8 fins, the replica's 16), with the tuning tail share
following through NTT. The overlap at ss is then 53.7% and the top of the range 5.66 GHz
(``vco`` bench at ss, before the bias's core was resized).

Read window too short for band 0
--------------------------------
The tuning runs first read each point over 0.9 ns, which holds two periods of every edge
sequence only down to 2.2 GHz. With the new bias band 0 at tt sits near 2.1 GHz, and the
``vco`` bench stopped there with one edge in a sequence. The read is now 1.2 ns, good to
1.67 GHz, at about 10% more time points.

Whole loop at tt stopped at a reference edge
--------------------------------------------
In the clean-clone run on commit b88df33 the whole transistor loop at tt stopped with a
time step too small at 5.84 ns, naming refdrive, the node between the reference source's
50 Ohm and the pin's 20 fF (a 1 ps pole). The same deck ran past that point with 100 Ohm,
with gear integration, with a 3 ps step and with the fine charge tolerance. The loop decks
now drive the reference through 100 Ohm, the cheapest of these. The whole run at tt with it
had not finished when these notes were written.

Quadrature seed stopped at its start
------------------------------------
In the same run the quadrature bench at ff stopped at seed 7 (4.0 GHz) with a time step too
small on vtune at 0.15 ns, just after the ring's starting kick of 0.3 V. With the vco deck's
0.2 V kick, or a 3 ps step, it runs, and seeds 1 to 8 at 4.0 GHz at ff all ran through with
the 0.2 V kick. The 5.0 GHz seeds at ff were not rerun.

Bandwidth over 16 MHz at ff after the tuning loads grew
-------------------------------------------------------
The model bench at ff on the final design (tuning loads at 8/3 slice units, resized bias,
new converters) gives 7.96 to 16.22 MHz over every band that holds a target, a ratio of
2.04, so no trim gain puts both ends inside 8 to 16 MHz. The highest is N = 16 in band 5,
near the top of the window. Before this work ff read 8.72 to 15.37 MHz. The larger tuning
loads raised the overlap at ss from 38% to 56% but widened the gain's spread at ff. It was
found at the end of the session and is not mended: a smaller tuning share with the overlap
at ss held another way, or the longer slope counts of the plan's budget, are the next steps.

Bandwidth with the count's edge
-------------------------------
The chosen band's two slope counts are now 256 cycles and the search and bracket counts
16, and the model's bandwidth rows take every code that one edge either way at each tap
gives. The trim gain is 648 in 256-cycle edges (153 at 64 cycles before), the value that
puts the lowest and highest bandwidths of tt, ss and ff equally far from 8 and 16 MHz in
ratio. The model bench on commit 12486cf read:

.. list-table::
   :header-rows: 1

   * - corner
     - every band that holds a target
     - band the search keeps
     - least margin
   * - tt
     - 7.47 to 14.82 MHz
     - 10.56 to 11.85 MHz
     - 64.4 deg
   * - ff
     - 8.35 to 17.08 MHz
     - 11.50 to 11.93 MHz
     - 58.6 deg

The cold start read 4.008 us at tt and at ff, reset release to lock (3.508 and 3.516 us
until the phase error stays within 25 ps). ss was not run on this commit, and the
clean-clone run on commit 90e444e read 8.79 to 12.98 MHz there, with tt and ff as above. The rows still miss at their extremes, tt's lowest at N = 20
in band 13 at 0.480 V and ff's highest at N = 16 in band 5 and N = 18 in band 7, where the
local gain departs from the half window's average by 0.65 and 1.40. At ff the codes are
small (13 and 14 there), so one edge moves the code by one, about 2.5% of the current. The
attempts so far:

- gain 153 at 64-cycle counts, no edge modelled: 7.02 MHz at tt, 16.22 MHz at ff;
- gain 612 at 256-cycle counts with the edge, worked in Python on the curves and pump runs
  of the previous model runs: 7.11 MHz at tt, 16.22 MHz at ff;
- gain 648, centred (above): 7.47 MHz at tt, 17.08 MHz at ff.

A quadratic through the three tap counts, its slope taken at the lock point that the
quadratic puts at the target, follows the gain's bend far better on the present curves.
Worked in Python on the model bench's curves, with the far end tap taken from the 16-cycle
bracket count times 16, one edge either way at every tap and a gain of 640, it gives 8.36
to 13.91 MHz at tt, 8.37 to 12.82 MHz at ss and 9.31 to 15.18 MHz at ff. Codes that had no
pump run there were scaled from the nearest one by their units. This needs no further
count, so the cold start keeps its length, but the trim's divider must also solve for the
lock point, and it is not built yet.

Whole transistor loop too slow for CI
-------------------------------------
The whole PLL deck now holds about 1160 transistors (the phase latch, the window
comparators, the seven-bit pump and the larger converters came with the logic and this
ring), and ngspice steps it at the 4 ps maximum or finer. In the clean-clone run on
commit d15de79, under a load of about 12 on 8 cores, its 11 ns first-edge run took 237 s
of wall time at tt, and the 55-cycle closed run (220 ns) had not finished at tt or at ss
when signoff stopped the bench at its 60-minute limit, 47 minutes into that run.
The landing CI on the same design stopped there too. The plan's budget for the loop bench
is 25 CPU-minutes a corner. The bench now runs its two-run form at every corner (bench
notes, "CI time"), and ``make loop-whole CORNER=tt`` runs the whole loop. The whole loop
has not been run to its end on this design.

Reference edge stops the settling run at ff
-------------------------------------------
In the same run the two-run form at ff stopped in its settling run with a time step too
small at 152 ns, naming refdrive, a reference edge. The settling deck from that run was
rerun by hand with other settings: a 1 kOhm driver stopped at 5.9 ns, a smooth reference
(a tanh of a sine) at 7.9 ns, 50 ps edges at 7.9 ns, and ten times the iteration limit
(itl4 = 100) at 152 ns again. Gear integration with the 1 kOhm driver ran to the end
(largest phase error over the last 20 cycles 11.4 ps, settled in 22 cycles). The node
named is only where the step control gave up; the cause was not found. The settling deck
now integrates by gear, which leaves its behavioural ring alone, and both loop decks drive
the reference through 1 kOhm (a 20 ps pole).

Planted faults ran whole benches
--------------------------------
The converter fault reran the ``vco`` bench at three corners (about 60 CPU-minutes) and
the pump fault the ``model`` bench at three corners (about 90), after the spec rows, so
CI spent a third of its time on them. Each is now aimed at a short check at tt that shows
it: ``make spacing-check`` (the nominal spacing of band 8 at the low tap, the middle and
the high tap, against the ``quadrature_nominal`` limit) and ``make pump-unit`` (the pump's
unit times R1 over vdd against its design value, within 5%).

Lock search on two bands
------------------------
To save a third of each lock search, its tap runs were cut to the search's band and the
next one up, on the reasoning that the band below has its centre further under the
target. The supply bench at tt had chosen band 6 for 4.0 GHz where the search ended on
band 7 (clean-clone run on commit d15de79), because the window's middle is not the middle
of a band's frequency range, so the band below can hold the target nearer its middle. The
search keeps all three bands, and the quadrature and supply benches now share each lock
point of a run instead.

Faster settling and check runs
------------------------------
Three ways to cheapen the loop bench's runs failed with a time step too small: the
settling run at tt at an 8 ps step (74 ps in, at refdrive), the same with the reference
source on the inverters' input (4.06 ns in, at refmid), and the check at ff at the
default charge tolerance and a 4 ps step (4.09 ns in, at refdrive), also with the
reference fixture taken out (6.15 ns in, at pumpen). The runs keep the 4 ps step, and ff
the fine charge tolerance and the 2 ps check step. The settling run and the check now run
side by side.

Pump gain at ss under Icp
-------------------------
The transistor check's fitted pump gain reads 0.48 of Icp at ss in the clean-clone run on
commit e5890c1, under the row's 0.5, and 0.83 and 0.87 at tt and ff. The errors of the ss check stay between 20
and 2 ps, where the up and down pulses overlap through the detector's 122 ps reset, and
the fit also finds an offset of -0.33 fC a cycle. The pump's charge for short pulses has
no bench of its own yet, so it is not known whether the pump, the detector's overlap or
the fit's short span of errors is the cause. The model takes Icp t, and at tt, where the fit reads 0.83, the
settling run still undershoots far more than the model.

Pump down switches at twice their fins
--------------------------------------
At the ss_passives_low crossing the seven-bit pump's dn at code 127 fell 6.1% below its
mid-window value at vdd - 0.15 V, with 26 mV across the down switch. NPD and NPDB at 192
fins instead of 96 brought it to 4.5%, inside the 5%. At 125 C the off switch then leaked
into vctrl: at ff_hot_low up at code 0 fell from 36.06 to 35.18 uA and up against down
went from -5.3% to -7.6%, while Icp R1 / vdd moved to -2.7% at ff_hot_low and -2.2% at
ss_passives_low (``make crossings BLOCK=pump``). The switches stay at 96 fins. The two
misses pull against each other, so the fix must give the slices headroom without adding
leakage, or cut the off slices' leakage.

Operating points lost in the merges of the capture and the set-only flag
------------------------------------------------------------------------
The state capture's new latches left the whole PLL deck with no operating point at ff
(-40 C): "timestep too small" before the first step, while tt and ss started. Holding the
capture's latch nodes low while the operating point is found (``.ic`` in the loop deck,
released at the first step) fixed it. The set-only wide flag did the same to the pump
ripple deck at -40 C with tt devices (``make plant-blocks``); 10 Gohm on every node of the
detector and pump decks fixed it and moved the net charge by 0.08%.

Looser tolerances and longer steps for the benches
--------------------------------------------------
``reltol=3e-3`` speeds the tuning deck by 21% with no figure moved, but the ten-cycle
transistor check at ff stopped at 6.2 ns with it, so the loop decks keep the default. On
the tuning deck, a 5 or 6 ps step moved frequencies by up to 0.26% and the nominal spacing
by up to 1.1 deg, and 8 ps stopped at 0.26 ns, so the step stays at 4 ps (bench notes, "CI
time").

Pump charge lost while vctrl moves
----------------------------------
The pump-pulse bench (detector, pump, filter and preset at the trimmed code and lock
voltage, vctrl free) gave 0.46 to 0.68 of Icp t into the filter at ss for leads and lags
of 20 to 200 ps, against 0.98 with vctrl held by a source. We told the causes apart on
copies of the bench's deck at ss (code 74 of the 24-unit pump, 94.7 uA, vlock 0.3266 V),
made from the run folder of ``make pump-pulse CORNER=ss`` on commit 199b0a0 and edited there,
each read as the charge a cycle over Icp times the measured lead, for a 200 ps lead and a
200 ps lag:

.. list-table::
   :header-rows: 1

   * - copy of the deck
     - lead
     - lag
   * - as built
     - 0.55
     - 0.46
   * - preset left out (no window comparator is on this deck)
     - 0.54
     - 0.46
   * - steering switches at 48 fins
     - 0.58
     - 0.50
   * - dump buffer replaced by an ideal follower of vctrl
     - 0.68
     - 0.67
   * - 50 fF more on the sink and source nodes
     - 0.47
     - 0.39
   * - slices replaced by ideal currents (no slice device on the switched nodes)
     - 0.97
     - 0.97
   * - every slice gate line held by 100 pF
     - 0.83
     - 0.79
   * - gate lines held and the dump ideal
     - 0.95
     - 0.93

With a 200 ps lead the up side delivered 25.1 fC a cycle against the 30.4 fC of its
on-time, and the down side, whose pulse is the reset overlap alone, 14.9 fC against 11.5.
Of the 10.1 fC that left vctrl, C1 took 9.25, C2 0.62 and C3 0.27 fC, so nothing leaked
from vctrl past the filter. The preset and the switches' own charge are not the cause.

The cause lies in the slices. Each slice's wide slvt top device has its drain on the
switched node and its gate on the slice's own gate line, which a 1-fin pass gate ties to
the reference. When vctrl steps during a pulse, the tops' Cgd couples the step into the
gate lines, and the side that is on loses current until the step has gone. That is about
two thirds of the loss. The rest is charge sharing. The 2416 slvt fins a side on the
switched nodes sit at the dump's level while off, and the dump buffer (23 to 52 MHz)
cannot follow a step of vctrl that takes 100 ps, so the side that turns on late meets
vctrl tens of millivolts away.

The slice tops now hang on nref and pref directly, each line bypassed by 2 pF, and only
the bottom devices take the code's gate lines. The slices run at four times the density
(1.25 uA a bottom fin, tops at four times the bottom fins), which cuts the switched nodes
to a quarter. The pump's fixed share came down from 24 to 16 units at the same time
(Design review, R5-13). A 3% trim of the pref diode left dn 3.5% under up at tt and was
taken out.

Three sizings of the tops were run at ss (code 82 of the 16-unit pump, 97 uA, vlock
0.3266 V), each with leads and lags of 20, 50, 100 and 200 ps:

- tops at four times the bottom fins: 0.913 to 1.020 of Icp t, 5.5% either side of the middle;
- tops at twice the bottom fins: 0.933 to 1.051, 5.9%, and dn at code 127 fell 14.5% at
  the ss_passives_low crossing at vdd - 0.15 V (``make crossings BLOCK=pump``);
- tops equal to the bottom fins: 0.940 to 1.063, 6.2%.

Narrower tops raise the gain at 200 ps but not the spread, because the charge against the
lead is steeper within 20 ps of zero (about 1.0 to 1.05 of Icp) than beyond it (0.92 to
0.94). The dump buffer sets that bend: with an ideal follower the 200 ps lead reads 1.00.
A 20 pF bypass instead of 2 pF moved nothing, and 10 pF on the dump moved the 200 ps figures
by 1%. The tops stay at four times the bottom fins, which keeps the headroom, and the spread
stays open in the pending list.

The denser slices cost headroom at the crossings (``make crossings BLOCK=pump`` on commit
6d80e5c). At ss_passives_low dn at code 127 is 13.0% off its mid-window value at vdd -
0.15 V, against 6.1% before, and at ff_hot_low it is 8.3%. The off slices' leakage, which
gave -5.3% up against down at code 0 at ff_hot_low, is now -3.4%. With the bottom devices
back at the old density and tops of equal fins, ss_passives_low read 8.1% with -6.5% up
against down at code 0, and the pulse bench at ss read 0.900 to 1.031 (6.8% either side),
so that sizing was not kept. ss_cold and ff_passives_high pass.

Transistor check at tt stopped at refdrive
------------------------------------------
With the mended pump the loop bench's ten-cycle transistor check at tt stopped at
10.49 ns with a time step too small, naming node refdrive (``make test`` on commit
6d80e5c), where ss and ff ran to their ends. The whole loop had met the same stop at
14.4 ns at tt before the mend. The check at tt now runs at the fine charge tolerance
(1e-17 C), as ff does, and reads 4.8 ps, -98 ppm and a pump gain of 1.00 (clean-clone
run on commit dd95c60), at 21.7 CPU-minutes for the bench against 13.5 before. The
reference's drive in the loop decks is the likely cause and is not mended yet.

The bypasses slow the pump's enable. The reference's 20 uA charges nref's 2 pF from
ground, and pref follows through its copy, so at ss with code 64 and vctrl held at vdd/2
the up current reaches 90% of its final 78.3 uA 66 ns after the enable and 99% after
78 ns (a copy of ``bench/pump_curve.sp`` with the enable stepped, on the pump of commit
abeec11). The sequencer enables the pump when it closes the loop, so the loop's first 16
to 20 cycles run on a weaker pump. The cold start's plant steps the pump on at once and
does not show this. The loop bench starts with the pump enabled and is not affected.

Whole loop stopped at refdrive: bare logic outputs
--------------------------------------------------
``make loop-whole CORNER=tt`` on commit 98f2b4f, at the default charge tolerance, stopped
its closed run with a time step too small at 22.08 ns, naming refdrive, 0.39 ns after a
fall of the reference. A copy of the run saving every node showed that the last 30
accepted steps were all of the 4 ps maximum, and that in the last of them capture had
swung from -0.02 to 0.44 V, with strobe_bar, capture_b and the state capture's latches
switching with it. With ngspice's debug output the log named refdrive as NaN already
during the operating point's first iterations: it is the first free node of the matrix,
so a NaN from any device shows there first. The loop deck left every output to the logic
(capture, ds0 to ds3, vlow, vhigh and wide) bare, with only its own drain capacitance, so
capture crossed the rail in less than one step and the next step's Newton iterate left the
range in which the device model returns numbers. Each output now carries what the logic
hangs on it, from the kit's flip-flop pins and 1 fF of wire: 3 fF on capture, which
reaches the divider count's 58 flip-flops through a clock buffer, 3.4 fF on each state bit,
which feeds four slots, and 1.6 fF on vlow, vhigh and wide. The runs below had 1.6 fF on
the state bits, a data pin and a wire, before their fan-out to four slots was counted. With those loads and the flag's clear pulsed as the logic drives it, the same
closed run ran to its end at 224 ns (57387 time points), and the whole loop at ss ran to
its end as well (in the first draft of this change, a worktree of commit 98f2b4f with the
deck mended, 1295 CPU-seconds for its 55-cycle closed run). The reference's 1 kOhm drive,
which the earlier entries suspected, was not the cause at tt.

Whole loop at ff at the default charge tolerance
------------------------------------------------
With the logic's loads the whole loop at ff, at the default charge tolerance, stopped in
its first-edge run at 6.03 ns, 30 ps after the reference source's edge, while the
fixture's first inverter switched: refmid fell 0.31 V in the last 4 ps step, after the
steps before it had shrunk to 0.4 ps and grown back. With 5 fF of wire on ref the
first-edge run passed and the closed run stopped at 16.01 ns, 130 ps after a reference
edge. At ff the clock outputs, the pump's gates and the divider's nodes each move 0.4 to
0.5 V within one 4 ps step (the same saved run), so every edge there lasts about one step,
and a load on one node moves the stop to the next. The ff whole loop keeps the fine charge
tolerance (1e-17 C), and ref's wire was not kept, because tt and ss run without it. The
pump-pulse deck at tt, which holds the same fixture, stopped at the default tolerance at
6.03 ns as well, and ran through with 5 fF on ref or with the divider source behind
1 kOhm and 20 fF, but not with 2 fF on refmid (4.04 ns) or with the flag loaded
(10.03 ns), so a load is no cure at the default tolerance where every edge is a step long.
The pump-pulse runs keep the fine tolerance.

Whole loop against the model at tt
----------------------------------
The closed run of the whole loop at tt with the logic's loads (above) settled within
25 ps at cycle 17, where the model, started at rest, settled at cycle 5. Read against the
run with the new comparison (the ring's local gain and the run's start), the step error
was 6.5% started at rest, 20.7% with the run's start and 26.9% with the pump's pulse
charge as well. The start read -2686 ppm over the 3 ns before the first reference edge,
but the ring in that window was still starting: a copy of the deck held idle for 26 ns
read the ring 5000 ppm slow over its first 2 ns, crossing its settled frequency near 5 ns,
750 ppm fast at 10 ns, 1070 at 15 ns and 1190 at 20 ns, against the tuning run's frequency
at the same vtune. In the closed run the ring's frequency over each reference cycle,
referred to the lock voltage with the local gain, was 1216 ppm fast in the first cycle,
1575 to 1684 in the next four and 1100 to 1250 from cycle 12 on. With that measured offset
cycle by cycle the model came within 2.7% of the run, and with a fixed offset of 1200 to
1650 ppm within 4.4% to 4.9%, settling at cycle 18 or 19. With a run length from the model
started at rest (31 cycles), the last 20 cycles began before the run had settled and read
37 ps. The whole loop's divider is now released at 16 ns instead of 3 ns, so that its
start is read after the ring has started, and the start is read from the first-edge run,
which is the closed run up to its first reference edge, to set the run's length.

Pulse deck at a longer step
---------------------------
Between its pulses nothing moves in the pump-pulse deck, and its edges are followed by the
fine charge tolerance, so its maximum step was raised from 4 to 16 ps. Copies of the
``make pump-pulse`` runs of commit abeec11 (codes 32, 82 and 13 at tt, ss and ff) moved
the charge at every lead by under 0.005 fC and took 63, 58 and 71 CPU-seconds against
117, 104 and 122. In the clean-clone run on commit e339d93 the model bench's run at ss and
code 127 then stopped with a time step too small at 0.16 ns, at its start, which failed
the model bench at ss. Copies of that run's nine pulse decks at 8 ps passed but for the
model bench's at tt and code 66, which stopped at 0.08 ns. The deck starts from the lock
voltage with the bias settling, and a long first step from that start is what fails. The
deck keeps the loop's 4 ps step.

Tuning gain flatness, three designs
-----------------------------------
Three designs of the tuning loads have been run against ``tuning_gain_flatness``, and none
met 15% at every corner:

- a single slvt pair on vtune, on the first ring, ran from -2.9 GHz/V at 0.15 V to
  -0.5 GHz/V at 0.55 V in band 9 at tt;
- a two-stack slvt pair of 6 fins with a tail share that follows it departed by up to 25%
  at tt, 15.5% at ss and 36% at ff from each half window's average (``make vco``, every
  band);
- the present loads of 8/3 slice units, with the one-fin follower that lifts the swing
  towards the top of the window, read 27.0%, 14.5% and 39.6% (clean-clone run on commit
  90e444e, and 26.98% and 39.58% at tt and ff on commit 8840730). They were kept for the
  band overlap and the gain's sign at ff (entries above).

The cause is the same in each. At the upper end tap the slvt loads see about 0.2 V of
source-gate voltage, near their threshold, and the kit has no lower threshold. A gate
shifted below vtune would need headroom that 0.665 V does not leave. The row stays open
with its best figure until a tuning scheme that does not rest on a device near threshold
is tried.

Runs at ff with the wire loads halved
-------------------------------------
``make wireload CORNER=ff`` on commit 0b11f27 stopped three runs at wire = 1 with a time
step too small, and every run at wire = 2 passed. We reran copies of the three run
folders with every node saved, and in each the Newton iteration gave up (1414 iterations
at the last time point), not the truncation error. The nodes that ngspice named
(refdrive, vtune and pre) were not the cause in any of them. The decks under ``bench/``
are unchanged since that commit, and the fixes below are shown on the copies only.

The pump-pulse deck at code 14 already runs at the fine charge tolerance (1e-17 C). It
stopped at 31 ps, before any source moves. The deck ties the wide flag's clear low and
sets no state on the flag, so the operating point leaves the flag's latch balanced, with
flag and flag_b both at 0.362 V at either wire. From there the latch regenerates. At
wire = 2 the difference between its sides grew 12 times in each 4 ps step, and the step
control followed it to the rail by 60 ps. At wire = 1, with 0.15 fF less on each side,
it grew 8.4 times a step with its sign changing every step, and the iteration failed at
79 mV. Both factors fit the second-order Gear formula with a regeneration time constant
of 3.0 ps at wire = 2 and 2.3 ps at wire = 1. Once the step exceeds 1.5 time constants
that formula turns a growing mode into an alternating one, and its error estimate does
not see it.

- Proposed fix: start the flag cleared, as the wide-flag sampling deck does. Line 9 of
  ``bench/pump_pulse.sp`` becomes
  ``+ v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.rstb)={vdd} v(xpfd.flag)=0 v(xpfd.flag_b)={vdd}``.
  The flag reaches neither up nor dn.
- The copy at wire = 1 ran to its end at 84.1 ns (134 CPU-seconds). At wire = 2 the
  charge at every lead moved by at most 0.0011 fC (5.2199 to 5.2188 fC at the -100 ps
  lead), and the slope over the leads within 55 ps stayed at -0.0478 fC/ps.
- The pump-ripple deck (the model bench's charge runs, which passed here) and the
  pump-detector deck (not run here) tie the clear low in the same way and carry the same
  hazard.

The fifth quadrature seed at 5.0 GHz (band 7 and 0.309 V at wire = 1, band 8 at wire = 2)
stopped at 2.357 ns. In the last step half_clock, the divide-by-two's converter output,
fell 0.40 V, and the converter's stage node and the counter's gate_mid moved with it.
Every edge of half_clock is crossed in one 4 ps step with a trapezoidal ring of about
15 mV after it, at wire = 2 as well. Loads of 1 aF on half_clock or on a ring node left
the stop at 2.357 ns. With 0.3 fF on each ring node the run stopped at an earlier fall of
half_clock (0.40 V in the last step, at 1.177 ns). With 0.3 fF on half_clock, 0.15 fF on
the converter's stage node or 0.3 fF on the divider's half_p and half_n it ran through.
Started from six ring kicks between 0.18 and 0.25 V, the deck stopped in five (0.80,
1.57, 2.36, 2.75 and 3.54 ns), and at the fine charge tolerance in one (2.75 ns, as an
earlier copy at that tolerance did).

In the loop half_clock also clocks the state capture, whose clock input is an inverter
of 2 and 1 fins, and the quadrature deck leaves that load out. With the inverter and its
wire added the copy ran to its end from all six kicks, and with 0.3 or 0.6 fF more on
each ring node.

- Proposed fix: after line 30 of ``bench/quadrature.sp`` (the divider instance) add

  .. code-block:: text

     * The state capture's clock input, which half_clock drives in the loop
     Nstatep state_first half_clock vdd vdd pmos_lvt l=20n nfin=2
     Nstaten state_first half_clock 0 0 nmos_lvt l=20n nfin=1
     Cwstate state_first 0 {0.15f*wire}

  The scatter code draws offsets for its listed instances only, so the two devices take
  none and the seeds' draws do not move.
- At wire = 2 the seed's falling-edge spacings, read at the nominal switch level
  (0.6062 V), moved by at most 0.002 deg, and its rising-edge spacings by at most
  0.0017 deg (worst 2.1311 against 2.1310 deg), with clk0 at 5.32206 GHz in both. The
  whole state capture in place of the inverter gave the same figures within 0.0003 deg
  at twice the CPU time.
- Not found: why the iteration fails at one fall of half_clock and not at the others,
  and why ngspice names vtune.

The preset's block deck runs at fixed 10 ps steps and stopped at 300.495 ns, on the select
edges at 300 ns. There sel1 falls about 60 ps before sel0 rises, and sel1b, the output of
a one-fin inverter with 3 fins of gate and 0.15 fF of wire at wire = 1, rises 0.7 V in
about 20 ps (a copy at 1 ps steps). Its charge, about 0.1 fC, is far below the default
charge tolerance of 10 fC, so the step control does not shorten the step across it. While
both selects were low, lowb dipped to 0.55 V but low_on moved by under 1 mV, so the low
tap did not glitch. The pre node, which holds the gate of the ladder's 480-fin switch,
moved by 20 uV before the stop. A copy of the event alone (high tap to centre tap at 5 ns)
stopped 0.495 ns into the ramp as the full deck did. It also stopped with sel1 falling
alone and with 1 aF on sel1b, and ran with sel1's fall after sel0's rise or with 0.15 fF
more on sel1b. With the ramps' start moved by 0 to 9 ps against the step grid, 1 ns ramps
stopped in 6 of 10, 100 ps ramps in 1 of 10 and 20 ps ramps in all 10, so a sharper or
softer fixture edge is no cure. At the fine charge tolerance none of the 30 stopped.

- Proposed fix: line 5 of ``bench/preset.sp`` becomes
  ``.options method=gear chgtol=1e-17``, and the comment above it gains "The select decode
  holds less charge than the default tolerance, so its edges are followed at 1e-17 C."
  This tightens the step control and loosens nothing. The selects are static in the loop, so the deck lacks no
  load that the loop has.
- The copy at wire = 1 ran to its end with the settling at 10.928 ns. At wire = 2 the
  settling moved from 10.9322 to 10.9321 ns, which leaves the preset's time constant at
  2.1348 ns, and the held-tap errors and the leakage figures did not move. The run took 60
  CPU-seconds against 44 in ``make wireload``.

Divider count timed against another corner's period
---------------------------------------------------
The first SDC held the count's path into the slots to the divide-by-two period at the top
of band 15 at ff (261 ps), with divclk's delay after the divide-by-two edge at ss (143 ps).
The routed design read -42.7 ps there at the slow corner (a flow run before commit
8ee816c), because the slow corner's divider and cells were timed against the fast
corner's period. Each corner is now timed with its own divider figures (period, divclk's
delay and the strobe's), named to the SDC by the bench, and the path reads 75.7 ps at the
slow corner and 115.0 ps at the fast one. The flow, which loads both corners at once,
repairs at the slow corner's period.

Floorplan fault that routed
---------------------------
The planned fault, a logic floorplan too small to route, routed. At 85% utilization the
global router had no overflow, and at 87% the detailed router finished with no violation
after five iterations, while 95% stops global placement at 106.6% utilization. A flow that
stops before routing prints no figure, which signoff counts as an error and not as a
caught fault. The fault is now a core too small to place, aimed at ``make flow-place``.

Empty timing report from OpenROAD
---------------------------------
The first timing script captured each report through ``sta::with_output_to_variable`` and
wrote empty sections, and the bench failed on the missing units and slack. That command
runs its body in its own scope, where the script's variables are not seen, and an error
there is caught without a message. The script now runs each report in the global scope
between ``sta::redirect_string_begin`` and ``sta::redirect_string_end``, and stops on an
error, so that no section can read clean by mistake. OpenSTA's ``set_clock_latency`` also
takes a single delay, so the minimum and maximum source latencies are two commands.

Checks that passed on a wrong outcome
-------------------------------------
Two checks of this work could pass where they should fail:

- The bring-up program's range-end cases put the reference 3% beyond each end of the
  4.0 to 5.0 GHz range at ss and ff, where a band still holds it, and accepted lock or a
  failed search alike. A search that failed inside the coverage passed. The cocotb case
  now requires lock in the predicted band wherever a band holds the reference
  (``make bringup``, 11 cases, no failure).
- The first datasheet showed the two stretch rows as not run, because signoff lists a
  stretch row only in a note and not among its items. The generator now reads a stretch
  row's status from its own figures against its limit, with a unit test of a met, a
  missed and an empty row.

Spacing read at a 4 ps step
---------------------------
The nominal spacing at ff read 0.99 deg in the clean-clone run on commit 8840730, and
the quadrature bench's nominal runs read 0.37 deg at 4.0 and 5.0 GHz. Neither is the
ring. A nominal run at 5.0 GHz at ff held for 8 ns shows each converter's falling edge
wandering against the ring's own zero crossing with a period of about 2.2 ns, while the
ring's four phases hold within 0.15 deg of each other. The wander is the trapezoidal
error on the converters' fast edges, which beats with the time grid. Its peak-to-peak
size over the last 6 ns falls with the square of the maximum step:

.. list-table::
   :header-rows: 1

   * - maximum step (ps)
     - 4
     - 3
     - 2.5
     - 2
     - 1
   * - falling-edge wander, peak to peak (deg)
     - 1.25
     - 0.50
     - 0.30
     - 0.18
     - 0.06

At 1 ps the spacing of that run is within 0.01 deg of 90 deg. A tighter ``reltol`` found
no operating point, and ``trtol`` or gear integration did not help. The quadrature bench
now runs at 2 ps, where its nominal runs read 0.03 and 0.03 deg at ff (design of commit
071808f) and the seeds' worst moved only from 6.97 to 6.96 deg. The shared band runs,
which give the nominal spacing of every band and window point, now run at 2.5 ps. Band
15 at ff then reads at most 0.35 deg against 0.78 deg at 4 ps, and its frequencies move up
by 0.10 to 0.14%. In the clean-clone run on commit 3d1fd23 the quadrature bench took 14.9, 14.4
and 11.5 CPU-minutes at tt, ss and ff, against 8.0, 7.6 and 7.0 on commit 357b43d.

Ring tails near weak inversion at ff
------------------------------------
The one-device shares at ff (``make quadrature-shares`` on commit 071808f, 4 ps and one
sigma, so about 0.3 deg of each move was the step's wander) put the base tails first at
2.1 and 2.0 deg of one spacing's sigma, then the band slices' tail legs and the tuning
tail share. The tails ran at a gm/I near 22 /V at ff. Every tail leg that mirrors nswing
or the tuning copy now has a resistor of the passives' kind under it, sized for 0.1 V at
tt (83 mV at ff, 106 mV at ss), and the replica in the swing control carries the same.

- Quadrature bench at 2 ps, seeds 1 to 10: 5.44 deg at ff against 6.96, 3.54 deg at tt
  and 3.01 deg at ss.
- Shares at ff (2 ps, three sigma scaled to one): the base tails fell to 0.57 deg each,
  and one spacing's sigma to 2.04 deg at 4.0 GHz and 1.88 deg at 5.0 GHz.
- nswing rose by about 80 mV. The swing control's loop gain fell with the tails'
  transconductance, and rep now sits about 3.5 mV above vref at every corner, so the
  swing is about 1.7% smaller. The swing stays within 183.6 to 219.7 mV.

This is kept. The loads now lead the shares.

Base and tuning loads four high
-------------------------------
A triode load's conductance error is sigma Vt over its drive, shared among the devices of
its stack. A stack four high at twice the fins keeps the conductance of two high at a
quarter of the variance. With both the base loads and the tuning loads (and the replica's)
four high, the quadrature bench read 3.99 deg at ff, 2.85 deg at tt and 2.35 deg at ss,
and the shares at ff gave a sigma of 1.70 and 1.59 deg. But the loads' larger gate area
slowed the ring, and the ``vco`` bench at ss read the top of band 15 at 5.16 GHz (3.2%
over 5.0 GHz) and a flatness of 18.9% against 14.6%, because the four-high tuning loads
bend the curve more near the upper tap. It was not kept.

Base loads alone four high
--------------------------
With the tuning loads back at two high and the base loads (and the replica's) four high at
twice the fins, on top of the degenerated tails, the quadrature bench read 3.90 deg at ff,
3.21 deg at tt and 2.23 deg at ss (2 ps, seeds 1 to 10, the cells of commit e1ef0ae). The
``vco`` bench's figures at ss came back to 5.23 GHz at the top of band 15 and 14.6% of
flatness, and the nominal spacing read 0.36, 0.22 and 0.11 deg at ff, tt and ss on the
2.5 ps band runs. This is kept. The quadrature row still misses at ff and tt, so it stays
pending with these figures. The shares after it are in the bench notes ("Shares of one
spacing's sigma at ff"). The three attempts on the ring cells, at tt, ss and ff:

- tails degenerated: 3.54, 3.01 and 5.44 deg at tt, ss and ff;
- tails degenerated, base and tuning loads four high: 2.85, 2.35 and 3.99 deg, not kept
  for the range at ss;
- tails degenerated, base loads four high: 3.21, 2.23 and 3.90 deg, kept.

Swing control slowed by the degenerated tails
---------------------------------------------
``make crossings BLOCK=ring`` on the cells of commit e1ef0ae passed at ss_cold,
ff_hot_low and ss_passives_low but failed at ff_passives_high with a swing of 273 mV in
band 0 at the window's middle, where the ring's period still moved from 492 to 452 ps
over the read. The design of commit 071808f passes there (189 to 207 mV). The resistors
under the tails cut the tails' transconductance, and with it the swing control's loop
gain and bandwidth, so with 1.2 times the passives the loop had not settled 2 ns after
the vtune step. CC on nswing went from 1 pF to 0.4 pF, which gives back the loop's
bandwidth, and the same crossing then passed at 182 to 201 mV.

Loop run ended inside an undershoot
-----------------------------------
In the clean-clone run on commit 67d61e6 the slower ring put 4.5 GHz at tt in band 9 at
0.2685 V, where the tuning gain is 3.2 GHz/V. The model's undershoot there bottomed at
-23.6 ps and read settled within 25 ps at cycle 5, so the run lasted 31 cycles. The
transistor loop's undershoot reached -26.4 ps and settled at cycle 13, two cycles after the
last 20 began, and ``lock_typical_phase`` read 26.41 ps against 25 ps. The model's step
error there was 5.8%, inside its row, but an undershoot that sits near the limit turns a
few picoseconds into eight cycles. The run's length now takes the model's settling within
20 ps, which reads cycle 17 on the same errors. The phase and settling rows still read
25 ps.

Operating points on KLU
-----------------------
With ``.options klu`` on every transient deck (commit 4744537), three decks stopped where
SPARSE runs:

- ``make crossings BLOCK=pump`` on the eight-bit pump stopped at ss_cold, ff_hot_low and
  ff_passives_high with "source stepping failed" in the DC sweeps of ``bench/pump.sp``.
  The same deck at ss_cold on SPARSE ran through.
- The model bench at ss stopped in ``bench/bias_settle.sp`` with a time step too small at
  the enable edge (node en). SPARSE ran it, and so did KLU at ``chgtol=1e-17``, with the
  same settling (74.3 and 121.2 ns).
- The pump enable deck found no operating point with the references off at ff on either
  solver, so its references start on and go off 0.2 ns in, 100 ns before they come up.
- In ``make wireload CORNER=ff`` on commit 68fab6f the quadrature bench at wire = 2, the
  load that CI runs, stopped at the first seed at 5.0 GHz: KLU found a singular matrix at
  nodes b2 and b3 (the band bits' sources) and no operating point ("source stepping
  failed"). The same deck on SPARSE found its point by gmin stepping and ran through in 25
  CPU-seconds. The comparison in the bench notes ran the quadrature deck at tt only. KLU had
  saved 4% of the quadrature bench's CPU at tt, so the deck went back to SPARSE.

KLU takes the same steps as SPARSE where both run (bench notes, "KLU against SPARSE"), but
it converges less often on operating points and on edges that carry little charge. KLU
stays on the loop, vco and pump enable decks. The other decks keep SPARSE.

Pump enable deck at the default charge tolerance
-------------------------------------------------
``make pump-enable`` at ss stopped with a time step too small at the steering's enable
edge, on SPARSE and on KLU alike. The enable's inverters hold little charge, as the
detector's do in the loop decks, so the deck runs at ``chgtol=1e-17``.

Pump charge after the eighth bit
--------------------------------
The eighth bit needs a unit under 3% of the lowest trimmed Icp, so the slices run at
0.83 uA a bottom fin instead of 1.25 uA, with the same fins a unit. The slice tops on the
sink and source nodes grow from 572 to 1116 fins. ``make pump-pulse`` at the trimmed lock
point reads the delivered share at 0.882, 0.918 and 0.873 at tt, ss and ff (codes 52, 181
and 21, pump of commit 2bba1b9) against 0.936, 0.952 and 0.934 before, and its spread at
4.77%, 5.17% and 6.78% against 5.07%, 5.53% and 6.25%. The trim gain was kept at 1035, so
every loop's gain falls by about 5% with the share.

Pump code set just before the close
-----------------------------------
The trim's code is final two reference cycles before the sequencer enables the steering.
With the references up from the bias, ``make pump-enable`` at ss with the code set 8 ns
before the close read the first pulse at code 255 on the down side 2.16% under a settled
pump's, and it came within 1% only 14 ns after the close. The newly set slices' bottom
gates draw their charge from nref and pref, whose 2 pF bypasses then recover. The
sequencer now holds the preset for 32 more cycles after the trim (``CLOSE_CYCLES``), and
the same run reads every first pulse within 0.04% at ss, 0.07% at tt and 0.21% at ff. The
cold start's schedule grows by 128 ns, and the plant files' worst lock time is 4.136 us.

Bandwidth over 16 MHz at slow devices and -40 C
-----------------------------------------------
The model bench at ss devices, 0.665 V and -40 C with the ss corner's passives
(``signoff sim`` bench ``model`` with ``--at temp=-40`` on commit 313b64c) read 11.17 to
18.30 MHz over the nine points that hold a target, with a least margin of 62.8 deg. The
highest was N = 16 in band 11 at 0.346 V, just above the centre tap, with 3.02 GHz/V. The
linear trim gave it codes 101 to 105 from the high half window's average gain, which the
cold slow ring's tuning loads pull down near the high tap, so the lock point had far more
gain than the trim had counted. The locked corners never reach this point, since ss runs
at 125 C and ff at -40 C with fast devices.

The case that reads a margin under 50 deg at this point is N = 16 in band 12. Its lock
point, 0.478 V, lies beyond the high tap (0.465 V), where the gain is 0.39 GHz/V. The
linear trim's code 103 gives 2.80 MHz and 54.6 deg there, and code 55 gives 1.98 MHz and
46.1 deg. vhigh is set beyond the high tap, so the logic never declares lock at that
point, and the rows leave it out. Even code 255 gives only 5.46 MHz there.

The trim now fits a quadratic through the three tap counts, the centre and near end tap
from the 256-cycle slope counts and the far end tap from its 16-cycle bracket count
scaled by 16. The quadratic's slope where it meets the target count is the square root
of its discriminant, so ``pump_trim`` needs a 15-bit integer square root before its
division and never solves for the lock point. The trim gain was set to 1090, which keeps
the highest bandwidth over tt, ss and ff near 15.4 MHz. Worked in Python on the model
runs' curves, with pump currents scaled from the nearest measured code, gains of 1035,
1070, 1090 and 1110 put the lowest bandwidth at ff at 7.31, 7.46, 7.62 and 7.70 MHz and
the highest at ss at 14.73, 15.17, 15.43 and 15.69 MHz. The spread is just over 2:1, so no
gain meets both ends. The lowest is N = 16 in band 7 at ff at 0.511 V, where the gain
bends faster than a quadratic.

The new ``bandwidth`` bench runs the ring, pump and delivered-charge fits alone, and its
three rows run it at ss with the temperature at -40 C. ``signoff sim`` of that bench on
commit ead2b52 (fits at a 4 ps step) read 10.43 to 14.96 MHz and 65.4 deg, codes 36 to
134, in 14.2 CPU-minutes. Band 12 at N = 16 now takes code 231, which gives 5.03 MHz and
64.7 deg beyond the high tap.

Ring noise estimate between nearby lock points
----------------------------------------------
The clean-clone run on commit 081de98 read 3.19 ps of random jitter at ff, 2.82 ps of it
from the ring's own devices, where ``signoff sim`` of the model bench at ff on commit
ead2b52 had read 2.62 ps with 2.16 ps from the ring. Both ran the noise decks in band 6 at
code 28, with lock points of 0.3277 and 0.3273 V (the fits at 2.5 and 4 ps steps). The
kick run's impulse sensitivity read 0.051 and 0.040 rms, and its 24 phase steps differ
by up to a factor of two kick for kick, so the estimate carries about 30% of spread that
the ring does not. The cause is not found and nothing is mended. The specification's 4 ps
row is met, and ff misses the 3 ps stretch (pending, ``random_jitter_stretch_ff``).
