================================
orpfe design review
================================

The plan was reviewed twice before design work by readers who had no part
in it. The first review (Design review of the channel plan) found thirteen
faults; a second review added four cases. This table keeps each failing
case, its severity, the fix or the reason for none, and the run that covers
it. Review decks run with ``make review CORNER=...``; sign-off rows run with
``make test``. Runs at corners other than tt are listed where they were
made; the rest follow with the corner work.

1. First review
===============

The findings below are numbered as in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - Gate current of the input device into x exceeds what the
       pseudo-resistors carry, and pre_out rails.
     - serious
     - C1 = 50 pF, C2 = 500 fF; a servo on pre_out drives a thick-oxide
       sink on x (design notes, Section 1).
     - pre_core_op at tt: 19.3 pA into x, 20.2 pA sunk, 0.02 pA in the
       pseudo-resistors, pre_out +3.0 mV; fl_lowest 2.78 Hz in the sign-off
       run. Other corners not yet run to an operating point.
   * - 2
     - Shot noise of the gate current breaks the noise budget.
     - serious
     - Input pair of 400 um2 (200/2 each) chosen by gate current against
       flicker, C1 = 50 pF, gate-current lines printed.
     - pre_core_op at tt prints 4.1 uV for the input device's components
       and 2.6 uV for the sink; the noise row reads 7.87 uV at tt and
       7.65 uV at fast. Other corners not yet run to an operating point.
   * - 3
     - The stage-2 bias element cannot carry its input's gate current.
     - serious
     - Non-inverting stage 2 on pre_out, shelf element only.
     - s2_op at tt: offset -6.25 mV at gain high; gain_high 45.57 dB at tt,
       45.62 dB at fast.
   * - 4
     - Node in and C4b's free plate have no DC path.
     - serious
     - Pseudo-resistor element from in to vref, free plates held at vref.
     - inj_op at tt without gmin stepping: in at +1.8 mV, test-charge
       droop 0.17 % per ms; s2_gain_toggle at tt: 0.13 mV jump.
   * - 5
     - A PMOS-input buffer cannot follow the bus at 1.08 V.
     - serious
     - NMOS input pairs in stage 2 and the buffer.
     - buf_dc at tt: 0.22 mV follower error over vref +-250 mV. The step
       bench at slow_cold waits for its operating point.
   * - 6
     - The whole-channel transient runs for an hour with a live clock.
     - serious
     - No clock in the analog benches; the logic is not built yet.
     - tran bench at tt: 2.2 s of CPU, 1 mV at 1 kHz for 6 ms.
   * - 7
     - A configuration of kind models cannot run DRC, LVS or extraction.
     - serious
     - signoff/pre_core.toml of kind analog comes with the drawn core.
     - Not yet run; the core is not drawn (pending).
   * - 8
     - The pseudo-resistor targets ignored the MIM corners.
     - serious
     - Resistance targets of 7.1e10 and 1.45e9 Ohm at the range ends.
     - fl at fast: 35.6 Hz at vc = 0.15 V, missed (pending); at slow no
       operating point yet.
   * - 9
     - The test-step budget was wrong and left no margin.
     - serious
     - Two-point read extrapolated to the edge, regulated-cascode OTA,
       drawn Cinj and C2 in the expected value.
     - step at tt: -0.50 %, at fast: -0.79 %. The extracted core comes
       with the layout.
   * - 10
     - The OTA's input capacitance was missing from the noise gain.
     - minor
     - The channel's own .noise includes every capacitance at x.
     - noise bench at tt and fast.
   * - 11
     - The model's parameters left out the isolation gate and the gate
       current.
     - minor
     - Both come from block operating points (pre_core_op, inj_op).
     - Not yet run; the model is not built (pending).
   * - 12
     - Reset left part of the channel logic unknown.
     - minor
     - Reset clears every flop.
     - Not yet run; the logic is not built (pending).
   * - 13
     - The clock's power was not budgeted.
     - minor
     - The clock runs only during load and test.
     - Not yet run; the flow is not built (pending).

