Trip points of every code
=========================

The trip bench decides codes 0, 8 and 15 in CI, which keeps each of its runs within three
minutes. This record decides the rising trip and the release of all 16 codes with the same deck
and the same search, at the three corners and without mismatch. It is made outside CI by

.. code-block:: sh

   make trip-all-codes

which runs ``signoff sim signoff/slivet.toml trip --corner tt,ss_cold,ff_hot --samples 0 -j 1
--at all_codes=1``. The core is simulated from its extracted layout and the other blocks from
their schematics. The tables below come from that deck and those arguments on 2026-12-24: the tt
table from the make target's command, the ss_cold and ff_hot tables from the same command run
one corner at a time into a scratch folder; the make target itself was not run end to end.

Method
------

The channel is trimmed as the tester does, with a plain operating point at 27 C and 1.80 V in
test mode. Every decision is then an optran power-up of the whole channel at one die
temperature. The comparator is held clear until the core's ready rises, and VREF moves 10 us
after ready over 20 us, followed by 70 us for vamp to settle. A rising decision starts with
VREF 20% high, so that the comparator leaves clear untripped and vtrip comes down onto vamp. A
release decision starts with VREF 20% low, so that the comparator trips as it leaves clear and
holds only above the release as vtrip goes up. OT at the end of the power-up is the decision.

An analog sweep of vamp and the taps at 75, 112.5 and 150 C centres the rising searches and
gives the latest ready, which sets the length of every power-up. The first release is predicted
from a 40 mV release offset and the local slope, and each later one from the hysteresis of the
code before it, scaled with absolute temperature. A power-up that does not reach ready in time
is tried once more 0.01 C further in and 150 us longer.

Resolution
----------

Each search stops at a bracket of 0.6 C, so a rise or a release is known to within 0.3 C, and
to within 0.31 C where a retried point sets one end of the bracket. The hysteresis of a code is
the difference of two such figures and is known to within 0.6 C.

tt
--

Trim code 17, latest ready 334 us after power-up, 70 power-up decisions of which 3 repeated a late power-up, 6.3 minutes of wall time. Worst rise error +0.73 C, worst hysteresis 10.97 C.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (C)
     - Rise (C)
     - Rise error (C)
     - Release (C)
     - Hysteresis (C)
   * - 0
     - 85
     - 85.30
     - +0.30
     - 75.86
     - 9.44
   * - 1
     - 89
     - 89.31
     - +0.31
     - 79.77
     - 9.54
   * - 2
     - 93
     - 93.32
     - +0.32
     - 84.28
     - 9.05
   * - 3
     - 97
     - 97.33
     - +0.33
     - 88.19
     - 9.15
   * - 4
     - 101
     - 101.34
     - +0.34
     - 92.10
     - 9.24
   * - 5
     - 105
     - 105.34
     - +0.34
     - 96.01
     - 9.34
   * - 6
     - 109
     - 109.34
     - +0.34
     - 99.90
     - 9.44
   * - 7
     - 113
     - 113.36
     - +0.36
     - 103.82
     - 9.54
   * - 8
     - 117
     - 117.48
     - +0.48
     - 107.83
     - 9.64
   * - 9
     - 121
     - 121.58
     - +0.58
     - 111.23
     - 10.34
   * - 10
     - 125
     - 125.66
     - +0.66
     - 115.21
     - 10.45
   * - 11
     - 129
     - 129.71
     - +0.71
     - 119.15
     - 10.56
   * - 12
     - 133
     - 133.13
     - +0.13
     - 123.09
     - 10.05
   * - 13
     - 137
     - 137.72
     - +0.72
     - 126.96
     - 10.76
   * - 14
     - 141
     - 141.68
     - +0.68
     - 130.82
     - 10.86
   * - 15
     - 145
     - 145.61
     - +0.61
     - 134.64
     - 10.97

ss_cold
-------

Trim code 28, latest ready 441 us after power-up, 71 power-up decisions of which 6 repeated a late power-up, 5.5 minutes of wall time. Worst rise error +2.59 C, worst hysteresis 11.11 C.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (C)
     - Rise (C)
     - Rise error (C)
     - Release (C)
     - Hysteresis (C)
   * - 0
     - 85
     - 85.90
     - +0.90
     - 76.92
     - 8.97
   * - 1
     - 89
     - 89.96
     - +0.96
     - 80.89
     - 9.07
   * - 2
     - 93
     - 94.03
     - +1.03
     - 84.86
     - 9.16
   * - 3
     - 97
     - 98.09
     - +1.09
     - 88.82
     - 9.27
   * - 4
     - 101
     - 102.15
     - +1.15
     - 92.78
     - 9.37
   * - 5
     - 105
     - 106.21
     - +1.21
     - 96.74
     - 9.47
   * - 6
     - 109
     - 110.25
     - +1.25
     - 100.69
     - 9.57
   * - 7
     - 113
     - 114.39
     - +1.39
     - 104.72
     - 9.67
   * - 8
     - 117
     - 118.62
     - +1.62
     - 108.85
     - 9.78
   * - 9
     - 121
     - 122.25
     - +1.25
     - 112.38
     - 9.87
   * - 10
     - 125
     - 126.44
     - +1.44
     - 116.47
     - 9.97
   * - 11
     - 129
     - 130.62
     - +1.62
     - 120.54
     - 10.08
   * - 12
     - 133
     - 134.76
     - +1.76
     - 124.58
     - 10.18
   * - 13
     - 137
     - 138.87
     - +1.87
     - 128.59
     - 10.28
   * - 14
     - 141
     - 143.55
     - +2.55
     - 132.55
     - 11.00
   * - 15
     - 145
     - 147.59
     - +2.59
     - 136.49
     - 11.11

ff_hot
------

Trim code 2, latest ready 238 us after power-up, 68 power-up decisions of which 1 repeated a late power-up, 5.4 minutes of wall time. Worst rise error -1.95 C, worst hysteresis 10.86 C.

.. list-table::
   :header-rows: 1

   * - Code
     - Nominal (C)
     - Rise (C)
     - Rise error (C)
     - Release (C)
     - Hysteresis (C)
   * - 0
     - 85
     - 84.47
     - -0.53
     - 75.23
     - 9.24
   * - 1
     - 89
     - 88.40
     - -0.60
     - 79.06
     - 9.34
   * - 2
     - 93
     - 92.32
     - -0.68
     - 82.88
     - 9.44
   * - 3
     - 97
     - 96.25
     - -0.75
     - 86.11
     - 10.14
   * - 4
     - 101
     - 100.18
     - -0.82
     - 90.53
     - 9.65
   * - 5
     - 105
     - 104.11
     - -0.89
     - 94.36
     - 9.75
   * - 6
     - 109
     - 108.04
     - -0.96
     - 98.19
     - 9.85
   * - 7
     - 113
     - 111.96
     - -1.04
     - 102.01
     - 9.95
   * - 8
     - 117
     - 115.92
     - -1.08
     - 105.87
     - 10.05
   * - 9
     - 121
     - 119.88
     - -1.12
     - 109.72
     - 10.16
   * - 10
     - 125
     - 123.81
     - -1.19
     - 112.95
     - 10.86
   * - 11
     - 129
     - 127.72
     - -1.28
     - 117.35
     - 10.36
   * - 12
     - 133
     - 131.60
     - -1.40
     - 121.13
     - 10.46
   * - 13
     - 137
     - 135.44
     - -1.56
     - 124.88
     - 10.56
   * - 14
     - 141
     - 139.26
     - -1.74
     - 128.60
     - 10.66
   * - 15
     - 145
     - 143.05
     - -1.95
     - 132.29
     - 10.76
