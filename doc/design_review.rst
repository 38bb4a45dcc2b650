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
     - The reverse-Widlar core's follower is nfet_01v8, so the process
       corners move vtemp by under 1 C; the resistor corner moves it -5.4 and
       +7.1 C, which the trim takes (codes 28 and 2 at ss_cold and ff_hot).
       The trim code is printed by the trip bench.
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
     - The comparator's clr input forces the untripped state while the
       core's ready is low and before every search step; at test exit the
       comparator is loaded from the held OT (R10).
     - channel bench: power-up at code 15 with the die at 135 C, OT must stay
       low before the codes are stepped (function_typical, function_corners);
       logic bench and sequencer bench for the mode changes (R10).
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
     - The cell carries 2.2 uA at tt, 1.7 uA at ss_cold and 3.3 uA at
       ff_hot (startup bench, extracted core).
     - startup bench, startup_core_current at both ramps.
   * - 7
     - The flavours' mobility exponents differ, so the pair ratio drifts and
       the output bends.
     - risk
     - The equal-gate pair was replaced by the reverse-Widlar cell, whose
       divider and follower take the bend out (0.83 to 1.18 C, extracted);
       see finding R1.
     - core bench, core_nonlinearity.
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
     - fixed
     - Every clocked clear of the sequencer is gated by TEST_EN, the exit
       load is a pulse timed by the comparator's own response with no clock,
       and the core's ready is the power-on reset, so no RST_N pulse is
       needed.
     - logic bench (logic_bench), cases with CLK stopped after exit and with
       RST_N never pulsed; reset test (logic_reset); sequencer bench, which
       stops CLK one period before exit and never pulses RST_N.
   * - 2
     - A miswired tap mux on codes 4 to 7 gives 8 C errors that codes 0, 8
       and 15 never see.
     - fixed
     - Every run of the trip bench finds the analog crossing of vamp with
       all 16 taps, held by the project's row tap_crossings; the comparator
       decides rise and release at codes 0, 8 and 15 in CI, which keeps a
       run under 3 minutes, and at all 16 codes in ``make trip-all-codes``
       (Trip points of every code).
     - trip bench, tap_crossings at every corner; trip-all-codes record.
   * - 3
     - The search drives the OT pin, so a hot production test can shut the
       PMIC down, and entering test mode can clear a real over-temperature.
     - fixed
     - The search reads the comparator's own output, and the OT pin is a
       latch closed from test entry until the comparator agrees with the
       held value after exit.
     - logic bench, entry with OT already high at 140 C; sequencer bench,
       the project's row ot_hold at every corner with OT low and high at
       entry.
   * - 4
     - The trim follower, a unity-gain Miller loop driving Rg, had no
       stability check.
     - fixed
     - The gainloop bench measures the follower's loop with its real load,
       and gain_stability takes the smaller of the two phase margins; the
       project's row follower_stability holds the follower alone.
     - gainloop bench, loop_follower_pm_deg and phase_margin_deg.

Findings on the first cut and the changed core
----------------------------------------------

