Design notes
============

Failures met while building the IP, each with its cause and fix. Figures are from schematic
runs at tt unless a corner is named. The first cut's notes come first, then those of the second
cut, which brought two-sided injection, range over every crossing and the complete logic.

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

Second cut: range over every crossing
-------------------------------------

DAC reference dead at cold
   *Symptom:* at ss and tt at -40 C the DAC gave 0.1 to 0.3 uA, and the ring did not start at
   ss, 1.71 V and -40 C.
   *Cause:* the start-up device tied vp to vn and held a half-started state in which the
   start-up pull-down could not act.
   *Fix:* the start-up device feeds vn from vdd, and the pull-down is 4/0.5. The DAC now
   starts from its operating point and from a 1 us supply ramp at every point from -40 to
   125 C and 1.71 to 1.89 V.

Reference drift over temperature
   *Symptom:* the first mix of the weak-inversion PTAT core with a VGS/R branch drifted +17 %
   in frequency from -40 to 125 C at tt.
   *Cause:* at a fixed tail current this ring speeds up by about 5 % over that range, so the
   expected -10 % did not need cancelling.
   *Fix:* a slightly CTAT mix (2.125 : 2). Band 3 at code 128 drifts +0.01 to +2.3 % at every
   process.

Band overlap at ss_hot
   *Symptom:* 2.9 % overlap at ss_hot with the first enlarged bank.
   *Cause:* the DAC's span in frequency falls to 1.24 at ss_hot while the first band step
   grows with the MIM high.
   *Fix:* weight bias at 3.5 units (span 1.31 to 1.36) and a larger fixed capacitor. The least
   overlap is now 10.2 % at ss_hot and 8.9 % at ff with the passives high. The LSB is 0.12 %
   of f, not the 0.1 % of the plan, so the toggle line of the jitter budget grows by about
   15 %.

Supply sensitivity at ss and -40 C
   *Symptom:* 28.8 %/V.
   *Cause:* the tail cascode was in triode with the virtual ground at 0.30 V, the DAC failed
   to start in the +50 mV run, and the bench started the virtual ground 0.2 V off.
   *Fix:* a 192 um tail and cascode with a cascoded diode, the start-up fix above, and a
   5 ns settle from a 0.5 V start. Every measured point is now within 1.7 %/V.

Bench supply parameter in scratch decks
   *Symptom:* passive-crossing decks at 1.89 V ran at 1.71 V.
   *Cause:* signoff's decks set ``.param vdd`` after ``.endc``, so an edited copy kept it.
   *Fix:* the copies were remade with the supply parameter replaced, and run again.


Passive crossings
   The ring bench was run once outside CI at the crossings of passives against devices, with a
   scratch copy of signoff's ring deck whose corner header was replaced (ss with res and cap low,
   ff with res and cap high). Every band oscillates at every code.

   .. list-table::
      :header-rows: 1

      * - Point
        - f_min (GHz)
        - f_max (GHz)
        - Overlap (%)
        - Drift (%)
        - Supply (%/V)
        - vgnd (V)
      * - ss, passives low, 1.71 V, -40 C
        - 0.669
        - 1.883
        - 16.1
        - +0.95
        - 0.51
        - 0.32
      * - ss, passives low, 1.89 V, -40 C
        - 0.680
        - 1.931
        - 15.9
        - +0.32
        - 0.26
        - 0.49
      * - ff, passives high, 1.89 V, 27 C
        - 0.438
        - 1.500
        - 9.8
        - +1.44
        - 1.66
        - 0.81
      * - ff, passives high, 1.71 V, 125 C
        - 0.445
        - 1.462
        - 8.9
        - +1.88
        - 1.38
        - 0.74

   The frequency at band 3 and code 128 spreads 1.69x over the points run, against a coverage
   of 3.09x at tt, so the margin for extraction is about 22 %.

Second cut: tuning DAC segments
-------------------------------

Corner offset at the carries
   *Symptom:* with single 0.42 and 0.84 um low bits, ff_cold sat 0.18 LSB off at the carries
   and 3 of 30 mismatch samples exceeded 0.5 LSB.
   *Cause:* the kit scales a device's corner threshold shift with its total width, so a
   0.42 um device shifts 1.44 times as much as a segment.
   *Fix:* bits 0 and 1 are four and two stacked 1.68 um devices. The offset at ff_cold fell
   from 0.181 to 0.005 LSB.

Finger width out of the model bin
   *Symptom:* widening the stacks to 1.72 um made tt worse.
   *Cause:* 0.43 um fingers leave the 0.42 um model bin.
   *Fix:* every finger stays at 0.42 um.

Slow settling after a carry
   *Symptom:* the tail current stays outside half an LSB for 5.5 to 9.5 ns after 127 to 128.
   *Cause:* the switch gates' charge, about 0.3 to 0.4 fC each against 0.025 to 0.05 fC per
   LSB and ns, spreads out through the 0.5 pF on itune.
   *Fix:* none in the DAC. Narrower or wider dump cascodes, matched decoder delays and a
   capacitor on the cascode bias did not help. The loop model takes the measured settling
   time. The bench then loaded itune with the replica's tail gates directly, while the ring
   feeds them through the replica's RC filters. With the filters copied into the bench the
   step settles in 5.9 ns (tt), 7.8 ns (ss_hot) and 4.7 ns (ff_cold), within the 10 ns
   reference cycle.

Segment decoder in every transient
   *Symptom:* the ring bench took about three times as long once the DAC held its 4-to-15
   thermometer decoder.
   *Cause:* ngspice evaluates all 110 idle decoder transistors at every time point of every
   bench that holds the DAC.
   *Fix:* the decode moved into the logic, which drives fifteen segment lines through kit
   buffers. Each segment keeps one inverter for its steering pair.

Segment lines wrapped in the co-simulation
   *Symptom:* in the transistor loop the segment lines s3 to s15 carried the status bits.
   *Cause:* the vlnggen shim reads each output bit with a shift of a 32-bit integer, so bits
   from 32 up wrap onto lower bits.
   *Fix:* the co-simulation wrapper has two output ports, the 15 segment lines declared first,
   each under 32 bits. The instance still sees one 45-bit output vector.

Second cut: two-sided injection
-------------------------------

Switch weak on the late side
   *Symptom:* with the pulse former gated by the restored q1, β late was 0.58 and the move
   stopped growing past +18 ps of error.
   *Cause:* q1 lags ph1 by about 110 ps on its rise and 210 ps on its fall, so its high window
   cut the pulse off for a late ring.
   *Fix:* a series NMOS gated by ph1 itself, high from about -225 to +250 ps around the crossing.

β after the ring rework
   *Symptom:* 0.64 late and 0.54 early at tt with a 3 um switch.
   *Cause:* the ring's nodes became about twice as heavy with the range rework.
   *Fix:* the switch and its series device widened to 5 um.

Pulse kick
   *Symptom:* a pulse moved the ring up to 50 ps early within 1 ns, leaving 4.5 ps (ff_cold),
   13 ps (tt) and 23 ps (ss_hot) after 8 ns, even with the series device blocking the switch.
   *Cause:* when the replica fires, its ground and tail nodes jump 0.15 to 0.2 V, and the gate
   capacitance of its 96 um devices lifted itune by 11 mV and vcas by 33 mV.
   *Fix:* the replica's tail and cascode gates take itune and vcas through about 200 kohm of
   res_high_po and 0.5 pF each. A blocked pulse now moves the ring at most 2.6 ps.

β over temperature
   *Symptom:* β is 1.47 at ss, 1.71 V and -40 C and 0.47 at ff, 1.71 V and 125 C.
   *Cause:* the switch's drive follows device strength and temperature, while the ring's
   current is trimmed to frequency.
   *Fix:* none yet. Candidates are a switch current limited from the tail bias and a pulse
   width taken from the replica. With the three-input pulse gate of the third cut, β is 1.48
   and 1.37 at ss, 1.71 V and -40 C, and 0.58 and 0.56 at ff, 1.71 V and 125 C.

Detector zero over corners
   *Symptom:* the detector zero sat -92 ps from the injection zero at tt, flat over N and band,
   but -56 to -65 ps at ss_hot and -112 ps at ff_cold.
   *Cause:* the detector clock's delay is all logic and moves with the corner, while about
   74 ps of the injection path is the replica stage, whose delay follows the locked ring.
   *Fix:* pd_clk goes through a copy of the pulse-width chain and a MIM-loaded inverter, trimmed
   to balance ss_hot against ff_cold. The zero now sits -17.5 to -2.4 ps (tt), +27.9 to
   +40.9 ps (ss_hot) and -37.5 to -22.2 ps (ff_cold) from the injection zero, against 10 ps.
   No logic trim can do better, because a ps of the MIM-loaded delay at tt is 1.30 ps at
   ss_hot and 0.78 ps at ff_cold, and a plain inverter chain spreads more (1.47 and 0.70). The
   next step is to take pd_clk from the pulse former after the replica inside ring_osc.

Search windows of the zero bench
   *Symptom:* the zero run was voided once the ring's range grew.
   *Cause:* the slowest bands fell below 0.57 GHz, outside the measuring window, and ngspice
   kept a failed measure's old value.
   *Fix:* windows that hold down to about 0.4 GHz, and every measure is checked before use.

Inject and zero benches too slow for the loop
   *Symptom:* 2.3 to 2.8 CPU minutes for inject and 6 to 8 for zero a corner, both also run
   inside the loop bench.
   *Cause:* every run let the virtual ground settle for about 15 ns, and the zero bench ran
   every band end twice.
   *Fix:* each run starts with the virtual ground held at the level the previous run settled
   to, the move is read 3 ns after the edge once the kick was gone, band ends are found by
   halving, and searches use a 20 ps step (figure runs keep 10 ps, because 20 ps moved β by
   2.5 to 5 %). Inject now takes 68 to 81 s and zero 158 to 225 s a corner.

Second cut: control logic
-------------------------

Search blind to a target just past the rail
   *Symptom:* a target just past a band's top can read a right count below code 255, so the
   search never ends at the rail and the loop saturates and re-searches forever.
   *Cause:* one count is 1.6 %, about 16 codes.
   *Fix:* the first repeated saturation steps the band toward the rail before a fail is raised.

Tracking pushed a right code out of reach
   *Symptom:* after the fine step the code was right, yet it ran down 11 codes and the loop
   locked falsely 1 % off.
   *Cause:* the coarse 1 LSB decisions during pull-in from the transfer's weak far region read
   the starting side as a frequency error.
   *Fix:* tracking runs at the fine gain only.

Lock flag up through slips
   *Symptom:* the flag stayed up while the output slipped.
   *Cause:* each window was judged alone at 64 ± 1.
   *Fix:* after lock the count errors of later windows are summed.

Near-miss override never failed
   *Symptom:* fail never rose for an override just short of N.
   *Cause:* each lock cleared the repeated-saturation state.
   *Fix:* a lock no longer clears it.

Second cut: loop model and logic bench
--------------------------------------

Divider slip lost in the model
   *Symptom:* a one-edge slip did nothing when the count stood at N - 1.
   *Cause:* the counter ran past N and still fired on the same edge.
   *Fix:* the count is taken modulo N.

Edge counts of 9 and 11 in the model
   *Symptom:* a locked run read 9 and 11 output edges in alternate reference cycles.
   *Cause:* a locked edge sits on the reference edge and fell into either cycle.
   *Fix:* each cycle owns its edges from half a slot before its reference edge.

Acquisition after the count search
   *Symptom:* with the measured tt blocks the model never locked after the band and DAC
   search, except at N = 11.
   *Cause:* a 64-cycle count resolves 1.6 %, and the search left the ring about 1 % off,
   while one pulse moves the ring by at most 37 ps early and 47 ps late, about 0.4 % of a
   reference cycle. The ring slips and the detector's decisions average out.
   *Fix:* the DAC search stops at 8-code steps, and a fine step with injection off counts the
   detector's beats against the free-running ring at the picked code and 12 codes either side.
   One 64-cycle window then resolves 0.06 to 0.1 %, and the code lands within one LSB. Cold
   start locks at N = 8 to 12 from 8 starting phases in at most 8.84 us at tt (model).

Supply-step recovery never settled
   *Symptom:* the model stopped with "never recovered" on the 20 mV supply step.
   *Cause:* recovery was an 8-cycle mean within 5 ps of the mean before the step, and the step
   moves the mean of the 10-cycle toggle by 4.6 ps for good.
   *Fix:* the running mean over a whole number of toggle periods, at least 32 cycles, within
   5 ps of its own final value.

Second cut: closed-loop bench
-----------------------------

Closed loop too slow on a 2 GHz host
   *Symptom:* the 160-cycle closed loop took 15 to 18 CPU minutes a corner on one host and
   did not finish in 40 minutes on a 2 GHz Xeon.
   *Cause:* about 15 CPU seconds a reference cycle on that host (12 000 time points and 40 000
   iterations for 60 ns, three quarters of it in device evaluation), so the 64 cycles that the
   lock flag needs alone take 16 minutes, before presets, mismatch runs and the step.
   *Fix:* the two runs that the specification allows in its place. The settling run is the
   loop model, fitted to the block benches at that corner. Short transistor runs start in lock
   at the preset code, show the count and the correction, take the 50 ps reference step, and
   look for the two codes that tracking toggles between. Six 2 ns reference edges carry the
   logic through its start-up. The bench still takes 25 to 35 CPU minutes a corner here.

Detector mismatch runs
   *Symptom:* 30 samples of the detector deck took 22 CPU minutes.
   *Cause:* twelve 12.4 ns transients at a 2 ps step for each sample.
   *Fix:* the retiming edges 1.5 ns apart, a 5 ps step (0.02 ps change in the offset), and
   the ten halving steps stop once the latch has decided. One sample now takes about 5 s.

Transistor runs that never captured
   *Symptom:* at ss_hot and ff_cold the first transistor runs drifted 33 ps or more every
   reference cycle from the first pulse on, the step made it worse, and the count failed.
   *Cause:* the runs started from the ring's free-running phase, which mostly lands where the
   series device keeps the switch open, so the ring drifts at its detuning until it reaches
   the switch's window. The free-running ring itself was within 0.3 % of the ring table.
   *Fix:* every run starts in lock. A short run up to the first pulse gives the ring's q0
   edges, and the reference is shifted so that the first pulse finds the ring at the inject
   bench's zero phase plus the chosen error. At tt run A then starts 21 ps late against the
   30 ps asked, holds within 3.5 ps and takes the step as -55, -13 and -6 ps.

Second restoring zero in the model
   *Symptom:* the model refused the tt transfer with two restoring zeros, while the inject
   bench counted one.
   *Cause:* a move of -0.6 ps then +1.5 ps far from the crossing, where the switch never
   closes, read as a second zero.
   *Fix:* the model ignores moves under 2 ps, as the inject bench does.

Divider bench window at the slowest band
   *Symptom:* the divider bench failed at ss_hot with every count right.
   *Cause:* the wider range puts the slowest band at 0.41 GHz at ss_hot, so 160 ns held only
   three divided periods at N = 12 against the four the bench asks for.
   *Fix:* the slowest-band runs last 220 ns.

Detector decisions in the closed loop
   *Symptom:* in the transistor runs at tt and ff_cold the detector read late in every judged
   cycle on every code tried, even with the ring running 45 ps (tt) and up to 300 ps (ff_cold)
   early within the cycle, while the zero bench puts its zero within 18 and 38 ps of the
   injection's zero.
   *Cause:* the detector's polarity. Its sense amplifier was built for a rising q2, as in the
   first cut, where the pulse pulled ph0 to the virtual ground. The two-sided switch acts where
   ph2 falls, so q2 fell at the zero and the latch read a late ring as early. A trace of the
   tt deck showed late = 1 with q2 already below the threshold at pd_clk. The zero bench
   judges the split's zero, whatever its sign, and the detector bench drove a rising d, so
   neither saw it, and run A still locked because tracking moves a code only every 16
   decisions.
   *Fix:* the detector now compares ph2 with ph0 (next note). Two single-ended fixes were run
   first. A falling q2 on the same sense amplifier, with the latch outputs swapped, resolved in
   up to 0.8 ns at ss_hot and its mismatch offset rose from 0.6 to 3.2 ps (one sigma). A third
   restorer inverter, so that q2 rose at the zero, moved the detector zero by about 90 ps, and
   the pd_clk MIM that brought it back spread it over corners (next note).