2. Second review
================

Each case was run in its shortest form at tt. A case that holds is kept as
a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - At gain high the specified 1 mV input may clip at slow_cold, and
       only small-signal AC checks gain_high.
     - serious
     - Row function_high: a 1 mV transient at gain high held to 45 to
       47 dB at every corner.
     - tran_hi: 45.54 dB at tt, 45.56 dB at fast. slow_cold waits for its
       operating point (pending).
   * - 2
     - Mismatch in the gate-current null can rail the preamplifier at the
       lowest setting, and no binding run includes mismatch.
     - serious
     - The servo nulls the net current whatever the mismatch. Rows
       offset_mismatch and gain_mismatch, 30 fixed-seed samples.
     - At tt pre_out stays within -18.5 to +17.1 mV and the gain within
       39.52 to 39.56 dB over all 30 samples. Mismatch at the other corners
       follows with their operating points.
   * - 3
     - Asserting iso changes the gate current into in, which flows through
       C1 and rails the preamplifier after a wait.
     - serious
     - Dummy switches cancel the change of gate current.
     - inj_op at tt: the current into in changes by -0.010 pA at iso,
       against 0.3 pA. The step after a wait of several rb C1 is not built
       yet (pending).
   * - 4
     - The channel stays isolated if the clock stops right after a load
       that clears test.
     - serious
     - Rule for the channel logic: iso must be released within the clocks
       that the datasheet requires after a load, at least 10 cycles.
     - Not yet run; the logic is not built (pending).

3. Review of the start-up, return and control changes
=====================================================

