Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second reading of the plan added five cases (R1 to R5). After the
first cut locked on transistors, a second round on the plan revised for two-sided injection added
S1 to S5 and X1, a third round on the landed second cut added T1 to T6, and a fourth round
on the drawn ring and the toggling loop added U1 to U8. Each row gives the
failing case, its severity, what the design does about it and the run that covers it. A bench named as not yet built is listed in the pending list of the
sign-off configuration.

Ordinary operation
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The ring's low level is its virtual ground (about 0.5 to 0.9 V), so a TSPC divider or a
       sense amplifier fed from a ring node never switches off cleanly.
     - fatal
     - Three equally loaded level restorers inside ring_osc give rail-to-rail q0 and q1, and
       the detector compares two ring nodes with each other instead of a threshold.
     - ``divider`` bench, clocked by the ring's q1 at the fastest and slowest band ends.
   * - O2
     - The detector would read the pulse instead of the ring if it sampled ph0, or sit one stage
       late if it sampled ph2 at the injection.
     - fatal
     - The detector compares ph2 with ph0 at a copy of the switch gate, so it reads the sign of
       the crossing that the switch acts on. Both its clock and the pulse come after a replica
       ring stage.
     - ``zero`` bench (see S3).
   * - O3
     - An NMOS pull-down corrects only a late ring, so a zero at the dead-zone edge lets the ring
       run early uncorrected.
     - fatal
     - Superseded by two-sided injection (S1, S2): the switch spans ph2 to ph0 and corrects both
       signs, so no late bias is designed in.
     - ``inject`` bench (``beta_late``, ``beta_early``) and ``loop`` (``dj_pp_ps``).
   * - O4
     - A switch returning to vss drags a fallen node below the virtual ground and kicks the phase.
     - serious
     - The switch now spans two ring nodes, so it never reaches vss or the virtual ground. A
       pulse still moves the ring 4.5 to 23 ps with the switch blocked, probably through the
       replica stage's tail (pending as a find).
     - ``inject`` bench transfer at offsets where the series device blocks.
   * - O5
     - A DAC span set in current gives too little span in frequency, so bands gap.
     - serious
     - The span is set and measured in frequency.
     - ``ring`` bench (``dac_span``, ``overlap_pct``).