Detector zero over corners, third cut
   *Symptom:* with q2 rising and the pd_clk MIM at 24 um, the detector zero sat -21.8 to
   -4.1 ps (tt), +46.0 to +59.3 ps (ss_hot) and -53.2 to -35.5 ps (ff_cold) from the injection
   zero.
   *Cause:* the detector clock had to trail the centre of the switch's gate pulse by about
   135 ps at every corner (123 to 139 ps at the fastest band and N = 8), a delay set by the
   ring's waveform and the restorers, while the pd_clk chain is all gates. Taking pd_clk from
   the replica's output through a 160 ps gate chain gave +13 to +44 ps at tt, and +99 to
   +110 ps (ss_hot) and -10 to -3 ps (ff_cold) at N = 8, where those runs were stopped.
   *Fix:* the sense amplifier compares ph2 with ph0, the two nodes that the switch joins, so
   its zero is where they cross and it needs no threshold or restorer. Its clock is a copy of
   the switch gate, formed from the replica's output by a copy of the pulse gate, and the
   pulse gate takes inj_en after the replica, which now fires on every reference edge. The
   zero bench showed the injection zero where the nodes cross near the gate's rising edge,
   not at the pulse's centre: with pd_clk 50 ps after the centre the offset was +100 to
   +113 ps at N = 8. The
   detector zero now sits -17.7 to +16.5 ps (tt), -9.1 to +26.2 ps (ss_hot) and -25.9 to
   -16.1 ps (ff_cold) from the injection zero. Most of what is left is over N: at tt and
   ss_hot the zero at N = 8 sits 19 to 35 ps later than at N = 12, a term that scales with
   the stage delay and that no gate delay removes. The three-input pulse gate narrowed the pulse from 99 to
   85 ps at tt, so its stack was widened 1.25 times, which gives 109 ps.

Ring NMOS narrowed by an edit slip
   *Symptom:* reading the change back showed the ring's NMOS at 7.5 um instead of 9 um.
   *Cause:* a search-and-replace that widened the pulse gate's enable device from 6 to
   7.5 um matched the ring NMOS lines too, which carried the same sizes as the 9 um trial.
   Every figure of the third cut, the crossings and the clean-clone runs was measured with
   7.5 um: the ring still starts at ss, 1.71 V and -40 C (0.385 to 1.249 GHz), and the range
   holds at every corner.
   *Fix:* the 7.5 um ring was kept, because it is the one measured, and its comments were made
   true. The replica stage's NMOS stayed at 4.5 um, so it is now 0.6 of a ring NMOS instead
   of half; rescaling it moves the detector zero and needs the zero and loop benches again.

Toggle codes away from the model's
   *Symptom:* with the third-cut detector, the transistor runs at tt read early on codes 139
   down to 136, although the free runs at those codes show the ring from 0.2 ps fast to
   1.2 ps slow a period, and the model put the toggle at 141. In the clean-clone CI run the
   toggles were codes 134 and 133 (tt), 188 and 187 (ss_hot) and 102 and 103 (ff_cold), four
   to six codes below the model's, and the deterministic jitter on transistors was 50.2, 50.4
   and 28.8 ps.
   *Cause:* the ring slowed while the detector evaluated (next note). A first guess, that the
   falling reference edge delays the ring, did not hold: reading the inject bench's move at
   8 ns instead of 3 ns, after that edge, moved its zero by under 2 ps at every corner.
   *Fix:* see the next note.

Ring slowed while the detector evaluates
   *Symptom:* the ring's period in the transistor runs alternated within every reference
   cycle, 1002 to 1004 ps while the reference was high and 996 to 998 ps while it was low
   (tt, code 138). This left 12 to 15 ps pp of time-interval error even at the best code.
   *Cause:* pd_clk followed the replica's output and stayed high for the whole high half of
   the reference. The StrongARM's input pair then conducts, and its channel charge loads ph0
   and ph2, which slowed the ring by 0.35 % in that half. The inject bench carries fixed caps
   in place of the detector's inputs, so it did not see this at all.
   *Fix:* pd_clk now falls two stages after the switch gate, because the copy of the pulse gate
   takes a delayed dly3 in place of its held-on input, so the detector evaluates for about
   150 ps a cycle. In scratch runs of the loop decks the ring's period is flat to 0.5 ps after
   the pulse's own two periods, and the least time-interval error over the codes fell to 7 ps
   (tt), 9 ps (ss_hot) and 8 to 18 ps (ff_cold).

Detector decisions tied to the switch
   *Symptom:* with the short pd_clk, scratch loop decks at fixed codes put the detector's
   change of decision 1.5 to 2 codes below the code where the ring's mean period is exactly
   1000 ps (134.4 at tt, 187.6 at ss_hot, 101.4 at ff_cold, scratch free runs). The loop
   bench then found the toggle at codes 129 and 128 (tt), 181 and 182 (ss_hot) and 97 and 98
   (ff_cold), 4 to 6 codes below, and 71.1, 81.3 and 41.6 ps of deterministic jitter.
   *Cause:* pd_clk and the switch gate rose together (pd_clk 2.3 ps after the gate at tt),
   and the sense amplifier resolves in 40 to 90 ps, after the switch has pulled ph2 and ph0
   together. The decision then follows what is left across the switch, not the ring's phase
   at pd_clk. These were tried in scratch loop runs and zero benches, none kept:

   - Removing the 4.5 fF trim on pd_clk and adding 4.5 fF on the pulse gate's output moved
     the switch by 5 to 6 ps each. The decision moved with the switch.
   - Two inverters ahead of the switch path put pd_clk about 80 ps ahead. The detector then
     read the ring before the crossing, so it read late on every code at every corner, and the
     zero bench gave -73 to -116 ps.
   - An input pair of 2.4 against 2 um moved the zero bench's zero 9 to 13 ps early at tt, but
     the loop read early down to code 132, a code further from the balance. The opposite
     ratio left the loop where it was.

   *Fix:* pd_clk's copy of the pulse gate takes its own copy of the replica's restorer, which
   drives nothing else, so pd_clk rises ahead of the switch gate. Loop bench runs (schematic,
   one run a corner, ``signoff sim ... loop``) over the size of that copy:

   .. list-table::
      :header-rows: 1

      * - Restorer copy (n / p, um)
        - pd_clk ahead of the gate, tt / ss_hot / ff_cold (ps)
        - Toggle codes, tt / ss_hot / ff_cold
        - Deterministic jitter, tt / ss_hot / ff_cold (ps)
      * - none (shares repup)
        - -2.3 / - / -
        - 129-128 / 181-182 / 97-98
        - 71.1 / 81.3 / 41.6
      * - 0.84 / 3, kept
        - 28.3 / 34.7 / 22.8
        - 132-131 / 184-185 / 103-102
        - 31.2 / 36.5 / 23.9
      * - 1.26 / 4.5
        - 43.9 / - / -
        - 136-135 / 189-190 / 105-104
        - 25.4 / 30.2 / 44.0
      * - 1.68 / 6
        - 53.4 / 64.1 / 45.5
        - 137-136 / 190-189 / 105-104
        - 34.4 / 30.6 / 44.0

   A stronger pd_clk inverter (8 / 16 um) on the 0.84 / 3 copy gave 14.5 ps at tt, less lead,
   since it loads the copy's output; its loop runs were stopped. The lead that centres ss_hot
   overshoots ff_cold, where the sense amplifier resolves faster, so no single size meets the
   30 ps at every corner; 0.84 / 3 has the least worst case. The zero bench, which reads one
   pulse on a free-running ring, puts this detector zero -12 to -44 ps from the injection
   zero at the three corners, against -15 to +32 ps for the copy without lead, so the zero
   bench does not predict the loop's balance. Lead figures come from a 8 ns scratch deck at
   band 5, code 134 (band 6, code 187 at ss_hot; band 3, code 101 at ff_cold), pd_clk and the
   gate at half supply.

Third cut: loop model and planted faults
----------------------------------------

Missed lock ended the model
   *Symptom:* a planted circuit fault that broke the cold start ended ``merilo_model`` with
   exit 1, and the blocks bench with an error, so the fault's run gave no figure at all.
   *Cause:* the model treated a cold start that never settled, and a supply step or a loop
   run with no settled lock, as errors of the run.
   *Fix:* a cold start still out of lock at the end of its 40 us run reads 40 us and is
   counted in ``cold_start_missed``. A run that finds no settled lock leaves its figures out,
   the blocks bench names each missing figure, and the row fails as missing.

Planted detector-clock fault against the new pd_clk
   *Symptom:* the planted pd_clk fault (its driving PMOS at 0.8 um) ended the zero bench
   with an error once pd_clk fell two stages after the switch gate.
   *Cause:* not traced further: the split moved outside the interval the bench searches,
   and a fault that stops a block bench is no catch.
   *Fix:* the planted fault is now the held-on NMOS of pd_clk's gate copy, narrowed from
   7.5 um. Blocks runs (``signoff sim ... blocks``) on the copy with pd_clk's own restorer:

   .. list-table::
      :header-rows: 1

      * - Width (um)
        - Corner
        - Detector zero from the injection zero (ps)
        - Model cold starts out of lock
      * - 0.75
        - tt
        - +17 to +43
        - 0 of 40, no catch
      * - 0.42
        - tt / ss_hot / ff_cold
        - +69 to +97 / zero bench stopped / +37 to +43
        - 40 / none, a crash / 40
      * - 0.5, kept
        - tt / ss_hot / ff_cold
        - +53 to +81 / +83 to +116 / +26 to +30
        - 40 / 40 / 0 of 40

   At 0.42 um the zero bench found no split of the sense amplifier at ss_hot and stopped,
   and a crash is no catch. The input pair at 8 against 2 um was tried as well: it moved the
   zero bench's zero by under 5 ps at ff_cold and about 40 ps at ss_hot (first band run), and
   its runs were stopped there.

Model's settling run slipped at tt
   *Symptom:* with the short pd_clk, the loop bench at tt gave ``locked = 0`` and a model
   step error of 851 %: the model's settling run slipped cycles (995.8 ps of jitter) while
   transistor run A held and took the step.
   *Cause:* the settling run started at run A's code, which carries the free run's offset of
   -7 codes, since the ring in the whole IP runs faster than the ring bench's table. The
   model's ring is that table, so it started about 75 ps a cycle from its own balance, more
   than one pulse pulls back.
   *Fix:* the settling run starts at the preset code, without the offset. Rerun on the same
   block runs at tt, the model locked and gave -51.4, -13.3 and -7.6 ps against the
   transistors' -50.2, -6.7 and -0.3 ps.

Third cut: the ring cell, the lock judgement and CI time
--------------------------------------------------------

Ring cell before the layout
   The replica stage, the pulse former and the detector clock moved from ``ring_osc`` to
   ``pulse_gen``, so ``ring_osc`` holds only what is drawn: the ring, its tail and bias, the
   band bank, the injection switch with its idle copies, the decaps, the restorers and the
   detector's load copy. ``ring_osc`` exports vcas for the replica's tail filter, and the
   switch gate now crosses the block boundary. The replica and the pulse former stay
   schematic in ``pulse_gen``, and their devices stay matched to the ring's by size: the
   replica's tail and cascode are half of the ring's, its NMOS 0.6 and its PMOS half of a ring
   stage's, its fixed cap, band caps and band switches half of the ring's. A change to the
   ring's devices must be repeated in ``pulse_gen`` by hand, and once the ring is extracted
   the replica no longer follows the ring's wiring, so the pulse and zero benches must be
   rerun on the extracted ring.

   We checked the move at tt with the flattened netlists and four benches. The whole IP
   flattens to the same devices, sizes, caps and connections, except that the pulse wire's
   5 fF is now named inside ``pulse_gen``. The inject and zero benches print every figure
   unchanged. The pulse bench moved by 0.04 ps (width 113.97 to 113.93 ps), and the old
   circuit run in the new element order gives exactly the new figures, so that is solver
   arithmetic. The ring bench used to hold the pulse node low through 100 ohm. It now
   instantiates ``pulse_gen`` with the reference held low, whose driver holds the node, and
   its figures moved by at most 3e-6 relative (band overlap 13.4988 to 13.4998 %).

First error read after the pulse
   *Symptom:* asking run A for 16 ps more starting error moved its measured first error by
   only 5.3 ps at tt, so three runs came no nearer the asked 30 ps than 24.6 ps.
   *Cause:* the error was read at the output edge on the reference grid, which the first
   pulse has already partly corrected, and against the grid of the window's median edge. A
   detuned ring settles with its pre-injection error off that grid (28 ps at tt, code 137).
   *Fix:* every error of the loop measurement is the pre-injection error (the last output
   edge before the reference edge), taken from its mean over the judged window, where the
   run has settled. The first error then follows the aim one for one, and one correction
   brings it within 5 ps (40.8 then 32.6 ps at tt).

Model step response against a toggling mean
   *Symptom:* the model against transistors on the 50 ps step read 19.6 % at tt, 30.3 % at
   ss_hot and 24.9 % at ff_cold.
   *Cause:* the model's loop toggles its code, and its response was taken against its mean
   over 64 toggling cycles, while a transistor run holds one code. At ss_hot run A also still
   carried a decaying transient in its judged window.
   *Fix:* the model's response is the difference of two runs from the same start, one with
   the step and one without. Run A is judged over edges 11 to 13, because one pulse leaves
   0.36 of the error at ss_hot and edge 10 was still 3.9 ps off, and the step comes at
   edge 15. The step is compared only when the window lies within 2 ps of its mean.

Lock judged without the toggle pair
   *Symptom:* a copy with ph2 and ph0 swapped at the detector still met ``lock_typical``.
   *Cause:* tracking moves one code in 8 to 16 decisions, so no transistor run moves the
   code, and ``locked`` did not need the toggle pair.
   *Fix:* ``locked`` needs a code reading late next to the code above it reading early. The
   swapped copy, run once outside CI through ``signoff sim signoff/merilo.toml loop --corner
   tt`` on the bench as it now stands, read late on every code from 136 to 144 and gave
   ``locked = 0``.

Serial block runs in the loop bench
   *Symptom:* the loop bench was one serial chain, 42 to 46 CPU minutes a corner on a 2 GHz
   host, and the planted detector-clock fault reran the blocks bench at every corner.
   *Fix:* ``benches/loop.sh`` runs its ngspice decks on four workers, one folder and one
   thread each. Runs B try neighbouring codes side by side with run A, the detector's
   mismatch seeds run only in the loop bench, and the injection and detector rows read the
   blocks bench, so the standalone inject and zero decks do not run in sign-off. On this
   8-core host ``signoff run`` of the revision before took 14.3 minutes of wall time, with
   the loop bench alone 5.8 minutes at tt. A whole ``.ci/run`` on a clean clone now takes
   5.4 minutes, and the loop bench 3.2 to 3.5 minutes a corner inside it.

Ring supply sensitivity read before the bias settled
   *Symptom:* the ring bench read 0.36 %/V at tt, 0.93 at ss_hot and -0.56 at ff_cold, from
   four periods at ±50 mV, about ten times coarser than the figure.
   *Cause:* each supply started from its own operating point. The cascode bias took 15 to
   25 ns to recover from the start, and the bottom plates of the band caps that are off
   float, so their charge depends on how the ring started. Separate starts moved the figure
   by up to 0.17 %/V at tt.
   *Fix:* two runs identical up to a ±50 mV step of vddr at 5 ns, each period a
   least-squares fit over 20 q1 rises from 30 ns at a fixed 10 ps step. The bench prints
   the difference of fits to the two halves of the window as the resolution.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Before (%/V)
        - After (%/V)
        - Resolution (%/V)
      * - tt
        - 0.363
        - 0.845
        - 0.0034
      * - ss_hot
        - 0.927
        - 0.580
        - 0.022
      * - ff_cold
        - -0.559
        - 0.634
        - 0.018
      * - ss, 1.71 V, -40 C
        - -0.225
        - -0.281
        - 0.0069
      * - ff, 1.71 V, 125 C
        - 0.504
        - 0.865
        - 0.0013

   The sign changes only at ss and -40 C. The resolution covers the measurement, not the
   start: the floating plates' equilibrium over microseconds was not simulated.

Supply paths that bypass the ring's frequency
   *Symptom:* the model put vddr on the ring's frequency only.
   *Cause:* the replica stage's PMOS is on vddr, so the switch gate moves against the
   reference edge. The restorers are on vdd while ph0's swing follows vddr, so q0 moves
   against the injection crossing. Injection pulls neither back.
   *Fix:* the inject bench measures both from two runs at vddr ± 50 mV: the gate +52, +59
   and +64 ps/V and the restorer -253, -244 and -272 ps/V at tt, ss_hot and ff_cold (positive
   when the edge is later at the higher vddr). The model shifts the injection and the
   detector by the first and the output by the second. At tt a +20 mV step then moves the
   settled output by -6.1 ps in the model (-2.1 ps without these terms), and the
   supply-induced jitter is 2.65 ps pp (0.66 ps without). The loop bench's transistor run
   with the same step is printed beside the model's figure.