The measurements before the change, and one review of the changed plan by
a reviewer who saw only the specification and that plan, gave the cases
below. Figures are from ``make sim`` runs (``signoff sim``) of the named
bench at the named corner on the extracted core, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - Start-up took 30 to 100 s: cs started empty and vg climbed through
       rs at 4 to 17 mV/s.
     - serious
     - settle pin: the servo becomes a gm-C integrator into cs, rs is
       bypassed and the PI input parked at vref, for 20 ms after the supply.
     - Row startup on the extracted core (CI run on a fresh clone,
       2026-12-24, 16:51): 3.9 ms at tt, 272 ms at slow, 6.1 ms at fast,
       0.8 ms at slow_cold, after the capacitor arrays were merged and
       the settle-mode zero moved (case 8; design notes, Section 13).
   * - 2
     - No operating point at slow and slow_cold from the typical starting
       values.
     - serious
     - Every deck powers the channel up and starts its operating point
       from the end of that run (design notes, Section 7).
     - ac, noise and the loop benches converge at all four corners on the
       extracted core (after C1 and C3 were turned round, design notes,
       Section 7). In the CI run of 16:51 every bench finds its point at
       all four corners (step at slow_cold -1.49 %, fl at slow_cold 3.52 and
       317 Hz), with 5000 Newton iterations allowed; 4 of 30 mismatch
       samples at slow find none (design notes, Section 14; listed).
   * - 3
     - Noise had no margin, 7.87 uV at tt against 8 uV.
     - serious
     - C1 of 300 units and C2 of 3.
     - noise in the CI run of 16:51: 6.51 uV at tt, 6.83 at slow, 7.64 at
       fast, 5.62 at slow_cold, with the groups printed.
   * - 4
     - The low end of the control range moved with the corner (35.6 Hz
       at fast).
     - serious
     - Replica-based control block, vc range 0 to 0.3 V.
     - prs_rf at the four corners: 2.1 to 3.2 Hz at 0 V, 249 to 389 Hz at
       0.3 V; fl on the channel in the CI run of 16:51: 1.73 to 3.52 Hz
       and 249 to 392 Hz at the four corners, 7.54 Hz at the low end at
       ff, 1.08 V, 70 C (case 9).
   * - 5
     - The return's own loop was never judged; the bus rang at 20 s
       periods.
     - serious
     - Attenuating filter behind a unity-gain PI stage, one integrator at
       the crossing. Row pm_return, broken at the sink's gate.
     - pm_ret in the CI run of 16:51: 80.0 deg at tt, 55.4 at slow,
       71.1 at fast, 55.6 at slow_cold (vc = 0 V); 88 to 103 deg at
       vc = 0.3 V. Not at 70 C: case 7.
   * - 6
     - Transients stopped at control edges.
     - serious
     - Controls with real edges from the power-on state; the transient
       benches run through the gain pin and the test edges.
     - tran, tran_hi, step and startup run at every corner. The error of
       the transient balance at x came from the capacitor arrays' unit
       nodes (design notes, Section 13); row quiet, see signoff/pending.
   * - 7
     - Reviewer: ri and rs are diode-connected pairs that fall 36 and 70
       times below their typical value at ff and 70 C, which moves the
       integral corner to 122 Hz and the filter zero to 11.6 Hz; worked on
       paper, the loop crosses at 6.5 Hz with a negative margin there.
     - serious
     - Proposed: current-defined ri and rs, biased like the
       pseudo-resistors. Not built; row pm_return_hot (tt and fast at
       70 C) keeps the case in the sign-off, and it is listed.
     - Confirmed. ``make crossings`` (2026-12-24, 16:51): pm_ret at ff,
       1.08 V, 70 C gave -25.6 deg at 8.4 Hz (vc = 0 V). ``signoff sim``
       of pm_ret at tt and 70 C: 29.4 deg at 2.3 Hz; at ff, 1.32 V, 70 C
       the return cannot hold x (pre_out 400 mV above vref). Design notes,
       Section 14.
   * - 8
     - Reviewer: the settle-mode zero of rz and cs lies at 11.7 kHz, so
       that loop crosses near 0.7 kHz with 19 to 42 deg, not at 60 Hz.
     - serious
     - Done: rz of 5 MOhm rhigh with 1 uA more servo tail in start-up,
       which gives the gm of a 15 MOhm zero at a tenth of the area.
     - Schematic runs with ideal rz: 5 MOhm rang by 10 mV, 15 MOhm settled
       cleanly at all four corners; with the built rz, vg settles in 2 to
       10 ms (design notes, Section 13). The settle-mode loop is judged
       by pm_ret_settle (Section 9).
   * - 9
     - Reviewer: at vc = 0 V the control's 1-unit device has under 120 mV
       of headroom at ff and 70 C, and lv leakage there is comparable to
       the 50 pA reference.
     - serious
     - Proposed: lift the fixed gate to about 0.35 V and use long or
       thick-oxide devices where the reference flows.
     - ``make crossings`` (2026-12-24, 16:51): prs_rf gives 0.99 Hz at
       vc = 0 V at ff, 1.08 V, 70 C, but the channel's fl bench there gives
       fl_lowest 7.54 Hz against 5, with the return's loop unstable
       (case 7). Not acted on; listed.
   * - 10
     - Reviewer: 75 pF of C1 against the electrode's 1 nF leaves 0.37 dB
       of the gain tolerance.
     - serious
     - Kept; the gain rows hold with the OTA's gain.
     - ac on the extracted core (CI run of 16:51): 39.32 dB at tt, 39.22 dB at slow, 39.38 dB
       at fast, 39.28 dB at slow_cold.
   * - 11
     - Reviewer: thick-oxide sink and follower sinks lie outside the
       specification's device family.
     - minor
     - Kept, stated in the datasheet; lv sinks leak or draw gate current
       that rs cannot carry.
     - Design notes, Sections 6 and 10.

4. Review of the whole-range change
===================================

