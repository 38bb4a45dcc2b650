Range crossings
===============

The locked corners pair slow transistors with the cold end and the high passives, and fast
transistors with the hot end and the low passives. These runs take each block's shortest
benches where those ranges cross: slow transistors hot, fast transistors cold at the low
supply, and the passives at the opposite extreme to the transistors. They run outside CI with
``make range-crossings``, which runs ``signoff run records/crossings.toml`` (its limits are the
specification's rows, copied for these corners). The core is the extracted layout; the other
blocks are schematic. Figures below are from that run on 2026-12-24, at the commit that adds
this file.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Corner
     - process, temp, VDD
     - res, cap
     - core nonlinearity, supply shift (C)
     - function (codes at 95, 135 C)
     - other rows
   * - ss_hot
     - ss, 150 C, 1.62 V
     - high
     - 1.18, 0.07
     - 0, 0
     - all met
   * - ff_cold_low
     - ff, -40 C, 1.62 V
     - low
     - 1.07, 0.19
     - 0, 0
     - all met
   * - ss_cold_passives_low
     - ss, -40 C, 1.62 V
     - low
     - no value (see below)
     - 0, +1
     - all met
   * - ff_hot_passives_high
     - ff, 150 C, 1.98 V
     - high
     - 1.22, 0.07
     - -1, -1
     - all met

Other rows at the four corners: start-up current 2.31 to 2.46 uA and share at most 0.51%
(ff_hot_passives_high), one operating point at each, gain-stage output 0.213 to 1.089 V, trim
step 0.466 to 0.559 C, amplifier loop 86 to 88 deg and follower loop over 45 deg (row
gain_stability met), buffer loop 78 to 92 deg, test pin error at most 0.077 mV.

The core bench gave no value at ss_cold_passives_low: at -40 C and -10 C, 1.62 V, the
operating point landed on a half-started state (vtemp 0.019 and 0.068 V, against 0.124 and
0.157 V at 1.80 V). A transient from the -40 C state returns to vtemp 0.1242 V within 300 us
(scratch deck on the same extracted netlist), so the state is not one the core stays in; it is
the same false convergence met at the locked corners, which the core bench avoids there and
does not avoid here. The row stays unjudged at this crossing.

The trim codes found there show that the process and the resistors move vtemp in opposite
directions: 23 at ff with high passives, 5 at ss with low passives, against 2 and 28 at the
locked ff_hot and ss_cold.
