Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second review of the plan
and the specification added the cases S1 to S3. Each row gives the failing
case, its severity, the fix, and the bench figure or run that covers it. A row
whose cover is not built yet says so, and its part stands in the pending list
(``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Varactors between the tank (at vcore) and vtune put vcore noise on the
       frequency at the full tuning gain, so the LDO noise alone gave
       -82.7 dBc/Hz at 100 kHz and pushing reached 0.96 MHz.
     - serious
     - Varactors are AC-coupled to the tank through cap_cmim, and their
       tank-side plates are biased through rppd from a filtered vddl tap.
     - ``pushing.kpush_mhz_per_v`` (core rail stepped, tune held) and the
       pushing row. The varactor path is clean, but the emitter tails follow
       vcore through the base divider, and the leg capacitance then moves the
       frequency by 275 MHz/V at typical against the 20 MHz/V budget. This is
       open, and the phase-noise row is not built yet.
   * - DR2
     - bias_en switched about 10.5 mA onto an LDO carrying 0.1 mA, so vcore
       dipped 0.2 to 0.35 V through the tail headroom and ready missed
       100 ns.
     - serious
     - The legs run from ref_en into dummy loads on vcore, and bias_en only
       steers their drain currents, so the LDO load stays constant.
     - ``top.vcore_min_v`` and ``top.vcore_max_v`` through wake and sleep,
       the startup bench with the LDO supplying vcore, and the ready_time
       row.
   * - DR3
     - Leg gates charged at bias_en from a 20 uA line delayed ready by 155 to
       325 ns.
     - serious
     - The reference and the leg gates come up with ref_en, 16 cycles before
       the LDO.
     - ``top.t_ready_ns`` and ``startup.t_start_ns``.
   * - DR4
     - en as both reset and clock gate cost 2.5 uA in sleep and could cut a
       runt clock into a one-hot state with no exit.
     - serious
     - rst_n alone resets, en is synchronised by two flops on the gated
       clock, and the clk pin meets one gate opened by en or any state but
       SLEEP. Shutdown walks OFF1 to OFF3.
     - ``sleep.i_pd_ua`` after a full wake. The sequencer bench and the swept
       en edge on the transistor sequencer are not built yet.
   * - DR5
     - The detector latch powered up in an arbitrary state, so ready could rise
       with no oscillation.
     - serious
     - The SR latch is held reset while bias_en is low, two decisions are
       blanked, and ready needs two decisions high.
     - ``top`` starts from a converged operating point with the latch held.
       The detector staircase bench is not built yet.
   * - DR6
     - The 10 kHz reference filter was unsettled at power-up, and the LDO
       started with its amplifier saturated, pushing vcore toward 1.9 V.
     - serious
     - The filter is bypassed while rst_n is low. The planned 200 ns
       soft-start RC was replaced by the amplifier's slew-limited ramp
       (40 uA tail into the Miller capacitor) with a pass-gate pull-down at
       enable, because the RC shared charge with the filter capacitor and
       could not settle within the 64-cycle LDO state.
     - ``top.vcore_max_v``. Power-up with the rails ramped in both orders is
       a recorded run not built yet.
   * - DR7
     - The coarse bank covered only 5.2% on the fast side against up to 4.5%
       of shift at ff_hot.
     - moderate
     - Code 4 at 0.6 V is centred near 4.56 GHz at typical, and coverage is
       stated for each side.
     - ``tuning.spare_pct`` at every corner. The extracted core is not built
       yet.
   * - DR8
     - vin at 1.62 V with vddl at 1.26 V leaves 0.36 V of dropout, which no run
       covered.
     - moderate
     - The pass device and amplifier swing are sized for 0.36 V at ss,
       -10 C and 15 mA.
     - ``ldo_loop.pm_deg`` with vddl at 1.14 and 1.26 V.
   * - DR9
     - Ready was timed only at code 4, while code 7 starts slowest.
     - moderate
     - The startup bench runs codes 0 and 7 at both tune ends.
     - ``startup.t_start_ns`` at -10 and 70 C.
   * - DR10
     - No bench ran shutdown or en toggling, and sleep current was taken
       without a full wake.
     - moderate
     - The top bench runs back to sleep, and the sleep bench starts with a
       full wake.
     - ``top.vce_peak_v``, ``top.vcore_max_v`` and ``sleep.i_pd_ua``. The
       recorded mode-change runs are not built yet.
   * - DR11
     - CI was priced at about 255 CPU-minutes.
     - moderate
     - Each row runs once, noise sources start at bias_en, and circuit faults
       aim at the short benches.
     - The CI wall time printed by ``.ci/run``, 1,914 s in the clean-clone
       run with the sleep bench fixed (see the note on its run time).
   * - S1
     - A short en pulse leaves both synchroniser flops set with the state in
       SLEEP and the gate closed, so a later en edge can clock the state
       register with a runt pulse.
     - serious
     - The clock gate stays open while either synchroniser flop is high, so
       an aborted request is clocked through.
     - Not built yet: the sequencer bench case of a short en pulse followed
       by a swept second edge.
   * - S2
     - Peak Vce was never taken at its worst condition, a 1.26 V rail at
       -10 C.
     - serious
     - The tuning bench repeats the Vce measurement at -10 C with the rail at
       1.26 V, at codes 0 and 7, and returns the larger peak.
     - ``tuning.vce_peak_v``.
   * - S3
     - The only sign-off configuration is of kind models, so the drawn core
       would not be held to DRC, LVS and extraction.
     - serious
     - The drawn core gets a configuration of kind analog with DRC, LVS and
       the tuning and phase-noise rows on its fresh extraction.
     - Not built yet. The layout of furlo_core stands in the pending list.