Slow first firing of the replica
   *Symptom:* at tt, pd_clk rose 12 ps later on a run's first reference edge than on later
   ones.
   *Cause:* the replica's band plates that are off float, and its first fall drives them
   below vss until the off switch clamps them.
   *Fix:* none in the design yet. The inject bench's supply section reads the gate on the
   second edge. Every pulse run of the inject bench is still a first firing, so its transfer
   and zero carry this offset.

Phase kick on a fast vddr step
   *Symptom:* beyond the settled sensitivity, the ring's phase moved about 3 ps per mV of
   step within 4 ns of a vddr step.
   *Cause:* vgnd follows vddr through its decap with a time constant of 1 to 2 ns, so the
   ring's own supply (vddr - vgnd) steps for that time.
   *Fix:* none yet. The model's supply steps do not carry this kick. The settled move that
   the loop bench compares skips the eight edges after the step.

Model's supply step against transistors
   *Symptom:* the loop bench's two transistor runs at one code, with and without +20 mV on
   vddr, put the output 10.9 ps (tt), 14.0 ps (ss_hot) and 6.2 ps (ff_cold) earlier nine to
   twelve edges after the step, against 6.0, 0.2 and 6.2 ps in the model with the gate and
   restorer terms.
   *Cause:* the model left out the move of the injection's neutral point against the ring's
   crossing. Locked at a fixed code, the inject bench's crossing moves -314 ps/V (tt), -570
   (ss_hot) and -13 (ff_cold), where the gate and the ring's frequency predict about -47, -60
   and +8 ps/V.
   *Fix:* the inject bench locks the ring at its own band and code on every 10 ns edge and
   reads the crossing's move between two runs from one start, with and without the step,
   over the 9th to 12th edges after it. The model's pulse term is that move less its own
   ring term, the change of the settled error at the bench's frequency. The gate term is
   still printed as a cross-check. On the same block runs the model then reads -11.3 ps
   (tt), -11.4 ps (ss_hot) and -6.6 ps (ff_cold). At ss_hot the model's own settled move is
   -15.2 ps, so it approaches it more slowly than the transistors do, which was not traced.
   The supply-induced jitter rises to 5.3, 7.2 and 3.0 ps pp. The inject bench's CPU time
   grew by about 15 s a corner.

Lost detector decisions near the zero
   *Symptom:* the zero bench's polarity runs found no decision at ss_hot, N = 8, with the
   ring 30 ps late. Scratch sweeps of the ring's shift lost decisions around the zero at
   every corner (tt -10 to +5 ps, ss_hot +10 to +40 ps, ff_cold -20 ps at N = 8) and every
   early ring from -60 to +15 ps at ss, 1.71 V, -40 C. At ff, 1.71 V, 125 C a ring 30 ps
   early read late at N = 8 and 12.
   *Cause:* the sense amplifier regenerates only through its input pair. Near the zero ph2
   falls to the ring's low level during the evaluation and turns xinp off, so late_b stalls
   at 0.6 to 0.75 V while xpn holds early_b near 1.5 V, or both stall between 0.7 and
   0.9 V. The minimum sense inverters then pulled set_b or reset_b low late and briefly,
   often after pd_clk fell, and the SR latch with 0.42 um pull-ups did not flip on 60 ps of
   set_b low at ss_hot. In the loop a lost decision repeats the last one, which biased
   tracking.
   *Fix:* a second latch reads late_b and early_b, regenerates from its own supply, opens
   its feet when pd_clk falls and stays powered for 0.3 to 0.55 ns after it, so a near
   balance still resolves. The set and reset drivers switch at 0.83 to 0.95 V, the SR
   latch devices are 1.68 um, and late_b and early_b carry 3 fF. Scratch sweeps from -60 to
   +60 ps now write a decision at every 5 ps step and change sign once:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sign change, N = 8 (ps)
        - Sign change, N = 12 (ps)
      * - tt
        - +5 to +10
        - -15 to -10
      * - ss_hot
        - +15 to +20
        - -10 to -5
      * - ff_cold
        - -15 to -10
        - -20 to -15
      * - ss, 1.71 V, -40 C
        - -5 to 0
        - -25 to -20
      * - ff, 1.71 V, 125 C
        - -20 to -15
        - -25 to -20

   The zero bench gives ``polarity_ok = 1`` at tt, ss_hot, ff_cold and both crossings, and
   its split offset fell from 38.5, 37.9 and 44.3 ps to 24.2, 20.9 and 33.2 ps, still above
   the 10 ps row. In loop bench runs at each corner on the new detector, outside CI, the
   toggle moved to 133 and 134 at tt (balance 134.4), 186 and 187 at ss_hot and 101 and 102
   at ff_cold, and the deterministic jitter fell from 31.2, 36.5 and 23.9 ps to 14.4, 23.9
   and 15.6 ps. The detector's clk load makes pd_clk rise 4 to 6 ps later. At ss,
   1.71 V, -40 C and N = 8 a band about 0.5 ps wide at the zero still resolves too late
   and is lost. The detector bench's mismatch spread at ss_hot grew from a sigma of 2.5 to
   3.4 ps (worst deviation 4.9 to 9.4 ps) and splits in two, because near a balance the
   decision lands 0.4 to 0.5 ns after clk, close to the bench's read, and the SR latch
   starts from whichever state the DC solution picks. tt and ff_cold moved by under 1 ps.

Planted detector-clock fault against the sense latch
   *Symptom:* with the sense latch, the planted pd_clk fault at 0.5 um stopped the zero
   bench at ss_hot (no split at N = 8, fast band), so the blocks bench gave no cold-start
   figure there and the fault's run counted as no catch, although 40 cold starts missed at
   tt and 9 at ff_cold.
   *Cause:* the latch resolves decisions that the old amplifier lost, and the fault's late
   pd_clk now leaves the split outside the interval that the zero bench searches at ss_hot.
   *Fix:* the planted width is 0.6 um. Blocks runs (``signoff sim ... blocks``) with the
   patch at each corner:

   .. list-table::
      :header-rows: 1

      * - Width (um)
        - Detector zero from the injection zero, worst (ps), tt / ss_hot / ff_cold
        - Model cold starts out of lock, tt / ss_hot / ff_cold
      * - 0.5
        - 103 / zero bench stopped / 53
        - 40 / none, a stop / 9
      * - 0.6, kept
        - 87 / 122 / 36
        - 38 / 40 / 0
      * - 0.8
        - 62 / 91 / 13
        - 5 / 0, lock time 39.9 us / 0

Fourth cut: the ring's layout
-----------------------------

