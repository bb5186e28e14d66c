Corner crossings
================

The sign-off runs tt, ss (1.71 V, -40 C, high R and C) and ff (1.89 V, 85 C,
low R and C). The specification's ranges also allow the crossings below, and
each block's shortest bench was run once at each of them with ``make
crossings`` (``signoff/crossings/crossings.toml``), outside CI. All figures are
from the schematic, from one run of the circuits of the commit that added this
table, before the PR driver was enlarged for the clock edges.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 18 40

   * - Name
     - Devices
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.71 V
     - 85 C
     - high R and C
   * - ff_hot_low_supply
     - ff
     - 1.71 V
     - 85 C
     - low R and C
   * - ff_cold
     - ff
     - 1.89 V
     - -40 C
     - low R and C
   * - ss_low_passives
     - ss
     - 1.71 V
     - -40 C
     - low R and C
   * - ff_high_passives
     - ff
     - 1.89 V
     - 85 C
     - high R and C

Results
-------

A figure outside the row that holds it at the sign-off corners is marked
with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13 13

   * - Figure (row limit)
     - ss_hot
     - ff_hot_low_supply
     - ff_cold
     - ss_low_passives
     - ff_high_passives
   * - Bias reference, uA (5 to 25)
     - 9.88
     - 15.45
     - 12.00
     - 11.62
     - 10.07
   * - Bias start-up after the ramp, us (1.0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Follower current per side in the bias bench, mA
     - 3.26
     - 4.69
     - 4.11
     - 4.07
     - 3.26
   * - Early to input switch gap, ps (30 to 80)
     - 73.5
     - 58.0
     - 39.2
     - 66.1
     - 52.5
   * - Input switch to plate short gap, ps (30 to 80)
     - 66.5
     - 50.2
     - 41.4
     - 71.8
     - 42.0
   * - PLB fall to P2 fall, ns (1.0 at ss)
     - 1.03
     - 0.68
     - 0.56
     - 0.91 *
     - 0.67
   * - Track phase, ns (1.0)
     - 0.90 *
     - 1.73
     - 1.88
     - 1.45
     - 1.76
   * - PR release to PLB fall, ns (1.0)
     - 1.37
     - 1.61
     - 1.78
     - 1.43
     - 1.30
   * - Worst phase edge, ps (60)
     - 92.4 *
     - 80.8 *
     - 67.0 *
     - 92.4 *
     - 75.6 *
   * - CM loop phase margin, deg (60)
     - 80.5
     - 79.3
     - 78.7
     - 78.5
     - 80.9
   * - CM loop current, uA (50)
     - 29.1
     - 43.3
     - 36.8
     - 35.6
     - 29.5
   * - Input switch spread, ps (35 at ss)
     - 6.2
     - 4.6
     - 4.5
     - 18.2
     - 2.2
   * - Track time constant, ps (150)
     - 160.7 *
     - 134.7
     - 112.1
     - 158.5 *
     - 125.9
   * - T/H settling from sampling, ns (1.0)
     - 0.92
     - 0.99
     - 0.60
     - 0.75
     - 0.74
   * - PR release after T/H settling, ns (0.1)
     - 0.55
     - 0.15
     - 0.05 *
     - 0.22
     - 0.38
   * - T/H gain (0.85 to 0.9)
     - 0.830 *
     - 0.824 *
     - 0.853
     - 0.850
     - 0.862
   * - Held common mode against T16, mV (20)
     - 3.5
     - 1.5
     - 1.3
     - 9.4
     - 2.6
   * - Decision time from PLB at 8 mV, ns (1.2)
     - 0.64
     - 0.48
     - 0.37
     - 0.65
     - 0.41
   * - Wrong decisions at 8 mV (0)
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing. The misses are listed in
``signoff/pending`` under ``corner_crossings``. The phase edges also miss at the
sign-off corners since the repaired preamp's output short loads PR, and the
track time constant and the T/H gain miss there too (rows
th_track_time_constant and th_gain_range). New to the crossings are the track
phase at ss_hot (0.90 ns), the PLB to P2 delay at ss_low_passives (0.91 ns,
where the RC delay that sets it is short) and the PR margin at ff_cold
(0.05 ns). None of them is mended yet.

After the preamp and T/H repairs
--------------------------------

The whole table was not run again after the preamp, clock, T/H and ladder
repairs. The benches below were rerun with ``signoff sim`` at single crossings
on the repaired preamp and clock, and on the repaired T/H for the track time
constant (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (row limit)
     - Crossing
     - Before
     - After
   * - PLB fall to P2 fall, ns (1.0 at ss)
     - ss_low_passives
     - 0.91 *
     - 1.038
   * - Track phase, ns (1.0)
     - ss_hot
     - 0.90 *
     - 0.885 *
   * - PR release after T/H settling, ns (0.1)
     - ff_cold
     - 0.05 *
     - 0.067 *
   * - Worst phase edge, ps (60)
     - ss_hot
     - 92.4 *
     - 62.5 *
   * - Track time constant, ps (150)
     - ss_hot
     - 160.7 *
     - 148.1

The decision delay is now loaded by transistor gates rather than MIM
capacitors, which mended PLB to P2 at ss_low_passives. A PR delay of
``l=72`` in place of 66 gave 0.105 ns at ff_cold but cut the window at ss from
1.225 to 1.139 ns and the clocked gain there from 2.13 to 2.03, and was not
kept. The track phase at ss_hot is short because the poly resistors of the
latch delay rise by about 0.5e-3 per kelvin, which makes the latch edge about
0.19 ns later at 85 C.
