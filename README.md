# Slivet

Slivet is a thermal-shutdown and temperature-monitor macro for a SKY130 PMIC. A
reverse-Widlar dual-threshold core gives a voltage, vtemp, that rises about
1.10 mV/C: an nfet_01v8 diode at high density sets a gate voltage g, an
nfet_01v8_lvt device on a res_high_po resistor sets the current from the two
thresholds, and a res_high_po divider from g with an nfet_01v8 follower takes
the curvature and most of the threshold corner out. A non-inverting gain stage
(G = 3.6) scales vtemp and shifts it by a trimmed offset, and a comparator holds
the result, vamp, against one of 16 taps of a resistor string from the PMIC's
reference. OT rises when the die is hotter than the programmed trip,
85 + 4 x TRIP C, and falls again about 10 C lower. In test mode a buffer drives
the filtered core output, or vamp for the trim, onto the TEST pin.

```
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
```

The whole channel is in transistors. The core and its filter are drawn
(layout/slivet_core.py) and judged extracted; the other blocks are simulated
from their schematics with estimated wire loads. The test-mode sequencer,
rtl/slivet_seq.sv, is synthesisable SystemVerilog, simulated in Icarus against a
behavioural channel, run with the transistor channel in ngspice through d_cosim,
and taken through the kit's stock OpenROAD flow (sky130hd). slivet/model.py is
the channel model. doc/datasheet.rst is the reference manual.

## Results

Figures are from `.ci/run` on a clean clone of commit e089444
(`signoff run signoff/slivet_core.toml` SIGNOFF PASS, `signoff run
signoff/slivet.toml` SIGNOFF OPEN with trip_error pending, 18 minutes for the
whole of .ci/run on 8 cores, 14 minutes for the spec rows and 2.8 minutes for
the three planted faults). The runs of c835947 and d5f6c38 gave the same
figures. Every analog row takes the core from its extracted
layout and the other blocks from their schematics with estimated wire loads.
Values are tt / ss_cold / ff_hot unless the row sets its own corners. Rows not
met are in signoff/pending. doc/datasheet.rst has every row with its least,
typical and greatest figure.

| Row | Limit | Figure | Bench | Source |
|---|---|---|---|---|
| core_nonlinearity | at most 1.5 C | 0.83 / 1.18 / 1.07 C (core alone: 0.84 / 1.16 / 1.08 C) | core; slivet_core.toml core | extracted |
| core_nonlinearity (schematic) | at most 1.5 C | 0.83 / 1.17 / 1.07 C | scratch sweep of the core with diode loads | schematic |
| core_nonlinearity_typical (stretch) | at most 0.5 C | 0.83 C, missed | core | extracted |
| core_supply_shift | at most 1.0 C | 0.09 / 0.07 / 0.19 C | core | extracted |
| startup_core_current | 1 to 10 uA | 2.20 / 1.71 / 3.27 uA, both ramps | startup | extracted |
| startup_share | at most 1% | 0.0096 / 0.0004 / 0.24% | startup | extracted |
| operating_points | exactly 1 | 1 / 1 / 1 | oppoints | extracted |
| gain_output_low | at least 0.2 V | 0.234 / 0.213 / 0.260 V | gain | extracted core |
| gain_output_high | at most 1.4 V | 1.049 / 1.019 / 1.088 V | gain | extracted core |
| trim_step | 0.25 to 0.75 C | 0.487 to 0.519 / 0.506 to 0.559 / 0.466 to 0.479 C | gain, 32 codes at 85 and 145 C | extracted core |
| gain_stability, follower_stability | at least 45 deg | 60.4 / 61.2 / 60.6 deg (follower, the smaller) | gainloop, double injection | extracted core |
| trip_error | within 5 C | +0.61 / +2.61 / -1.95 C; samples tt +0.43 to +1.66 C (18 of 20), ss_cold +1.99 to +3.60 C (19 of 20), ff_hot -2.60 to -1.40 C (20 of 20); 3 runs gave no value, pending | trip, codes 0, 8, 15 | extracted core |
| hysteresis | 7 to 13 C | 10.99 / 11.11 / 10.78 C worst; samples 8.25 to 11.22 C | trip | extracted core |
| tap_crossings (project row) | within 5 C | 0.74 / 2.61 / -1.95 C, all 16 taps | trip | extracted core |
| noise | at most 0.2 C | 0.038 / 0.041 / 0.049 C at 27 / 85 / 145 C, tt | noise | extracted core |
| test_current | at most 100 uA | 35.5 uA, tt | current | extracted core |
| test_pin | within 2 mV | 0.061 mV worst, -40 / 27 / 150 C | testpin | extracted core |
| buffer_stability | at least 45 deg | 85.7 / 90.6 / 81.3 deg | bufloop | extracted core |
| function_typical, function_corners | within 1 code | 0 codes at 95 and 135 C, every corner | channel | extracted core |
| sequencer_code | within 1 code | 0 / 0 / 0 codes (code 7 latched at 115 C) | sequencer, d_cosim | extracted core, RTL through Verilator |
| ot_hold, ot_hold_high, exit_load_clear, exit_load_set (project rows) | OT held; low after exit from low, high from high | met at every corner | sequencer | extracted core, RTL |
| model_agreement | within 1.0 C | +0.25 / +0.31 / +0.17 C at code 8 | model | model against transistors |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | logic | RTL, Icarus |
| flow_routing, flow_setup, flow_hold | 0 violations, slack at least 0 | 0 violations, setup +7.011 ns (ss 1.60 V 100 C), hold +0.111 ns (ff 1.95 V -40 C), 5% derate | flow | routed netlist, OpenROAD |

