Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic
simulations of the first cut (tt unless a corner is named), run with ngspice in
the project's scratch benches or with ``signoff sim`` as stated.

Core nonlinearity far above the limit
-------------------------------------

The end-point nonlinearity of vtemp over -40 to 150 C is 20 to 25 C, against
1.5 C. The pair ratio x is not constant over temperature: the mobility exponents
of the two flavours differ (ute -1.81 for nfet_01v8 and -1.08 for
nfet_01v8_lvt in the L 8 to 20 um, W 7 um bins), so the ratio a of the pair
falls as the die heats and x = 1/(a - 1) grows from 3.9 at -40 C to 5.4 at
150 C (ideal-mirror cell, W 7 L 20 devices, tt). The term x (VT1 - VT2) then
bends vtemp, and the slope falls from -1.45 to -0.6 mV/C.

Attempts, each with the ideal-mirror cell at tt, ss and ff:

- x near 4 (the plan's point, corner shifts cancel): 24.7 C, corner shift 0.6 C.
- x near 3.3 (the first cut): 21.5 C, corner shift 3 mV (about 3 C).
- x near 1.3: 13.5 C, corner shift 10 C, beyond the trim range.
- x well below 1 (W 7 L 8 against W 7 L 32): 3.5 C, corner shift 12 C.
- narrow bins (W 1 um) whose exponents are closer (-1.32 and -1.19): 12.7 to
  22.8 C.
- a PMOS mirror whose two sides sit in bins of different ute: the best pair of
  bins gives about two thirds of the needed ratio drift, and only with L 0.4 um
  output devices whose mismatch moves vtemp by tens of millivolts.

No first-cut fix was found, so the row stays open with its best figure. A
curvature correction, or a cell whose ratio is set by one flavour only, is the
next step.

Core supply shift of 7.6 C
--------------------------

The PMOS mirror had 0.15 V across it and sat in triode, because the cascode bias
diode (W 7, L 8) put the cascodes' sources too close to vdd. The cascode bias
diode was made narrower (W 1.6, L 8), which gives about 0.2 V across the mirror.
The shift fell to 0.63 to 0.86 C over the three corners (scratch bench).

vtemp flat at ff and 145 C
--------------------------

At ff and 150 C the lvt PMOS threshold falls to about 0.2 V, the mirror diode's
source-gate voltage fell below the cascode's need, and the diode-side cascode
sat in triode (0.04 V across it). The mirror ratio drifted by 3%, enough to
flatten vtemp (slope +0.16 mV/C at 145 C). The mirror devices were made longer
(W 8, L 8 from W 8, L 4), which raises their overdrive, and the drift fell to
1.2%.

Core did not start at tt and ss
-------------------------------

The first start-up released its injector when a copy of the mirror current
raised a node called run. During a 1 us ramp the mirror gate lagged the supply,
the copy charged run to vdd while no current flowed in the cell, and nothing
discharged it. The start-up now senses the cell's gate: a stack of high-VT PMOS
pulls the injector's gate up while the gate is low and is off once the core
runs. Ten W 0.64, L 20 devices in series keep its current at 0.7% of the cell's
at ff and 150 C.

Fatal model check at ss
-----------------------

pfet_01v8 at W 0.42, L 20 has a negative pclm in the ss corner, which ngspice
treats as fatal. The pull-up stack uses W 0.64.

Cell current 2.8 uA
-------------------

After x was lowered to 3.3, the cell carried 2.8 uA at 27 C, not the planned
4 uA, and would have fallen towards the start-up row's 1 uA floor at ff and
150 C. The pair's stacks were shortened from L 20 to L 14 per device (3.9 uA at
tt, 6.1 uA at ss and -40 C, 2.5 uA at ff and 150 C).

Gain of 2.8 too small for the real core
---------------------------------------

The plan's gain assumed a core slope of -1.7 mV/C. The first-cut core gives
-0.99 mV/C at 27 C and -0.55 mV/C at 145 C, so the gain stage is set to 5
(Rf 12 units, Rg 3 units), which puts vamp at 1.23 V at -40 C and 0.38 V at
150 C, and the trim divider's step at 0.62 mV.

Hysteresis too large for the lower slope
----------------------------------------

