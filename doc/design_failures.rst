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
ripple, so the DC figure overstates the ripple case. The diagnostic deck of
``make diagnose-supply`` then found the rest in the ring's tail current. nbias rises with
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
