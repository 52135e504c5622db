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
       comes with the logic (pending).
   * - R2
     - high
     - A band search at fine 512 leaves the band below the target, so the fine
       code pins at an end and lock never comes.
     - Search at fine 256; a fine preset within 128 codes of an end moves the
       band one step and repeats once.
     - Logic bench cases sweeping the target across a band in sixteenths at
       N = 12, 16, 20 with band steps of 1.0 and 1.5 times nominal; they come
       with the band search and the logic bench (pending).
   * - R3
     - high
     - A lock rule counting BBPD sign changes never asserts in a noiseless run.
     - Lock needs 128 cycles in tracking with the fine code inside a span of
       3 codes, away from both ends.
     - The wake run reads ``locked`` from the logic's lock detector
       (``wake.locked``). The logic bench cases with the noiseless model come
       with the model (pending).
   * - R4
     - high
     - At ss a compressed held-up count makes the trim pick a code that puts
       the acquisition bandwidth over 5 MHz.
     - Trim counts at code 0 and corrects from a second pair; the ring stays
       linear from 0.65 to 1.35 times the target on the target's band.
     - Bench ``osc`` prints ``f_hold_high_mhz`` and ``f_hold_low_mhz`` at every
       corner. The model trim at ss comes with the model (pending).
   * - R5
     - medium
     - Standby during the search holds a wrong band; a write of N in standby
       starts a count on a stopped divider that never returns.
     - Calibrated flag, a write of N in standby takes effect at wake, a count
       time-out of 512 cycles ends the search with search_fail.
     - Logic bench cases with standby in each calibration step, a write of N
       in standby and a stopped divider; they come with the logic (pending).
   * - R6
     - medium
     - In standby ref keeps running while fdiv stops, so at wake the PFD pairs
       the first divider edge with a stale reference edge, a cycle slip.
     - The PFD is held in reset through standby and released on the falling
       edge of ref after the synchronous divider restart.
     - The wake run counts slips from the first divider edge
       (``wake.slips``, row ``gear_slips_transistor``) and prints the first
       phase error (``wake.first_error_ps``).
   * - R7
     - medium
     - The transistor runs could overrun the 30-minute CI aim.
     - CPU budgets per run (loop and wake 15 minutes, osc 3 minutes on one
       core); every transistor bench prints its CPU seconds.
     - ``cpu_s`` of benches ``osc``, ``pump``, ``wake`` and ``loop`` in every
       CI run.