``layout/ring_osc.py`` draws ``ring_osc`` with gdstk: three equal slices of 14.6 um, each an
inverter with its injection pair, restorer and band bank, with the tail and bias to their left
and the three MIM decaps beside the bias. The ring nodes run on three met3 tracks of equal
length through the slices. Every check below was run with ``signoff run signoff/ring_osc.toml``
(Magic and KLayout DRC, netgen LVS, Magic's capacitance extraction) or ``signoff sim`` on the
configurations named; figures come from the extracted ring unless marked schematic.

DRC rules met while drawing
   .. list-table::
      :header-rows: 1

      * - Rule
        - Where
        - Fix
      * - met3.2, 0.3 um
        - notches between 0.5 um via2 pads on a 0.4 um met3 track
        - tracks as wide as the pad, 0.5 um
      * - met2.2, 0.14 um
        - the same notch on 0.3 um met2 stubs; the vcas stub under the pref wire
        - met2 stubs 0.37 um; the vcas stub ends flush at its via
      * - capm.11, 1.34 um
        - a MIM's plate 1.26 um from the next band row's bottom plate
        - band rows 3.4 um apart
      * - LU.2, 15 um
        - the cascodes 13 to 27 um above the substrate tap
        - a tap column beside them
      * - ct.4 (KLayout only)
        - mcon rows on the taps longer than their li
        - li spans the mcon row

   LVS matched on the first extraction; the layout fault below is the check that it can miss.

Estimated wire loads out, extracted wiring in
   The schematic's estimated wire caps (1 to 20 fF a node) left ``ring_osc``, so LVS compares
   devices only. The first extraction, with a vss shield beside each ring track and slices
   23.2 um wide (set by the 17.33 um 4C capacitor), gave 34.2, 35.7 and 34.9 fF of wiring on
   ph0, ph1 and ph2 (14.8 to 15.6 fF of it to vss) against the 5 fF estimate. The shields added
   4 fF a node and left the same 1.5 fF between ph1 and the others as the unshielded tracks,
   so they were dropped and the tracks spaced 1.8 um apart. The 4C capacitor became two 2C
   plates on one switch, which brought the slice to 14.6 um and the tracks to 39 um. The
   drawn ring now carries 28.7, 30.3 and 29.2 fF of wiring a node; ph1 also carries the
   detector's load copy and its stub.

Frequency shift on extraction
   *Symptom:* the first extracted ring ran from 0.428 to 1.138 GHz at tt, against 0.505 to
   1.492 GHz on the schematic (0.85 and 0.76 of it), so the top band missed 1.2 GHz at ss_hot
   and at ss, 1.71 V and -40 C by about 17 %.
   *Cause:* 30 fF of wiring a node where the schematic carried 5 fF, on a current-starved
   ring whose frequency goes as tail current over node charge.
   *Fix:* the fixed caps xfix0 to xfix2 (2.75 um square, about 16 fF a node), kept for this
   trim, were removed (0.471 to 1.380 GHz at tt), and the tail and its cascode went from 192
   to 216 um, a 13.5x mirror. Ring bench on the extracted ring (``signoff sim
   signoff/ring_osc.toml ring``, and ``--at`` for the crossings), before the switch resize:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Lowest (GHz)
        - Highest (GHz)
        - Least overlap (%)
      * - tt
        - 0.519
        - 1.508
        - 14.1
      * - ss_hot
        - 0.423
        - 1.314
        - 10.6
      * - ff_cold
        - 0.667
        - 1.793
        - 16.9
      * - ss, 1.71 V, -40 C
        - 0.401
        - 1.305
        - 12.5
      * - ff, 1.71 V, 125 C
        - 0.695
        - 1.778
        - 14.8

Ring supply sensitivity on the extracted ring
   *Symptom:* the ring bench read -0.253 %/V at ss_hot with a resolution of 0.076 %/V, only
   3.3 times finer than the figure, where ten times is asked.
   *Cause:* after the +-50 mV vddr step the cascode bias recovers more slowly on the extracted
   ring, so the two halves of the fitting window, from 30 ns on, still differed.
   *Fix:* the window starts at 60 ns: -0.220 %/V with a resolution of 0.0023 %/V at ss_hot,
   and 22 and 134 times finer than the figure at tt and ff_cold (ring bench, ``signoff sim
   signoff/ring_osc.toml ring``). 40 rises from 60 ns gave -0.224 %/V at ss_hot.

   The bands and the DAC stay where they were: the loop bench's preset for 1.0 GHz is band 5,
   code 116 at tt, band 6, code 124 at ss_hot and band 3, code 125 at ff_cold, near mid-code
   at every corner, and the DAC spans 1.32 to 1.34 of a band.

Injection β on the extracted ring
   *Symptom:* with the 5 um switch, β was 0.98 and 0.92 at tt, 0.77 and 0.77 at ss_hot and
   1.154 and 1.018 at ff_cold, 4 % from the 1.2 limit (blocks bench, ``signoff sim
   signoff/merilo.toml blocks``); on the schematic ring it had been 1.186 there.
   *Cause:* the switch's pull follows device strength, while the ring current is trimmed to
   frequency, so β spreads 1.5 times from ss_hot to ff_cold.
   *Fix:* the switch, its series device and the idle copies went to 4.2 um: β 0.70 to 1.05.
   The loop bench then gave 30.3 ps of deterministic jitter at ss_hot, since a weaker pull
   leaves more of each code step's drift, so the switch went back up to 4.6 um: β 0.73 to
   1.10, and 17.0 to 28.7 ps of jitter (loop bench at the three corners). The jitter figure
   still comes from runs at fixed codes, and its margin at ss_hot is small.

Replica stage after extraction
   The replica in ``pulse_gen`` stays schematic and is sized to half a ring stage. Its tail
   and cascode went to 108 um, half of the new tail, and its fixed cap from 1.9 to 2.2 um
   square, so that with its 3 fF estimate it stands for half of a ring node's extracted
   wiring. Run together with the 4.6 um switch, the detector zero moved from 20.9 to 21.1 ps
   at tt and polarity held; the replica's NMOS stays at 0.6 of a ring NMOS (pending list).

Crossings on the extracted ring
   Loop bench once outside CI (``signoff sim signoff/merilo.toml loop --corner ss_hot --at
   temp=-40`` and ``--corner ff_cold --at temp=125 --at vdd=1.71``):

   .. list-table::
      :header-rows: 1

      * - Point
        - β late / early
        - Detector zero (ps)
        - Polarity
        - Locked
        - Jitter (ps pp)
        - Model step error (%)
      * - ss, 1.71 V, -40 C
        - 1.35 / 1.32
        - 29.0
        - 1
        - 1
        - 30.0
        - 10.6
      * - ff, 1.71 V, 125 C
        - 0.57 / 0.55
        - 40.0
        - 1
        - 1
        - 28.7
        - not compared (run A's window spread 2.1 ps)

   β at ss and -40 C is still above 1.2 (1.47 on the schematic ring) and stays pending.

Layout fault
   ``tests/faults/layout_band_via_missing.patch`` leaves out the via stack between the 2C band
   switch's drain and its capacitor's bottom plate on the ph1 slice. ``signoff run
   signoff/ring_osc.toml`` catches it in LVS.

Bench time-outs on a two-core host
   *Symptom:* the previous revision's CI ended with a failed spec check after 1040 s on the
   CI host, and the part of its output on record does not name the failing row.
   *Cause:* not found. A clean clone of that revision run here under ``taskset -c 0,1`` ended
   ``SIGNOFF OPEN`` with every row as on eight cores; its loop bench took 6 to 6.5 minutes a
   corner against 12 ``minutes``, and its closest row was β at ff_cold, 1.186 against 1.2.
   *Fix:* none that is certain. β at ff_cold now has 0.10 of margin, and ``minutes`` is about
   three times each bench's time on two cores (loop 24, blocks 8), so a slower two-core host
   does not time out.

Fifth cut: deterministic jitter on the extracted ring
-----------------------------------------------------

The loop bench's jitter figure came from runs at fixed codes, which never saw a code step. It
now comes from run T, a closed-loop transistor run in which tracking changes the code. Figures
below are from ``signoff sim signoff/merilo.toml loop`` (or the bench named) on the extracted
ring at tt unless a corner is named.

Warm start with the integrator's fraction
   *Symptom:* a warm start loaded the code with a fraction of one half, so a run needed eight
   decisions of one sign before the code moved, and no transistor run of 13 to 26 cycles ever
   stepped the code.
   *Cause:* the fraction below the code was not a register.
   *Fix:* ``dac_fraction`` (4 bits) is loaded with the warm preset, so a warm start restores the
   full trim state. Run T starts at the toggle pair's lower code with the fraction at 15, and its
   first late decision moves the code. The logic bench covers both directions (warm start
   carries the fraction up and down, each moving on the first cycle of injection).

Run T
   Run T starts at the zero on the lower code of the pair that runs B found, and runs 26
   reference cycles. Its window is every cycle after the first pulse (16 cycles), so every code
   change is judged. ``loopmeas`` reads the code from the DAC's input lines at each reference edge
   and counts the changes. ``dj_pp_ps`` is printed only if the code changed at least twice in the
   window. The ring's free-running balance is interpolated between the two codes' free-running
   periods, read over three periods before the first pulse, and ``toggle_offset_codes`` is the
   window's mean code less that balance. A copy of run T with the +20 mV vddr step was tried in
   place of the two supply runs at run A's code, to save a 26-cycle run a corner. At ss_hot it
   read -4.5 ps against the model's -15.6, because tracking at the toggle answers the step
   within a cycle while the model's supply run starts at half a code, so the supply runs stay
   as they were and run in the second batch beside run T. The first batch tries two codes below
   run A's code and one above, since the toggle sat one to two codes below it in every run.

   .. list-table:: Closed loop at tt before and after the DAC fix
      :header-rows: 1

      * - Design
        - Toggle codes
        - Code changes in the window
        - Mean code
        - Free-running balance
        - Toggle offset (codes)
        - Run T time-interval error (ps)
        - Fixed-code runs B (ps)
        - dj_pp_ps
      * - landed DAC and detector
        - 107, 108
        - 5
        - 107.56
        - 108.80
        - 1.24
        - 17.00
        - 16.44
        - 19.69
      * - charge-balanced DAC, landed detector
        - 108, 109
        - 4
        - 108.63
        - 109.52
        - 0.89
        - 15.93
        - 15.74
        - 18.62

Code step kick
   *Symptom:* a one-LSB code step, on the ring injection-locked at 1.0 GHz, moved its phase by
   13.9 ps (tt), 11.2 ps (ss_hot) and 18.3 ps (ff_cold) beyond the step's steady share of about
   9 ps within the step's reference cycle (``signoff sim signoff/merilo.toml dac_step``).
   *Cause:* each steering switch event put 0.2 to 0.29 fC of gate and channel charge into sum,
   about 4 ns of one LSB, and a carry switches up to five pairs in unequal directions. The dump
   cascode also left dump 2.5 mV below sum at tt and 5 to 13 mV above it at ss_hot, changing
   with the code, and a steered weight's drain carried that difference into itune with the same
   sign for both step directions. A step-perfect behavioural DAC still shows about 2 ps (tt) to
   3 ps (ss_hot), which is the lag of the ring's itune node.
   *Fix:* each switch pair has a minimum dummy on sum driven by the opposite phase, and the
   switches are 0.42/0.6 so the remainder slightly leads the step. The dump cascode's gate comes
   from a five-transistor amplifier that holds dump within about 1 mV of sum from code 0 to 200.
   Full-size dummies with minimum switches over-compensated (the charge flipped sign at 1.5
   times the original), and 0.84/0.15 switches with half dummies left -0.28 fC of one sign. The
   dac bench's major-carry settling fell from 5.9 to 1.5 ns at tt. The amplifier loses hold near
   code 255, which no bench covers (listed in the pending file).

   .. list-table:: ``kick_ps`` (up and down at the major carry 127/128, up and down at the minor carry 119/120)
      :header-rows: 1

      * - Point
        - Landed DAC
        - Charge-balanced DAC
      * - tt
        - 13.88 (-9.73, +13.88, -6.75, +6.67)
        - 1.80 (-1.66, +1.63, +1.80, +1.26)
      * - ss_hot
        - 11.22 (-11.22, +8.38, -6.98, +2.35)
        - 2.91 (-2.06, +1.86, +2.91, -2.09)
      * - ff_cold
        - 18.31 (-9.80, +18.31, -7.59, +10.96)
        - 1.92 (-1.73, +1.92, -1.04, +1.31)
      * - ss, 1.71 V, -40 C
        - not run
        - 1.65
      * - ff, 1.71 V, 125 C
        - not run
        - 3.38

   The model now carries the four signed kicks as a phase step at every one-LSB code change,
   the major figure at a segment boundary. It reads them from the dac_step deck that the loop
   and blocks benches run.

β over temperature, pulse width and gate level
   *Symptom:* β is 1.35 and 1.32 at ss, 1.71 V and -40 C, and 0.57 and 0.55 at ff, 1.71 V and
   125 C (``signoff sim signoff/merilo.toml inject --corner ss_hot --at temp=-40``, and
   ``--corner ff_cold --at temp=125 --at vdd=1.71``). The new rows ``injection_late_ss_cold``
   and ``injection_early_ss_cold`` fail.
   *Cause:* the switch's conductance follows temperature, while the pulse is set by gate delays
   that are slowest at ss, 1.71 V and -40 C (151 ps against 112 ps at tt). When hot, β hardly
   follows the width: 19 % more width at ss_hot left β at 0.73.
   *Attempts,* each on copies of the inject deck with the extracted ring:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Result
      * - one stage starved by a 2/1 um lvt device driving the pulse gate
        - runt pulse at ss, 1.71 V, -40 C (gate peaks at 1.04 V, β 0.09); tt 0.84/0.76, ff_cold 0.95/0.84
      * - starved timer with a kill device on the gate (0.7 and 0.8 um timer)
        - ss, 1.71 V, -40 C 1.22/1.16 and 1.15/1.07, each with a second stable zero (a -2.4 ps move
          near +190 ps); ff, 1.71 V, 125 C 0.53/0.49
      * - gate high level 0.15 V below vdd (ideal source, measurement only)
        - ss, 1.71 V, -40 C 1.13/1.10 with one zero; ff, 1.71 V, 125 C 0.40/0.37

   *Fix:* none yet. A gate level that drops only when cold, by about 0.15 to 0.2 V at -40 C and
   none at 125 C, is the candidate. The rows stay pending with the landed design's figures.

Detector on the switch's charge (T2 of the design review), not in this revision
   The detector below was built and measured on the extracted ring, and it is kept as
   ``doc/candidates/detector_charge_front_end.patch``, which applies to this revision. It is not
   in the product: its mismatch at ss_hot
   still gives a detector term of about 12.5 ps (β 0.73 times 17.1 ps), and the loop bench
   with it at tt, ss_hot and ff_cold, run side by side with the other block runs on this host,
   did not finish within the 24 minutes then allowed (blocks part alone 14.2 to 14.9 minutes,
   the 31 detector decks taking 27 s each against 5 s for the landed detector). The landed
   detector stays, with the zero 21.1 to 30.6 ps off and the toggle 1.28 codes off at ss_hot.

   *Symptom:* the sense amplifier resolves while the switch pulls ph2 and ph0 together, so its
   decision follows the switch's residual and the balance moves with β. The zero bench puts the
   detector zero 20.8 to 40.0 ps from the injection zero on the extracted ring, and run T's
   toggle sits 0.89 codes (tt) and 1.28 codes (ss_hot) below the ring's free-running balance.
   *Fix:* two 0.42 um copies of the switch path, gated by the same pulse, sample ph2 and ph0 onto
   2.5 um MIM caps. The caps are shorted while the reference is low, so their common level
   follows the crossing voltage, and they are compared after pd_clk falls. Each node carries a
   2 um lvt gate as the ring's load copy on ph1 does, so the three nodes stay equally loaded.
   *Not by construction:* at tt and 1.0 GHz the switch's own charge crosses zero 10.7 ps before
   the injection's neutral point (scratch deck with a sense source in series with the switch),
   because the ring's phase does not move where the switch's charge is zero but where ph2 and
   ph0 cross, about 10 ps ahead of the pulse's centre. A skewed five-stage chain from the gate
   ends the copies' window at 0.71 to 0.83 of the pulse, and it follows the pulse width over
   corners because both are gate delays.

   .. list-table:: Worst detector zero against the injection zero (ps, ``signoff sim signoff/merilo.toml zero``)
      :header-rows: 1

      * - Attempt
        - tt
        - ss_hot
        - ff_cold
        - ss, 1.71 V, -40 C
        - ff, 1.71 V, 125 C
      * - 5x5 um caps, no cut
        - 10.4
        - not run
        - not run
        - not run
        - not run
      * - 8/0.15 input pair, minimum-inverter cut
        - 7.5
        - 11.4
        - 2.9
        - not run
        - not run
      * - skewed cut, no caps on the chain
        - 9.6
        - 8.3
        - 11.4
        - 15.2
        - 7.5
      * - skewed cut, 1.5 fF a node
        - 1.7
        - 4.0
        - 3.9
        - 1.0
        - 0.7
      * - the same with the preamplifier below
        - 4.2
        - 7.5
        - 4.1
        - 4.0
        - 2.9

   An input pair 0.3 um long passed 3 uA at ff and -40 C and lost three of four polarity
   decisions, so it stays at 0.15 um.

Detector offset with the charge front end
   *Symptom:* the detector bench, which now drives the cell with ph2, ph1 and ph0 copied from
   the extracted ring at tt and shifts all three against the pulse, gave a mismatch sigma of
   8.71 ps at tt over 30 seeds, and the loop bench at tt gave ``dj_pp_ps`` 31.37, of which
   17.59 ps was the detector term.
   *Cause:* the held caps move only 0.6 to 1.4 mV per ps of ring error, because the switch pulls
   the nodes together during the pulse, and the sense amplifier's own offset is about 7.4 mV.
   A 24 um input pair reached only 7.24 ps, because its gate capacitance lowered the gain.
   *Fix:* a two-stage resistor-loaded PMOS preamplifier (gain about 9) sits in front of the
   sense amplifier. Its output offset is stored on 4x4 um MIM coupling caps while the reference
   is low, and an RC delays the decision 0.8 to 1.2 ns after the strobe. The sense amplifier's
   tail reset was dropped, because its kick on the floating sense inputs raised the ss_hot
   spread. Sigma is 2.68 ps at tt (worst seed 7.8 ps from nominal) and 6.42 ps at ss_hot (worst
   17.1 ps), where the sense amplifier's offset with floating inputs still dominates; sense
   biases of 0.45 and 0.9 V, a 4x latch and a higher-gain second stage did not help there.

Planted detector fault with the charge front end
   With the weak pd_clk foot, pd_clk rises 55 ps late but falls about as before, and the new
   strobe follows its fall, so in a scratch run the fault no longer reached a decision. In the
   candidate it is replaced by a patch that swaps the preamplifier's second-stage gates, which
   the zero bench's polarity catches at tt (``polarity_ok = 0``); it was not run through
   signoff.

Logic bench after the DAC fix
   *Symptom:* with ``tests/cases/merilo_tt.params`` regenerated from tt runs with the new DAC,
   the logic bench's ``divclk_near_sample`` case dropped lock. The same file with
   ``dac.settle_ns`` at 5.9 ns passed, and the kicks made no difference.
   *Cause:* two faults in the model and the case, none in the logic. The case slipped the
   divider by one ring edge and assumed divclk then came from the ring edge before the
   reference edge. Where the cold start leaves the divider is arbitrary. With every earlier
   parameter file the sweep's delays came out negative (-3998 ps with the 5.9 ns DAC), divclk
   stayed 3992 to 3998 ps after the reference edge, and the case passed without sweeping. The
   1.5 ns DAC's cold start left the divider one ring edge later, and the sweep ran for the
   first time. The model's slip also jumped the divider count from 4 to N / 2 = 5, which
   skipped divclk's fall. The next rise found divclk high, the window closing at 30.64 us
   read 63, and the lock detector's drift sum went to -1. The sweep's crossing of the
   sampling edge then read 63 again at 35.12 us, the sum reached -2, and the lock flag fell.
   *Fix:* a slip now counts extra ring edges, or leaves edges uncounted, so divclk keeps
   every edge its count reaches. The case moves divclk onto the ring edge before the
   reference edge without crossing a sampling edge, and fails unless the sweep crosses the
   reference edge. The case now sweeps -110.4 to +114.3 ps and holds lock, and all 14 cases
   pass (``bash benches/logic.sh``). With the planted saturation fault the bench fails
   ``override_near_miss``.

Model's supply step after the DAC fix
   The model's move 9 to 12 edges after +20 mV on vddr is now -15.6 ps at ss_hot against
   -9.6 ps on transistors (-6.8 against -7.5 at tt and -4.6 against -5.0 at ff_cold), where it
   was -10.6 against -9.7 before the DAC fix. The model's supply run with the 1.5 ns DAC and the
   kicks has not been compared cycle by cycle with the transistor run; it is listed as a find.

Loop bench run time
   *Symptom:* a clean-clone ``.ci/run`` took 56 minutes, with the loop bench at 35 to 37
   minutes a corner.
   *Cause:* every transistor run needed a phase run of its own up to the first pulse, run A
   missed its aim on its first try at most corners because its settled error was unknown, and
   the planted weak detector clock reran the blocks bench at every corner.
   *Fix:* each transistor run stops 0.2 ns before the first pulse, reads the free-running ring
   there and moves the later reference edges by altering its own source, so the phase runs
   are gone. Four runs B go first, and run A is aimed from run B at its own code, which put
   its first error at 28.9 ps (tt), 33.3 ps (ss_hot) and 29.2 ps (ff_cold) on the first try in
   the clean-clone run, against the 30 ps asked. The weak detector
   clock is caught by the pulse bench's new ``clock_lead_ps`` (pd_clk leads the switch gate by
   15 to 31 ps, and trails it by 22 to 67 ps with the fault). The two configurations run side
   by side. The clean-clone run then took 39 minutes; the loop bench alone takes 12.4 to 14.9
   minutes a corner and 35 to 36 in CI.

Closed loop at the crossings
   ``make crossings`` (the loop bench at both points side by side, on this revision's design;
   16.1 and 16.4 minutes of wall time, 48 CPU minutes each):

   .. list-table::
      :header-rows: 1

      * - Figure
        - ss, 1.71 V, -40 C
        - ff, 1.71 V, 125 C
      * - locked
        - 1
        - 1
      * - β late / early
        - 1.35 / 1.32
        - 0.58 / 0.54
      * - detector zero from the injection zero (ps)
        - 29.0
        - 40.1
      * - toggle codes, code changes in run T's window
        - 139, 140, 5
        - 97, 98, 2
      * - run T's mean code less the free-running balance (codes)
        - -0.41
        - +0.94
      * - run T's time-interval error (ps pp)
        - 20.4
        - 32.5
      * - the same over the two fixed toggle codes (ps pp)
        - 31.5
        - 28.2
      * - β times the worst detector deviation (ps)
        - 5.4
        - 1.3
      * - deterministic jitter (ps pp, limit 30)
        - 25.7
        - 33.7 (missed)
      * - model against transistors on the step (%)
        - 16.7
        - 6.9
      * - supply move, transistors / model (ps)
        - -7.0 / -7.6
        - -9.2 / -0.9

   At ff, 1.71 V and 125 C the injection is weakest (β 0.58), and both the fixed toggle codes
   and run T exceed the jitter limit there. It is listed as a case in the pending file.

Fourth round: the logic through the stock OpenROAD flow
-------------------------------------------------------

``flow/run.sh`` (``make flow``, and the ``flow`` bench) takes ``merilo_ctrl`` through
OpenROAD-flow-scripts on sky130hd with refclk at 10 ns and divclk at 4 ns, then times the
routed design with one library loaded at a time: ss at 100 C and 1.60 V, and ff at -40 C and
1.95 V, with 5 % derates. The flow's ``make lvs`` fails as installed and is not run.

- Setup at the slow library. After clock tree synthesis in the first run of ``make flow``,
  with placement parasitics, the slow library left 4.9 ns short into the fine step's
  remainder and 3.3 ns short into the tracking integrator and its segment flops. One cycle
  held the beat counts' compare, the slope, the numerator, a variable shift of the divisor and
  the restoring subtract, while the search's pick and the fine code fed the integrator's load
  and the thermometer decode. The slope is now taken as the third beat count arrives, the
  divisor sits in a register that shifts one bit a step, and the integrator takes its load a
  cycle after the sequencer asks for it. The code outputs switch from the register inputs on
  that later edge, so the ring's controls still see no glitch, and a fail that comes with a
  loaded rail code waits the same cycle, so the flag still rises with the codes held. The
  warm start's outputs are unchanged cycle for cycle in an Icarus comparison, and the search
  now settles seven cycles before each window instead of eight.
- Ripple adders. The next run's routed layout, timed on its extracted parasitics, was still
  0.24 ns short at the slow library, through a 13-bit chain of the kit's full-adder cells at
  0.8 ns each. The flow maps adders onto those cells
  by default, so ``ADDER_MAP_FILE`` is left empty and ABC builds them, and the compare and
  subtract of the division share one borrow.
- Unconstrained endpoints. ``check_setup`` found 26, because the register inputs and rst_n
  were false paths with no input delay, so neither their synchronisers' first flops nor
  ``n_out`` were timed. Each asynchronous input now has a zero input delay on refclk, a
  maximum delay of one reference period and no hold check.
- The router's antenna report file is empty when no net fails, so the antenna count is read
  from the route log beside the router's own violation count.

Fourth round: start-up of the DAC and the ring's tail
-----------------------------------------------------

The logic's cold start must not count the ring before its bias has settled (U4 of the design
review). The start-up deck ramps vdd from 0 to its level in 1 us, holds the DAC at its reset
code 128 through the kit's buf_2 cells, whose inputs rise with the supply as a flop's high
output does, and loads it with a copy of the ring's tail bias and the replica's filtered tail.
Its figure ``startup_us`` is the time from the end of the ramp until the ring's tail current
stays within one LSB of its operating point at that code, with the LSB taken as the mean step
of the tail current from code 0 to 255. A tail that is not within half an LSB over the last
quarter of the 7 us run reads the whole run, 7 us. The blocks bench runs the deck at every
corner, prints the figure and passes it to the model, and the ``startup`` row holds it to the
logic's wait of 384 reference cycles (3.84 us). The band does not enter the figure, because
the band bits switch only the ring's capacitors.

In the model a cold start keeps the ring stopped until ``startup.startup_us`` has passed, and a
warm start is unchanged. On silicon the ring runs slow while its tail current rises, and either
way a count taken then is wrong.

