Slivet datasheet
================

Slivet is a thermal-shutdown and temperature-monitor macro for a SKY130 PMIC.
It raises OT when the die is hotter than a trip temperature programmed from 85
to 145 C in 4 C steps, releases it about 10 C lower, and gives the production
tester its raw sensor voltage on a TEST pin. A test-mode sequencer finds the
trip code at the present temperature. The supply is 1.62 to 1.98 V and the die
range -40 to 150 C.

Description
-----------

A reverse-Widlar dual-threshold core gives vtemp, which rises about 1.1 mV/C
from 0.12 V at -40 C to 0.33 V at 150 C (tt, core bench of the CI run named under Electrical characteristics,
extracted core). An nfet_01v8 diode at high density
sets a gate voltage, and an nfet_01v8_lvt device on a res_high_po resistor
draws a current set by the difference of the two thresholds. A res_high_po
divider from the gate with an nfet_01v8 follower removes most of the curvature
and the threshold corner. The core is self-biased, cascoded, and started by an
injector that turns off once the cell runs. A 200 kohm and 10 pF filter
(res_high_po and cap_mim_m3_1) sits at its output, and a delayed ready output
rises 150 us or more after the core starts.

A non-inverting gain stage (two-stage Miller OTA, gain 3.6, about 10 kHz)
scales vtemp and shifts it by an offset from a 32-tap trim divider on VREF,
giving vamp. A 16-tap res_high_po string on VREF, placed on the typical vamp
curve, gives the trip threshold vtrip for the code in force. The comparator has
an NMOS input pair in weak inversion, so its release offset, switched in by its
own state, follows the thermal voltage and keeps the hysteresis near 10 C over
the trip range. Its clr and set inputs force the state and are held about 5 us
after they fall, so that a load at test exit outlasts the amplifier's turn to a
new tap. In test mode a folded-cascode buffer drives vtemp or vamp onto TEST;
it is off and high impedance otherwise.

The sequencer (rtl/slivet_seq.sv) selects the code, clears the comparator, runs
the search in test mode and holds OT across it. It uses the core's ready as its
power-on reset, so no RST_N pulse is needed, and it needs a clock only in test
mode.

Block diagram
-------------

::

                       VREF ──────────────┬──────────────────────┐
 ┌───────────────┐  vtemp  ┌────────────┐ │ vamp   ┌──────────┐  │  ┌─────────────────┐
 │ slivet_core   ├────┬───►│ slivet_gain├─┼──┬────►│slivet_   │  └─►│ slivet_tripdac  │
 │ reverse-Widlar│    │    │ OTA, Rf/Rg,│ │  │  +  │comp      │◄────┤ 16 taps, 4-bit  │
 │ cell, divider,│    │    │ trim divider◄─┘  │  − │hysteresis├─┐   │ tree mux        │
 │ follower, RC  │    │    └─────▲──────┘     │    └──▲──▲────┘ │   └────────▲────────┘
 └──┬─────┬──────┘    │    TRIM[4:0]          │    clr│  │set   │cmp         │code
    │     └ ready ────┼───────────────────────┼───────┼──┼──────┼───┐        │
 bias currents        │    ┌───────────────┐  │    ┌──┴──┴──────▼───▼────────┴───┐
                      └───►│ slivet_testbuf│◄─┘    │ slivet_seq: code select,    │◄─ TRIP[3:0]
                           │ 2:1 mux, A=1  ├─┐      │ search, OT hold, exit load  ├──► OT, SEQ_*
                           └───────────────┘ ▼      └─────────────▲───────────────┘
                                            TEST      TEST_EN, CLK, RST_N

