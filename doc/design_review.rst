Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below was worked as a concrete case,
and the plan was changed where it held. The table keeps the failing case, its
severity, the fix, and the test or run that covers it. A case whose part is not
built yet names the test that will come with that part, and the part stands in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - In the open-loop gain trim the LSI holds acquisition, so a forced pump
       carrying both pumps gives twice the current, the trim picks code 0 and
       tracking runs at half its bandwidth.
     - force_up and force_dn drive the base pump alone, whatever the gear.
     - Bench ``pump`` (acquisition gear, force_up, every gain code) and the
       project's row ``pump_gain_code``: each code within 10% of
       1.25 uA x (code + 4). The logic bench trim with the LSI in acquisition
       is the logic bench's case ``trim_acquisition``.
   * - R2
     - high
     - A band search at fine 512 leaves the band below the target, so the fine
       code pins at an end and lock never comes.
     - Search at fine 256; a fine preset within 128 codes of an end moves the
       band one step and repeats once.
     - Logic bench cases sweeping the target across a band in sixteenths at
       N = 12, 16, 20 with band steps of 512 and 768 fine codes (1.0 and 1.5
       times nominal), case ``band_sweep``.
   * - R3
     - high
     - A lock rule counting BBPD sign changes never asserts in a noiseless run.
     - Lock needs 128 cycles in tracking with the fine code inside a span of
       3 codes, away from both ends.
     - The wake run reads ``locked`` from the logic's lock detector
       (``wake.locked``). At tt it did not assert, because the fine code
       was still walking when the run ended (see the loop notes); the
       settling runs now lock (``wake.locked``, ``loop.locked``). The logic
       bench's noiseless case ``noiseless_lock`` locks in 3.16 us.
   * - R4
     - high
     - At ss a compressed held-up count makes the trim pick a code that puts
       the acquisition bandwidth over 5 MHz.
     - Trim counts at code 0 and corrects from a second pair; the ring stays
       linear from 0.65 to 1.35 times the target on the target's band.
     - Bench ``osc`` prints ``f_hold_low_mhz`` and bench ``oscgain``
       ``f_hold_high_mhz`` at every corner. The model bench trims at each
       corner and judges both trim edges (``bw_acq``).
   * - R5
     - medium
     - Standby during the search holds a wrong band; a write of N in standby
       starts a count on a stopped divider that never returns.
     - Calibrated flag, a write of N in standby takes effect at wake, a count
       time-out of 512 cycles ends the search with search_fail.
     - Logic bench cases with standby in each calibration step, a write of N
       in standby and a stopped divider (cases ``standby_in_step``,
       ``n_write_in_standby``, ``stopped_divider``).
   * - R6
     - medium
     - In standby ref keeps running while fdiv stops, so at wake the PFD pairs
       the first divider edge with a stale reference edge, a cycle slip.
     - The PFD is held in reset through standby and released on the falling
       edge of ref after the synchronous divider restart.
     - The wake run counts slips from the first divider edge
       (``wake.slips``, row ``gear_slips_transistor``) and prints the first
       phase error (``wake.first_error_ps``). At tt it gave 0 slips and a
       first error of -912 ps.
   * - R7
     - medium
     - The transistor runs could overrun the 30-minute CI aim.
     - CPU budgets per run (loop and wake 15 minutes, osc 3 minutes on one
       core); every transistor bench prints its CPU seconds.
     - ``cpu_s`` of benches ``osc``, ``pump``, ``maxrate``, ``wake`` and
       ``loop`` in every CI run. The budgets of the deck benches hold (osc
       128 to 162 s), but each whole-loop run takes 3070 to 4123 s, over its
       15 minutes. This is not met yet.

Second review
-------------