.. list-table:: Start-up deck, schematic DAC, 1 us ramp
   :header-rows: 1

   * - Point
     - startup_us
     - Settled tail (uA)
     - Tail LSB (uA)
   * - tt
     - 1.75
     - 480.6
     - 0.670
   * - ss_hot
     - 2.13
     - 420.4
     - 0.582
   * - ff_cold
     - 1.36
     - 553.5
     - 0.773
   * - ss, 1.71 V, -40 C
     - 2.32
     - 448.5
     - 0.624
   * - ff, 1.71 V, 125 C
     - 1.44
     - 511.8
     - 0.714

The figures come from the deck run alone by ``signoff sim`` at each point, through a scratch
configuration that lists it as a bench of its own, with the crossings through ``--at`` as for
the ring bench. The blocks bench at tt printed the same 1.7463 us. The deck takes 6 to 9 CPU
seconds a corner. With a 100 ns ramp it gave 1.92 us at tt and 2.45 us at
ss, 1.71 V and -40 C, and with a 3 us ramp 2.01 us at the latter. The passive crossings and
mismatch were not run.

Tail current against the ring's frequency
   The deck reads the tail current rather than the ring, because a ring running for 8 us costs
   about 12 CPU minutes a corner. The two were compared once on scratch decks that ramp vdd
   and vddr together in 1 us under the whole extracted ring with pulse_gen and the DAC, the
   DAC's lines fed through 1 kohm from sources that follow the ramp and the band bits through
   buf_2 (band 4, code 128, injection off). The frequency of q1 was taken over 50 ns windows
   against its mean from 4 to 5 us after the start. The last window outside one LSB of frequency (0.112 % of f, from the tt
   ring table at band 4) ended 1.75 us after the ramp at tt, where the tail current took
   1.746 us. At ss, 1.71 V and -40 C it ended 2.25 to 2.30 us after the ramp for an LSB of
   0.106 to 0.121 %, where the tail current took 2.32 us, and the ring there still crept by
   nearly one LSB over the next 1.5 us. The two readings agree within the 50 ns windows at
   tt, and the tail current reads later at ss, 1.71 V and -40 C.

Tail current ringing under trap
   *Symptom:* the tail current stepped up and down by about one LSB from one time step to the
   next for microseconds after the ramp, and still sat 0.6 LSB from the operating point 7 us
   after it, so the first runs read 2.17 to 2.35 us at tt.
   *Cause:* trap integration rings on the current through a meter source once the ramp's
   corner has passed, and nothing in that slow circuit damps it.
   *Fix:* the start-up run alone uses Gear integration. The tail current then settles
   monotonically to within 0.001 LSB of its operating point at tt.

Cold start with the four-cycle wait
   *Symptom:* with the ring stopped until 1.75 us, the model's 40 cold starts at tt missed lock
   at N = 8 and 9 from every start phase and took 21.7 us at worst at N = 10, with the logic
   starting its band search four reference cycles after reset. The logic bench's cold starts
   at N = 8 to 10 failed the same way.
   *Cause:* the first band windows counted a ring that was not yet running, so the search read
   zero and walked to the wrong band.
   *Fix:* the logic's cold start is given a wait of 256 reference cycles before its band
   search, in a change of its own. With that logic and this model, the blocks bench's parameters at tt give a worst cold start of
   11.41 us and every logic bench case passes. Against the same logic the model's worst cold
   start at tt stays at 11.3 to 11.4 us for start-ups up to 2.6 us, reads 15.7 us at 3 us, and
   misses lock in 16 of 40 cold starts at 4 us and in all of them from 6 us.

Margin of the 256-cycle wait
   The slowest point is ss, 1.71 V and -40 C, at 2.32 us against 2.56 us, and a 100 ns ramp
   brings it to 2.45 us. A wait of 384 cycles (3.84 us) would cover that with about 1.4 us to
   spare and add 1.28 us to every cold start, which leaves about 12.7 us at worst at tt against
   the 20 us of the specification. The logic now waits 384 cycles, and the ``startup`` row
   holds the deck to 3.84 us.

Weight-bias boost no longer shortens the start-up (find, not mended)
   With the gate of the boost's kick sink tied to vss, so that the boost never acts, the deck
   gave 1.60 us at tt against 1.75 us with it. The weights' bias node settles mostly through
   the diode's own gm after the core starts near the end of the ramp. Why the boost now costs
   0.15 us was not looked into, and no other point was run.

Planted start-up fault
   The fault ties the gate of the core's start-up pull-up to vdd. The operating point still
   finds the core biased, so the benches that start from it are unchanged (β and the detector
   zero came out as without the fault), while from a ramp the tail current stays near zero.
   The deck reads 7 us at tt, ss_hot and ff_cold, and blocks bench runs at each of them on a
   patched copy printed ``startup_us = 7`` and ``lock_time_us = 40`` with all 40 cold starts
   missed. The model on those runs' parameters, built with the 256-cycle wait, also missed all 40,
   where the unpatched start-up gives 11.41 us at tt, 11.45 us at ss_hot and 12.02 us at
   ff_cold (at ss_hot and ff_cold, the patched run's parameters with its start-up replaced by
   the unpatched 2.13 and 1.36 us). With the four-cycle wait the unpatched bench already
   reads 40 us, so the fault is only a catch once the wait is in. The blocks
   bench took 9.3, 9.0 and 11.6 CPU minutes at tt, ss_hot and ff_cold with one worker, of
   which the start-up deck took 6 to 7 seconds.

Fourth round: ring settling
---------------------------

Every band capacitor whose switch is off now has its bottom plate held to its own ring node by
a minimum PMOS whose gate is the band bit (``xhold`` in ``ring_osc``, ``xrephold`` on the replica's
plates in ``pulse_gen``). While the bit is low, the PMOS conducts during the high half of every
cycle, so the plate follows its node and the off switch's drain junction is never forward biased.
While the bit is high, the PMOS is off and the switch alone holds the plate at vss, so there is
no DC path from the node. Figures below are from the ring bench (``signoff sim
signoff/ring_osc.toml ring``, or ``signoff/merilo.toml`` at the crossings) on the extracted ring
unless named otherwise.

Ring still speeding up 600 ns after the start
   *Symptom:* at band 3 and code 128 the ring's period fell by 204 ppm (tt) and 272 ppm
   (ss_hot) between 30 and 575 ns, and was still falling, while vgnd, itune, vcas and tmid
   stayed within 0.2 mV from 30 ns on (scratch deck of the ring bench saving the candidate
   nodes over 620 ns).
   *Cause:* the off plates of ph1's band capacitors (bank10 and bank11). The operating point
   holds ph0 low, so ph1 starts high and its first fall pushes its floating plates below vss,
   where the off switch clamps them. At ss_hot their swing went from -0.40 to 0.72 V at 30 ns
   and from -0.28 to 0.82 V at 575 ns. Each dip below vss turns the off switch on backwards in
   weak inversion and adds charge to the plate, and that current falls off exponentially as
   the dip shrinks, so the plate and its junction capacitance were still creeping up at
   600 ns. The plates of ph0 (0.44 to 1.54 V) and ph2 (-0.01 to 1.11 V) did not move, so the
   three nodes also ran with unequal loads. The replica's plates float the same way, which
   made pd_clk late on a run's first reference edge.
   *Fix:* the hold PMOS on every plate, in the ring and in the replica. On the schematic at
   ss_hot the ring bench's drift figure fell from 0.408 to 0.011 codes with the holds (and the detector load
   change below), and to
   0.006 codes with a 0.5 um long hold, which moved the supply figure from 0.14 to -1.61 %/V,
   so the holds stay at minimum length. The replica's holds are the ring's size, since
   minimum width cannot be halved.

Drift figure
   The ring bench runs band 3 at code 128 to 600 ns after its supply runs and fits the period
   to 20 q1 rises from 30 ns and to the 20 rises that end near 600 ns, at a fixed 20 ps maximum
   step. ``drift_codes`` is the relative change of the period, positive for a ring that speeds
   up, in band 3's mean LSB, (f_high - f_low)/255 over f_mid. ``drift_resolution_codes`` is the
   difference of fits to the two halves of the late window. The run adds 1.2 CPU minutes to
   the ring bench at tt (2.9 to 4.1 minutes on the old ring), and with the holds the bench
   takes 4.6 to 5.0 CPU minutes a corner on this host, crossings included.

Plate wiring on the ring nodes
   The holds sit above the bank in one well a slice, with the plates and bits brought up on
   met1 and the nodes on met4. The extracted wiring on each node grew by about 6 fF (28.8 to
   35.1 fF at ph0 with every band off), because an off plate follows its node and its wiring
   loads the node. Band 7 is therefore 7.6 to 7.7 % slower, and the top of the range now clears the
   1.2 GHz row by only 2.4 % at ss, 1.71 V and -40 C. Band overlap grew at every point.

   .. list-table:: Ring bench on the extracted ring, before and after the holds
      :header-rows: 1

      * - Point
        - f_min (GHz)
        - f_max (GHz)
        - Overlap (%)
        - Supply (%/V)
        - Drift (codes)
      * - tt
        - 0.523 / 0.514
        - 1.533 / 1.415
        - 13.83 / 15.79
        - 0.114 / -0.574
        - 0.186 / 0.002
      * - ss_hot
        - 0.426 / 0.419
        - 1.335 / 1.232
        - 10.33 / 12.86
        - -0.222 / -0.987
        - 0.254 / 0.007
      * - ff_cold
        - 0.672 / 0.659
        - 1.822 / 1.682
        - 16.70 / 17.95
        - 0.159 / -0.516
        - 0.139 / 0.013
      * - ss, 1.71 V, -40 C
        - 0.404 / 0.397
        - 1.326 / 1.229
        - 12.07 / 14.42
        - -0.845 / -1.459
        - 0.122 / -0.010
      * - ff, 1.71 V, 125 C
        - 0.701 / 0.687
        - 1.806 / 1.667
        - 14.58 / 15.65
        - 0.728 / -0.211
        - 0.268 / -0.006

   The supply figure moved by -0.6 to -0.9 %/V at every point. Its resolution stays under
   0.02 %/V, so the move is real, and it is small against the sensitivity that the supply
   jitter row allows. After the fix the drift is 0.013 codes or less at every point, against
   0.12 to 0.27 codes before. At ss_hot the two halves of the late window fit the same period
   to about 1e-12 codes in both runs, which says that the solver fell into a periodic step
   pattern rather than what the figure can resolve. Elsewhere the resolution is 0.001 to
   0.05 codes.

Replica's first firing
   At tt with every band off, pd_clk lagged the pulse node by 171.7 ps on a run's first
   reference edge and 155.7 ps on later ones (schematic, scratch copy of the pulse bench).
   With the replica's holds the four edges lag 157.85, 157.82, 157.82 and 157.83 ps. The later
   edges are 2.1 ps later than before because the holds load the replica's node.

Detector load copy on ph1
   ``xdetload`` had its drain and source at vss, so its channel inverted whenever ph1 was high,
   while the detector's own input pair sits precharged to vdd and off outside its window. Its
   drain and source now go to vdd at the restorer's well tap, so it loads ph1 with its
   overlap and junction only, as the detector does. In the layout ph1 also gets a dead-end
   met3 stub of 10 um at the width of the node tracks, to match the 10 um that ph0 and ph2 run
   to the detector beside the ring.

The inject bench at tt (``signoff sim signoff/merilo.toml inject --corner tt --at temp=27
--at vdd=1.8``, extracted ring) gives β 0.938 late and 0.877 early before the holds and the
detector load change, and 0.931 and 0.885 after, at band 5 in both runs. At the crossings
the same bench gives:

.. list-table:: β on the extracted ring, before and after the holds
   :header-rows: 1

   * - Point
     - Band and code, before / after
     - β late, before / after
     - β early, before / after
   * - ss, 1.71 V, -40 C
     - 6, 149 / 7, 63
     - 1.352 / 1.391
     - 1.317 / 1.334
   * - ff, 1.71 V, 125 C
     - 3, 102 / 3, 148
     - 0.575 / 0.577
     - 0.543 / 0.559

At ss, 1.71 V and -40 C the bench now finds 1.0 GHz in band 7 near code 63 instead of band 6,
and β late rose by 0.04 above the 1.2 limit that this point already missed. We have not
checked whether the band change or the holds moved it.

Fourth round: the injection zero inside the IP
----------------------------------------------

The inject and zero benches now load the ring as the IP does, and the loop bench checks their
zero against the whole IP on transistors. Figures are from the extracted ring at tt, from
scratch runs of the inject and zero decks against the tt corner header (``signoff sim
signoff/merilo.toml loop --corner tt`` made the header and the netlist), or from the loop bench
where named.

Placement and wires between the blocks
   ``merilo.spice`` estimated wires for pd_clk, refclk, itune, divclk and late only, so gate,
   ph0, ph2, q0 and q1 saw nothing but the next block's devices. Every net between blocks now
   carries an estimate, from the placement below. The ring sits in the middle with the phase
   detector directly beside its ph0 and ph2 pins, the pulse generator under its gate pin next
   to the detector, the DAC beside the pulse generator and the ring's bias, the output buffer
   at the q0 end and the divider at the q1 end. The logic's buf_2 row faces the DAC, the pulse
   generator and the divider.

   The estimates take the kit's substrate capacitance of a minimum-width line from its Magic
   technology file (sky130A, extraction style ngspice): metal3 12.37 aF/um² of area and
   40.99 aF/um of fringe an edge, about 0.09 fF/um at 0.3 um, and metal2 17.5 aF/um² and
   37.76 aF/um, about 0.08 fF/um at 0.14 um. Coupling to neighbours is left out, and a line
   over other metal carries more.

   .. list-table::
      :header-rows: 1

      * - Block
        - Neighbour
        - Net
        - Length (um)
        - Layer
        - Estimate (fF)
      * - pulse_gen
        - ring_osc
        - gate
        - 20
        - met3
        - 1.8
      * - ring_osc
        - pulse_gen (replica)
        - vcas
        - 55
        - met3
        - 5
      * - tune_dac
        - ring_osc, pulse_gen
        - itune
        - 110
        - met3
        - 10
      * - ring_osc
        - phase_detector
        - ph0, ph2
        - 10 each
        - met3
        - 0.9 each
      * - ring_osc
        - none, a dead-end stub inside the drawn ring
        - ph1
        - 10
        - met3
        - 0.9, drawn, so the extraction carries it
      * - ring_osc
        - output_buffer
        - q0
        - 30
        - met3
        - 2.7
      * - ring_osc
        - divider
        - q1
        - 30
        - met3
        - 2.7
      * - pulse_gen
        - phase_detector
        - pd_clk
        - 55
        - met3
        - 5
      * - pulse_gen
        - phase_detector, logic
        - refclk
        - 100
        - met2
        - 8
      * - divider
        - logic
        - divclk
        - 60
        - met2
        - 5
      * - phase_detector
        - logic
        - late
        - 35
        - met2
        - 3
      * - logic buffers
        - pulse_gen
        - inj_en
        - 40
        - met2
        - 3.2
      * - logic buffers
        - pulse_gen, ring_osc
        - b0 to b2
        - 60 each
        - met2
        - 4.8 each
      * - logic buffers
        - tune_dac
        - d0 to d3, s1 to s15
        - 30 each
        - met2
        - 2.4 each
      * - logic buffers
        - divider
        - n0 to n2
        - 50 each
        - met2
        - 4 each

   The estimates live in one subcircuit, ``merilo_wires``, which the top and the inject and
   zero benches instantiate. The three ring nodes carry the same wire once the ph1 stub is
   drawn; until then ph1 is 0.9 fF lighter than ph0 and ph2 in every run. The ring, pulse,
   DAC, code-step, divider and buffer benches keep their own stand-in caps (citune 10 fF,
   cq0 6 fF, cdet0 and cdet2 3 fF, cpd_clk 15 fF), which were not changed here.