The first cut was read as at a design review and its core explored by simulation. These
findings changed the core and the benches.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 32 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The equal-gate core bends by 20.4 to 25.0 C: the nfet_01v8 threshold
       bows 4 to 6 mV over the range and the cell multiplies the bow by 1 + x.
     - blocks the design
     - Reverse-Widlar cell (nfet_01v8 diode at high density, lvt on a
       res_high_po source resistor) with a res_high_po divider from its gate
       and an nfet_01v8 follower. The follower is nfet_01v8, not lvt, so that
       its threshold cancels the diode's at the process corners. The hot end
       leans on junction leakage; see Design failures, Reverse-Widlar core.
     - core bench (core_nonlinearity, core_supply_shift) at every corner on
       the extracted core; slivet_core configuration, core row.
   * - R2
     - Mirror errors set the first cut's trip error (-7.5 to +7.6 C over 20
       samples); at ff, 150 C the diode-side cascode was in triode.
     - fails a row
     - Mirror units in strong inversion (gm/ID 7, 240 um2 each), every device's
       region read at tt 27 C, ss -40 C 1.62 V and ff 150 C 1.98 V; a mirror
       error now lands in offset, which the trim removes.
     - trip bench, trip_error with 20 samples at every corner; range crossings.
   * - R3
     - Noise and trim step converted at 27 C, where the comparator never
       decides: 0.297 C of noise at 145 C, one trim step 0.87 to 0.99 C.
     - fails a row
     - Noise rows at 27, 85 and 145 C, each converted with the local vamp
       slope; trim_step converted with the vamp slope at 85 and 145 C; the gain
       stage band-limited to about 10 kHz by a capacitor across Rf.
     - noise and gain benches.
   * - R4
     - The release was read from a second comparator held by node sets; at
       ss_cold it lost its state and 8 of 60 mismatch runs gave no value.
     - row cannot measure
     - Rise and release are read from the channel's own comparator, from
       states reached by power-up sequences at each temperature.
     - trip bench, trip_error and hysteresis at every corner.
   * - R5
     - The planted fault (flavours swapped) killed the whole core and failed
       gain_output_low for the wrong reason, on a 9-minute bench.
     - fault proves nothing
     - A slip in the start-up circuit caught by a start-up row on a short
       bench, and a layout slip (a mirror unit on the wrong branch) caught by
       LVS.
     - faults check of both configurations.
   * - R6
     - CI took 37 minutes against the 30-minute aim.
     - fails the aim
     - No bench run over 3 minutes; longer records are make targets.
     - wall time of .ci/run.
   * - R7
     - A 260 kohm source resistor would put 21 uA in the cell and collapse
       the mirror at 1.62 V.
     - fails a row as first written
     - R is 1.31 Mohm (16 x 0.35 by 80 um); the cell carries 2.2 uA and the
       core 6.1 uA at 27 C.
     - startup bench, startup_core_current at every corner.
   * - R8
     - With G 5 and vofs 60 mV tap 15 sat 9 mV under VREF; a PMOS comparator
       pair tops out near 1.05 V at ss.
     - fails a row
     - G is 3.6 for the new core's slope of 1.10 mV/C (vamp slope near
       4.0 mV/C), vofs 63 mV, tap 15 at 1.004 V; the comparator has an NMOS
       input pair.
     - trip bench and channel bench at ss_cold, all 16 codes.
   * - R9
     - Amplifier offsets could push the untrimmed offset past the trim range.
     - risk
     - Both amplifiers sized for 0.5 mV sigma of input offset; the core's own
       offset is 0.58 mV sigma at vtemp (0.53 C) over the 24 tt samples of
       the model bench's mismatch record, extracted core. At ff_hot and
       ss_cold the corner and the mismatch together still reach the ends of
       the trim range (Design failures, Trim range at the fast and slow
       corners).
     - trim code spread over the mismatch runs of the trip bench.
   * - R10
     - OT lost at test exit inside the hysteresis window: an exit clear
       untrips the comparator and OT falls 5 C early.
     - fails a row
     - At exit the sequencer loads the comparator from the held OT, set if
       it was high and clr if low. The comparator holds set and clr about
       5 us, because a pulse of gate delays ended before the amplifier had
       turned to the new tap and the state tripped again (Design failures,
       Exit load lost to the amplifier's turn). This adds a stretcher to the
       comparator. This change to the architecture is checked by the cases in
       the next column only; it has had no separate review.
     - logic bench, exit inside the hysteresis window (TRIP 5, tripped,
       cooled to 100 C) and its planted fault; sequencer bench, the project's
       rows exit_load_clear and exit_load_set at 115 C with TRIP 8 at every
       corner.
   * - R11
     - Datasheet held the comparator until the core settled, and gave VREF no
       sequencing or source limit.
     - documents wrong
     - ready stated as a delay, VREF up before VDD, 100 ohm source at most.
     - none, no bench ramps VREF with VDD.