The plan's review of the change to the whole operating range (findings 14
to 18 of Design review of the channel plan) gave the cases below. Figures
marked CI come from the CI run named in Section 6; the others are
``signoff sim`` runs of the named bench on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 14
     - The worst measured crossing (ff, 1.08 V, 70 C) and tt at 70 C were
       outside CI.
     - serious
     - Project rows pm_return_cross, fl_lowest_cross, noise_cross,
       fh_cross and peaking_cross at the fast process, 1.08 V, vref
       0.54 V, 70 C; pm_return_hot, fh_hot, noise_hot and peaking_hot at
       tt and 70 C.
     - The rows run in CI; their figures are in Section 6.
   * - 15
     - A loop with two paths was broken at one of them, and fl and fh
       pass a ringing channel.
     - serious
     - pm_ret breaks the loop at the servo's sense input, where both
       integrators' paths pass, by double injection; the ac bench prints
       peaking, a row at every corner and at both crossings.
     - tests/cases/tian_two_paths.sp: the reader gives 53.06 deg against
       53.03 deg worked by hand, where a single voltage ratio reads
       77.2 deg. Peaking rows in CI (Section 6).
   * - 16
     - The x-side tunnelling components at fast_hot alone give about
       5 uV; a replica return would double the shot noise.
     - serious
     - No replica: the return devices carry only the net current. The
       noise bench prints its groups (return, gate-current shot noise,
       core, electrode, other).
     - noise at fast_hot in CI, with its groups (Section 6).
   * - 17
     - The overload row could be met by its own recovery procedure.
     - serious
     - Belongs to the later work on gain switching and overload; not
       built in this change.
     - Not run; listed in signoff/pending under the overload row's work.
   * - 18
     - A fifth corner overruns the CI time.
     - minor
     - The mismatch and transient benches keep their short forms.
     - CI time in Section 6.

5. Review of the two-way return
===============================

One reviewer who had no part in the change read the specification and the
changed plan of the return (two integrators, sink and source), by reading
only. Its findings were worked against the return as first drawn (input
pseudo-resistors of lv devices, cf of 6 pF). Each has a run.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run that covers it
   * - 1
     - The crossing is gm over 20 cf while the low cut-off's pole moves
       with Rf; at fast_hot, estimated 48 deg and 1.75 dB of peaking.
     - serious
     - ri is now current-defined (a thick-oxide diode on pre_out carries
       the vcb sink's current and sets ri's gate), and ri cf is sized for
       the worst corner.
     - pm_return in the CI run of 2026-12-25 02:41: 72.7 to 86.1 deg at tt, slow and
       slow_cold, 86.9 deg at tt and 70 C, 81.3 deg at ff, 1.08 V, 70 C,
       85.2 deg at fast_hot's low end; peaking at most 0.010 dB at every
       corner and crossing. fast_hot's high end has no operating point and
       fast's run timed out (Section 6).
   * - 2
     - Noise at fast_hot has no margin: the return's shot noise is not
       filtered in band.
     - serious
     - None in the return (its devices carry only the net current); the
       input pair's own tunnelling dominates.
     - noise at fast_hot in the CI run of 2026-12-25 02:41: 9.73 uV (missed), return group
       1.42 uV, core group 9.33 uV, of which the x-side fingers'
       gate-drain and gate-source tunnelling about 6.3 uV (design notes,
       Section 16). The finding's cause is confirmed for the input device,
       not for the return.
   * - 3
     - The settle-mode loop's lead is capped by cf against the 1 pF on
       the integrator output, 44 deg at most.
     - serious
     - cf is 24 pF against 0.25 pF on the integrator's output, and rz is
       at least the amplifier's output resistance (Section 9).
     - startup in the CI run of 2026-12-25 02:41: 2.2 ms at tt, 1.1 ms at fast, 845 ms at
       slow_cold, and missed at slow and fast_hot, where the bus leaves the
       band after release and stays out (Section 6). At the end of settle
       (20.9 ms) the bus was within 27 mV of vref at every corner (read from
       the startup records of that run).
   * - 4
     - After a vc change a resting integrator wakes at the slew that ri
       allows, tens of seconds.
     - serious
     - The datasheet's start-up section asks for settle to be raised
       after a change of vc. A clamp on the resting outputs is not
       built.
     - Not run: a vc step in a transient of tens of seconds is not a
       bench yet; listed in signoff/pending (return_wake).
   * - 5
     - At vc = 0.3 V both integrators rest and the loop gain never
       reaches one, so no crossing is read.
     - serious
     - pm_ret reads an end whose loop gain stays below one over the
       sweep as idle (180 deg, flag idle_hi), and fails a gain that
       reaches one only below the sweep.
     - Tests of the reader in both orders (test_post_kinds); pm_ret
       prints idle_hi = 1 at vc = 0.3 V at tt, slow, slow_cold and tt at
       70 C, and at ff, 1.08 V, 70 C the high end crosses (102.9 deg at
       0.035 Hz).
   * - 6
     - The integrator tails lose headroom at ss, 1.08 V, 0 C.
     - minor
     - Kept: the source integrator is not needed at slow_cold, and the
       sink's tail keeps about three quarters of its current.
     - pm_return at slow_cold (Section 6).