The core gives +1.101 / +1.086 / +1.123 mV/C, vtemp 0.1197 / 0.1926 / 0.3289 V
at -40 / 27 / 150 C at tt (0.1144 / 0.1866 / 0.3208 V at ss_cold, 0.1264 /
0.2004 / 0.3398 V at ff_hot), and draws 4.98 / 4.39 / 5.86 uA from VDD at 27 C,
bias outputs included (core bench, same run). Its untrimmed corner shift is
-5.4 C at ss_cold and +7.1 C at ff_hot, set by the resistor corner; the trim
codes chosen without mismatch are 17 / 28 / 2, and 14 to 20 / 24 to 31 / 0 to 6
over the mismatch samples of the same run, so the ss_cold and ff_hot samples
reach the ends of the range. The core's own offset is 0.58 mV sigma at vtemp
(0.53 C) over the 24 tt samples of the model bench's mismatch record
(extracted core, `make model-distribution`). Its hot end leans on junction
leakage: see Design failures, Reverse-Widlar core.

The channel model, over 1000 draws per corner fitted to the model bench's
mismatch record (`make model-distribution`, model figures), puts the trip error
over all codes at +0.73 / +1.85 / -1.23 C mean, 0.36 / 0.65 / 0.54 C sigma and
+1.95 / +3.84 / -4.10 C worst, with no draw beyond 5 C. At ff_hot 215 of the
1000 draws ask for trim code 0, so the trim range is short there (Design
failures, Trim range at the fast and slow corners). In the same record 10 of
the 24 ss_cold samples gave no value, because a plain operating point of the
model bench's block deck failed. doc/model_distribution.rst has the record.

