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
 │ cell, divider,│    │    │ trim divider◄─┘  │  − │hysteresis├─► OT │ tree mux        │
 │ follower, RC  │    │    └─────▲──────┘     │    └──▲──▲────┘     └────────▲────────┘
 └──┬─────┬──────┘    │    TRIM[4:0]          │    clr│  │set             TRIP[3:0]
    │     └ ready ────┼───────────────────────┼──► inverter  (held low until the sequencer)
 bias currents        │    ┌───────────────┐  │
                      └───►│ slivet_testbuf│◄─┘
                           │ 2:1 mux, A=1  ├──► TEST
                           └───────────────┘
```

The whole channel is in transistors. The core and its filter are drawn
(layout/slivet_core.py) and judged extracted; the other blocks are simulated
from their schematics with estimated wire loads. The sequencer (slivet_seq) and
the channel model are not built.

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
vamp27 = 0.5300 V and S = +3.995 mV/C from the typical corner (bench/constants.spice).

## Blocks

| Block | File | Contents |
|---|---|---|
| slivet_core | netlist/slivet_core.spice, layout/slivet_core.py | reverse-Widlar cell (nfet_01v8 diode, ten nfet_01v8_lvt units on 1.31 Mohm), divider (tap ratio 0.762) and nfet_01v8 follower, cascoded lvt PMOS mirror in a common-centroid array, cascodes on m2's and m3's drains, start-up, ready delay, 200 kohm and 10 pF filter, three 1.1 uA bias outputs |
| slivet_ota | netlist/slivet_ota.spice | two-stage Miller OTA |
| slivet_gain | netlist/slivet_gain.spice | OTA as a gain of 3.6 with 4.9 pF across Rf (10 kHz), 32-tap trim divider and its follower (divider typed out by scripts/trimdiv.py) |
| slivet_tripdac | netlist/slivet_tripdac.spice | 16-tap res_high_po string and tree, typed out by scripts/tripdac.py from tests/cases/vamp_typical.csv |
| slivet_comp | netlist/slivet_comp.spice | weak-inversion lvt NMOS pair, release offset switched in while tripped, clear and set inputs |
| slivet_testbuf | netlist/slivet_testbuf.spice | 2:1 mux, folded-cascode buffer sensing at the pin, header switch off outside test mode |
| slivet_channel | netlist/slivet_channel.spice | instances, the ready inverter (kit cell, which takes no junction areas) and estimated wire loads |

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

    make build test
    signoff run signoff/slivet_core.toml
    signoff run signoff/slivet.toml

`make build` writes the gm/ID tables (build/gmid), draws the core
(build/gds/slivet_core.gds) and checks that the typed-out netlists match their
scripts. signoff/slivet_core.toml holds the drawn core alone (DRC, LVS,
extraction, its nonlinearity extracted, and a planted layout fault);
signoff/slivet.toml holds every row of the specification, with the core taken
from its layout. `.ci/run` installs what it needs and runs all three commands.

Longer records run outside CI: `make range-crossings` (doc/range_crossings.rst),
`make trip-all-codes` (doc/trip_all_codes.rst) and `make vamp-curve`, which
simulates the typical vamp curve that places the trip taps. The committed curve
holds one false operating point at 75 C, outside the taps' range of 85 to 145 C.
`python3 scripts/layout_png.py` draws doc/core_layout.png from the layout.

## Documents

- doc/design_review.rst: the review findings and what covers each.
- doc/design_failures.rst: each design failure met, with cause and fix.
- doc/range_crossings.rst, doc/trip_all_codes.rst: the longer records.
- doc/core_layout.png: the core and its filter.