The clr input of the comparator is the sequencer's clear ANDed with ready
(a kit nand2b cell), so the comparator is held untripped until ready rises.
ready is a delay from the core's start, not a supply monitor. In a slow supply
ramp it can rise before VDD reaches 1.62 V, and OT can then pulse high while
VDD is below its range, even on a cold die. OT is valid once VDD is within its
range.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VREF
     - analog in
     - PMIC reference for the trip string and the trim divider, 1.2 V and
       settled before VDD rises. The channel fails if VREF rises with VDD,
       because a die inside the hysteresis window can then power up with OT
       high. Both loads are resistive to VSS and every trip scales with
       VREF, so the trip figures hold for a source resistance of at most
       100 ohm.
   * - TRIP[3:0]
     - in
     - trip code, trip at 85 + 4 x code C
   * - TRIM[4:0]
     - in
     - one-point trim, 0.5 C a step, code 16 is no shift
   * - TEST_EN
     - in
     - test mode: buffer on, sequencer runs, TEST driven
   * - TSEL
     - in
     - TEST source: 0 filtered core output (vtemp), 1 gain-stage output (vamp)
   * - CLK, RST_N
     - in
     - sequencer clock (1 MHz nominal) and reset, needed only in test mode
   * - OT
     - out
     - over-temperature, high when hot; in test mode it holds its value from
       before test entry until the comparator has been loaded at exit
   * - TEST
     - analog out
     - buffered vtemp or vamp in test mode, high impedance otherwise; rated
       into 100 kohm in parallel with 50 pF
   * - SEQ_CODE[3:0], SEQ_FOUND, SEQ_DONE
     - out
     - result of the last search, kept after exit and cleared when a search
       starts

Electrical characteristics
--------------------------

The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 150 C, resistors and capacitors low),
with VREF at 1.2 V. A row that sets its own temperature runs at the corner's
process and supply at that temperature. Least, typical and greatest are taken
over the corners without mismatch; the mismatch column gives the spread over
the fixed-seed samples, with their count. Every analog row takes the core from
its extracted layout and the other blocks from their schematics with estimated
wire loads. The logic bench and the reset test run the RTL in Icarus, the flow
rows come from the routed netlist, and the model row compares the channel model
with the transistors. A status other than met is listed, with
its reason, in signoff/pending.

.. electrical table begin

