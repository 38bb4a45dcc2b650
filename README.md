# Slivet

Slivet is a thermal-shutdown and temperature-monitor macro for a SKY130 PMIC. A
cascoded dual-threshold core, which pairs nfet_01v8 with nfet_01v8_lvt, gives a
voltage that falls with temperature. A non-inverting gain stage scales it and
shifts it by a trimmed offset, and a comparator holds it against one of 16 taps
of a resistor string from the PMIC's reference. OT rises when the die is hotter
than the programmed trip, 85 + 4 x TRIP C, and falls again about 10 C lower. In
test mode a buffer drives the filtered core output, or the gain-stage output for
the trim, onto the TEST pin.

```
                       VREF ──────────────┬──────────────────────┐
 ┌───────────────┐  vtemp  ┌────────────┐ │ vamp   ┌──────────┐  │  ┌─────────────────┐
 │ slivet_core   ├────┬───►│ slivet_gain├─┼──┬────►│slivet_   │  └─►│ slivet_tripdac  │
 │ dual-VT cell, │    │    │ OTA, Rf/Rg,│ │  │  −  │comp      │◄────┤ 16 taps, 4-bit  │
 │ cascodes,     │    │    │ trim divider◄─┘  │  + │hysteresis├─► OT │ tree mux        │
 │ start-up, RC  │    │    └─────▲──────┘     │    └────▲─────┘     └────────▲────────┘
 └──┬─────┬──────┘    │    TRIM[4:0]          │      clr│                 TRIP[3:0]
    │     └ ready ────┼───────────────────────┼──► inverter
 bias currents        │    ┌───────────────┐  │
                      └───►│ slivet_testbuf│◄─┘
                           │ 2:1 mux, A=1  ├──► TEST
                           └───────────────┘
```

This is the first cut of the whole channel in transistors, simulated on the
schematic. Nothing is drawn yet, and the sequencer (slivet_seq) and the channel
model are not built.

## Results

Figures are from `signoff run signoff/slivet.toml` (SIGNOFF OPEN, 37 minutes on
8 cores) and `signoff sim signoff/slivet.toml BENCH --corner tt`, on the
schematic with estimated wire loads, at tt, 27 C and 1.80 V unless the row sets
the temperature or a corner is named. Rows not met are in signoff/pending with
their best figure.

| Row | Limit | Figure (tt unless a corner is named) | Bench | Source |
|---|---|---|---|---|
| core_nonlinearity | at most 1.5 C | 21.5 C | core | schematic |
| core_supply_shift | at most 1.0 C | 0.72 C | core | schematic |
| startup_core_current | 1 to 10 uA | 3.93 uA | startup, 1 us and 10 ms ramps | schematic |
| startup_share | at most 1% | 0.013% | startup | schematic |
| operating_points | exactly 1 | 1 | oppoints | schematic |
| gain_output_low | at least 0.2 V | 0.338 V | gain | schematic |
| gain_output_high | at most 1.4 V | 1.265 V | gain | schematic |
| trim_step | 0.25 to 0.75 C | 0.49 to 0.56 C | gain, all 32 codes | schematic |
| gain_stability | at least 45 deg | 65.4 deg (follower; gain loop 77.0) | gainloop | schematic |
| follower_stability (own row) | at least 45 deg | 65.4 deg | gainloop | schematic |
| trip_error | within 5 C | +0.18 C without mismatch; -7.5 to +7.6 C over 20 mismatch samples; +14.5 C at ff_hot, code 15 | trip, all 16 codes | schematic |
| hysteresis | 7 to 13 C | 7.8 C worst; 18.3 C at ff_hot, code 15 | trip, all 16 codes | schematic |
| noise | at most 0.2 C rms | 0.141 C | noise, .noise estimate | schematic |
| test_current | at most 100 uA | 42.8 uA | current | schematic |
| test_pin | within 2 mV | 0.21 mV worst, at 150 C | testpin, -40, 27 and 150 C | schematic |
| buffer_stability | at least 45 deg | 66.2 deg | bufloop | schematic |
| function_typical | within 1 code | 0 codes at 95 and 135 C | channel, 95 and 135 C | schematic |
| function_corners | within 1 code | +1 code at ss_cold, -1 code at ff_hot (135 C) | channel | schematic |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | analog in | reference for the trip string and the trim divider, 1.2 V |
| TRIP[3:0] | in | trip code, trip at 85 + 4 x code C |
| TRIM[4:0] | in | one-point trim, 0.5 C a step, code 16 is no shift |
| TEST_EN | in | test mode: buffer on, TEST driven |
| TSEL | in | TEST source: 0 filtered core output (vtemp), 1 gain-stage output (vamp) |
| OT | out | over-temperature, high when hot |
| TEST | analog out | buffered vtemp or vamp in test mode, high impedance otherwise |

The trim is found at 27 C and 1.80 V in test mode with TSEL high and TRIM = 16:
TRIM = 16 - round((vamp - vamp27) / (0.5 |S|)), clamped to 0..31, with
vamp27 = 0.8350 V and S = -4.95 mV/C from the typical corner (bench/constants.spice).

## Blocks

| Block | File | Contents |
|---|---|---|
| slivet_core | netlist/slivet_core.spice | nfet_01v8 and nfet_01v8_lvt pair (x near 3.3), cascoded lvt PMOS mirror, self-biased cascode bias, start-up, ready ramp, 200 kohm and 10 pF filter, three 1 uA bias outputs |
| slivet_ota | netlist/slivet_ota.spice | two-stage Miller OTA |
| slivet_gain | netlist/slivet_gain.spice | OTA as a gain of 5, 32-tap trim divider and its follower (divider typed out by scripts/trimdiv.py) |
| slivet_tripdac | netlist/slivet_tripdac.spice | 16-tap res_high_po string and tree, typed out by scripts/tripdac.py from tests/cases/vamp_typical.csv |
| slivet_comp | netlist/slivet_comp.spice | weak-inversion PMOS pair, release units switched in while tripped, clear input |
| slivet_testbuf | netlist/slivet_testbuf.spice | 2:1 mux, folded-cascode buffer sensing at the pin, header switch off outside test mode |
| slivet_channel | netlist/slivet_channel.spice | instances, the ready inverter and estimated wire loads |

The sequencer, slivet_seq, is not built. When it is, its comparator clear must
work with CLK stopped and with no RST_N pulse: every clocked clear is gated by
TEST_EN, and the exit clear is a self-timed pulse. Its search reads the
comparator's own output, and the OT pin holds its value from before test entry
until the exit clear has ended and the comparator has settled.

## Use

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the sky130A kit under $PDK_ROOT. Only a run whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

    signoff run signoff/slivet.toml
    make build test

`make build` writes the gm/ID tables (build/gmid) and checks that the typed-out
netlists match their scripts. `make vamp-curve` and `make nodesets` simulate the
typical vamp curve and the benches' starting operating points again after a
block changes. `.ci/run` installs what it needs and runs both commands.

## Documents

- doc/design_review.rst: the review findings and what covers each.
- doc/design_failures.rst: each design failure met, with cause and fix.