Injection zero early inside the IP
   *Symptom:* the whole IP on transistors settled 20.4 ps early of the inject bench's zero at
   zero detuning (loop bench at tt, runs B at codes 109 and 110, interpolated between their
   free-running detunings of +5.7 and -5.5 ps a reference cycle). The model and the
   ``detector_zero`` row both read their zero from that bench.
   *Cause:* two parts, each found by a run of the inject deck at tt. Every pulse run of the
   bench was the replica stage's first firing after power-up, which comes late because the
   replica's open band plates float until the first fall clamps them (Slow first firing of
   the replica, above); in the IP the replica fires on every reference edge. The rest came
   from the blocks around the ring, which the bench held as stand-in caps, and from the wires
   of the placement above. The divider and the logic's buffers moved the zero by 0.03 ps or
   less.
   *Fix:* the inject and zero decks fire the reference once at 0.2 ns, before inj_en rises,
   and instantiate the IP's own pulse generator, DAC, ring, phase detector and output buffer
   with its 0.5 pF spine, with ``merilo_wires`` between them. The divider stays a 10 fF
   stand-in on q1, and the logic's buffers 1 kohm on each line, because together they cost
   about 60 % of the deck's time and move nothing. The loop bench prints ``zero_in_ip_ps``,
   a row held to ±5 ps.

   .. list-table::
      :header-rows: 1

      * - Inject deck at tt
        - Zero (q0 rise after the reference edge, ps)
        - Move (ps)
      * - stand-in caps, first firing (as before)
        - 701.76
        -
      * - stand-in caps, primed
        - 687.82
        - -13.9
      * - the IP's blocks, first wire set, primed
        - 678.96
        - -22.8
      * - the IP's blocks, new wires, first firing
        - 703.38
        - +1.6
      * - the IP's blocks, new wires, primed
        - 689.42
        - -12.3
      * - the same, divider as 6 fF on q1
        - 689.43
        - -12.3
      * - the same, logic buffers as 1 kohm
        - 689.39
        - -12.4
      * - both stand-ins (the deck as committed)
        - 689.39
        - -12.4

   With the first wire set the IP itself settled at 681.35 ps, 2.4 ps from the primed deck
   with the IP's blocks, and the new wires move both by about 10 ps. Loop bench at tt before
   and after (the supply runs left out of both):

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - Before
        - After
      * - inject zero (ps)
        - 701.76
        - 689.39
      * - β late / early
        - 0.938 / 0.877
        - 0.947 / 0.901
      * - strongest pull late / early (ps)
        - +49.4 / -75.1 (22 points)
        - +60.8 / -81.8 (28 points)
      * - restoring zeros over the period
        - 1
        - 2 (see below)
      * - detector zero from the injection zero, worst (ps)
        - 21.1
        - 15.4
      * - ``zero_in_ip_ps``
        - -20.41
        - +2.17
      * - toggle codes, run T's offset from the balance (codes)
        - 108, 109 / 0.89
        - 113, 114 / 0.43
      * - deterministic jitter (ps pp)
        - 18.62
        - 14.89
      * - model against transistors on the step (%)
        - 10.1
        - 8.9
      * - inject / zero deck CPU time (min)
        - 2.30 / 2.24
        - 3.52 / 2.50
      * - loop bench CPU / wall time, three workers (min)
        - 20.37 / 9.15
        - 24.02 / 10.88

   The whole IP with every block as in the top, the divider and the buffers included, took
   8.97 and 7.94 CPU minutes for the inject and zero decks.

Lock range missed between the transfer's points
   *Symptom:* the IP held +51 and -84 ps of detuning a reference cycle at tt, while the inject
   bench's strongest pulls were +49.4 and -75.1 ps.
   *Cause:* the sixteen coarse points sit 62 ps apart and missed both peaks.
   *Fix:* two rounds of runs near each peak: the gaps on either side of the strongest point
   are halved, then one run goes to the vertex of a parabola through the strongest point and
   its neighbours. Six runs more (28 in all) give +60.8 and -81.8 ps at tt. The model reads
   the table by the same names, so it follows without change.

Weak second zero from the IP's own kicks
   *Symptom:* with the IP's blocks around the ring, the pulse moves the ring by -6.2 to
   +5.7 ps at errors where the switch is gated off, and the move turns from earlier to later
   near -380 ps with a slope of about 0.08, so the inject bench counts two restoring zeros at
   tt. The stand-in deck had moves of 0.5 to 15 ps there, all of one sign.
   *Cause:* the phase detector. Its clock and input pair kick ph2 and ph0 at every reference
   edge, whatever the ring's phase. With the detector replaced by its old stand-ins (3 fF on
   each input, 15 fF on pd_clk) and everything else as committed, the far moves are 0.5 to
   14.5 ps, all of one sign, and one zero is counted. The detector moves the zero itself by
   only 1.2 ps (690.60 ps without it), and β from 0.930 and 0.860 to 0.947 and 0.901.
   *Fix:* none in the design yet. The row ``injection_single_zero`` is pending with its
   figure. The model took only one restoring zero and stopped on a second; it now counts
   them and takes the steepest as the injection's zero, as the inject bench does, so a weak
   second zero stays in the transfer that it simulates.

Zero inside the IP at every corner
   Loop bench on the committed decks (``signoff sim signoff/merilo.toml loop``, three workers,
   supply runs left out), extracted ring:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_hot
        - ff_cold
      * - ``zero_in_ip_ps`` (limit ±5)
        - +2.17
        - -0.67
        - +3.62
      * - runs B interpolated (codes)
        - 113, 114
        - 123, 124
        - 119, 120
      * - β late / early
        - 0.947 / 0.901
        - 0.801 / 0.781
        - 1.102 / 0.938
      * - strongest pull late / early (ps)
        - +60.8 / -81.8
        - +47.6 / -70.0
        - +69.0 / -79.0
      * - restoring zeros over the period
        - 2
        - 1
        - 2
      * - detector zero from the injection zero, worst (ps)
        - 15.4
        - 15.8
        - 28.2
      * - toggle offset from the balance (codes, limit 1)
        - 0.43
        - 1.38
        - 0.74
      * - deterministic jitter (ps pp)
        - 14.89
        - 24.07
        - 21.79
      * - model against transistors on the step (%)
        - 8.9
        - 4.0
        - 9.2
      * - inject / zero deck CPU time (min)
        - 3.52 / 2.50
        - 3.37 / 2.41
        - 3.92 / 3.47
      * - loop bench CPU / wall time (min)
        - 24.02 / 10.88
        - 20.80 / 9.03
        - 24.46 / 13.18 (two workers)

   The standalone inject bench gives β 1.353 and 1.341 at ss, 1.71 V and -40 C (3.78 CPU
   minutes), and 0.575 and 0.545 with pulls of +41.6 and -43.0 ps at ff, 1.71 V and 125 C,
   with two restoring zeros at both. The zero bench and the loop bench were not run at the
   crossings.

Supply runs out of the loop bench
   The two transistor runs at run A's code, with and without +20 mV on vddr 2 ns after edge
   12, left the loop bench, which still prints the model's ``model_supply_move_ps``. ``make
   supply`` runs the loop bench with ``LOOP_PART=supply``, which keeps the block runs, the
   model and the presets and then makes only these two runs. They cost 5.9 CPU minutes a
   corner (173 and 181 s at tt). Its one run so far, at tt on the committed decks (band 5,
   code 113), in 16.4 CPU and 7.3 wall minutes with three workers:

   .. list-table::
      :header-rows: 1

      * - Figure at tt
        - Value
      * - move 9 to 12 edges after the step, stepped run less quiet run (ps)
        - -12.97
      * - the stepped run's move alone / the quiet run's drift (ps)
        - -14.58 / -1.61
      * - the same in the model (ps)
        - -6.82

   The transistor figure was -7.5 ps at tt on the previous revision, before the wires between
   blocks. The difference from the model is not explained yet.

Fourth round: divider bench
---------------------------

Divider counted 9 at ss_hot
   *Symptom:* after the plate holds the divider bench read ``count_max_top_n8 = 9`` at ss_hot
   (band 7, code 255, 1.231 GHz) in the clean-clone CI run, so ``divider_count`` fell to 0.
   *Cause:* the bench, not the divider. Every divider period was 6.49 to 6.52 ns, eight clock
   periods of 0.812 ns, but the divider's delay from its clock was also about one clock
   period, so a q1 rise landed 0.0 to 3.6 ps from each div rise. Counting q1 rises strictly
   between two div rises then read 8, 8, 8, 9 as the coincidence drifted by a fraction of a
   picosecond (scratch copy of the CI run's deck, saving q1 and div).
   *Fix:* each divider period is taken in clock periods from the mean clock frequency and
   rounded, and a period more than a quarter cycle off the clock's grid counts as 0. The
   bench then reads 8 and 12 at both band ends at every corner.

Fourth round: the clean-clone run
---------------------------------

Run T with one code change at tt
   *Symptom:* in the clean-clone CI run of the merged revision, run T at tt changed the code
   once in its 16-cycle window (163 to 164, mean 163.94), so the loop bench printed no
   ``dj_pp_ps`` there. ss_hot and ff_cold changed it four and five times.
   *Cause:* with the plate holds and the IP's loads the balance moved to code 164.68, above
   the toggle pair that runs B found (163 late, 164 early), so after the first late decision
   the integrator sat on 164 for the rest of a short window. The detector still decides on
   what the switch leaves (T2 of the design review).
   *Fix:* none in this revision. The row is listed with the fixed-code figure (18.57 ps plus
   2.70 ps of the detector term). The closed loop through the lock flag (U7) replaces run T's
   short window.

Model's step response at ff_cold
   *Symptom:* ``step_error_pct`` rose from 13.5 to 25.9 % at ff_cold. The model followed run
   A over the first cycle after the 50 ps step (-18.7 against -20.4 ps) and then overshot to
   +5.4 ps, where run A read -7.6 ps.
   *Cause:* not found. The inject bench's transfer, which the model reads, changed with the
   IP's loads and the finer points near its peaks, and at ff_cold it now reads a slope of 1.04
   to 1.08 from 18 to 51 ps late, while run A's first cycle removes only 31 of 51 ps.
   *Fix:* none yet; the row is listed.

CPU time over the budget
   *Symptom:* the first clean-clone run of the merged revision took 40.1 minutes of wall time
   and 275 CPU minutes on this 8-core host, against 40 and 200. The loop bench took 31 to 38
   CPU minutes a corner, the blocks bench 15 to 16, and the start-up fault reran the blocks
   bench at every corner.
   *Cause:* the inject deck grew from 2.3 to 3.5 CPU minutes with the IP's loads and six more
   pulse runs, and it runs in the blocks and loop benches at every corner. The ring deck gained
   a 600 ns settling run, and the decks' CPU time grows by about a third while the whole run
   shares the host.
   *Fix, in part:* the blocks and loop benches skip the ring deck's settling run, the code-step
   row reads the blocks bench's own dac_step run, the supply runs moved to ``make supply``, and
   the start-up fault is judged on a typical-corner copy of the cold-start row. The clean-clone
   run of 5040521, with the last of these, took 34.0 minutes and 238 CPU minutes. The rest
   waits for the loop bench's rewrite, whose long closed loop replaces runs B and run T.

Fourth round: the detector's offset as the ring drives it
---------------------------------------------------------

The loop's detector term is now measured on the zero bench, which drives the detector from
the extracted ring, the switch and the IP's loads and wires. Both the detector and the zero
bench carry a dc source ``vskew`` (``.param skew_v``) in series with the detector's first
input (``inp`` on the detector bench, ``ph2`` on the zero bench), which moves the detector's
offset as a mismatch seed would. The loop bench finds the source that reproduces each worst
seed from two detector-bench runs, then runs a copy of the zero deck in term mode.

Term mode is set by three lines at the top of the zero deck's control block (``term_n``,
``term_late_v`` and ``term_early_v``). With ``term_n`` at 0 the deck runs as before. Otherwise
only N = ``term_n`` runs, on its fastest band, with no polarity runs, and after the injection
zero the detector zero is found at zero skew and again at each of the two skews. The split
values of the injection runs hold at zero skew only, so each skewed search starts from the
nominal detector zero with its own bracket and at most 12 runs. The deck prints
``term_band``, ``term_code``, ``term_offset_ps``, ``term_offset_ps_late``,
``term_offset_ps_early`` and ``term_runs``.

With ``skew_v`` at 0 the detector bench prints the same figures to the last digit at tt
(``offset_ps = 34.284``). The zero deck at tt moves by at most 0.006 ps (``offset_ps`` 12.5672
before, 12.5653 after, ``offset_ps_n8_slow`` 10.5881 and 10.5934), and ``polarity_ok`` and
the run count are unchanged. The extra node changes the solver's rounding, and the searches
stop at a 1 ps bracket and 0.3 ps steps, well above it.

Detector bench against the skew
   Nominal detector (schematic, no mismatch), scratch copies of the deck that ``signoff sim
   signoff/merilo.toml detector --samples 0`` writes, one run for each value.

   .. list-table:: Detector-bench offset (ps) against skew_v
      :header-rows: 1

      * - skew_v (mV)
        - tt
        - ss_hot
      * - -100
        - 43.47
        - 59.30
      * - -50
        - 38.98
        - 54.27
      * - -20
        - 36.24
        - 51.29
      * - -10
        - 35.26
        - 50.33
      * - 0
        - 34.28
        - 49.38
      * - +10
        - 33.52
        - 48.39
      * - +20
        - 32.52
        - 47.24
      * - +50
        - 29.78
        - 44.27
      * - +70
        -
        - 42.30
      * - +80
        -
        - 48.20
      * - +100
        - 25.29
        - 46.24

   The offset is linear in the skew. A straight line fits -0.0912 ps/mV at tt and
   -0.1000 ps/mV at ss_hot (from -100 to +70 mV), and no point lies more than 0.09 ps off it,
   which is within the bisection's 0.2 ps step. So 5 ps of detector-bench offset takes 54.8 mV
   at tt and 50.0 mV at ss_hot, and a late offset takes a negative source.

Bench offset jumps at ss_hot above +70 mV
   *Symptom:* at ss_hot the detector bench read 42.30 ps at +70 mV and 48.20 ps at +80 mV,
   6.9 ps above the line, and stayed about that far above it up to +110 mV.
   *Cause:* the bench's start. The operating point holds the latch's decision at 1.71 V up
   to +70 mV and near 0 V from +80 mV, so from there every run starts in the wrong state,
   as the pending list already records for the high mismatch seeds at ss_hot.
   *Fix:* none here, since the bench's start is outside this change. The sources below come from the straight line, and a loop bench that
   reads the gain from two runs must keep them below +70 mV at ss_hot.

Zero's move in the loop
   Term mode at N = 10 with the sources for ±5 and ±10 ps of detector-bench offset, and at tt
   also ±2.5 and ±7.5 ps. The runs are scratch copies of the deck that ``signoff sim
   signoff/merilo.toml zero`` writes, with the ring extracted from its layout and the other
   blocks as schematics. tt runs on band 6 at code 44 and ss_hot on band 7 at code 41, and
   the nominal detector zero sits -7.31 ps (tt) and -3.51 ps (ss_hot) from the injection zero.
   A move is the skewed zero less the nominal one. The skewed searches end on a 1 ps bracket,
   so every move is good to about 0.5 ps.

   .. list-table:: Move of the detector zero (ps) against the detector-bench offset
      :header-rows: 1

      * - Detector-bench offset (ps)
        - tt source (mV)
        - tt move (ps)
        - ss_hot source (mV)
        - ss_hot move (ps)
      * - +10
        - -109.7
        - +17.0
        - -100.0
        - +15.4
      * - +7.5
        - -82.3
        - +13.3
        -
        -
      * - +5
        - -54.9
        - +9.3
        - -50.0
        - +8.0
      * - +2.5
        - -27.4
        - +4.9
        -
        -
      * - -2.5
        - +27.4
        - -6.0
        -
        -
      * - -5
        - +54.9
        - -13.2
        - +50.0
        - -9.3
      * - -7.5
        - +82.3
        - -21.8
        -
        -
      * - -10
        - +109.7
        - -32.6
        - +100.0
        - -21.0

   The zero moves 1.7 to 2.0 ps for each ps of bench offset on the late side, at both
   corners. On the early side it moves 2.4 to 3.3 ps a ps at tt, rising with the offset,
   and 1.9 to 2.1 at ss_hot. The detector's gain in the loop is therefore well above β,
   larger for an early offset than a late one, and not linear at tt, so the term must be
   taken from the zero's move at each worst seed's own source and not scaled from one of
   them.

A term-mode run takes 24 to 30 transient runs and 69 to 82 CPU seconds on this host (tt
79 s and ss_hot 74 s at ±10 ps). The standard zero deck took 167 s at tt and 141 s at ss_hot,
as before, and the detector deck about 5 s.

Fourth round: cheaper block decks
---------------------------------

The block decks run many times in one CI run (the ring deck about twelve times), so we cut
what their figures do not need. No circuit, stimulus or figure changed. The ring deck's band
points stop once their fifth q1 rise after 5 ns is in, from an estimate of their period, and a
point that ends short is rerun to the old 19 ns, so a point fails only where it failed before.
Band 3 keeps its 19 ns runs because its currents are printed. The ring cell's own
configuration skips the 600 ns settling run, which the IP's ring bench prints at every corner.
The buffer deck stops at 32 ns, after the last edge that it reads (31.35 ns at ss_hot). Every
deck now uses KLU, and the divider deck saves only the three vectors that it reads.