The table is written by scripts/datasheet.py from the clean-clone CI run of commit e089444 (signoff run signoff/slivet.toml, 18 minutes for the whole of .ci/run).

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Limit
     - Least
     - Typical
     - Greatest
     - Mismatch samples
     - Unit
     - Source
     - Status
   * - core_nonlinearity
     - core nonlinearity against an end-point fit, -40 to 150 C (extracted core)
     - <= 1.5
     - 0.835
     - 0.835
     - 1.18
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - core_nonlinearity_typical
     - core nonlinearity at typical, stretch
     - <= 0.5
     - 0.835
     - 0.835
     - 0.835
     - 
     - C
     - extracted core, schematic blocks
     - missed on the schematic (stretch)
   * - core_supply_shift
     - core output shift over 1.62 to 1.98 V, in C (extracted core)
     - <= 1
     - 0.0683
     - 0.0912
     - 0.187
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - startup_core_current
     - core current settled after the supply ramp (a few microamps)
     - 1 to 10
     - 1.71
     - 2.2
     - 3.27
     - 
     - uA
     - extracted core, schematic blocks
     - met on the schematic
   * - startup_share
     - start-up circuit current once settled, share of the core current
     - <= 1
     - 0.000105
     - 0.00958 to 0.00959
     - 0.241
     - 
     - %
     - extracted core, schematic blocks
     - met on the schematic
   * - operating_points
     - equilibrium points of the core loop, opened and swept
     - 1
     - 1
     - 1
     - 1
     - 
     - 
     - extracted core, schematic blocks
     - met on the schematic
   * - gain_output_low
     - lowest gain-stage output, -40 to 150 C, every trim code
     - >= 0.2
     - 0.213
     - 0.234
     - 0.26
     - 
     - V
     - extracted core, schematic blocks
     - met on the schematic
   * - gain_output_high
     - highest gain-stage output, -40 to 150 C, every trim code
     - <= 1.4
     - 1.02
     - 1.05
     - 1.09
     - 
     - V
     - extracted core, schematic blocks
     - met on the schematic
   * - trim_step
     - trip shift of each trim step (0.5 C nominal)
     - 0.25 to 0.75
     - 0.466
     - 0.487 to 0.519
     - 0.559
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - gain_stability
     - gain-stage loop phase margin
     - >= 45
     - 60.4
     - 60.4
     - 61.2
     - 
     - deg
     - extracted core, schematic blocks
     - met on the schematic
   * - trip_error
     - rising trip against the programmed code after the 27 C trim, with mismatch
     - -5 to 5
     - -1.95
     - 0.611
     - 2.61
     - -2.6 to 3.6 (57)
     - C
     - extracted core, schematic blocks
     - not measured, 3 runs gave no value
   * - hysteresis
     - rising minus falling trip
     - 7 to 13
     - 10.8
     - 11
     - 11.1
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - noise
     - noise at the comparator input, 1 Hz to 1 MHz, estimate from .noise, at 27 C and at both ends of the trip range
     - <= 0.2
     - 0.038
     - 0.038 to 0.049
     - 0.049
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - noise_stretch
     - noise at the comparator input, stretch
     - <= 0.1
     - 0.038
     - 0.038 to 0.049
     - 0.049
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic (stretch)
   * - test_current
     - supply current in test mode
     - <= 100
     - 35.5
     - 35.5
     - 35.5
     - 
     - uA
     - extracted core, schematic blocks
     - met on the schematic
   * - test_pin
     - TEST pin against the filtered core output, into 100 kohm and 50 pF
     - -2 to 2
     - 0.0135
     - 0.0186 to 0.0594
     - 0.0605
     - 
     - mV
     - extracted core, schematic blocks
     - met on the schematic
   * - buffer_stability
     - test buffer loop phase margin into the tester load
     - >= 45
     - 81.3
     - 85.7
     - 90.6
     - 
     - deg
     - extracted core, schematic blocks
     - met on the schematic
   * - function_typical
     - whole channel, first code that trips at a fixed temperature, typical
     - -1 to 1
     - 0
     - 0
     - 0
     - 
     - codes
     - extracted core, schematic blocks
     - met on the schematic
   * - function_corners
     - whole channel, first code that trips at a fixed temperature, after trim
     - -1 to 1
     - 0
     - 0
     - 0
     - 
     - codes
     - extracted core, schematic blocks
     - met on the schematic
   * - sequencer_code
     - whole channel with the sequencer, latched code at a fixed temperature
     - -1 to 1
     - 0
     - 0
     - 0
     - 
     - codes
     - extracted core, schematic blocks
     - met on the schematic
   * - model_agreement
     - model trip temperature minus the transistors'
     - -1 to 1
     - 0.165
     - 0.254
     - 0.306
     - 
     - C
     - model against transistors, extracted core
     - met on the schematic
   * - logic_bench
     - sequencer self-checking bench failures
     - <= 0
     - 0
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - logic_reset
     - outputs unknown after reset in Icarus
     - <= 0
     - 0
     - 0
     - 0
     - 
     - 
     - RTL in Icarus
     - met
   * - flow_routing
     - violations after routing
     - <= 0
     - 0
     - 0
     - 0
     - 
     - 
     - routed netlist, OpenROAD
     - met
   * - flow_setup
     - worst setup slack, slow corner, 5% derate
     - >= 0
     - 7.01
     - 7.01
     - 7.01
     - 
     - ns
     - routed netlist, OpenROAD
     - met
   * - flow_hold
     - worst hold slack, fast corner, 5% derate
     - >= 0
     - 0.111
     - 0.111
     - 0.111
     - 
     - ns
     - routed netlist, OpenROAD
     - met
   * - follower_stability
     - trim follower loop phase margin, loaded by Rg
     - >= 45
     - 60.4
     - 60.4
     - 61.2
     - 
     - deg
     - extracted core, schematic blocks
     - met on the schematic
   * - tap_crossings
     - analog crossing of vamp with each of the 16 taps against 85 + 4 code, after the 27 C trim
     - -5 to 5
     - -1.95
     - 0.736
     - 2.61
     - 
     - C
     - extracted core, schematic blocks
     - met on the schematic
   * - ot_hold
     - OT pin held low from test entry to exit, low at entry
     - >= 1
     - 1
     - 1
     - 1
     - 
     - 
     - extracted core, schematic blocks
     - met on the schematic
   * - ot_hold_high
     - OT pin held high from test entry to exit, high at entry
     - >= 1
     - 1
     - 1
     - 1
     - 
     - 
     - extracted core, schematic blocks
     - met on the schematic
   * - exit_load_clear
     - OT low after exit at 115 C with TRIP 8, low since before entry; the search ended tripped
     - <= 0
     - 0
     - 0
     - 0
     - 
     - 
     - extracted core, schematic blocks
     - met on the schematic
   * - exit_load_set
     - OT high after exit at 115 C with TRIP 8, inside the hysteresis window and high since before entry
     - >= 1
     - 1
     - 1
     - 1
     - 
     - 
     - extracted core, schematic blocks
     - met on the schematic