Limits, errors and mode changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A ±1 LSB dither ignores 1/β and alone exceeds the jitter budget.
     - fatal
     - A 12-bit integrator with 4 fractional bits and a fixed gain of 1/16 LSB gives a two-code
       toggle. The coarse gain of the plan was dropped, because its one-sided decisions during
       pull-in moved a right code by about 11 LSB and locked the loop 1 % off.
     - ``loop`` (``dj_pp_ps`` over both toggle codes on transistors) and ``blocks``
       (``model_dj_pp_ps``).
   * - L2
     - A 3-bit bank with a V/R reference cannot cover every corner.
     - fatal
     - The PTAT lean of the first cut only worked at the paired sign-off corners (X1). The
       reference is now nearly flat over temperature and the process and passive spread is met
       by coverage: DAC span 1.31 to 1.36 and band ratio 2.33, 3.09x in all at tt.
     - ``ring`` bench at the three corners and at both crossings (see X1).
   * - L3
     - Binary band search can keep a band whose DAC cannot reach N.
     - serious
     - Neighbouring band counted, band stepped once after a rail or after a repeated saturation.
     - Logic testbench (DAC rail steps the band) and logic bench cold starts at N = 8 to 12.
   * - L4
     - Temperature drift while locked ends in a held failure.
     - serious
     - Saturation while locked is loss of lock and restarts the search. The reference keeps band 3
       at code 128 within +0.01 to +2.3 % from -40 to 125 C at every process.
     - Logic bench ``temperature_ramp`` (-40 to 125 C and back at the worst accepted code) and
       ``ring`` bench ``drift_pct``.
   * - L5
     - An override that cannot reach N never raises fail.
     - serious
     - Fail on a rail with a wrong count, or a wrong count for two windows after a fresh search.
     - Logic bench ``override_unreachable``.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Resistor and MIM spread alone exceed what bank and DAC can cover.
     - fatal
     - As L2.
     - As L2.
   * - B2
     - Band overlap set in current falls negative at ss_hot.
     - serious
     - As O5.
     - ``ring`` bench at ss_hot.
   * - B3
     - The jitter budget does not close with a near-1 LSB DNL at the major carry.
     - serious
     - The top four bits are fifteen equal 16-unit segments, the low two bits stacks of 0.42 um
       fingers. The worst carry of 30 fixed-seed samples is 0.285 LSB at tt.
     - ``dac_carry`` bench, 30 samples (row ``dac_carry``).
   * - B4
     - A unit-cell DAC makes the closed loop too slow to simulate.
     - serious
     - Single kit devices and segments, with the segment decode in the logic so no idle decoder
       is simulated. The 64 cycles of the lock flag still cost 16 CPU minutes a corner on a 2 GHz
       host, so the loop is judged by the two runs the specification allows in its place.
     - ``loop`` CPU time, recorded in the README.
   * - B5
     - Body effect on the lvt NMOS raises the ring's supply sensitivity.
     - minor
     - Budget of 15 %/V with 1/β.
     - ``ring`` bench (``supply_pct_per_v``).

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A supply step that makes the ring early is never pulled back by a one-sided switch, so
       the error grows until the integrator catches it, up to half a period.
     - serious
     - The switch across the inverter from ph2 to ph0 corrects both signs.
     - Model ``supply_step_up`` and ``supply_step_down`` (±20 mV on vddr) in ``blocks``.
   * - R2
     - Temperature drift allowed at a fixed code exceeds the DAC headroom left after a search.
     - serious
     - The drift at a fixed code is at most 2.3 % from -40 to 125 C, against a DAC span of 1.31
       or more, and the fine step leaves the code within one LSB of the target.
     - ``ring`` bench ``drift_pct`` and the logic bench ``temperature_ramp``.
   * - R3
     - A short pulse through a starved replica stage comes out as a runt.
     - serious
     - The full-width reference edge passes the replica, and the pulse is formed after it.
     - ``pulse`` bench, worst of the fastest and slowest band: 101.7, 120.9 and 76.8 ps at tt,
       ss_hot and ff_cold.
   * - R4
     - A band override that just misses N searches forever and never raises fail.
     - serious
     - Fail rises when the integrator saturates again after a fresh search with no band step
       left. A lock no longer clears that state.
     - Logic bench ``override_near_miss``.
   * - R5
     - DAC mismatch at the major carry toggles the code across a 2 LSB step.
     - serious
     - See B3.
     - ``dac_carry`` bench, 30 samples.

Second round: two-sided injection and the range over every crossing
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A switch at the high crossing (about 1.45 V) is off for ±40 to ±55 ps around its own
       zero, so β falls to about 0.3.
     - fatal
     - The switch acts at the low crossing (ph2 falling, ph0 rising), lvt 5/0.15 in series with a
       5/0.15 device gated by ph1.
     - ``inject`` bench at every corner (rows ``injection_late`` and ``injection_early``).
   * - S2
     - A switch across an inverter also holds the ring at the other crossing, where the detector
       reads the wrong sign.
     - fatal
     - The series device is gated by ph1 itself, high from about -225 to +250 ps around the low
       crossing. The restored q1 lags ph1 by 110 to 210 ps and cut off the late side.
     - ``inject`` bench sweep over a whole period (row ``injection_single_zero``).
   * - S3
     - The replica's delay no longer matches the two-sided zero, so the detector zero moves with
       N and corner.
     - serious
     - pd_clk is a copy of the switch gate formed after the replica, and the detector compares
       ph2 with ph0, so the replica's delay and the restorers drop out of the offset. The
       replica's tail gates are filtered so a pulse no longer kicks the ring. In the loop the
       detector still decided about six codes below the ring's balance, because it resolves
       while the switch pulls ph2 and ph0 together; pd_clk now rises 23 to 35 ps ahead of the
       switch gate, which brings the toggle to about three codes (tt, ss_hot) and one code
       (ff_cold) from the balance. The zero bench, which reads one pulse on a free-running
       ring, then puts the detector zero -12 to -44 ps from the injection zero.
     - ``zero`` bench at N = 8 and 12, both band ends (row ``detector_zero``, pending).
   * - S4
     - A band hop while locked carries a one-count error and drops lock.
     - serious
     - No band change while locked. A rail while locked is loss of lock and re-searches.
     - Logic testbench (band watched in every case) and logic bench ``temperature_ramp``.
   * - S5
     - A locked divclk edge on a window boundary reads 63 and 65 by turns.
     - serious
     - A window counts right at 64 ± 1 divclk cycles. Once locked, the count errors of later
       windows are summed, so a slow slip still drops the flag.
     - Logic bench ``divclk_near_sample`` and ``slow_slip``.
   * - X1
     - The range failed away from the sign-off corners, and the ring did not start at ss,
       1.71 V and -40 C.
     - fatal
     - A nearly flat reference (PTAT core mixed with a VGS/R branch, start-up mended), DAC span
       1.31 to 1.36, band ratio 2.33, a 192 um tail with a cascoded diode. The passive crossings
       run once outside CI cover 0.67 to 1.88 GHz (ss, passives low) and 0.45 to 1.46 GHz (ff,
       passives high, 1.71 V, 125 C).
     - ``ring`` bench rows at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C; passive crossings in the
       design notes.