A second reading of the plan worked four more cases. Each one held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - A cold start at 125 C leaves the fine code near an end. As the die
       cools, the ring drifts past the fine range, fine_limit clears lock and
       no step moves the band, although every row passes at its fixed
       temperature.
     - In tracking, a fine code near an end steps the band that way and moves
       the fine code back by one band step in the same cycle.
     - Logic bench case ``drift_ramp`` and the model bench's ramps at every
       corner (rows ``handover_fine_limit``, ``handover_bands`` and
       ``handover_lock_losses``). A supply ramp dropped lock until the slew
       assist (N4).
   * - S2
     - high
     - At ss a long first up pulse with both pumps on drives the ring past
       the divider's limit, the divider misses edges, up stays high and the
       loop latches up.
     - Ring, outbuf and divider must work together at the highest frequency
       the pump can drive, at least 1.6 GHz. The fine preset restarts the
       divider when it closes the loop.
     - Bench ``maxrate`` (band 63, fine 1023, vprop at the pump's limit,
       N = 12 and 20) and the project's rows ``ring_divider_max_rate`` and
       ``ring_max_rate`` at every corner. The fine preset restarts the divider
       (rtl/guelo_ctrl.sv, logic bench cold starts).
   * - S3
     - high
     - The die cools 1% of ring frequency during standby. On wake the
       integral needs about 22 us to recover the codes, against a relock
       limit of 2 us.
     - On wake, a short BBPD-driven search around the held band and fine
       codes runs before the loop is closed.
     - Model bench ``relock_us`` (the RTL against the fitted plant, 1% drift,
       first error of 1 ns either way, N = 12, 16, 20) and logic bench cases
       ``wake_drift`` and ``wake_good``.
   * - S4
     - medium
     - Entering or leaving standby is a CTRL write, which also writes n, so a
       wake restarts the band search and takes about 34 us.
     - Only a write that changes the value of n restarts the search or
       clears the calibrated flag.
     - Logic bench case ``same_n``.

Review of the first transistor loop
-----------------------------------