.. electrical table end

Curves
------

.. figure:: vtemp.png

   Filtered core output against die temperature at 1.80 V, extracted core,
   from the core bench of the run that wrote the table above.

.. figure:: trip.png

   Rising trip error after the 27 C trim. Lines are the temperature at which
   vamp crosses each of the 16 taps; points are the comparator's own decisions
   at codes 0, 8 and 15. Same run.

.. figure:: trip_distribution.png

   Trip error at code 15 (145 C) over 1000 draws of the channel model at each corner
   (see the model section below).

.. figure:: core_layout.png

   The core and its filter, drawn by layout/slivet_core.py.

Trim procedure
--------------

The trim is a single reading at 27 C and 1.80 V:

1. Power up with TRIM = 16 and wait for ready (at least 1 ms).
2. Raise TEST_EN and TSEL, and read TEST (vamp) after it has settled (100 us).
3. Program TRIM = 16 - round((vamp - 0.5300 V) / (0.5 x 3.995 mV)), clamped to
   0 to 31. 0.5300 V is the typical reading and 3.995 mV/C the typical vamp
   slope at 27 C.
4. Drop TEST_EN.

Codes chosen by this procedure without mismatch are 17, 28 and 2 at tt,
ss_cold and ff_hot (trip bench of the CI run named under Electrical characteristics, extracted core). The
ss_cold and ff_hot mismatch samples reach the ends of the range (24 to 31 and
0 to 6 over 20 samples, same run), because the resistor corner moves the
untrimmed trip by -5.4 and +7.1 C. In the channel model's 1000 draws, 215 at
ff_hot ask for code 0 and 83 at ss_cold for code 31 (model figures).

Test mode and sequencer
-----------------------

With TEST_EN high the test buffer drives TEST, OT holds the value it had at
entry, and, once two CLK edges have synchronised the entry, the sequencer
searches. Each step clears the comparator for CLEAR_CYCLES (2) clocks, waits
SETTLE_CYCLES (20) clocks and reads the comparator through a two-flop
synchroniser, so a step takes 23 clocks. The search starts at code 15 and
steps down until the comparator trips or code 0 has been tried. It then sets
SEQ_DONE, gives the code in SEQ_CODE and raises SEQ_FOUND if the comparator
tripped. At 1 MHz a search from code 15 that finds code 7 takes 208.5 us (the
sequencer bench at 115 C in the CI run named under Electrical characteristics, extracted core with the RTL). A die below 85 C gives SEQ_FOUND low at code 0.

When TEST_EN falls, TRIP[3:0] is in force again, and a self-timed pulse with no
clock loads the comparator from the held OT: clr if OT was low, set if it was
high. The comparator holds the pulse for the time its 2 Mohm and 3.6 pF take to
reach half supply, about 5 us nominally and 4 us at ff_hot (probe run of the
sequencer bench, extracted core with schematic blocks). OT follows the comparator
again once the comparator agrees with the held value. A die that had tripped
and cooled into the hysteresis window therefore stays tripped after a search.
CLK may stop outside test mode, and a clear with the clock stopped cannot stay
asserted, because every clocked clear is gated by TEST_EN.

At test entry and exit the filtered core output is disturbed, most likely by
the test buffer switching on and off: at ff_hot and 115 C (same probe run), vtemp dropped 32 mV at entry and recovered within
20 us, and vamp dropped 9 mV at exit and recovered within about 100 us. OT is
held through the entry, and the exit load leaves the comparator's state inside
its 40 mV window, so neither changes OT. A TEST reading should be taken 100 us
after entry.

Channel model
-------------

slivet/model.py is the channel written as its equations: vtemp from the core's
slope, curvature and supply coefficient, vamp from the gain, the trim offset
and its drift, the test buffer's offset, and the comparator's rise and release
thresholds against the taps. Its parameters come from the model bench
(bench/model/blocks.sp), which simulates the blocks at the same corner. It finds
the trim as the tester does and predicts the trip of each code; model_agreement
compares its code 8 trip with the transistors'. The 1000-draw distribution is
in doc/model_distribution.rst, written by ``make model-distribution``.