Third round: the landed second cut
----------------------------------

The third round read the landed netlists, benches, model and logic with their printed figures.
Its confirmations came from a clean-clone CI run and from closed-loop runs outside the project.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With ph2 and ph0 swapped at the detector the loop bench still judged the loop locked,
       because the transistor runs never move the code and ``locked`` did not need the toggle
       pair. Run A started 13.5 ps from its lock point at tt, so the pull-in clause tested
       nothing.
     - serious
     - ``locked`` needs a code that reads late next to the code above it reading early. Run A's
       first pre-injection error, taken against where the run settles, is aimed again until it
       lies within 5 ps of 30 ps (three runs at most), and must be at least halved in the
       judged window. The zero bench reads the retimed ``late`` with the ring 30 ps late and
       30 ps early at N = 8 and 12. The swapped copy gave ``locked = 0`` at tt (design notes).
     - ``loop`` at every corner (rows ``lock_typical``, ``lock_corners``), ``zero``
       through ``blocks`` (row ``detector_polarity``).
   * - T2
     - The detector decides on the residual that the switch leaves, so the tracking balance
       sits at -δ/(1 - β) and changes sign where β crosses 1.
     - serious
     - Open. On the extracted ring run L's toggle after the lock flag sits 1.07 codes (tt)
       and 0.97 codes (ss_hot) below the whole IP's free-running balance in the clean-clone
       run of d085b79 (1.41 and 2.15 in the run of f6cc63f, before the DAC's redesign). A detector on the switch's own charge (two
       switch copies onto equalised caps, compared after the pulse through an offset-stored
       preamplifier) put its zero within 7.5 ps of the injection zero at every corner and
       both crossings, but its mismatch at ss_hot (sigma 6.4 ps) and its run time kept it out
       of this revision (design notes, Fifth cut).
     - ``loop`` at every corner (rows ``toggle_offset``, ``deterministic_jitter``), ``make
       crossings``.
   * - T3
     - Run A still carried a decaying transient in its window at ss_hot, while the model's
       step response was taken against a mean over toggling codes.
     - serious
     - The step comes at edge 15, after a window (edges 11 to 13) that must lie within 2 ps of
       its mean, or no figure is printed. The model's response is the difference of two runs
       from the same start, with and without the step.
     - ``loop`` at every corner (row ``model_agreement``).
   * - T4
     - CI repeated serial chains of block runs, 73 to 80 minutes on a 2 GHz host.
     - serious
     - The loop bench runs its decks on four workers, runs B try neighbouring codes side by
       side, the detector seeds run only in the loop bench, and the injection and detector
       rows read the blocks bench, so the standalone zero deck is not run in sign-off and
       the inject deck only at the supply and temperature crossings.
     - Wall time of ``.ci/run`` on a clean clone, in the README.
   * - T5
     - The ring bench read its supply sensitivity from four periods, about ten times coarser
       than the figure, and the model left out the direct timing paths through the replica
       stage and the restorers.
     - serious for the figure
     - The ring bench reads the sensitivity from two runs stepped from one start, fitted
       over 20 periods, with a resolution 24 to 650 times finer than the figure. The inject
       bench reads the restorer's move and the locked crossing's move under a 20 mV step,
       and the model's pulse term is fitted to the latter. Two transistor runs in the loop
       bench, with and without +20 mV on vddr, give the move that the model is compared
       with: -10.9, -14.0 and -6.2 ps against -11.3, -11.4 and -6.6 ps in scratch runs at
       tt, ss_hot and ff_cold.
     - ``ring`` (``supply_pct_per_v``, ``supply_resolution_pct_per_v``), ``make supply``
       outside CI (``supply_move_ps`` against ``model_supply_move_ps``), recorded in the
       design notes.
   * - T6
     - A code step moves the ring by up to 20 ps beyond its steady share within its cycle,
       which fixed-code runs never see.
     - serious
     - Each steering switch has a dummy on sum driven by the opposite phase, and an amplifier
       holds dump at sum. The kick of a one-LSB step at the 127/128 and 119/120 carries is
       1.8, 2.9 and 1.9 ps at tt, ss_hot and ff_cold (13.9, 11.2 and 18.3 ps before). The
       jitter figure comes from run T, a closed-loop run in which tracking changes the code
       at least twice, and the model carries the measured kicks.
     - ``dac_step`` at every corner (row ``dac_kick``), ``loop`` (row
       ``deterministic_jitter``).

Fourth round: the drawn ring and the toggling loop
--------------------------------------------------

The fourth round read the landed netlists, benches, model and logic with a clean-clone CI run
of them, after the ring was drawn and the DAC's steering charge-balanced. Its confirmations
came from closed loops of 100 reference cycles on transistors and from free runs of the whole
IP at a fixed code, both outside the project. Every row is now built; the figures are in the
README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - ``dj_pp_ps`` adds β times the worst detector seed's deviation, which holds only for a
       detector deciding on the pre-injection error. Deciding on the switch's residual, the
       landed detector moves the ring's detuning by 1.3 to 1.8 ps a reference cycle per ps of
       offset in the loop (the pd_clk lead table), against the 0.73 to 0.94 credited. At
       ss_hot the detector bench's latch also started in the wrong state in six seeds.
     - serious for the figure
     - A dc source in series with the detector's ph2 pin reproduces the worst seeds'
       deviations, late and early, in the detector bench. The zero bench's deck, driving the
       detector from the ring on the loop's band at N = 10, finds the detector's zero with
       each, and each move times β is the detuning that the toggle settles at. The zero moves
       1.7 to 3.3 ps per ps of bench offset. ``dj_pp_ps`` adds the larger as
       ``detector_term_ps`` and prints the old β product beside it. The detector bench's
       start state is not mended (pending).
     - ``loop`` at every corner (``detector_term_ps``, row ``deterministic_jitter``).
   * - U2
     - Run T toggles only at the pair that each corner lands on, never across a major carry,
       while a locked loop rides temperature across segment boundaries. At ss_hot a toggle
       across 127/128 adds about 3.4 ps of carry error and up to 2.9 ps of kick.
     - serious for the figure
     - Run K toggles across 127/128 at every corner. Its reference period comes from the two
       codes' free-running periods, the IP's locked phase at that frequency (run P) and the
       detector's zero in the loop (run L's toggle), because the loop toggles where the
       detector's zero meets the settled error, not at the ring's balance. That placement
       holds to about a code step, so a run K that misses the carry runs once more with its
       reference moved toward it (twice at tt and ff_cold in the run of d085b79). ``dj_pp_ps``
       takes the worse of runs L and K.
     - ``loop`` at every corner (``dj_carry_pp_ps``, row ``deterministic_jitter``).
   * - U3
     - N = 8 + n with a 3-bit n accepts N = 13 to 15, and at tt band 7 reaches 1.53 GHz, so the
       spine could be driven above 1.2 GHz with no flag.
     - serious
     - An N above 12 raises the failure flag, keeps injection off and holds the codes. A
       new N, a reset or a cleared override restarts the start-up.
     - ``logic`` bench cases at N = 13 and 15.
   * - U4
     - The band search starts four reference cycles after reset, and the model starts with the
       DAC settled, while the DAC's bias was changed after the one measured start-up.
     - risk for ``cold_start``
     - A start-up deck ramps the supplies in 1 us and reads the ring's tail current at the
       reset code: 1.36 to 2.13 us at the three corners, 2.32 us at ss, 1.71 V and -40 C.
       The cold start waits 384 reference cycles (3.84 us) before its band search, and the
       model keeps its ring stopped until the measured start-up has passed, so a start-up
       longer than the wait moves ``cold_start``. A planted fault on the DAC's start-up
       pull-up shows it.
     - ``blocks`` at every corner (``startup_us``, row ``startup``).
   * - U5
     - ``merilo.spice`` carried no wire on gate, ph0, ph2, q0 and q1, and the detector's load
       copy on ph1 was inverted whenever ph1 was high, while the detector's pair sits off.
     - risk for the detector zero and β
     - Estimated wire loads on every net between the blocks, from a placement table in the
       design notes. ph1 carries a drawn dead-end stub as long as the runs of ph0 and ph2 to
       the detector. The load copy's drain and source sit at vdd, as the precharged
       detector's pair does outside its window.
     - ``ring``, ``inject`` (through ``blocks``) and ``loop`` at every corner.
   * - U6
     - The whole IP at a fixed code with injection off sped up by 0.48 (tt), 0.56 (ff_cold)
       and 1.70 codes (ss_hot) between 30 and 600 ns, so every short run was judged on a ring
       still settling.
     - serious
     - The cause was the bottom plates of the band capacitors whose switches are off. They
       floated, the ring pumped them through the off switch's junction, and they crept up for
       microseconds. A minimum PMOS on the band bit now ties each off plate to its own ring
       node, in the ring and in the replica. The drift fell from 0.12 to 0.27 codes to 0.013
       codes or less at every corner and both crossings.
     - ``ring`` at every corner (``drift_codes``).
   * - U7
     - CI's transistor runs last 17 to 26 cycles and never reach the lock flag, though 100
       cycles of the whole IP fit in 15 to 18 CPU minutes a corner.
     - serious
     - Run L starts two codes or more below the IP's balance and 30 ps late, and runs 100
       reference edges. ``locked`` needs the flag to rise and hold, at least 20 cycles after
       it, exactly N in every one of them, and a toggle between neighbouring codes with the
       late decision on the lower. The flag rose at cycle 65 at every corner. A copy with
       ph2 and ph0 swapped at the detector gives ``locked = 0`` (``make polarity``, outside
       CI). Runs B and run T are gone; run A stays for the model's step and, with run B a
       code above it, for ``zero_in_ip``. The block decks are shared with the blocks bench.
     - ``loop`` at every corner (rows ``lock_typical``, ``lock_corners``).
   * - U8
     - The whole IP at tt settled 18.9 ps early of the inject bench's zero at every code, and
       held detuning of +51 and -84 ps a cycle against the bench's largest transfer of +49.4
       and -75.1 ps, read from points 62 ps apart.
     - serious
     - The inject and zero benches load the ring as the IP does: the real pulse generator,
       DAC, detector and output buffer with the spine, the wires between the blocks from one
       subcircuit, and a priming reference edge so the measured pulse is not the replica's
       first firing. Six more pulse runs sample the transfer beside its peaks. The loop bench
       interpolates the settled errors of runs A and B, at neighbouring codes, to zero
       detuning. With the real detector
       on ph2 and ph0 the inject bench now counts a weak second restoring zero (slope near
       0.08) from the detector's kick, listed in the pending file.
     - ``loop`` at every corner (``zero_in_ip_ps``, row ``zero_in_ip``).