``option klu`` dropped by ``reset``
   *Symptom:* ``option klu`` in the control block sped up the ring deck by a fifth and did
   nothing for the inject and zero decks.
   *Cause:* ``reset`` parses the deck again and drops options and saves set in the control
   block. Every run of those decks follows a ``reset``, so they still ran on the sparse
   solver (the log names the solver of each run).
   *Fix:* the inject, zero and code-step decks set ``.option klu`` as a card, which a reset
   keeps. Saving only the vectors read, after each reset, gave no measurable gain there.

Band 3 currents still settling at 19 ns
   *Symptom:* averaged over four whole periods from 5 ns instead of 5 to 19 ns, the tail
   current at band 3 read 0.19 % higher at code 0 and ``ring_power_mw`` 0.16 % higher
   (1.08136 against 1.07968 mW at tt).
   *Cause:* the tail and bias currents are still settling between 5 and 19 ns, so a shorter
   window is not a whole-period copy of the old one.
   *Fix:* band 3 runs to 19 ns and averages from 5 to 19 ns as before. The other 21 points
   print frequencies only.

The times below are user CPU seconds of one ngspice thread on this 8-core EPYC host, from
scratch runs of the deck that signoff writes (extracted ring, schematic blocks), old and new
decks in separate folders while the host was shared. The same deck varied by up to 12 %
between runs, so the zero and code-step decks at tt were timed again as an old and new pair
started together (first runs 153 against 162 s and 69 against 67 s).

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Before (s)
     - After (s)
   * - ring, with the settling run
     - tt
     - 274
     - 195
   * - ring, with the settling run
     - ss_hot
     - 281
     - 194
   * - ring, with the settling run
     - ff_cold
     - 300
     - 210
   * - ring, settling run skipped
     - tt
     - 185
     - 124
   * - ring, settling run skipped
     - ss, 1.71 V, -40 C
     - 213
     - 158
   * - ring, settling run skipped
     - ff, 1.71 V, 125 C
     - 209
     - 108
   * - inject
     - tt
     - 224
     - 206
   * - inject
     - ss_hot
     - 230
     - 208
   * - zero
     - tt
     - 188
     - 172
   * - zero
     - ss_hot
     - 140
     - 134
   * - divider
     - tt
     - 238
     - 191
   * - divider
     - ss_hot
     - 220
     - 184
   * - buffer
     - tt
     - 50
     - 37
   * - buffer
     - ss_hot
     - 53
     - 38
   * - dac_step
     - tt
     - 83
     - 77
   * - dac_step
     - ss_hot
     - 71
     - 67

KLU moves a few figures in their last digits. At tt the ring deck gave ``f_cold_ghz`` 0.751674
against 0.751664, ``drift_pct`` 3.43846 against 3.43983 and ``drift_codes`` 0.00193 against
0.00177 (resolution 0.0094 against 0.0075), and two band frequencies moved by one in the
sixth digit. At ss_hot four band frequencies and ``tail_ua_code255`` moved by one or two in
the sixth digit, and ``drift_codes`` stayed at 0.00659. ff_cold moved nothing. At both
crossings the range and overlap figures are unchanged, and ``supply_pct_per_v`` moved by
0.00005 %/V at most, well inside its resolution (0.0021 to 0.0031 %/V at ff, 1.71 V, 125 C). The inject
deck moved ``beta_early`` from 0.885115 to 0.885136 at tt and nothing at ss_hot. The zero deck
moved ``offset_ps`` by 0.004 ps at most (12.7795 against 12.7751 ps at ss_hot, N = 8, fast
band). The divider, buffer and code-step decks print the same figures as before.

The settling run alone took 92.5 s at tt and 77.1 s at ss_hot on the sparse solver and 72.9
and 65.3 s with KLU. A 20 ps print step instead of 5 ps gave the same figures and no gain,
because the 20 ps maximum step already sets the time points, so the print step stays.

Fourth round: integrated jitter estimate
----------------------------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
integrated jitter is an estimate from simulated sensitivities and device noise. The isf deck
(``benches/isf.sp``) measures the ring's impulse sensitivity and the noise of every source,
and the loop model (``merilo_model --noise``) combines them. The blocks bench runs the deck at
tt only, at the band and code that its inject run found for 1.0 GHz, because the row is judged
there alone. Every figure below comes from one scratch run of the blocks bench at tt with those
lines applied, on the extracted ring with the other blocks as schematics (band 5, code 164,
0.9997 GHz), unless another run is named.

Impulse sensitivity
   The ring free-runs inside the inject bench's fixtures (DAC, pulse generator with injection
   off, detector, output buffer with the spine, the wires between the blocks). A bench current
   source on each ring node (ph1 is reached as ``xring.ph1``) puts 36 kicks of 2 fC, each a
   20 ps triangle, into one transient, four ring periods apart and on ph0, ph1 and ph2 in
   turn. Per node, ten kicks are spread over the cycle by the golden ratio, one repeats the
   third kick's phase and one gives that phase 4 fC. A free run without kicks gives the
   reference, and each kick's move is the change of the free run's lead over the kicked run's
   ph0 rises, from the rise before the kick to the last rise before the next kick. The phase is
   read against the kicked run's own rises.

   .. list-table:: Sensitivity, ps of advance per fC, against the phase of the cycle from a ph0 rise (extracted ring, tt)
      :header-rows: 1

      * - Node
        - 0.10
        - 0.15
        - 0.32
        - 0.37
        - 0.53
        - 0.60
        - 0.71
        - 0.76
        - 0.92
        - 0.99
      * - ph0
        - +0.35
        - 0.00
        - -1.70
        - -2.05
        - -1.93
        - -1.70
        - -1.60
        - -1.35
        - +0.71
        - +0.40
      * - ph1
        - -1.97
        - -1.85
        - -1.66
        - -1.65
        - +0.78
        - +0.65
        - +0.43
        - +0.35
        - -0.90
        - -1.70
      * - ph2
        - -1.33
        - -0.40
        - +0.49
        - +0.50
        - -0.25
        - -1.00
        - -2.00
        - -1.95
        - -1.77
        - -1.70

   The phases are those of ph0's kicks; ph1's and ph2's lie within 0.01 of them. The peak is
   about 2 ps/fC on every node, and the sensitivity has a large negative mean, so a charge
   into a node delays the ring over most of the cycle and flicker is converted strongly. The
   repeated kicks agree within 3.7 % of the node's peak and the doubled ones within 8.4 %; the
   model fails the estimate beyond 10 %. The ring's free-running phase noise from the ring
   nodes alone is -94.0 dBc/Hz at 1 MHz (``ring_pn_1mhz_dbc``).

Sources
   The node voltages at 12 even points of the free run's last period freeze the ring: noiseless
   1 ohm resistors to dc sources hold ph0, ph1, ph2 and the virtual ground, and ``.noise`` with
   the sparse solver reads each node's noise current at 10 kHz and 1 GHz, fitted as white plus
   1/f. All 36 points converged. With every ring node held low no ring NMOS conducts, so the
   virtual ground's hold then takes the tail current (499 µA) and its noise, which carries the
   DAC's and its bias's. Its frequency gain, d ln f / d ln I = 0.79, comes from the ring bench's
   band 3 at codes 0 and 255. The reference buffer and the pulse path are taken at their
   operating point just before a reference edge, as the noise of refclk and of the switch gate
   over 10 kHz to 100 GHz, divided by their slopes (44.5 and 48.9 mV/ps) from one edge with
   injection on.

   .. list-table:: Tail current noise (A²/Hz), extracted ring, tt
      :header-rows: 1

      * - 10 kHz
        - 100 kHz
        - 1 MHz
        - 10 MHz
        - 100 MHz
        - 1 GHz
      * - 2.5e-18
        - 4.8e-19
        - 1.4e-19
        - 6.3e-20
        - 8.3e-21
        - 2.3e-22

Model
   The ring's free-running timing noise is white (mean over the cycle of sensitivity squared
   times the white density) and 1/f³ (square of the mean of sensitivity times the flicker
   amplitude), after Hajimiri and Lee, section III. The tail adds its fractional current noise
   through the tuning gain as frequency noise. The ring is sampled once a reference cycle: the
   increment of its free-running timing over the cycle, with every band of the reference
   rate folded in, goes through 1/(z - 1 + β) to the pre-injection error, and the reference
   path's timing through β/(z - 1 + β). Tracking is linearised as a gain K per cycle on the
   error against the detector's clock, K = (LSB/16)·√(2/π)/σ, with σ = 4.91 ps the error
   spread of the model's own locked loop over 256 cycles, which gives K = 0.106. β is the mean
   of the inject bench's two (0.914). The reference clock is assumed flat at -150 dBc/Hz at
   100 MHz (``reference_floor_dbc``). The pre-injection error is taken as the output's, which
   is the worst edge of the cycle.

   .. list-table:: Integrated jitter, 10 kHz to 50 MHz at 1.0 GHz (model estimate from the extracted ring's isf deck, tt)
      :header-rows: 1

      * - Source
        - Budget (ps rms)
        - Estimate (ps rms)
      * - Ring nodes, thermal and flicker, high-passed by injection
        - 1.5
        - 1.37
      * - Reference buffer (refclk)
        - 0.5 with the pulse path
        - 0.009
      * - Pulse path (switch gate)
        -
        - 0.007
      * - DAC and tail current
        - 0.5
        - 23.15
      * - Restorers and output buffer
        - 0.3
        - not estimated
      * - Detector
        -
        - not estimated
      * - IP (``jitter_ip_ps``)
        -
        - 23.19
      * - Reference clock, assumed
        -
        - 0.47
      * - Total (``jitter_rms_ps``)
        - 8 (stretch 6)
        - 23.19, missed

The row is missed by about three times, and the DAC is the whole of it. Per-device
contributions of ``.noise`` at 10 MHz put the DAC's bias core first (``xna``, ``xnb``,
``xma``, ``xnc``, ``xmp3`` and ``xmp4``), ahead of the ring's own tail devices: the bias
current's noise reaches the tail through the weights and the 13.5 times tail mirror, whose
power gain alone is about 180. It stays nearly flat up to about 10 MHz, well above the
tracking loop's corner near 2 MHz, so the walk that it leaves in each reference cycle reaches
the output. Scratch runs of the tail's ``.noise`` alone on copies of the netlist, with the
model rerun on the changed table, show where it can be cut:

- 100 pF on ``vpw`` and ``vpf`` leave 10.8 ps of tail and 10.9 ps in all, and adding 100 pF on
  ``vbn`` 10.4 ps, because the weights' own noise then rules from 1 to 100 MHz.
- A 200 kohm and 20 pF low-pass between itune and the tail's gates (about 40 kHz) leaves
  3.1 ps of tail and 3.4 ps in all, but it would slow every code step and the start-up far
  beyond the tracking loop's and the cold start's needs.

So the fix is a DAC with less output noise, a smaller tail mirror ratio, or a filter that
leaves code steps fast; none of it is in this revision. The reference buffer's and the pulse
path's figures are the noise at their held operating points and leave out noise gained up
while earlier stages switch, so they read low.

Failures met while building the deck, all on the extracted ring at tt:

Kicks that moved nothing
   *Symptom:* the kicked run repeated the free run to the last digit.
   *Cause:* the kick sources' PWL was altered before ``reset``, which restores the netlist's own.
   *Fix:* ``reset`` first, then ``alter``.

Noise that did not run
   *Symptom:* ``no data saved for Noise analysis`` and no spectrum.
   *Cause:* the transients' ``save`` lists still held, and the noise input source had no AC
   value.
   *Fix:* ``delete all`` before the noise runs, and a separate source with ``ac 1`` that drives
   only a noiseless resistor.

Sensitivity in steps of 0.05 ps/fC
   *Symptom:* every move was a multiple of 0.1 ps.
   *Cause:* ``echo`` prints six digits, so a rise at 100 ns resolves 1 ps.
   *Fix:* the deck prints the two runs' difference at each rise on its own.

Kick phases that bunched
   *Symptom:* the ten spread phases of a node came out in five groups 0.2 of a cycle apart.
   *Cause:* the kicks were timed from the period of a 16 ns first run, 0.15 % off the ring's
   later period, and the kicks' own moves (up to 60 ps over the run) shifted the rest.
   *Fix:* the kicks are timed from the free run's own rises. The moves still shift them, and
   the largest gap between phases is 0.17 of a cycle, which linear interpolation spans.

A move not settled when read
   *Symptom:* with kicks three periods apart the lead still changed by 0.2 to 0.5 ps over the
   last rise read, and a kick on ph2 at phase 0.35 read 4.1 ps where its neighbours read about
   1 ps.
   *Cause:* a kick's move settles by about 0.3 a period, and the ring drifted 45 ps late under
   the kicks, so one kick came before the third rise after the one before it.
   *Fix:* four periods apart, each move read at the last rise before the next kick.

Repeats that missed each other
   *Symptom:* a repeat 24 kicks after the kick it repeated landed 0.07 of a cycle away.
   *Cause:* the same drift under the kicks.
   *Fix:* the repeat and the doubled kick follow right after the kick they repeat.

The isf deck took 116 CPU seconds at tt in that run (one thread), and the model's estimate
well under a second. KLU, set by a card as in the other block decks, then took the deck's
transients, with the sparse solver set again before each group of noise runs. A scratch run
of that deck on the same netlist took 98 CPU seconds against 115 for the sparse one beside
it, and every figure that it prints agreed to the last digit. The whole blocks bench at tt
took 13.5 CPU minutes and 8.1 minutes of wall time on two workers in that run.

A second scratch run of the blocks bench at tt, on the tree merged with the cheaper block
decks and with KLU in the isf deck, printed the same figures. The isf deck took 93 CPU seconds
there, and the whole bench 10.6 CPU minutes and 4.8 minutes of wall time on three workers.
The isf deck waits for the inject run's band and code, so it adds its own time to the
bench's wall time at tt. It runs at no other corner.

The pictures are ``doc/phase_noise.png`` (the first of those two runs),
``doc/tuning_curves.png`` (the ring bench logs of the clean-clone CI run of 5040521) and
``doc/lock_transient.png`` (run L of a scratch loop bench run at tt). ``make plots`` redraws
them from the run folders that it is given.

Fourth round: the closed loop through the lock flag
---------------------------------------------------

The loop bench now runs the whole IP on transistors through the lock flag at every corner (run
L, 100 reference edges from two codes below the IP's balance and 30 ps late), replacing runs B
and run T. Run A stays for the model's comparison, a toggle across the 127/128 carry (run K)
was added, and the detector's term is measured on the zero bench's deck with the detector's
input skewed. The bench's arithmetic moved into ``loopcalc`` (``meas/calc.cpp``) and the
window from the lock flag into ``loopmeas``.

The first long run, at tt from code 162 with the presets of the clean-clone run of 5040521,
raised the flag 65 cycles after the first pulse, held it, counted exactly 10 in every one of
the 25 cycles after it and toggled between 163 and 164 (late on 163 in 62 % of its cycles, on
164 in 33 %). It took 13.4 CPU minutes alone.

* **Run K never toggled across the carry.**
  Symptom: run K, placed with the ring's free-running balance halfway between 127 and 128 by
  the ring table's slope, held 127 for its 16 judged cycles at tt, with the late decision in
  only 19 % of them.
  Cause: the tracking loop does not toggle at the ring's balance but where the detector's
  zero meets the settled pre-injection error, 1.41 codes below the balance at tt in run L.
  From 127 at 15/16 the integrator needs 16 early decisions to reach 126.
  Second attempt: the reference also moved by run L's toggle offset in codes. Run K then
  went up to 128 and read late on it and on 129 (late in every cycle). Its settled error
  was 17.5 ps late at 128, about 7 ps more than the ILO law gives for its detuning, since
  the IP's locked phase moves with the frequency (run K runs at 0.96 GHz), and the carry's
  step measured 12.3 ps of detuning against the table's 11.2.
  Fix: run P, a probe at 127 with the reference at N times the mean free-running period
  of codes 127 and 128, gives the IP's locked phase at that frequency (4.5 ps at tt against
  0.7 ps at 1.0 GHz). The detector's zero in the loop comes from run L's toggle (16.4 ps
  late at tt), and ``loopcalc carry`` sets run K's reference period to N times the two
  codes' mean period less the detuning at which the loop then toggles. Run K then toggled
  127/128 at tt and ss_hot (4 changes in its window, late on 127 in 67 % of its cycles and
  on 128 in 40 %).
* **The detector term at the wrong band.**
  Symptom: the zero bench's term mode on the fastest band that holds 1.0 GHz (band 6, code
  44 at tt) put the nominal detector zero 7.3 ps early of the injection zero, while on the
  loop's band 5 at code 163 it sits 2.5 ps early, and the moves with the skews differ too.
  Cause: the detector's offset depends on the band and code, as the zero bench's four cases
  already show.
  Fix: the loop bench passes its preset band to the term mode (``term_band``), which then
  skips the band search and finds the code in that band.
