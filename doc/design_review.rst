Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second review of the plan
and the specification added the cases S1 to S3. The first landing was then
reviewed at the typical corner (R1 to R8), and the plan revised for those
findings was reviewed again (P1 to P6). Each row gives the failing case, its
severity, the fix, and the bench figure or run that covers it. A row whose
cover is not built yet says so, and its part stands in the pending list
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
       ``detector.trip_mv`` with its 20 fixed-seed samples at every corner
       starts each staircase with no drive and fails a run whose det rises
       before the drive. It found the latch set at the enable edge by the
       comparator's held decision, mended by holding det_clk high while
       bias_en is low (note on the detector enable race).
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
   * - R1
     - The bias line kept the 1.1 Mohm filter resistor with only the leg
       gates behind it, so it carried 14.6 nV/sqrt(Hz) at 100 kHz into both
       tails at about 1.0 GHz/V. That route alone gave -79.4 dBc/Hz at tt.
     - serious
     - The filter is 4.8 Mohm of rhigh with 96 pF of cap_cmim on the line
       (pole near 290 Hz), so the line carries 0.90 nV/sqrt(Hz) at 100 kHz.
       This changes the architecture (see A1).
     - ``pnoise.term_bias_line_dbc``, -103.7 dBc/Hz at tt (pnoise bench on
       the schematics). Line noise and gain in the note on the bias line
       filter.
   * - R2
     - The base divider followed vcore, so the LDO's 29.8 nV/sqrt(Hz) reached
       the frequency at 272 MHz/V (-84.9 dBc/Hz at tt).
     - serious
     - The base divider is fed from vddl through a PMOS switch that an
       inverter on vddl turns on only while vcore is up. The divider's own
       noise gives 0.70 Hz/sqrt(Hz) at the base. The divider has no 10 kHz
       filter, so vddl's own noise reaches the base at 0.99, and the bench
       rail must carry 3.75 nV/sqrt(Hz) or less at 100 kHz for this route to
       stay within budget. A quieter base source is not built. This changes
       the architecture (see A1).
     - ``pushing.kpush_mhz_per_v``, ``pnoise.term_ldo_dbc`` and
       ``pnoise.term_base_node_dbc``, -141.4 and -107.2 dBc/Hz at tt.
   * - R3
     - The startup figure passed a core that never oscillated, and the
       pushing figure counted crossings of a dead tank.
     - serious
     - Every figure that times or counts oscillation (top, startup, tuning,
       pushing, pnoise) first requires a differential tank peak of 300 mV,
       the top of the detector's trip window, and fails otherwise.
     - ``tests/test_post.py``: a dead, noise-only tank fails each of the top,
       startup, pushing and tuning figures. The startup figure of a core that
       never starts is the time it was watched after bias_en (about 95 ns, a
       lower bound past the row's 50 ns), so the row fails rather than going
       unmeasured; the planted start-up fault (base switch gate on vcore)
       relies on that, because signoff counts an unmeasured row as no catch.
   * - R4
     - The line bypass opened on its own timer after ready, and the
       frequency then stepped 1.2 to 1.6 MHz for good. With the 4.8 Mohm
       filter the legs' gate tunnelling current then left the settled line
       1.9 to 7.9 mV below line_raw, 2 to 8 MHz of drift over about 0.5 ms.
     - serious
     - The legs and the mirror diode are thick oxide (sg13_hv_nmos, no gate
       tunnelling), with an lv cascode holding the diode drain near the leg
       drains. The bypass is a 40 um transmission gate with charge-taking
       dummies, opened on a copy of bias_en delayed 97 to 141 ns so that the
       diode takes back the steering kick. R1 is 1.2 Mohm, so the bypass
       switches' leakage leaves under 0.1 mV. 0.17 pF on each tail restores
       the emitter capacitance of the narrower legs.
     - A top run at tt in a working copy: 0.065 mV left on the line, 0.125 mV
       on the tap and -0.050 mV on the base at the release; bias-cell hand
       runs at the other corners (notes on the leg gate current, the release
       kick and the switch leakage); ``pnoise.term_bias_line_dbc``. The
       printed offsets times measured gains are open (pending list): the
       gain steps of that copy read the frequency while it still drifted.
   * - R5
     - The leaf schematics were written by a program as a grid of labelled
       devices with no wires.
     - serious
     - Every leaf is drawn in xschem with its devices wired in their
       topology, and furlo_core is split into the pair, bank, varactor and
       detector sheets that a layout follows. The writer is retired.
     - The netlists of the drawn sheets matched the written ones device by
       device and net by net, and the tank_noise and tuning benches gave the
       same figures at tt before the design changes.
   * - R6
     - On a fresh machine ``make test`` stopped for want of pytest, and
       ``make sim-top`` printed nothing for over 20 minutes.
     - moderate
     - Both commands install the packages of ``requirements.txt`` first, the
       tests run verbosely, and long simulations print a line each minute
       with the decks that ngspice is running.
     - A fresh clone with an empty HOME in the sign-off run of ``.ci/run``.
   * - R7
     - The top bench timed ready from a core kicked by the bias_en edge.
     - moderate
     - The top bench seeds the core as the startup bench does: a trrandom
       voltage source drives a behavioural current across the tank, 0.9 uA
       held 20 ps, from just after the clock edge that raises bias_en, for
       40 ns. The post checks that the noise is on at bias_en and has its
       size.
     - ``top.t_ready_ns`` at every corner.
   * - R8
     - The varactor tap filter had no bypass, so at first power-up ready
       came with the tap about 1 V low and the LO tens of MHz off.
     - serious
     - A PMOS holds the tap at vddl while bias_en is low (reset, sleep and
       every wake) and releases it at bias_en. The base divider has no
       filter to bypass.
     - Hand power-up run at tt in the note on the tap bypass (0.007 mV at
       bias_en, 0.07 mV release step, about 22 kHz). The recorded power-up
       runs at three corners are not built yet.
   * - P1
     - A run awake 3 us after ready could not see a release before bias_en.
     - serious
     - Releases are judged quasi-statically, by offset times gain at
       bias_en.
     - As R4 and R8.
   * - P2
     - A base source that does not follow vcore still reaches the frequency
       through about 278 MHz/V.
     - serious
     - The route is budgeted at the base node whatever feeds it.
     - ``pnoise.term_base_node_dbc`` (gain 255 MHz/V at tt).
   * - P3
     - A buffered base source is a feedback loop with its own stability,
       start-up and vin rejection.
     - serious
     - The chosen base source is a switched resistor divider, so no loop is
       added.
     - ``pushing.push_mhz``.
   * - P4
     - The sleep current was 0.96 uA at ff_hot against the 0.8 uA design
       budget.
     - moderate
     - The new devices draw only leakage in sleep.
     - ``sleep.i_pd_ua`` at ff_hot.
   * - P5
     - New benches were priced from the plan, not from measured runs.
     - moderate
     - The impulses of one corner share one run, and the README gives each
       bench's run time a corner.
     - CI wall time printed by ``.ci/run``.
   * - P6
     - More line capacitance alone could not settle between ref_en and
       bias_en, and leg degeneration had too little headroom.
     - moderate
     - A 4.8 Mohm resistor with 96 pF and a charge-compensated bypass, as
       the plan names.
     - As R1 and R4.
   * - A1
     - Architecture change for R1, R2 and R8: the base divider moves from
       vcore to vddl behind a switch, the line filter grows to 4.8 Mohm and
       96 pF with its bypass driven from the enables, and the varactor tap
       gets a bypass.
     - change
     - No independent review of this change has been held yet. The runs
       named here check it against P2, P3, P4 and P6. The vddl noise
       requirement of R2 and the release drift of R4 remain.
     - ``pnoise.l100k_dbc``, ``pushing.kpush_mhz_per_v``, ``sleep.i_pd_ua``,
       ``startup.t_start_ns``.
   * - A2
     - Bench change: the top bench runs the sequencer as its gate-level
       netlist in Icarus, through d_cosim between kit buffers on vddl,
       instead of the cells' transistor netlists, which cost nine tenths of
       its run time. Runt clock pulses, flop metastability and the logic's
       own supply current are not seen there.
     - change
     - No independent review of this change has been held yet. The sleep
       bench takes the transistor sequencer through a full wake in a run of
       its own (A3), so the transistor logic still reaches ready at every
       corner and its leakage counts in the power-down current. The
       recorded mode-change runs are to use the transistor sequencer.
     - ``top.t_ready_ns`` against ``sleep.t_ready_ns`` at each corner.
   * - A3
     - Bench change: the sleep bench wakes the analog blocks with the
       sequencer as logic, then runs the transistor sequencer alone with
       det replayed from that run, because one closed-loop transistor run
       took 38 to 41 minutes a corner. A runt or late edge of the
       transistor logic no longer reaches the analog blocks there.
     - change
     - No independent review of this change has been held yet. The post
       fails a run whose transistor sequencer lands bias_en or ready more
       than one clk period from the analog run, and adds the current that
       its high outputs source into the analog blocks.
     - ``sleep.i_pd_ua`` and ``sleep.t_ready_ns`` at each corner.
   * - L1
     - Drawn detector: its latch outputs coupled 48 fF on neighbouring
       tracks, so at ss_cold the trip left its window and ready never rose.
     - serious
     - Latch in one mirrored row with short shielded outputs.
     - ``detector.trip_mv`` of ``signoff/furlo_core.toml``.