The comparator's release offset of n UT ln(7/3), about 49 mV, is 13 to 18 C at
the vamp slope of the first cut. The switched width ratio is now 7/4, about
32 mV at 110 C.

Sweep benches slow and hysteresis lost in dc sweeps
---------------------------------------------------

Under the simulator behaviour that the sign-off uses (ngbehavior hsa), each point
of a dc sweep starts again from the node sets, not from the point before. The
whole channel then needed gmin stepping at every point (12 s a point), and a
comparator swept through its window landed in either state: in a test sweep the
rising threshold read 22 mV and the release 8 mV where 0 and 30 mV are right.
The sweep benches now include node sets written from the channel's operating
point (scripts/nodeset.py), with the logic and selected nodes left out, and the
comparator keeps only its state nodes, so its analog nodes settle to the state
that is held. The trip bench reads the rising trip from the channel's own
comparator, started untripped, and the release from a second comparator started
tripped. Logic nodes with a wrong guess (the trim tree after a trim) and the
comparator's analog nodes taken from another code each sent the channel to the
wrong state or to gmin stepping until they were left out.

Trim read 6 mV high
-------------------

The typical vamp curve and the node sets were first simulated without that
behaviour, which moves vtemp by about 1 mV. The trim read 0.8407 V against a
constant of 0.8345 V and chose code 14 at tt. The scripts now run ngspice with
the same settings as the sign-off runs.

Test buffer, first cuts
-----------------------

- 1.0 mV at tt and 5.3 mV at ff and 150 C: the fold nodes sat 8 to 21 mV apart
  through short top sources and cascodes. Top sources L 4, cascodes L 2.
- 3 mV at ff and 150 C: the output device's gate rose to 0.31 V below vdd and
  pushed a cascode into triode. Narrower output device, cascode bias at a higher
  density.
- TEST leaked 42 nA when off at ff and 150 C through an L 0.15 header. L 1,
  W 20, about 1.7 nA.
- Enable took 103 us at ff and 150 C, slew-limited by 0.165 uA into 9.8 pF.
  6.1 pF with 41 kohm, 55.7 degrees left at ss.

Gain stage, first cuts
----------------------

- The draft divider aimed vofs at 0.725 V, which put vamp at 1.10 V at 27 C.
  The divider script now derives vofs and the step from the gain and the core.
- Systematic offset of 1.4 mV at ff and 150 C from a wide output device with a
  narrow-width threshold shift. The output device is eight copies of the mirror
  device.
- Loop gain of 39 dB at ff and 150 C with the mirror at 0.19 V: mirror W 1, L 4,
  and 150 kohm feedback units.
- The tap tree's NMOS switches leaked 6 nA out of the taps at 150 C. The tree is
  PMOS only, its well tied to vofs.

Comparator, first cuts
----------------------

- With the pair's wells on its tail the rising threshold moved to -47 mV at
  0.2 V common mode at ff and 145 C. Wells to vdd.
- One wide device against another in the width-ratio test gave a negative offset
  from the model's width binning; the pair and its release units are repeated
  unit instances.

Trip error with mismatch and at ff_hot
--------------------------------------

Over 20 mismatch samples at tt the trim code spread over 0 to 31 and the worst
trip error was -7.4 and +7.6 C (trip bench, mismatch runs of ``signoff run``).
At x near 3.3 a mirror error dM/M moves vtemp by about 1 V times dM/M, so the
0.7% sigma of the first cut's PMOS mirror gives several degrees of untrimmed
offset, which clamps the trim, and a slope error that the one-point trim keeps.
At ff_hot without mismatch code 15 trips at 159.5 C (+14.5 C): at ff the core's
slope at the hot end is -0.39 mV/C against -0.55 mV/C at tt, so the curve that
places the taps does not hold there. Both follow from the core's ratio drift and
its x-squared sensitivity, and stay open with the core's nonlinearity.

Hysteresis at the corners
-------------------------

At ff_hot the release of code 15 lies 18.3 C below its trip, because the same
32 mV offset meets a vamp slope of 1.9 mV/C. At ss_cold the bench's release
comparator did not hold its tripped start from the node sets, and the release
read at the trip (the hysteresis printed as -0.19 and -0.37 C in two runs); this is a bench fault, not
a circuit figure, and stays open with the row.