6. The CI run of the two-way return
===================================

``bash .ci/run`` ran on a fresh clone of main with an empty HOME on
2026-12-25 from 02:41 for 113 minutes, while hand-run noise and
operating-point decks loaded the machine beside it (a load of 10 to 14 on
8 cores). It ended SIGNOFF FAIL: the drawn core's gain bench still had
the single-sided return's ports, and the pending list did not hold the
new misses. Both are mended in main; the figures of every row at the five
corners and two crossings are in the README's results and the
datasheet's Section 5. For the findings above:

* Finding 14: the crossing rows ran. pm_return_cross 81.3 deg,
  fl_lowest_cross 0.90 Hz, fh_cross 72.3 kHz and peaking_cross 0.009 dB
  are met; noise_cross is 9.55 uV (missed). pm_return_hot 86.9 deg,
  fh_hot 72.9 kHz, noise_hot 7.59 uV and peaking_hot 0.010 dB are met.
* Finding 15: peaking is at most 0.010 dB at every corner and crossing.
* Finding 16: noise at fast_hot 9.73 uV (missed), groups as above.
* Finding 18: the run took 113 minutes, far over the aim of 30. The
  fast_hot power-on runs and the 150 mismatch samples (each a power-on
  run, about 2 minutes) take most of it; step and startup ran about 10
  minutes each at every corner under the load. Time-outs at fast
  (pm_preamp, pm_return) came from the load.
* Case 1 of Section 5: met wherever an operating point exists; at
  fast_hot the high end's operating point is not found after six
  attempts (design notes, Section 15).
* Case 6 of Section 5: pm_return at slow_cold 72.7 deg, met.

A second run on a fresh clone with an empty HOME, started 04:37 on an
idle machine with the core's bench mended and the pending list brought up
to date, exited 0 in 85 minutes: pre_core SIGNOFF PASS, orpfe SIGNOFF
OPEN with every failure pending. Its figures equal the first run's except
at fast, where pm_preamp now finished (122.3 deg) and pm_return's high
end still did not converge within the 30-minute time-out (its low end
84.9 deg at 0.25 Hz). The 85 minutes stay far over the aim of 30
(finding 18): the 150 mismatch samples, each a power-on run, and pm_pre
and pm_ret at fast (21 and 30 minutes) take most of it.

7. The CI run of the return's band
==================================

``bash .ci/run`` ran on a fresh clone of main with an empty HOME on
2026-12-25 from 09:14 on an idle machine and exited 0 in 30 minutes:
pre_core SIGNOFF PASS, orpfe SIGNOFF OPEN with every failure pending.
The return's band is 15 to 18 mV a side (rppd), its integrators' tails
are 400 nA, the power-on run behind every operating point holds settle
for 95 ms, and its parabolic ramp has a point every 10 us (design notes,
Section 17). For the findings above:

* Case 1 of Section 5: pm_return is met at every corner and crossing at
  both ends of the vc range, 74.9 to 87.7 deg; the high end is idle
  everywhere.
