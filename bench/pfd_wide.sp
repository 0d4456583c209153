detector wide-pulse flag testbench
.include corner.spice
.include cells.spice
* Every node carries 10 Gohm to ground. With the set-only wide flag the operating point
* at -40 C otherwise failed (tt devices, pump ripple deck); the net charge moved 0.08%.
.options method=trap rshunt=1e10

.subckt fixture_inverter in out vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
.ends fixture_inverter

* Gate load of one pump side, as in the detector testbench.
.subckt switch_load up upb dn dnb vdd vss
NNU node up mid vss nmos_slvt l=20n nfin=96
NNUB node upb mid vss nmos_slvt l=20n nfin=96
NPD node dnb mid vdd pmos_slvt l=20n nfin=96
NPDB node dn mid vdd pmos_slvt l=20n nfin=96
Rnode node mid 10k
Vmid mid vss {vdd/2}
.ends switch_load

* Logic flip-flop input on the flag.
.subckt flag_load in vdd vss
NP out in vdd vdd pmos_lvt l=20n nfin=2
NN out in vss vss nmos_lvt l=20n nfin=2
Cwire in vss 1f
.ends flag_load

* SUPPLY
vdd vdd 0 {vdd}

* CLOCKS
* The drivers invert, so the rising edges at the detector follow the falling edges of
* the sources, the first at 1 ns. The reference runs at 500 MHz to halve the run, which
* the flag does not notice. The swept dividers run 15 ps a cycle slow or fast, so their
* lag or lead is 50 ps in the first cycle and grows by 15 ps each cycle.
vref ref_in 0 pulse({vdd} 0 1n 20p 20p 0.98n 2n)
vdivl div_inl 0 pulse({vdd} 0 1.05n 20p 20p 0.98n 2.015n)
vdive div_ine 0 pulse({vdd} 0 0.95n 20p 20p 0.98n 1.985n)
vdivcl div_incl 0 pulse({vdd} 0 1.05n 20p 20p 0.98n 2n)
vdivce div_ince 0 pulse({vdd} 0 0.95n 20p 20p 0.98n 2n)
Xrefl ref_in refl vdd 0 fixture_inverter
Xrefe ref_in refe vdd 0 fixture_inverter
Xrefcl ref_in refcl vdd 0 fixture_inverter
Xrefce ref_in refce vdd 0 fixture_inverter
Xdivl div_inl divl vdd 0 fixture_inverter
Xdive div_ine dive vdd 0 fixture_inverter
Xdivcl div_incl divcl vdd 0 fixture_inverter
Xdivce div_ince divce vdd 0 fixture_inverter

* CLEAR
* As the logic drives it, rising 50 ps after each falling edge of ref and held for half
* a cycle.
vclear wide_clear 0 pulse(0 {vdd} 2.06n 20p 20p 0.98n 2n)

* DETECTORS
* Swept lag, swept lead, and a steady 50 ps lag and lead.
Xpfdl refl divl upl upbl dnl dnbl widel wide_clear vdd 0 pfd
Xpfde refe dive upe upbe dne dnbe widee wide_clear vdd 0 pfd
Xpfdcl refcl divcl upcl upbcl dncl dnbcl widecl wide_clear vdd 0 pfd
Xpfdce refce divce upce upbce dnce dnbce widece wide_clear vdd 0 pfd
Xloadl upl upbl dnl dnbl vdd 0 switch_load
Xloade upe upbe dne dnbe vdd 0 switch_load
Xloadcl upcl upbcl dncl dnbcl vdd 0 switch_load
Xloadce upce upbce dnce dnbce vdd 0 switch_load
Xflagl widel vdd 0 flag_load
Xflage widee vdd 0 flag_load
Xflagcl widecl vdd 0 flag_load
Xflagce widece vdd 0 flag_load

.control
* The run starts from the operating point.
tran 0.5p 38n 0 1p
let half = v(vdd)[0]/2

* SAMPLES
* The flag is read at each falling edge of ref, where the logic samples it, and 0.45 ns
* after it, once the clear has ended. The first cycle is not read, because the latch
* starts from rest and its first clear comes after that edge.
let cycles = 18
let lag_set = vector(18)*0
let lead_set = vector(18)*0
let lag_after_clear = vector(18)*0
let lead_after_clear = vector(18)*0
let steady_sets = 0
let k = 1
while k lt cycles
  let sample = 2.02e-9 + 2e-9*k
  let later = 2.5e-9 + 2e-9*k
  meas tran flag_lag find v(widel) at=$&sample
  meas tran flag_lead find v(widee) at=$&sample
  meas tran flag_steady_lag find v(widecl) at=$&sample
  meas tran flag_steady_lead find v(widece) at=$&sample
  meas tran clear_lag find v(widel) at=$&later
  meas tran clear_lead find v(widee) at=$&later
  meas tran clear_steady_lag find v(widecl) at=$&later
  meas tran clear_steady_lead find v(widece) at=$&later
  let lag_set[k] = flag_lag gt half
  let lead_set[k] = flag_lead gt half
  let lag_after_clear[k] = (clear_lag gt half) + (clear_steady_lag gt half)
  let lead_after_clear[k] = (clear_lead gt half) + (clear_steady_lead gt half)
  let steady_sets = steady_sets + (flag_steady_lag gt half) + (flag_steady_lead gt half)
  let k = k + 1
end

* THRESHOLDS
* The first cycle that sets the flag, its offset, and the detector pulse that set it.
* The pulse is found after a point 0.5 ns before its own reference edge, where both
* outputs are low, so no count of edges from the start of the run is needed.
foreach lead 0 1
  if $lead = 0
    set side = lag
    let flags = lag_set
    let cleared = lag_after_clear
  else
    set side = lead
    let flags = lead_set
    let cleared = lead_after_clear
  end
  let first = -1
  let k = 1
  while k lt cycles
    if flags[k] gt 0.5 and first lt 0
      let first = k
    end
    let k = k + 1
  end
  if first lt 0
    echo "no cycle set the flag on the $side side"
  else
    let offset_ps = 50 + 15*first
    let misses = 0
    let held = 0
    let k = first
    while k lt cycles
      let misses = misses + (flags[k] lt 0.5)
      let k = k + 1
    end
    let k = 1
    while k lt cycles
      let held = held + cleared[k]
      let k = k + 1
    end
    let before = 0.5e-9 + 2e-9*first
    if $lead = 0
      meas tran pulse_start when v(upl)=$&half rise=1 td=$&before
      meas tran pulse_end when v(upl)=$&half fall=1 td=$&before
    else
      meas tran pulse_start when v(dne)=$&half rise=1 td=$&before
      meas tran pulse_end when v(dne)=$&half fall=1 td=$&before
    end
    let width_ps = (pulse_end - pulse_start)*1e12
    echo "threshold_{$side}_ps = $&offset_ps"
    echo "threshold_{$side}_pulse_ps = $&width_ps"
    echo "missed_{$side}_cycles = $&misses"
    echo "held_after_clear_{$side}_reads = $&held"
  end
end
echo "steady_50ps_sets = $&steady_sets"
let counted = cycles - 1
echo "cycles = $&counted"
.endc
.end