Trip bench brackets
-------------------

With a bracket of 8 C above the trip, code 15 at ff_hot never tripped inside it
and the release bisection started below the trip, where the release comparator
can land either way. Both brackets now reach 15 C above the programmed trip.

Reverse-Widlar core
===================

The entries below belong to the corrected core (reverse-Widlar dual-threshold cell with a
divider and follower for its curvature). Figures are from the schematic, tt unless a
corner is named, from scratch sweeps of the core with diode loads on its bias outputs
(dc temp -40 to 150 C in 10 C steps) or from ``signoff run signoff/slivet_core.toml`` on the
extracted core, as stated.

Corner shift set by the resistor, not the thresholds
----------------------------------------------------

With an lvt follower the process corners moved vtemp by about 8 C, because the lvt
threshold does not cancel the nfet_01v8 threshold that the divider passes on. With an
nfet_01v8 follower the process part falls to -0.74 and +0.74 C (ss and ff with typical
resistors), but the resistor corner stays: res_high_po at 325 ohm per square plus or
minus 14% moves every current in the core together, and vtemp = a VGS1 - VGS3 then moves
by (a / (gm/ID)1 - 1 / (gm/ID)3) times the change of ln I. The chosen point moves -4.8 C
with high and +7.0 C with low resistors, -5.4 and +7.1 C at ss_cold and ff_hot. Three
ways to null it were tried: a narrow follower in strong inversion (W 2 to 8 um, L 4 to
16 um), which made the shift worse (-9 to -15 C, +12 to +18 C) and the nonlinearity 5 to
15 C; a lower density in m1, which lowers the shift but raises the nonlinearity above
2 C; and random and local searches of about 1,100 sizings (tap ratio, mirror ratio, m1 and m3 density, R,
follower current), whose Pareto front ends near -5/+7 C at 1 C of nonlinearity. The shift
is therefore left to the trim, whose range is -8 to +7.5 C; at ff_hot it leaves about
0.4 C of range for mismatch, which the trip bench's mismatch runs measure.

Cascodes in triode
------------------

A first sizing left m2 with 50 to 70 mV across it (weak inversion, triode below about
4 kT/q), because the gate bias of its cascode came from too small a resistor (Rx). With
Rx at 93 kohm vcn sits 0.2 V above g and m2 keeps 0.14 V or more at every corner. The
follower's drain cascode first took its gate from g itself, which left m3 in triode; its
gate now comes from vcn as well. The PMOS mirror units (two W 6 L 20 in series, strong
inversion) first had 0.2 to 0.3 V across them against a vdsat of 0.25 to 0.4 V, and the
diode-side cascode was in triode at ff and 150 C; the cascode bias diode was made W 0.6
L 20, which leaves the units 0.06 V over vdsat and the diode-side cascode 0.03 V in
saturation at ff_hot. Neither margin is large: the lvt threshold is 0.12 to 0.16 V at ff
and 150 C, less than the units' overdrive, so a low-voltage cascode mirror of this flavour
has almost no room there.

Hot end set by junction leakage
-------------------------------

At ff and 150 C the source junctions of the eight m3 units leak 24 nA out of the
follower's node against a sink of 181 nA, and those of m2 6 nA of 388 nA. The plan's
budget of 0.1% of each branch current is missed by two orders. The leakage raises VGS3 at
the hot end and bends vtemp down, and the nonlinearity of 0.84 to 1.12 C counts on it:
with the same devices and no source junctions the core bends by 2.0 to 2.7 C. A sizing
that is linear without leakage exists (m1 W 4 L 8, two in series, m3 two W 50 L 4,
0.75 C at tt) but moves 3 C at ss and ff and -8.8/+12.9 C with the corners. The chosen
core keeps its leakage as the schematic draws it: the layout gives every m2 and m3 unit
its own diffusion with the schematic's junction areas, and the extracted core matches
the schematic (0.85, 1.12 and 1.08 C). The dependence is strong: with the m2 and m3 source
junctions scaled by 0.5 the nonlinearity is 1.84 to 2.05 C, by 2 it is 2.63 to 4.97 C, and
vtemp at 150 C moves by +3.2 and -5.5 mV (about +3 and -5 C at the top trip). A fourth
search, with the follower's current up to four times the reference and m3 down to
L 0.5 um, judged with and without the junctions at every corner, was stopped after 372
sizings without one under 1.5 C both ways at all three corners
(best 1.2 C at tt both ways, 1.9 to 2.3 C at ss and ff, corner shift -9/+11 C). A curvature
correction that does not lean on junction leakage is still open, and the hot end's trip
accuracy rests on the kit's junction model.