* **A longer maximum step.**
  A 10 ps maximum step cut run A's CPU time by 21 % at tt but moved its first error by
  1.9 ps and its output offset by 1 ps, so the transistor runs keep 6 ps.

The block decks of the loop and blocks benches are the same decks at the same corner, and
they ran twice a corner in CI (about 13 CPU minutes each time). They now run once: the first
bench to start a deck takes a lock on its key in ``build/deck_cache``, runs it and stores the
log, and the other waits and copies it. The key is a hash of the deck, every project file it
includes (with the run folder's path taken out) and the ngspice start-up lines, so a patched
cell, another corner or another deck never matches.
* **zero_in_ip from one run.**
  Taking run A's settled error back to zero detuning along the inject bench's β gave -5.34
  ps at ss_hot, where the two runs B of the previous revision had given -4.08 ps. The IP's
  own slope near its zero differs from the inject bench's fit over 30 ps. Run B, a code above
  run A and started at the zero, is back, and the row is the two runs' settled errors
  interpolated to zero detuning, as the row was defined. Run A's one-run figure still places
  run K, where a 1 ps error costs nothing.
* **The start-up fault on the blocks bench.**
  The planted start-up fault reran the whole blocks bench at tt (about 10 CPU minutes) to
  move one model row, although it changes only the start-up deck's figure. The coldstart
  bench runs the start-up deck and the model's cold start on the committed typical block
  parameters (``tests/cases/merilo_tt.params``) with this run's start-up, and the fault is
  judged on its row ``cold_start_startup``: 12.54 us without the fault and 40 us (all 40
  cold starts missed) with it, at tt. In the main run its start-up deck is the blocks
  bench's, from the deck cache.
* **The swapped detector.**
  ``make polarity`` ran the loop bench at tt on a copy with ph2 and ph0 swapped at the
  detector. The logic's lock flag still rose at cycle 65 and held, because a loop that
  walks the code slowly keeps its count windows within one count, but the cycles after it
  missed exactly 10 and the code toggled 157/158 with the late decision on the upper code
  (33 %) and never on the lower one, so ``locked = 0``.

* **The deck cache never hit in CI.**
  Symptom: in the first clean-clone run with the cache (7733c44) every block deck ran in both
  the blocks and the loop bench, the loop bench spent 11.4 to 12.6 minutes on its block decks
  instead of about 4, and CI took 234 CPU minutes and 38.9 minutes of wall time.
  Cause: signoff writes the name of the bench into a comment at the top of the netlist it hands
  over, so the key of every deck differed between the two benches.
  Fix: comment lines are left out of the key.
* **Run L waited for every block deck.**
  Symptom: in the same run run L started 13 to 15 minutes into the loop bench, and the bench
  ended after 34 to 36 minutes.
  Fix: run L needs only the ring table, the inject bench's zero and the preset phase run, so
  it starts as soon as those are done, beside the other block decks and the detector seeds.
  The first version of this order set the preset band before a later loop over the ring
  table's bands reused the same name, so runs A, B and P started on band 0, where the ring did
  not oscillate at their codes, and failed; the loop's variable was renamed.

Scratch loop-bench runs of this revision, one corner each with three workers and the block
decks run in the bench (no deck cache yet in that folder):

.. list-table:: Closed loop on transistors, scratch runs
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - Run L start code, lock cycle, locked
     - 162, 65, 1
     - 178, 65, 1
     - 159, 65, 1
   * - Run L toggle offset from the IP's balance (codes)
     - -1.41
     - -2.15
     - -0.18
   * - Run L / run K time-interval error (ps pp)
     - 12.62 / 19.24
     - 13.32 / 22.64
     - 15.05 / 14.56
   * - Detector term, late / early (ps); β times the worst deviation
     - 4.99 / 3.54; 2.69
     - 11.56 / 5.30; 7.46
     - 6.04 / 4.06; 2.13
   * - ``dj_pp_ps``
     - 24.23
     - 34.20
     - 21.09
   * - Bench CPU / wall time (min)
     - 32.6 / 22.1
     - 32.7 / 20.4
     - 37.8 / 22.4

``zero_in_ip_ps`` from runs A and B was -4.84 ps at ss_hot (run B made by hand from run A's
deck, with the same window) and 4.85 ps at ff_cold. Run L alone took 819 CPU seconds at tt.

The clean-clone CI run of f6cc63f, with the deck cache's key fixed and run L started early,
printed the same figures as the scratch runs and the run of 7733c44 (``zero_in_ip_ps`` -0.13,
-4.19 and +4.85 ps with the bench's own run B), took 29.7 minutes of wall time and 169 CPU
minutes (238 on 5040521), and ended ``SIGNOFF OPEN`` for the IP and ``SIGNOFF PASS`` for the
ring. The loop bench took 25.4 to 27.4 minutes a corner, and its chain from the first block
deck to the end of run L 22.5 to 24.1 minutes.

Fourth round: a quieter DAC and tail bias
-----------------------------------------

The integrated jitter missed by three times, all of it from the DAC and the tail current
(Fourth round: integrated jitter estimate). An injection-locked ring turns the tail's
fractional current noise into timing once per reference cycle: a white density S of
(δI/I)² a hertz leaves about (K² S T / 2)^½ of walk in a period T of 10 ns, K = 0.79 being
the ring's tuning gain, and injection divides it by about (β(2 − β))^½. For 5 ps that asks
for S under about 1e-14 /Hz from 1 to 50 MHz, which is the band that the model integrates
most of its jitter from. The tail read 5.7e-13 /Hz at 1 MHz.

Per-device ``.noise`` contributions at the tail, with the ring nodes held low as the isf deck
does, on the clean-clone run's netlist at tt (scratch runs, model rerun on each table):

.. list-table:: Tail noise by group (A²/Hz at the tail) and the model's integrated jitter
   :header-rows: 1

   * - Netlist
     - DAC bias core and branches, 1 MHz
     - Tail diode pair, 1 MHz
     - Jitter, all sources (ps rms)
   * - Clean-clone run of f6cc63f
     - 1.24e-19
     - 1.63e-20
     - 22.9
   * - Bias core removed from the table
     - 0
     - 1.63e-20
     - 7.9
   * - DAC at four times the current, a diode share, ideal caps on vbn, vpf, vpw
     - 1.2e-20
     - 3.0e-21 (share) and 9.1e-22 (pair)
     - 5.4
   * - This revision (filters behind resistors, timer, 2 pF on the cascode bias)
     - 3.4e-21
     - 3.6e-21 with the weights
     - 5.2

Two sources ruled. The bias core (``xna``, ``xnb``, ``xnc``, ``xmp3``, ``xmp4``) and the fixed
current's branch (``xma``, ``xdf``) run at 4 to 8 uA, so their fractional noise is large, and
the fixed current's gate line ``vpf`` had its pole near 14 MHz. The weights' line ``vpw``
already sat near 0.6 MHz behind the weights' 24 pF. Even with that noise gone, the tail's
diode pair (16 um at about 37 uA) left 7.8 ps, because its noise relative to its current is
near the shot-noise floor of 37 uA and the mirror adds nothing to the current.

The DAC now runs at four times the current, and three quarters of the tail's diode sits in the
DAC (``xdsh`` and its cascode ``xdshc``, 48 um against the ring's 16 um, the same finger and
length), so the drawn ring is unchanged and its own diode still takes 37 uA. ``tune_dac``
gained the ``vcas`` port for the share's cascode. The weights keep their area at twice the
width and half the length (0.84 x 10 um a finger), the fixed current is 4.125 times its
diode, and the cascodes are four times wider. Each gate line, ``vpw`` and ``vpf``, is fed from
its diode through a high-po resistor (66 and 134 kohm) that puts a pole near 100 kHz with
the weights' gates and a 10 pF PMOS cap. An NMOS across each resistor shorts it until a timer
runs out: 1 pF from ``timer`` to vdd, discharged by a 0.1 uA copy of the unit current. The
timer passes 1.1 V, where the switches are nearly off, 3.5 to 7.5 us after the ramp over the
three corners and both crossings, always after the bias has settled. 2 pF on the output cascode's bias keeps the half-unit
``xmc`` off the sum node above 10 MHz. The DAC takes about 0.3 mW more.

.. list-table:: Scratch runs of this revision's DAC on the clean-clone run's extracted ring
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss, 1.71 V, -40 C
     - ff, 1.71 V, 125 C
   * - Start-up to within one LSB (us), before
     - 1.75
     - 2.13
     - 1.36
     -
     -
   * - Start-up (us), this revision
     - 1.54
     - 2.23
     - 1.17
     - 1.81
     - 1.60
   * - Settled tail at code 128 (uA), before / now
     - 481 / 495
     - 420 / 433
     - 553 / 570
     - now 461
     - now 526
   * - Highest frequency, fastest band (GHz), before / now
     - 1.415 / 1.433
     - 1.232 / 1.241
     - 1.682 / 1.714
     - 1.229 / 1.233
     - 1.667 / 1.689
   * - Lowest frequency, slowest band (GHz), now
     - 0.526
     - 0.427
     - 0.680
     - 0.405
     - 0.705
   * - Least band overlap (%), now
     - 14.5
     - 11.6
     - 16.5
     - 12.7
     - 14.3
   * - Code step kick (ps), now
     - 1.33
     - 1.07
     - 2.36
     -
     -
   * - DAC settling (ns), before / now
     - 1.51 / 0.44
     - 1.63 / 0.51
     - 1.50 / 0.39
     -
     -

The worst carry error over the 30 mismatch samples at tt is 0.281 LSB (0.272 before). The
pulse bench at tt is unchanged to 0.1 ps. The planted start-up fault still holds the tail
below 0.01 uA for the whole 7 us at the three corners.

Failures met on the way:

Weights that gave 2.5 times instead of four
   *Symptom:* the tail's LSB fell from 0.67 to 0.41 uA at tt and from 0.77 to 0.38 uA at ff_cold.
   *Cause:* the weights went to 10 um length while their diode stayed at 20 um. The kit bins its
   models by length, and in moderate inversion the bins' threshold difference changed the
   ratio.
   *Fix:* the diode and the boost's replica are 10 um long as well.

A timer that ran out too soon
   *Symptom:* at ff, 1.71 V and 125 C the start-up took 2.06 us, against 1.60 once mended.
   *Cause:* the first timer, a 0.2 uA charge on 1 pF into an inverter, opened the switches
   1.2 us after the ramp, with the tail still 2.5 LSB short, and the rest settled through the
   100 kHz poles.
   *Fix:* a slower charge current.

Switches that kicked the lines
   *Symptom:* with the inverter driving the switches, the tail stepped by 0.4 LSB at ff_cold when
   they opened (``late_error_lsb`` 0.40 against the bench's 0.5).
   *Cause:* the inverter's fast edge pushed the switches' channel and overlap charge into the
   filtered lines.
   *Fix:* the timer node drives the switches' gates itself and falls slowly through their
   threshold, so the charge leaves through the diodes. The step is now under 0.04 LSB.

A top band that fell at ss and -40 C
   *Symptom:* with exactly four times the DAC current the fastest band reached 1.213 GHz at ss,
   1.71 V and -40 C, against 1.229 before, though the DAC bench's top current was unchanged
   to 0.2 %.
   *Cause:* not isolated. The DAC's share holds itune at four times lower impedance, so the
   ring's ripple on itune, which raises the mean of a tail near weak inversion, is smaller.
   *Fix:* the fixed current is 4.125 times its diode, which gives 1.233 GHz there.

The first clean-clone run of this revision (ba6087c) failed in two places that the scratch runs
had not reached:

A ring run that ended in a too-small step
   *Symptom:* the ring cell's sign-off at ff_cold failed ``band_overlap`` with ``Timestep too
   small`` at 13.08 ns, though every figure that the deck printed matched a rerun.
   *Cause:* a band point's run stops at a time computed from its period, and signoff's
   ``numdgt=10`` prints it to ten digits. The DAC's change moved that time to a value whose last
   step came out at 1e-23 s, which ngspice aborts. The scratch reruns lacked ``numdgt`` and
   passed.
   *Fix:* every computed stop time in the ring bench is rounded up to a 10 ps grid (20 ps for
   the drift run). The rerun of that deck with the fix prints the same figures and no abort.

A carry run placed a code too high
   *Symptom:* run K at tt went from 127 to 128 and 129, late at every decision, and at
   ff_cold it stayed on 128, so neither corner printed ``dj_pp_ps``.
   *Cause:* the placement from run P and run L's toggle holds to about a code step, and the
   carry's step shrank from 12.3 to 9.3 ps at tt with the new DAC (``dnl_major_lsb`` -0.09).
   Phase runs of the whole IP at run L's toggle codes (147 and 148 at tt) gave a detuning of
   11.2 ps at their mean, against 11.0 ps from the balance code, so the balance was not the
   error.
   *Fix:* a run K that does not toggle across 127/128 runs once more with its reference moved
   toward the carry (``loopcalc carry_again``), by the larger of its mean code's distance from
   127.5 and twice its late share's distance from a half, in carry steps, and at least half a
   step. The first run's figures are printed as ``run_k_first_*``. Scratch reruns of run K on
   the clean-clone run's decks: at tt a whole step longer toggled 127/128 (late share 0.625,
   11.7 ps), and at ff_cold a whole step gave a toggle with a late share of exactly 0.5 on 127,
   which the toggle judgement refuses, so the move there is half a step.
   In the clean-clone run of d085b79 run K ran twice at tt (reference 10217.738 ps) and at
   ff_cold (10145.566 ps), and both second runs toggled 127/128 (5 code changes each), with
   11.7 and 16.2 ps of time-interval error; ss_hot toggled on its first run.

A clean-clone run that outlasted the loop bench's time-out
   *Symptom:* the first clean-clone run of 2984e38, on a 2.0 GHz EPYC host with eight cores,
   was 49 minutes in with the loop bench still in run L at every corner, a minute before the
   bench's 48-minute time-out, and the host had spent about 390 CPU minutes. The run was
   stopped there.
   *Cause:* the host, not the design. Decks of that run rerun alone on it: the isf deck at tt
   took 203 CPU seconds against 93 on the 2.2 GHz host of the earlier runs, and the ring deck
   that the loop bench runs took 303 s. The same ring deck and run B at tt, each with the DAC
   of this revision and with the DAC before it (2c5daa3) side by side, took 303 against 300 s
   and 186 against 181 s, so the DAC's redesign costs about 2 %. While the whole run shares the
   host, a deck takes another 20 to 45 % (431 s for that ring deck, 216 s for run B).
   *Fix, in part:* both sign-off configurations set ``patience = 2``, which doubles every
   time-out. The clean-clone run of d085b79 that followed ended ``SIGNOFF OPEN`` (IP) and
   ``SIGNOFF PASS`` (ring) in 93.7 minutes of wall time and 500 CPU minutes, against 40 and
   200, so the run time is not met on this host. The loop bench took 72 to 87 minutes of wall
   time and 95 to 119 CPU minutes a corner, run L alone 32 to 36 CPU minutes; at ff_cold it
   came within 9 minutes of its doubled time-out, so the IP's configuration now sets
   ``patience = 3``. No figure depends on the time-outs. Cutting the run's CPU time, for
   example by running the IP's ring bench through the deck cache that the blocks and loop
   benches share, is not done yet.

Supply-induced jitter at tt after the DAC's change
   *Symptom:* the model's ``supply_jitter_pp_ps`` (5 mV at 1 MHz) rose at tt from 2.21 to
   10.68 ps in the clean-clone runs of ba6087c and after, while ss_hot went from 3.79 to 2.72
   and ff_cold from 1.74 to 1.65 ps. It stays under the 50 ps limit.
   *Cause:* the figure is the model's peak-to-peak time-interval error with the ripple (23.9 ps
   at tt) less that without it (13.2 ps). A scratch copy of the model that prints the codes of
   both runs, on the block parameters of the clean-clone run of d085b79, shows the toggle at tt
   spanning 151 to 153 with the ripple against 152/153 without, so one more code step (10.3 ps)
   enters the peak to peak; at ss_hot (171/172) and ff_cold (145/146) the ripple leaves the
   toggle on its two codes. On the committed typical parameters, from before the DAC's
   redesign, the ripple also left the toggle on 117/118 (3.35 ps). The ring bench's supply
   sensitivity at band 3 went from +0.11 %/V there to -0.59 %/V at tt; which of the model's
   supply paths moves the toggle was not traced.
   *Fix:* none; the figure is printed as it comes, under its limit.

A phase-noise caption that named a source as the run
   *Symptom:* ``doc/phase_noise.png`` drawn with a run's name read "from reference (...)".
   *Cause:* the script's loop over the sources reused the variable that held the run's name,
   so the caption took the last source's key.
   *Fix:* the loop has its own variable; the picture was redrawn from the same run.