* Finding 14: pm_return_cross 83.9 deg, fl_lowest_cross 0.90 Hz,
  fh_cross 75.1 kHz and peaking_cross 0.010 dB met; noise_cross 9.57 uV
  missed. pm_return_hot 87.7 deg, fh_hot 73.3 kHz, noise_hot 7.59 uV and
  peaking_hot 0.012 dB met.
* Finding 15: peaking is at most 0.012 dB at every corner and crossing.
* Finding 16: noise at fast_hot 9.73 uV (missed); a third attempt on the
  input pair is in the design notes, Section 16.
* Finding 18: the run took 30 minutes, from 85. The power-on run takes
  about a tenth of its former time points, and every operating point at
  the fast process converges from its end.
* Mismatch: all 150 samples found their operating point, with offsets of
  -34.4 to +18.6 mV and gains of 39.19 to 39.40 dB.
* Start-up missed at slow_cold and fast_hot (1850 ms, the whole window)
  with 20 ms of settle; met at tt, slow and fast. A second run on a
  fresh clone, started 10:10 with settle held for 100 ms in the start-up
  sequence, exited 0 in 34 minutes with every other figure equal, and
  read 6.0, 13.4, 0.96 and 13.6 ms at tt, slow, fast and slow_cold;
  fast_hot still reads 1850 ms (design notes, Section 17).

8. The model, the channel logic and the test mode
=================================================

``bash .ci/run`` ran on a fresh clone of main with an empty HOME on
2026-12-25 from 15:24 on an idle machine and exited 0 in 24 minutes:
pre_core SIGNOFF PASS, orpfe SIGNOFF OPEN with every failure pending, and
all four planted faults caught. An earlier run from 13:18 took 35
minutes; the mismatch deck and the preamplifier's loop deck now use KLU
(design notes, Section 18). The open cases of the first two reviews are now covered
as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - First review, 6
     - The whole-channel transient runs for an hour with a live clock.
     - The clock runs only through reset, the two loads and the guard
       cycles, about 30 cycles in a 101.45 ms run.
     - step (chanctl in d_cosim, power-on to the release of iso): about
       42 s of CPU at tt by signoff sim, met at every corner.
   * - First review, 11
     - The model's parameters left out the isolation gate and the gate
       current.
     - The model bench simulates the injector (switch on-resistance and
       the bias element) and takes the gate current and its shot noise
       into x from the core's own operating point and .noise.
     - model_noise: -1.17 to +1.09 % at the five corners.
   * - First review, 12
     - Reset left part of the channel logic unknown.
     - Reset clears every flop, the guard counter included.
     - logic_reset: no unknown output after reset from unknown inputs.
       The testbench cannot see an uncleared counter, whose first use
       follows a load that restarts it.
   * - First review, 13
     - The clock's power was not budgeted.
     - The clock runs only during load and test.
     - The flow's power report of the routed block: about 20 uW with the
       clock at 20 MHz and 56 nW of leakage stopped, at the slow corner.
       The power row is taken with the clock stopped.
   * - Second review, 4
     - The channel stays isolated if the clock stops right after a load
       that clears test.
     - At least 10 clock cycles after that load; iso falls after 8.
     - logic_bench stops the clock exactly 10 cycles after the load and
       checks iso; test_iso_released reads 0.00 mV at the channel pin at
       every corner in the step bench.

The C2 fault is drawn with two units, not four: four C2 units left the
layout script too few places in its array (design notes, Section 18).

9. The return in start-up
=========================

A loop bench with settle held high (pm_ret_settle) found the fault below
in a case the reviews had argued only through the start-up time.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - Case
     - Failing case
     - Fix
     - Run that covers it
   * - Settle mode
     - Return loop 11 to 34 deg when hot or slow.
     - rz above the amplifier's ro, 0.25 pF outputs, wider bypass
       switches, long clamps.
     - pm_ret_settle: 63.1 to 77.4 deg, CI run of 2026-12-26 04:18.