Layout: shared m2 sources
-------------------------

The first layout drew m2 as two five-finger devices sharing their diffusions. Their
source junctions were then 60% of the schematic's, and the extracted core bent by 1.73 C
at tt and 2.33 C at ss_cold (``signoff run signoff/slivet_core.toml``). Each m2 unit now
has its own diffusion, and the extracted figures equal the schematic's.

Layout: mirror units on the wrong branch
----------------------------------------

The first common-centroid table placed two of the test buffer's bias units on the main
branch (ten branch units and two test units). LVS found it (sp1 with 11 devices against
9). The table now holds 8, 4, 4 and 4 units, each group point-symmetric about the array's
centre. The same slip is kept as the planted layout fault.

Channel around the new core
===========================

Gain stage loop not opened by its bench
---------------------------------------

The first gainloop bench injected on the vtemp wire, which lies outside both loops of the
gain stage: they close inside slivet_gain. The stage is now split into slivet_gain_stage,
whose amplifier and follower outputs are ports, and a wrapper that closes them; the bench
breaks each loop at its output and measures it by voltage and current injection at the same
point (Middlebrook, "Measurement of loop gain in feedback systems"; Tian et al., "Striving for
small-signal stability"). Two old comments did not hold under the right measurement (a 5 pF
Miller capacitor gives 43 deg, not 35 deg, and the follower keeps 56 deg without the tap
capacitor, not 36 deg) and were corrected.

vofs follower in triode
-----------------------

With G = 3.6 for the new core's slope, vofs sits at 52 to 76 mV over the trim codes, and the
follower's output NMOS works in triode with its drain at vofs (gm/gds 5 at tt, 1 to 2 at
150 C). No pair of G and vofs that keeps the vamp slope near 4 mV/C and vamp inside 0.2 to
1.4 V leaves it room. Its systematic error moves by 0.13 mV at most over -40 to 150 C (about
0.1 C at vamp), from the gain bench's scratch operating points; the follower's loop keeps 44 dB
of gain at ff_hot, code 31. Not fixed.

False operating points
----------------------

Plain operating points of the whole channel landed on false states: with the test buffer off
its mux node had no dc path, and at 80 C, 1.98 V a point sat 30 mV high at 18.8 uA; in one
dc sweep a point at ff, 70 C sat 49 mV high; with the comparator latch and the ready inverter
in the deck, -40 C and 1.62 V gave a half-started core (1.9 and 17 uA states). A transient
from each of them returns to the working point within 50 to 100 us. The test buffer now holds
its mux node at vss while off (XMinoff); the core bench takes each temperature as its own
operating point from a reset circuit, with 500 newton steps, and loads the core's comparator
bias output with the comparator's bias diode instead of the whole comparator. The gain and
noise benches refuse a vamp sweep that does not rise at every point.

Start-up share at ff_hot
------------------------

The start-up pull-up, five W0.64 L20 pfet_01v8 in series with their gates on g, drew 39 nA at
ff, 150 C and 1.98 V, 1.17% of the cell's current against 1%. Its gates now hang on vcn, which
sits 0.2 V above g once the core runs and at ground while it is off: 8 nA, 0.24%.

ready before the channel settles
--------------------------------

ready rose 3 to 11 us after power-up, because the ready ramp's copy of the mirror current is
large while the injector pulls pg down. vamp then still overshot by 37 to 70 mV, and at 135 C
with TRIP = 15 the comparator tripped at about 52 us and held (channel bench, +3 codes). The
ramp is now five W0.6 L20 in series into 7.2 pF: ready rises at 232, 317 and 410 us at ff_hot,
tt and ss_cold (channel bench at 135 C), when vamp is within 0.3 to 1 mV of its final value.
The delay costs the trip bench, whose decisions are power-ups, about twice its time.

