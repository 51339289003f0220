Design notes
============

Failures met while building the first cut, each with its cause and fix. Figures are from
schematic runs at tt unless a corner is named.

Ring oscillator
---------------

Replica stage on the ring's virtual ground
   *Symptom:* one injection pulse pulled the ring about 230 ps late.
   *Cause:* the replica's fall drew a node's worth of charge from the shared tail.
   *Fix:* the replica has its own half-scale tail. Its kick on itune and vcas is absorbed by
   0.5 pF on each.

Weak correction per pulse
   *Symptom:* one pulse removed only about 0.3 of a late error with a 1 pF decap on the
   virtual ground.
   *Cause:* the virtual ground integrates the ring's charge and gives part of each correction
   back within a few ns.
   *Fix:* a 3.5 pF decap slows the give-back. This is only a partial cure: near the zero the
   share is still 0.27 to 0.45, against 0.9 in the plan's budget.

Supply sensitivity at ss_hot
   *Symptom:* 47 %/V at ss_hot.
   *Cause:* the virtual ground at 0.37 V put the tail cascode in triode.
   *Fix:* a wider tail, a shorter cascode, a lower cascode bias and a wider ring NMOS give
   10.4 %/V.

Slow restorer edge
   *Symptom:* 172 ps edges at tt and 230 ps at ss_hot.
   *Cause:* the first restorer stage's NMOS was too weak against its PMOS.
   *Fix:* NMOS 0.84/0.15 with PMOS 3/0.15 give 77 to 131 ps over the corners.

Runt gate pulse
   *Symptom:* the switch gate peaked at 1.3 V for 87 ps.
   *Cause:* a 1 um NAND drove the gate driver and the 16 um switch.
   *Fix:* a 3 um NAND and a 4/8 driver.

Model checks outside signoff
   *Symptom:* scratch decks stopped on fatal model checks of the kit's devices.
   *Cause:* the kit's models need ngspice's HSPICE-compatible mode and no model check.
   *Fix:* every deck we run ourselves gets a ``.spiceinit`` with ``ngbehavior=hsa`` and
   ``ng_nomodcheck``, as signoff's own decks have.

Tuning DAC
----------

Slow start-up
   *Symptom:* 2.6 us to come within 1 % after a supply ramp.
   *Cause:* about 24 pF of gate capacitance on the weights' bias node.
   *Fix:* a three-device boost pulls the node down at power-up and lets go near its final
   value, giving 1.8 to 2.0 us at the three corners.

Major-carry error at ss and ff
   *Symptom:* +0.16 LSB at ss_hot and -0.28 LSB at ff_cold at 127/128 without mismatch.
   *Cause:* the kit's corner threshold shift scales with a device's total width, so every
   weight gets about the same absolute current error and seven of them switch together.
   *Fix:* none yet. Splitting the top two bits into equal devices is the candidate.

Pulse generator
---------------

Detector clock delay
   *Symptom:* the first closed loop never locked. The code ran up and down by a few LSB while
   the ring's phase walked through the whole period.
   *Cause:* with pd_clk 85 ps after pulse, the detector read late at every error the ring
   could hold, so the loop drove the ring past the point where the one-sided switch stops
   acting.
   *Fix:* a code sweep with injection on (ring, pulse generator, DAC and detector, scratch
   decks at tt) showed q2 rising about 80 ps plus the pre-injection error after pd_clk. The MIM
   on the delay chain was lengthened from 1 to 11 um, which moves pd_clk about 140 ps later.
   The loop then settles where a pulse still acts and locks at tt.

Deterministic jitter
   *Symptom:* 72 ps pp at tt after lock, against 30 ps.
   *Cause:* near the zero one pulse removes only part of the error, so the ring holds a
   pre-injection error of several tens of ps. The first output period after each pulse is
   about 55 ps short, and the ring drifts back over the other nine.
   *Fix:* none yet. The injection strength near the zero has to rise (a stronger or
   two-sided switch) before the tracking toggle matters.

Tuning DAC span
   *Symptom:* the DAC spanned 1.38x in frequency, so one LSB was 0.13 % of f and the locked
   phase error stepped by about 30 ps between adjacent codes.
   *Cause:* the weight bias branch was sized for a 1.5x current span.
   *Fix:* the weight bias mirror was cut from 4x to 3x the core current. The span is now 1.32x
   in current and 1.24 to 1.26x in frequency at the three corners.

Ring frequency before settling
   *Symptom:* a free-running ring read about 3 % fast in a 40 ns run.
   *Cause:* the virtual ground's decap and the bias caps take about 35 ns to settle once the
   ring runs.
   *Fix:* the ring bench and the loop's preset search take periods after 45 ns.

Closed-loop bench
-----------------

Preset at the bottom of a band
   *Symptom:* at ff_cold the loop held the right count and a 24 ps jitter, but the lock flag
   never rose.
   *Cause:* the preset search took the first band, from the fastest, whose range held 1.0 GHz.
   At ff_cold the fastest band reaches 0.999 GHz at code 0, so the preset was code 0 and the
   integrator sat saturated at its bottom rail.
   *Fix:* of the bands that hold the target, the search keeps the one with the target nearest
   its mid-code, as the logic's band search will.
