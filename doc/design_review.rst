Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. A second reading of the plan added five cases (R1 to R5). Each row
gives the failing case, its severity, what the design does about it and the run that covers it.
A bench named as not yet built is listed in the pending list of the sign-off configuration.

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
     - Three equally loaded level restorers inside ring_osc give rail-to-rail q0, q1 and q2.
     - ``divider`` bench, clocked by the ring's q1 at the fastest and slowest band ends.
   * - O2
     - The detector would read the pulse instead of the ring if it sampled ph0, or sit one stage
       late if it sampled ph2 at the injection.
     - fatal
     - The detector samples the restored q2. The reference edge reaches the switch through a
       replica ring stage, so pd_clk leads the injection by about one stage delay.
     - ``zero`` bench at tt: the detector flips between codes 20 and 22 of band 6, where the
       pulse still holds the ring. ``loop`` at tt locks there.
   * - O3
     - An NMOS pull-down corrects only a late ring, so a zero at the dead-zone edge lets the ring
       run early uncorrected.
     - fatal
     - The zero is held a few ps late, and the preset stops on the slow side.
     - ``loop`` at every corner (deterministic jitter over the last 64 cycles, 65 to 77 ps,
       still over the 30 ps limit).
   * - O4
     - A switch returning to vss drags a fallen node below the virtual ground and kicks the phase.
     - serious
     - The switch's source returns to the virtual ground.
     - A scratch run at tt moved the ring by 2.7 ps with the pulse just after the natural fall.
       No bench prints this yet.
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
     - A 12-bit integrator with 4 fractional bits and a fine gain of 1/16 LSB gives a two-code
       toggle.
     - ``loop`` (``dj_pp_ps``).
   * - L2
     - A 3-bit bank with a V/R reference cannot cover every corner.
     - fatal
     - The DAC's reference leans PTAT: it rises about 1.27x at ss_hot and falls to 0.83x at
       ff_cold at a fixed code.
     - ``dac`` and ``ring`` benches at the three corners.
   * - L3
     - Binary band search can keep a band whose DAC cannot reach N.
     - serious
     - Neighbouring band counted, band stepped once after a rail.
     - Logic bench (not yet built); the search is not built yet.
   * - L4
     - Temperature drift while locked ends in a held failure.
     - serious
     - Saturation while locked is loss of lock and restarts the search.
     - Model temperature ramp and logic bench (not yet built).
   * - L5
     - An override that cannot reach N never raises fail.
     - serious
     - Fail on a rail with a wrong count, or a wrong count for two windows.
     - Logic bench (not yet built).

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
     - Binary weights as single long devices. Fixed-seed mismatch at the 127/128 carry gives a
       sigma of 0.26 LSB at tt and a worst of 0.93 LSB at ff_cold in 30 samples, so the
       0.5 LSB aim is missed.
     - DAC mismatch bench (not yet in CI).
   * - B4
     - A unit-cell DAC makes the closed loop too slow to simulate.
     - serious
     - Binary weights as single kit devices; 59 devices in the DAC.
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
     - Open. A switch across one inverter (ph2 to ph0) would correct both signs.
     - Supply steps of each sign in the model (not yet built).
   * - R2
     - Temperature drift allowed at a fixed code exceeds the DAC headroom left after a search.
     - serious
     - Open. The drift at the worst accepted code must stay within the headroom.
     - ``ring`` bench drift at that code (not yet built).
   * - R3
     - A short pulse through a starved replica stage comes out as a runt.
     - serious
     - The full-width reference edge passes the replica, and the pulse is formed after it.
     - ``pulse`` bench, worst of the fastest and slowest band: 101.7, 120.9 and 76.8 ps at tt,
       ss_hot and ff_cold.
   * - R4
     - A band override that just misses N searches forever and never raises fail.
     - serious
     - Not built yet: fail must also rise when the integrator saturates again after a fresh
       search with no band step left.
     - Logic bench near-miss case (not yet built).
   * - R5
     - DAC mismatch at the major carry toggles the code across a 2 LSB step.
     - serious
     - Open, see B3.
     - DAC mismatch steps at every corner, added to the jitter figure (not yet built).