Startup bench on the drawn core
-------------------------------

Extraction renumbers the core's devices, so the startup bench's current probes by instance
name failed on the drawn core. The bench now reads the cell's and the start-up circuit's
currents from replicas in the deck (the m1 stack, the source resistor, the pull-up stack and
both injectors), driven from the core's own nodes by unity-gain sources. The first version
averaged the absolute value of each replica current, which counted their ripple: 0.95% at tt
for a static 0.01%; the signed averages are taken first now.

Planted fault that did not reach the drawn core
-----------------------------------------------

With the core drawn, a patch to its schematic no longer reaches the simulation. The planted
start-up fault now patches the schematic and the layout script alike and rebuilds the layout.

Trip bench over its time
------------------------

With ready delayed past vamp's settling, every decision of the trip bench (an optran power-up
at one die temperature) must run past ready, and the 16-code bench took 5.4 to 6.3 minutes a
run against 3. CI now decides rise and release at codes 0, 8 and 15 (59 to 127 s a run),
holds the analog crossing of all 16 taps in the project's row tap_crossings, and decides all 16
codes in ``make trip-all-codes`` (Trip points of every code). Predicting each release from the
code before it, and sliding the bracket by its own width, cut the decisions at tt from 22 to
15. A first ready timer clamped at 10 V made the trim's plain operating point fail (TEST read
0.04 to 0.22 V), which the post refused; the timer is now linear with a 100 Mohm leak.

Trip bench runs that give no value
----------------------------------

In the first clean-clone CI run three ss_cold mismatch runs of the trip bench gave no value:
sample 1's optran power-up ran for 23 minutes without finishing, sample 14 stopped with too
small a timestep at 118.9 C, and sample 19's analog sweep did not settle. The other 57 runs
held trip_error (-2.8 to +3.6 C). The bench is now bounded at 5 minutes, and trip_error stays
listed until these power-ups complete. Under optran the core's ready also came 25 to 75 us
later than the sweep's latest in 0 to 3 of every 13 to 19 power-ups; the bench retries such a
point once, longer.

In the clean-clone CI run of c835947 three other mismatch runs gave no value, while the three
above passed. In tt sample 5 the analog sweep put the tap crossings 3 to 32 C low (the code 15
search ran at 110 to 113 C), so the comparator's decisions were all low and never bracketed the
edge; tt sample 7's optran power-up did not finish within the 5 minutes; in ss_cold sample 17 a
power-up of the analog sweep at 82.4 C kept ready low after its retry. Which samples fail
changed with the comparator change between the two runs, which suggests that the failures lie in the bench's power-ups rather than in
one sample's circuit.

Two changes were tried. The analog sweep moved from 75, 112.5 and 150 C to 80, 115 and 150 C,
away from the false state at 75 C that the typical vamp curve also holds, and a sweep whose
segments rose at less than 3 or more than 5.5 mV/C was refused and run once more, longer. With
it tt samples 5 and 7 passed in a run of eight tt samples (``signoff sim signoff/slivet.toml
trip --corner tt --samples 8``), and sample 2 failed: one power-up's transient operating point
stopped with too small a timestep. In the clean-clone CI run of 38c2f65 the same change made
the sweep's power-up at ss_cold fail in the run without mismatch, so hysteresis and
tap_crossings gave no value there and CI failed; the sweep is back at 75, 112.5 and 150 C. A
retry of a failed decision point inside the deck, 0.01 C away with half the optran step,
completed the tt sample 2 run, but ngspice had already logged the failed point as an error,
which fails the run in signoff, so that retry was not kept either. The row stays pending.

Benches over the CI time
------------------------

In the clean-clone CI run of 3aa2ba6 (extracted core, schematic blocks, 8 ngspice runs at a
time) .ci/run took 44.4 minutes, and the slivet configuration's spec rows 2152 s and its faults
380 s, against 30 minutes for the whole run and 3 minutes for each bench run. The startup bench's
10 ms ramp at ff_hot took 908 s, the gain bench 298 to 367 s, the trip bench 80 to 295 s with
one run stopped at its 5-minute time-out, and the sequencer bench 159 to 209 s. Run alone on an
idle machine (``signoff sim``, one ngspice thread a run), the startup run took 691 s for 5944
points of the whole channel over 10.3 ms, and the gain run at tt 240 s for its 32 trim codes at
two temperatures. The CI run of e089444 took 17.6 minutes. The benches are not yet shortened,
and the miss is listed in signoff/pending.