The first loop landed with every block on transistors and its typical wake
run never asserted lock. Its netlists, notes and waveforms were read again,
and the plan was revised where a finding held. Findings of the revised plan
(P1 to P4) follow in the same table.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - T1
     - high
     - The VCR reached the ring current through the band DAC mirror gate
       (about 27 pF on a 13 uA diode), a pole near 1 MHz inside the
       proportional path, so the loop kept about 20 degrees of margin and
       rang for 2 us after the wake.
     - The VCR reaches the ring current through a fast node, with a time
       constant of at most 8 ns, and vprop carries at most 160 fF.
     - Bench ``osc`` prints ``prop_tau_ns`` at every corner (row
       ``osc_prop_tau``). The settling run's oscillator takes its time
       constant from the same kind of step on the transistor cell.
   * - T2
     - high
     - With the bias cell in place at ff, 1.71 V, 125 C, band 0 runs at
       607 MHz against at most 600.
     - The osc bench runs from the bias cell, and band 0 and band 63 reach
       570 MHz and 1.1 GHz at the corners and the two crossings.
     - Benches ``osc`` and ``oscrange`` run bias, osc and outbuf together.
       Bench ``oscrange`` gives the project rows ``osc_band0_hot``,
       ``osc_band63_hot``, ``osc_band0_cold`` and ``osc_band63_cold`` at the
       two crossings.
   * - T3
     - medium
     - The trim target set the open-loop crossover at 2 MHz, a closed-loop
       bandwidth of 2.7 MHz in tracking and 6 MHz in acquisition.
     - The trim target is G Ip R = 0.175 (dcount = 0.35 M).
     - The logic's trim and the loop benches trim to 0.175. The model bench
       prints both bandwidths with the crossover beside them, and its
       z-domain code has a known-answer test. With the rebuilt PFD (N1) every
       bandwidth meets its limit at 3 ps; ``bw_track`` falls under 1.5 MHz at
       the low trim edge at the sigma of the model's noisy tracking run
       (pending), because of the ring's noise (N3).
   * - T4
     - medium
     - The LSI preset cleared only the latch outputs, so a release while the
       slave was transparent could show tracking for up to a cycle.
     - Every latch stage presets to acquisition, the Schmitt trigger
       included, and va is held at 0.55 vdd in preset.
     - Bench ``lsi`` releases the preset 300 ps after a falling and after a
       rising edge of ref at 1% duty (rows ``lsi_preset_glitches``,
       ``lsi_step_trips`` and ``lsi_wake_tracking``); the old cell gave 2
       glitches there at tt. The wake bench prints ``gear_changes``.
   * - T5
     - medium
     - The ring ran for a cycle before the divider release, so the first phase
       error after wake could reach 2.1 ns at N = 12.
     - The ring starts from a known state on a known ref edge and the first
       count absorbs its start-up delay.
     - Bench ``wake`` prints ``first_error_ps``, the largest magnitude of the
       wakes at N = 12, 16 and 20, with the project row
       ``wake_first_error`` at tt (see V7).
   * - T6
     - high
     - Each whole-loop run took 51 to 69 CPU minutes, so CI could not finish
       on a 2-core machine.
     - The two-run split: a settling run with the oscillator, outbuf and
       divider behavioural (fitted at the corner by the same script, 100 ps
       largest step), and an all-transistor run started from its codes (about
       0.6 us in bench loop, and until the gear change and the power window
       in bench wake). KLU in every loop deck.
     - ``cpu_s``, ``cpu_settling_s`` and ``cpu_transistor_s`` of benches
       ``wake`` and ``loop`` in every CI run. In the last CI run the loop
       took 1256 to 1399 s a corner and the wake 1468 s, under 25 minutes,
       and all benches 166.5 core-minutes with the faults, over 150 (V6).
   * - T7
     - high
     - Held codes from an open-loop search read the ring 0.07% slow against
       the closed loop, so the fine code still walked when the run ended.
     - The settling runs start from the fine code at which the fitted model
       settles with the measured detector offset, and the transistor runs from
       the fine code that the settling run's closed loop held. Part of the old
       misreading was the ring locking to the 20 ps time grid (N2). Under
       the rule on the integral's mean (V2) the settling runs lock 3.6 to
       3.8 us after the wake at tt, ss and ff. The open-loop
       correction on the whole top moved the start away from the closed
       loop's own code again and is not made (loop notes).
     - ``wake.locked`` and ``loop.locked`` (settling runs), and
       ``loop.window_error_ps`` (all-transistor run).
   * - T8
     - medium
     - In the first wake run the phase error grew from -0.9 ns to about
       -6.4 ns before it rang down.
     - Cause to be found with T1 and T4 in place.
     - The wake and loop benches print ``peak_error_ps``. Cause found: the
       bench loaded the held codes 20 ns before the wake, and the DAC mirror
       gates recovered from that code change over about 300 ns (loop notes).
       The transistor decks now hold the code lines from the operating point
       on. A code change while running has the same slow tail (pending,
       ``osc_code_settling``).
   * - T9
     - medium
     - The leaf schematics are grids of devices joined by labels, written by a
       generator.
     - Each leaf is drawn with wires and no program writes a schematic.
     - The oscillator and LSI schematics are now edited by hand, but no leaf
       is drawn with wires yet (pending, ``schematics_drawn``).
   * - P1
     - high
     - With g at 0.175 and Ki left at 1/16, the margin falls to 43 degrees at
       N = 12 and 3 ps of phase error.
     - Ki is 1/32 LSB in tracking and 1/16 in acquisition, with five
       fractional bits.
     - Model bench rows ``pm_track`` and ``pm_acq`` at every N, both trim
       edges, the sigma of its own tracking run with the estimated noise and
       3 ps.
   * - P2
     - medium
     - A 64-cycle trim count lands up to 17% off at low codes.
     - The correcting pair counts over 256 cycles from a divider edge.
     - Logic bench trim sweep, project row ``logic_trim_error``.
   * - P3
     - high
     - With only the oscillator and divider behavioural, outbuf still switches
       at 1 GHz and the settling run costs 24 to 48 minutes.
     - The settling run models the oscillator, outbuf and divider together
       (benches/settling_top.spice), and lines into that model leave the
       logic without a kit buffer.
     - ``cpu_settling_s`` of the wake and loop benches.
   * - P4
     - high
     - A spur read from a behavioural ring is a model figure, and a ten-cycle
       transistor run started near lock reads its start-up as spur.
     - The all-transistor run starts from the settling run's codes with the
       LSI in tracking and the reference aligned to the first divider edge,
       settles for 2 cycles, records a 5-cycle spur window and then the 1 ns
       step with ten cycles (shorter than the plan's 20 and 20, for CPU).
     - ``loop.window_error_ps``, ``loop.spur_dbc`` and ``loop.agreement_pct``
       from the all-transistor run. Fault ``osc_vcr_mirror`` routes the VCR
       onto the DAC reference and must fail ``osc_gain`` (it failed
       ``osc_prop_tau`` before the band gate was filtered). On a patched
       copy of the earlier cell it also took ``pm_acq`` to 5.1 degrees in a
       model bench run at tt, outside CI.
   * - N1
     - high
     - The PFD's lagging pulse shortens as the offset grows, so near balance
       the pump delivers 1.23 to 1.46 times the held current per ps of phase
       error, while the trim measures the held current. Tracking bandwidth
       lands at 2.0 to 3.6 MHz and acquisition up to 7.7 MHz.
     - The reset gate is a NAND of two series stacks in opposite order, and
       each pulse node drives the reset gate and the output stage through
       inverters of its own, so the two pulse ends lie within 2.1 ps of each
       other from -1 to +1 ns at every corner (PFD notes).
     - Model bench ``pfd_gain`` and the rows ``bw_track`` and ``bw_acq``.
   * - N2
     - high
     - With 20 ps largest steps the ring's 1 ns period locks to the time
       grid, so the whole-top ring read exactly 1.000 GHz over 13 fine codes
       and small pump pulses could not move it.
     - Every ring and loop deck takes 19 ps as its largest step.
     - Ring runs at fine 751 and 764 (loop notes); ``loop.window_error_ps``.
   * - N3
     - high
     - Flicker noise of the bias cell's beta multiplier reaches the ring
       current, so the ring's phase noise is -68 dBc/Hz at 1 MHz against
       about -99 dBc/Hz from its own devices, and the jitter estimate reads
       90 to 96 ps against 12 ps.
     - Not made. The ring's bias must be filtered or taken from a quieter
       source.
     - Model bench ``jitter_ps`` with the share of each device (pending,
       ``jitter``); the white-noise check of the ISF, ``make noise-check``.
   * - N4
     - medium
     - A supply ramp of 0.5% in 20 us moves the ring 0.07 to 0.12 fine code a
       cycle, faster than the tracking integral's 1/32, so 255 decisions of
       one sign dropped lock once in every supply ramp.
     - After 64 decisions of one sign in lock the integral steps at 8 times
       the tracking Ki until the sign changes, and follows up to about 0.19
       code a cycle; a locked loop without drift gives runs of at most 40.
     - Model bench ramps (row ``handover_lock_losses``), logic bench case
       ``supply_ramp`` and tests/test_logic_slew.py.

Review of the calibrated loop
-----------------------------

The loop calibrates itself in the logic, is modelled at each corner and
locked on transistors at tt and ss when this review was made. The bias and
oscillator netlists, the noise estimate, the lock and drift rules, the pending
list and the plots were read, and each finding was checked against the cells
and the figures of the landed CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - V1
     - high
     - The ring current carries the flicker noise of the reference chain (the
       beta multiplier, the oscillator's reference mirrors and the short
       proportional mirrors), so the ring reads -68 dBc/Hz at 1 MHz against
       -99 from its own devices and the jitter estimate is 94 to 103 ps.
     - Made. Every DC current of the ring hangs on one band DAC gate, reached
       through 3.4 Mohm of poly into about 60 pF of unit gates (near 1 kHz)
       and bypassed while the loop sleeps. The band units are long, the VCR
       tails come from that gate at about 80 uA, the proportional mirror and
       units are degenerated, the load diode is a stack, the vcm amplifier is
       long, and the noise deck now counts the xhigh poly bodies. The ring's
       phase noise went from -68 to about -89 dBc/Hz at 1 MHz at tt.
     - Model bench rows ``ring_pn_1mhz`` (-88.7 to -90.0 dBc/Hz against -92,
       pending with its attempts) and ``ring_pn_100khz`` (met at every
       corner), and ``jitter`` (about 10 ps at every corner, met at ss);
       ``tests/test_noise_mult.py`` (mult against separate devices) and
       ``tests/test_noise_twins.py`` (the poly noise twins).
   * - V2
     - high
     - The lock rule asked for a 3-code span of the integer fine code, which
       a noiseless settling run at ff (ringing over 4 to 5 codes) and the
       loop's own noise both break, and a loss of lock, a run of 255 or 512
       cycles without lock each started a drift search that moves a running
       clock by 0.5%.
     - Lock is judged on the integral's mean, fraction included, over the two
       halves of the lock window, compared every quarter window. Loss of lock
       is a return to acquisition for over 64 cycles or a fine limit, and only
       that, or a run of one sign in the fast window just after a wake, starts
       a drift search. The slew assist also acts in tracking before lock and
       skips a run that follows a long run of the other sign.
     - Logic bench cases ``lock_ringing``, ``loss_of_lock_acquisition`` and
       ``step_in_tracking`` (``loss_of_lock`` is a listed miss under the new
       rule); model bench rows ``noisy_lock_asserted`` and
       ``noisy_lock_losses`` at every corner; ``loop.locked`` at ff
       (``lock_corners``).
   * - V3
     - medium
     - The fine DAC's upper bits are binary and its lower segment comes
       through a single unit, so the step at code 511 to 512 is
       non-monotonic on about 40% of dies.
     - Made. The upper four bits pick among 16 units of one array (on, sel
       or off for each unit, from the logic), and the lower six bits come
       from the selected unit through a cascode held at vb's level, a PMOS
       mirror and a 64-part NMOS diode, so a boundary step depends on that
       segment's gain alone (osc notes, Fine DAC and code changes). The
       diode and its outputs sit at one level, each output under a cascode
       of its own (W5, F1).
       The loop model's fine DAC takes the steps measured at its corner on
       the 1.0 GHz band, and every closed-loop run of the model (handover and
       search included) runs on them.
     - finestep bench rows ``osc_fine_step_min`` and ``osc_fine_step_max``
       (every boundary on the 1.0 GHz and 600 MHz bands, 8 mismatch seeds at
       tt) and ``osc_fine_step_min_hot`` (the same seeds at ff, 1.71 V,
       125 C); the model bench's ``fine_step_min_lsb`` and
       ``fine_step_max_lsb``; tests/test_deck_measures_finestep.py (code lines
       and fine steps on a stand-in DAC), tests/test_model_fine_steps.py,
       tests/test_finesteps.py, and the logic bench's line check with its
       planted bug (tests/test_logic_lines.py).
   * - V4
     - medium
     - A code change on a running ring kicks the DAC mirror gates, and the
       ring recovers with a time constant near 300 ns.
     - Made. Every band, proportional and fine switch steers its unit's
       current between vb and a dump node that a copy of the load diode
       holds at vb's level near the 1.0 GHz band, so no unit leaves
       saturation and the filtered band gate is not kicked.
     - osc bench row ``osc_code_step`` at every corner, the larger error
       100 ns after two steps: the 1.0 GHz band at fine 960 to the next band
       at fine 448, and the carry from band 15 at fine 960 to band 16 at
       fine 448. tests/test_deck_measures_osc.py steps a stand-in ring
       (``test_code_step_takes_the_larger_error`` with either step slow).
   * - V5
     - medium
     - The ring nodes carry 3 fF of estimated wire, while an extracted ring
       runs at 0.45 to 0.8 of its bare schematic, so band 63 holds 1.1 GHz at
       ss, 1.71 V, -40 C only above 0.85 of the schematic's speed.
     - Made. The ring nodes carry 12 fF of wire each, the loads are 12.8/0.3
       and the bands were re-centred with the filter work. Band 63 keeps 23%
       over 1.1 GHz at ss, 1.71 V, -40 C, so the range holds down to 0.82 of
       the schematic's speed (osc notes).
     - osc bench at the corners and with 8 mismatch samples at tt
       (``band_overlap_mismatch``), and oscrange bench at the crossings
       (``osc_band63_cold``).
   * - V6
     - high
     - The CI run printed 174 to 202 core-minutes against 150.
     - Made. The settling runs end once lock asserts under V2's rule
       (3.6 to 3.8 us after the wake, against up to 5.6 us), the detector
       deck runs at 13 ns a cycle, the VCR fault is aimed at the osc bench's
       ``prop_tau_ns`` (on a patched copy it gave 30 ns there at tt, and 5.1
       degrees of acquisition margin in the model bench), and the wake's
       all-transistor run stops once the synchronised gear has held
       tracking for 70 ns.
     - The sum of ``cpu_s`` in each CI run (README): 142.1 core-minutes
       with the faults at 8617910, under 150; 166.5 in the last run, over
       150 (pending ``cpu_budget``), because the osc bench and its fault runs
       grew with the segmented fine DAC and its code step (V3, V4), with
       every loop and wake bench still under 25 minutes.
   * - V7
     - medium
     - The first phase error after a wake was +1159 ps at tt, N = 20, and
       was measured at one N only.
     - The logic releases the divider restart on the wake edge and starts the
       ring and the divider together on the next edge. The divider's en
       holds its prescaler one state on and the divider counts falling clock
       edges, so the first count takes up 1.5 periods of the ring's start-up,
       and fdiv rises from a full-rate flop to cut the fixed delay (divider
       notes).
     - Bench ``wake`` prints ``first_error_ps`` from short all-transistor
       wakes at N = 12 and 16 and the wake run at N = 20, with the project
       row ``wake_first_error`` at tt.

Review of the quiet oscillator
------------------------------

The oscillator now has a filtered reference chain, a segmented and steered
fine DAC and the ring's wire loads, and the jitter estimate is under 12 ps
at every corner. Before the cell is drawn, the osc, bias and pump netlists,
the sequencer's enables, the fault entries, the CPU of the last CI run and
the osc notes were read again, and one reading looked for the faults that
the layout phase will meet. An independent estimate of the reference chain's
noise at vb agreed with the model's.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - W1
     - high
     - The band DAC gate nd (about 60 pF of unit gates) charged from M9 alone
       and took 5 to 10 us after the bias, while pump_en switched the filter
       in at the enable write that starts the band search. An early enable
       left the search counting on a gate still charging through 3.4 Mohm
       (search_fail), a later one left the ring drifting about 200 codes
       after the trim, and the bypass in standby froze a sample of the
       unfiltered chain noise at every wake.
     - Made. The logic drives the filter with its own line, filter_on, low
       from reset through a power-on wait of 50 reference cycles (state 7,
       wait), the band search and the gain trim, and high from the edge
       where the loop first closes until the next reset, standby included.
       While filter_on is low a start-up copy of the M9 and M11 pair, 8 times
       their size on ``pr``, charges nd, and nd settles within 0.1% by
       1.73 us at tt and 2.10 us at ss, 1.71 V, -40 C (scratch transients,
       osc notes). Open: the copy and the main pair mismatch by -1.45% to
       +0.45% of the current over 16 seeds at tt, so the ring can drift by
       up to about 280 fine codes over the filter's 200 us after the fine
       preset, which the integral path must follow. No row covers it yet.
     - Bench ``powerup`` (supply ramp over 1 us, enable 1 us after it, the
       ring at the first band count against its settled frequency) and the
       project row ``osc_powerup`` (at most 0.1%) at tt, ss and ff. It read
       -0.0012, -0.0055 and -0.0040%, and -0.0656% at ss, 1.71 V, -40 C
       (build/pu3_tt, _ss, _ff and build/pu3_sscold, the crossing outside
       CI), with tests/test_deck_measures_powerup.py. The logic bench's case
       ``power_on`` writes enable on the first edge after the reset release,
       and every case checks filter_on on each edge.
       tests/test_logic_filter.py runs power_on and one trim lane on the RTL
       and on a copy with the planted bug
       tests/faults/logic_filter_search.patch. Cold starts stay within 50 us
       of the enable write: the model bench's row ``cold_start`` read
       38.38 us at tt (build/model_tt), and the short logic bench's
       ``cold_n12`` to ``cold_n20`` (row ``logic_short_bench``) 38.34, 38.32
       and 38.36 us (build/logicshort_sim).
   * - W2
     - medium
     - Every band bit that is on joins its drain net (xb0 to xb5) to vb
       through its switch, so once drawn the bit nets are vb wire. A
       common-centroid band array needs about 0.1 pF a bit, which adds 0.3 to
       0.6 pF to vb and slows prop_tau, while bw_acq already read 4.95 MHz
       at tt against its 5 MHz.
     - Made for the schematic. cells/osc.sch carries 0.1 pF on each of xb0
       to xb5 (Cw_xb0 to Cw_xb5), 50 fF on the dump (Cw_dump), 50 fF on vb's
       trunk (Cw_vb) and 13 fF on vprop's route (Cw_vprop), with C1 cut to
       6.5 x 6.5 um to keep vprop's total. R84 and R85 were halved, which
       brought prop_tau on band 22 back to 3.90 ns at tt. The bands and the
       proportional DAC were not set again. The drawing rules for the bit
       groups and the xb routes wait for the layout (pending ``layout``).
     - osc bench row ``osc_prop_tau`` (1.0 GHz band): 3.90, 4.46 and 3.47 ns
       at tt, ss and ff (build/osc_fin_tt, _ss, _ff). The osc bench's step
       job with the band forced read 3.90 ns on band 22 and 6.07 ns on band
       63 at tt (scratch decks, no row). The model bench's ``bw_acq`` read
       4.963 MHz at tt (build/model_fin_tt), and from its fitted
       sensitivities the layout may add about 1.2 pF to vb on the 1.0 GHz
       band before bw_acq reaches 5 MHz, and about 7 pF before prop_tau
       reaches 8 ns at ss (osc notes). The extracted cell is not built yet.
   * - W3
     - high
     - The fault osc_vcr_mirror patches cells/osc.sch, which a drawn
       oscillator's benches no longer read, so the entry will not be caught
       once the cell has its layout key. The circuit fault that moves a
       model row was not judged in CI, because the model bench costs about
       26 CPU minutes at three corners.
     - Made in part. Two circuit faults sit in the pump, which stays
       schematic. pump_switched_ratio draws the switched pump's units at
       twice the base unit width and is judged on the model row
       ``loopgain_bw_acq`` of the short loopgain bench, which fits the block
       gains and prints the bandwidths and margins. pump_gain2_units is
       judged on the pump bench. osc_vcr_mirror stays until the oscillator
       is drawn, and the layout fault that will replace it, a patch to the
       layout script, is not built yet (pending ``layout`` and ``faults``).
     - The four [[fault]] entries of signoff/guelo.toml, each on its
       shortest bench: ``osc_vcr_mirror`` (oscgain, ``osc_gain``),
       ``logic_bbpd_sign`` (logicshort, ``logic_short_bench``),
       ``pump_switched_ratio`` (loopgain, ``loopgain_bw_acq``) and
       ``pump_gain2_units`` (pump, ``pump_gain_code``). On patched copies at
       tt the loopgain bench read bw_acq_mhz 5.41 to 7.35 MHz
       (build/fa_lg_tt) and the model bench 5.92 to 8.40 MHz
       (build/fa_model_tt), against 5. The pump bench read ip_error_pct
       25.2, 23.5 and 22.6% at tt, ss and ff (build/fb_pump_tt, _ss, _ff),
       against 10. tests/test_loopgain.py and tests/test_logic_short.py test
       the two short benches. The CI run at 1ccf54d caught all four (298 s
       of fault runs).
   * - W4
     - high
     - The last CI run printed 166.5 core-minutes against 150, and the
       layout phase adds the extracted osc at three corners, the extracted
       cell's cost in the other benches, DRC, LVS, extraction, the flow and
       two faults.
     - Made in part. The osc bench is split into osc, oscrange, oscgain and
       finestep. The four crossing rows run on the light oscrange deck (band
       0 and band 63 alone), a mismatch sample of the osc bench runs the
       sweep alone, and finestep reads its 64 points from warm starts. The
       loopgain bench repeats the model bench's bandwidth and margin rows
       from a short fit, and every fault runs on its shortest bench. No
       extracted osc job has been timed, because no cell is drawn. The
       budget is not met yet: the CI run at 1ccf54d printed 170.2
       core-minutes with the faults (pending ``cpu_budget``).
     - The sum of ``cpu_s`` that .ci/run prints (guelo/cputotal.py,
       tests/test_cputotal.py). Development runs, each beside other
       simulations: oscrange 11.3 and 15.7 s at the two crossings, against
       137 and 228 s of the osc bench in CI; the VCR fault on oscgain 22.6 s
       at tt (build/scratch/fault_tree/build/oscgain_fault_tt2), against
       473 s for three osc corners in CI; the short logic bench 6.4 s
       (build/logicshort_sim), against 230 to 255 s for the logic bench;
       loopgain 121 to 125 s a corner (build/final_lg_tt, _ss, _ff).
   * - W5
     - medium
     - Without mismatch the fine DAC's boundary steps fell to 0.23 to 0.79
       LSB at ff, 1.71 V, 125 C, because the outputs Mn20 to Mn25 sat on vb
       while Mn1 was held near 0.5 V. The spread of the 8 seeds at tt would
       give about -0.36 LSB there, a non-monotonic DAC that rows judged at tt
       alone do not see.
     - Made. One shared cascode (Mcs) holds the outputs, and its copy (Mcg2)
       on the same gate holds Mn1, at one level near 0.15 V at tt (0.12 V at
       ss, 1.71 V, -40 C and 0.18 V at ff, 1.71 V, 125 C), with Mn1 back at
       the outputs' width. Without mismatch the steps read 0.93 to 1.25 LSB
       over the corners and the two crossings, and 0.93 to 0.94 LSB at ff,
       1.71 V, 125 C (operating points, osc notes). The common-centroid
       drawing of Mn1 with its outputs and of Mp1 with Mp2 waits for the
       layout. Since F1 a cascode for each output, at Mcs's density, holds
       that level in place of Mcs.
     - finestep bench rows ``osc_fine_step_min`` and ``osc_fine_step_max``
       (8 seeds at tt) and ``osc_fine_step_min_hot`` (8 seeds at ff, 1.71 V,
       125 C). Operating points of the same 8 seeds read 0.571 to 1.330 LSB
       at the hot crossing (build/fsb3_ffhot) and 0.548 to 1.506 LSB at tt
       (build/fsb2_tt), every step positive.
       tests/test_deck_measures_finestep.py and tests/test_finesteps.py test
       the measures. In the CI run at 1ccf54d the rows read 0.537 to 1.511
       LSB at tt and 0.562 LSB at the lowest at the hot crossing.

Lesser findings of the same review:

- The first phase error after a wake had been run at tt alone on this cell.
  Short all-transistor wakes at ss and ff are now recorded in the loop notes
  (build/short_ss, build/short_ff). At ss they read +1016.6, +1121.8 and
  +1135.5 ps at N = 12, 16 and 20, over the 1 ns that the plan wants, and at
  ff up to +618.3 ps. The fix is not made. The ring's first periods are 1.24
  to 1.33 times the settled period, so either the osc must reach speed within
  a period or two, or the divider's en release must take up 2 ring periods.
  Row ``wake_first_error`` is judged at tt only, where the wake bench read
  +894 ps.
- The oscillator's code lines left the logic's bridge without kit buffers in
  the whole-top decks. Made. Every line that can change in a run (the fine
  code's low bits with their complements and the unit lines of the two
  boundaries around the held code) passes through a kit buffer, and the lines
  that hold still are DC sources. The bench fails a run in which any of
  them moves after the later of the code load and the wake. Lines into the
  settling run's behavioural blocks still leave the bridge directly, because
  no transistor block sits on them. tests/test_loopbench.py covers it
  (``test_transistor_top_buffers_the_changing_osc_lines_and_holds_the_rest_dc``,
  the ``test_still_check_*`` tests and
  ``test_loop_run_fails_naming_a_held_line_that_moved``).
- The code-step row stepped only the low fine bits on band 22. Made in part.
  Row ``osc_code_step`` also steps across the carry from band 15 to band 16.
  On the cell before the start-up copy the carry read 0.0231% at tt
  (build/osc_final_tt) and 0.0371% at ss (scratch decks), against 0.05%.
  The carries from band 7 to 8 and from 31 to 32 are not stepped.
- ring_max_rate had 1% of margin at ss. The halved R84 and R85 gained about
  2 MHz, and the maxrate bench read 1618.8 MHz at ss (build/mr_fin_ss), so a
  ring node still has only about 0.5 fF to spare there. At ss, 1.71 V, -40 C
  the row read 1547 MHz on an earlier cell, and ``make crossings`` has not run
  on this oscillator (pending ``crossings``).

Review of the fine DAC's settling
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - Lower fine bits reached the ring 100 to 200 ns late, so a loop locked
       on a unit boundary limit-cycled.
     - Made. A cascode for each bit under its switches; switch dummies.
     - osc bench row ``osc_boundary_settle``.

Review of the wake on held codes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - After a wake, lock reopened the fast window: a locked loop stepped at
       eight times Ki, and a run of 32 started a drift search.
     - Made: lock or 48 cycles end it.
     - Logic cases ``wake_locked_*``; rows ``relock_model_cold``,
       ``relock_model_hot``.