The core and its filter are clean in Magic's and KLayout's DRC and match the
schematic in netgen (`signoff run signoff/slivet_core.toml`, SIGNOFF PASS,
45,900 um2 of bounding box, 236 by 191 um against the plan's 200 by 200 um), and
the planted layout fault (a mirror unit on the wrong branch) fails LVS. Of the
planted faults in signoff/slivet.toml, the start-up injector's gate on vss fails
operating_points, a test-buffer sink width copied from the wrong line fails
test_pin and moves the model's buffer offset, and an exit load taken from the
comparator in place of the held OT fails logic_bench.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | analog in | reference for the trip string and the trim divider, 1.2 V and settled before VDD rises. The channel fails if VREF rises with VDD, because a die inside the hysteresis window can then power up with OT high. Both loads are resistive to VSS and every trip scales with VREF, so the trip figures hold for a source resistance of at most 100 ohm |
| TRIP[3:0] | in | trip code, trip at 85 + 4 x code C |
| TRIM[4:0] | in | one-point trim, 0.5 C a step, code 16 is no shift |
| TEST_EN | in | test mode: buffer on, TEST driven |
| TSEL | in | TEST source: 0 filtered core output (vtemp), 1 gain-stage output (vamp) |
| OT | out | over-temperature, high when hot, valid once VDD is within its range |
| TEST | analog out | buffered vtemp or vamp in test mode, high impedance otherwise |

The trim is found at 27 C and 1.80 V in test mode with TSEL high and TRIM = 16:
TRIM = 16 - round((vamp - vamp27) / (0.5 |S|)), clamped to 0..31, with
vamp27 = 0.5300 V and S = +3.995 mV/C from the typical corner (bench/constants.spice).

## Blocks

| Block | File | Contents |
|---|---|---|
| slivet_core | netlist/slivet_core.spice, layout/slivet_core.py | reverse-Widlar cell (nfet_01v8 diode, ten nfet_01v8_lvt units on 1.31 Mohm), divider (tap ratio 0.762) and nfet_01v8 follower, cascoded lvt PMOS mirror in a common-centroid array, cascodes on m2's and m3's drains, start-up, ready delay, 200 kohm and 10 pF filter, three 1.1 uA bias outputs |
| slivet_ota | netlist/slivet_ota.spice | two-stage Miller OTA |
| slivet_gain | netlist/slivet_gain.spice | OTA as a gain of 3.6 with 4.9 pF across Rf (10 kHz), 32-tap trim divider and its follower (divider typed out by scripts/trimdiv.py) |
| slivet_tripdac | netlist/slivet_tripdac.spice | 16-tap res_high_po string and tree, typed out by scripts/tripdac.py from tests/cases/vamp_typical.csv |
| slivet_comp | netlist/slivet_comp.spice | weak-inversion lvt NMOS pair, release offset switched in while tripped, clear and set inputs held about 5 us by an RC stretcher |
| slivet_testbuf | netlist/slivet_testbuf.spice | 2:1 mux, folded-cascode buffer sensing at the pin, header switch off outside test mode |
| slivet_channel | netlist/slivet_channel.spice | instances, the clear gate (kit nand2b cell, which takes no junction areas: the sequencer's clear while ready is high) and estimated wire loads |
| slivet_seq | rtl/slivet_seq.sv | code select, search from code 15 down, comparator synchroniser and clear, OT hold and exit load; flow in flow/ |
| channel model | slivet/model.py, slivet/modelbench.py, bench/model/ | the channel as its equations, fitted to block runs at each corner |

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the sky130A kit under $PDK_ROOT, Icarus Verilog 13,
Verilator, Yosys with read_slang, and OpenROAD-flow-scripts at $FLOW_HOME. Only a
run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

    make build test
    signoff run signoff/slivet_core.toml
    signoff run signoff/slivet.toml

`make build` writes the gm/ID tables (build/gmid), draws the core
(build/gds/slivet_core.gds), checks that the typed-out netlists match their
scripts, and builds the sequencer as a d_cosim library with Verilator
(build/sim/slivet_seq_cosim.so) for the sequencer bench. Icarus cannot serve
that bench, because its library runs once in a process and the bench's trim
operating point comes before the transient. signoff/slivet_core.toml holds the
drawn core alone (DRC, LVS, extraction, its nonlinearity extracted, and a
planted layout fault); signoff/slivet.toml holds every row of the
specification, with the core taken from its layout, the logic bench, the reset
test and the flow as command benches, and the logic and model faults.
`.ci/run` installs what it needs and runs all three commands.

`make logic` and `make flow` run the sequencer's Icarus benches and its flow as
CI does. `make datasheet` writes the datasheet's electrical table
(scripts/datasheet.py) and its curves (scripts/plots.py,
scripts/layout_png.py) from the last whole run in build/signoff/slivet.

Longer records run outside CI: `make range-crossings` (doc/range_crossings.rst),
`make trip-all-codes` (doc/trip_all_codes.rst), `make model-distribution`
(doc/model_distribution.rst and doc/trip_distribution.png) and `make
vamp-curve`, which simulates the typical vamp curve that places the trip taps.
The committed curve holds one false operating point at 75 C, outside the taps'
range of 85 to 145 C.

## Documents

- doc/datasheet.rst: the reference manual, with every row's figures.
- doc/design_review.rst: the review findings and what covers each.
- doc/design_failures.rst: each design failure met, with cause and fix.
- doc/range_crossings.rst, doc/trip_all_codes.rst, doc/model_distribution.rst:
  the longer records.
- doc/vtemp.png, doc/trip.png, doc/trip_distribution.png, doc/core_layout.png:
  the main curves and the core's layout.