Exit load lost to the amplifier's turn
--------------------------------------

In the first sequencer bench at tt, with TRIP 8 held from power-up and the die at 115 C,
OT was high after test exit (ot_after_exit 1, exit_load_clear missed). The search had ended
tripped at code 7, and the exit clear lasted about 6 ns, the time the comparator took to
agree with the held OT. The tap then moved from code 7 to code 8 in about 0.3 us, and the
amplifier, still deciding against tap 7, tripped the state again inside the hysteresis
window. The comparator now holds clr and set for about 5 us after they fall: each input
discharges a MIM capacitor at once, a resistor recharges it, and an inverter gives the held
input. The sequencer's timing is unchanged.

Stretcher that broke an operating point
---------------------------------------

The first stretcher (four 1 Mohm res_high_po units at L 999.7 um and 2 pF) made the plain
operating point of the model bench's block deck fail at ss_cold and fall back to a transient
one, which the model bench refuses. Eight 250 kohm units (2 Mohm) with 3.6 pF give the same
hold, and the nominal model runs at all three corners pass their operating points
(``signoff sim signoff/slivet.toml model --corner tt,ss_cold,ff_hot``).

Stretcher emptied only part way at ff_hot
-----------------------------------------

With the 2 Mohm stretcher the sequencer bench missed exit_load_clear at ff_hot and 115 C
(``signoff sim signoff/slivet.toml sequencer --corner tt,ff_hot --at exit_case=0,1``), where
code 8 trips at 115.8 C, so the comparator sees only 3 mV of overdrive after exit. The
W 1, L 0.5 discharge device took the capacitor from 1.98 to 0.63 V in the 20 ns exit pulse,
the hold lasted 1.5 us, and the amplifier needed about 2.3 us to turn at that overdrive, so
the state was set again. The discharge devices are now W 8, which empties the capacitor
below 0.15 V within the pulse. The hold is then about 4 us at ff_hot and the state stays
clear (probes added to a copy of the bench's ff_hot run, extracted core with schematic blocks).

Comparator servo that turned the core off
-----------------------------------------

The model bench reads the comparator's thresholds with a servo that drives the comparator's
input to the point where its second stage sits at mid-supply. With the servo closed for the
whole block deck, a plain operating point at ss, -40 C and 1.62 V failed and fell back to a
transient one, which left the core off, so every figure of that run was wrong. The servo's gain
is now zero except in the two comparator sweeps, and the model bench refuses any run whose log
shows a transient fallback.

Sequencer bench with Icarus through d_cosim
-------------------------------------------

The sequencer bench first loaded the RTL through d_cosim with Icarus's libvvp. The bench's trim
is an operating point taken before the transient, and libvvp runs only once in a process, so
the transient had no logic. The RTL is now built into a d_cosim library with Verilator
(``make build``), with ``--x-initial-edge`` so that a reset that is low from time zero resets
the registers, as it does in Icarus.

Operating points of the block deck in ss_cold mismatch samples
--------------------------------------------------------------

In the model bench's mismatch record (``make model-distribution``) 10 of the 24 ss_cold samples
failed a plain operating point in the block deck and fell back to a transient one, which the
model bench refuses, so those samples give no figures. With the stretcher's first discharge
devices (W 1) the same record lost 7 samples. The failing point differs between samples (the
first noise point at -40 C in one, a trim step at 27 C and 1.80 V in another, the first point
of the -40 C sweep in a third), and the nominal ss_cold run passes. Raising the iteration
limits (itl1 and itl6 of 1000), a shunt of 1e10 or 1e12 ohm on every node, a gmin of 1e-14, or
50 gmin and source steps did not help in three of the failing samples. The distribution at
ss_cold is drawn from the 14 samples that ran. This is open.

Trim range at the fast and slow corners
---------------------------------------

In the same record 215 of the 1000 ff_hot draws ask for trim code 0 and 83 of the ss_cold draws
for code 31, so the trim cannot take out the whole offset there. The resistor corner alone moves
the untrimmed trip by -5.4 and +7.1 C, more than the plan's 0.5 C for the corner. The model
still puts every draw within 5 C (worst -4.10 C at ff_hot and +3.84 C at ss_cold, code 15), but
the margin at ff_hot is small. A wider trim range, or a resistor corner taken out by the
divider's ratio, is the next step; neither is built.

Model fault that was not caught
-------------------------------

The first planted circuit fault for the model was a decimal slip in the gain stage's feedback
capacitor (4.95 um for 49.5 um). It moved the noise at 145 C to 0.16 C, still under the
specification's 0.2 C, so no row failed and the fault was not caught. The planted model fault
is now a copy-and-paste slip in the test buffer (the fold's sink width copied from the sink
line), which moves the buffer offset by -14 mV and fails test_pin at every corner.

Disturbance at test entry and exit
----------------------------------

At ff_hot and 115 C, probes added to a copy of the sequencer bench's run (extracted core with
schematic blocks) showed vtemp dropping 32 mV when TEST_EN rose,
recovering within 20 us, and vamp dropping 9 mV when it fell, recovering within about 100 us.
The test buffer switches on and off at these edges, and the charge it moves on the filter node
is the likely cause; it was not isolated. OT is held through the entry, the search clears the
comparator before every step, and a 9 mV drop stays inside the comparator's 40 mV window, so no
row moved. The datasheet asks for a TEST reading 100 us after entry.

