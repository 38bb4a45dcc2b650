Design review
=============

The plan was reviewed against the specification before design work, and again
later by reading alone. Each finding is kept here with the case that fails, its
severity, the fix or the reason for none, and the test or run that covers it.
Runs are named by bench; every bench runs at tt, ss_cold and ff_hot in
``signoff run signoff/slivet.toml``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 33 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Process corners use up the trim range: at x near 1.3 the corners move
       vtemp by 7 to 8 C and the trim asks for code 31 to 33 at ff and 0 to 1
       at ss.
     - blocks the design
     - The pair ratio puts x near 3.3 at 27 C, where the first cut's corner
       shift is 3 mV (about 3 C). The trim code without mismatch is printed
       by the trip bench.
     - trip bench, trip_error at tt, ss_cold and ff_hot with 20 samples;
       trim_code printed in every run.
   * - 2
     - A comparator with symmetric internal hysteresis trips half a hysteresis
       late, 5 C, at every code.
     - fails a row
     - The rising threshold sits at zero differential input; the release
       units are switched in only while OT is high.
     - trip bench, trip_error and hysteresis at all 16 codes.
   * - 3
     - At power-up, and at mode changes, the comparator keeps a stale state:
       a die inside a code's window keeps OT high.
     - fails a row
     - The comparator's clr input forces the untripped state; clr is the
       inverse of the core's ready until the sequencer exists.
     - channel bench: power-up at code 15 with the die at 135 C, OT must stay
       low before the codes are stepped (function_typical, function_corners).
       The sequencer's cases wait for the sequencer.
   * - 4
     - A deck that changes the option temperature is faulted by signoff at
       ss_cold and ff_hot.
     - fails a row
     - No deck changes the option temperature; the trim point is reached with
       ``dc temp 27 27 1`` and transients run at the header's temperature.
     - trip and channel benches at ss_cold and ff_hot.
   * - 5
     - A trim-step row fed by codes 0, 16 and 31 passes a broken trim.
     - row cannot measure
     - The gain bench steps all 32 codes at 27 C and prints the smallest and
       the largest step.
     - gain bench, trim_step.
   * - 6
     - A 5 uA core reaches the 10 uA start-up ceiling at ss and -40 C.
     - risk
     - The cell carries 3.9 uA at 27 C (6.1 uA at ss and -40 C, 2.5 uA at ff
       and 150 C, schematic, startup bench in `signoff run`); the blocks' biases are sized for a third of
       nominal.
     - startup bench, startup_core_current at both ramps.
   * - 7
     - The flavours' mobility exponents differ, so the pair ratio drifts and
       the output bends.
     - risk
     - Not fixed. The first cut bends by 20 to 25 C, far beyond the square-law
       estimate; see Design failures, core nonlinearity.
     - core bench, core_nonlinearity (open).
   * - 8
     - 50 dB of supply rejection does not fit the 0.5 C supply allocation.
     - risk
     - The trim is taken at 1.80 V and the sweeps run at the corner's supply;
       the core's cascode bias keeps its mirror saturated.
     - core bench, core_supply_shift; trip bench at ss_cold (1.62 V) and
       ff_hot (1.98 V).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - Case
     - Failing case
     - Status
     - Fix or rule
     - Covered by
   * - 1
     - The comparator clear in normal use would depend on the test clock and
       reset: with CLK stopped after a search, or without a reset pulse, the
       clear can stay set or never come, and OT is lost.
     - not built yet
     - The sequencer's description carries the rule: every clocked clear is
       gated by TEST_EN, the exit clear is a self-timed pulse that needs no
       clock, and power-up needs no reset pulse. Until the sequencer exists
       the clear is the core's ready, inverted, which needs neither.
     - pending (sequencer_clear_without_clock): bench cases with CLK stopped
       and with RST_N never pulsed.
   * - 2
     - A miswired tap mux on codes 4 to 7 gives 8 C errors that codes 0, 8
       and 15 never see.
     - fixed
     - The trip bench bisects the rising trip of all 16 codes in every run
       without mismatch and reports the worst error in trip_error; the
       mismatch runs take codes 0, 8 and 15.
     - trip bench, rising_c_codeN for every code.
   * - 3
     - The search drives the OT pin, so a hot production test can shut the
       PMIC down, and entering test mode can clear a real over-temperature.
     - not built yet
     - The sequencer's description carries the rule: the search reads the
       comparator's own output, and the OT pin holds its value from before
       test entry until the exit clear has ended and the comparator has
       settled.
     - pending (ot_hold_in_test_mode).
   * - 4
     - The trim follower, a unity-gain Miller loop driving Rg, had no
       stability check.
     - fixed
     - The gainloop bench measures the follower's loop with its real load,
       and gain_stability takes the smaller of the two phase margins; the
       project's row follower_stability holds the follower alone.
     - gainloop bench, loop_follower_pm_deg and phase_margin_deg.