Sequencer
---------

The sequencer was run in Icarus 13 against the behavioural channel of the logic
bench (bench/logic/run.sh, also through ``signoff sim`` on the bench logic) and
synthesised with Yosys 0.69 (``read_slang``, ``synth``). No gate-level
simulation was run.

Registers unknown after a power-up with the clock stopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The reset test counted 158 unknown output bits over its eight power-ups. With
CLK stopped, SEQ_CODE, SEQ_FOUND and SEQ_DONE stayed unknown after ready rose,
with or without an RST_N pulse. With TEST_EN high at power-up, ot_entry also
stayed unknown, so the first exit drove clr and set unknown, with the clock
running too. por_n and run_n were continuous assignments, which settled low at
time zero before the registers waited on their reset edges, so no register saw
its reset. A reset that is low from power-up never makes a later edge, and the
RTL reached a known state only through a clock edge or a test entry. Silicon is
not affected, since a flip-flop whose reset is low is held reset, but every
simulation of the sequencer is.

por_n and run_n are now made in ``always_comb`` blocks. The language runs these
once at time zero after the other processes have started, so the registers see
the falling edge. The reset test then counts 0 unknown bits.

OT lost when TEST_EN returns during the exit load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The exit load was taken from a copy of the comparator output made at test
entry. With TRIP = 5, the die tripped at 110 C and cooled to 100 C, TEST_EN was
dropped during a search clear and raised again 20 ns later, before the set pulse
had loaded the comparator. The copy took the cleared comparator (0) while OT
still held 1, and the next exit cleared the comparator, so OT fell at 100 C, 5 C
above the release. The logic bench reported 3 failures in this case. ot_entry
now copies the held OT at test entry, and the case passes.

Exit latch could close on its own falling data
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the synthesised netlist the latch for exiting had TEST_EN both in its enable
(TEST_EN, agreement of the comparator with ot_entry, or reset) and in its data
(por_n and TEST_EN). At exit both fall together when the comparator still
disagrees, so the latch can close on 0, skip the set or clr pulse and let OT
follow the comparator's last search decision. RTL simulation cannot show this
race. The data now also holds the term exiting and disagreement, which is
already high when TEST_EN falls, so the data stays high as the enable closes.
The term is masked whenever the latch is open. A first attempt that made the
data the disagreement alone moved the race to every comparator edge outside test
mode, where the enable closes as the data rises. Yosys reports the new term as a
logic loop through the latch in its check after ``proc``. Its check of the
mapped netlist finds no problem. Verilator reports the same loop as circular
logic (UNOPTFLAT), which is waived on exiting alone.
