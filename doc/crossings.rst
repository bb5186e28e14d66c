Corner crossings
================

The sign-off runs tt, ss (1.71 V, -40 C, high R and C) and ff (1.89 V, 85 C,
low R and C). The specification's ranges also allow the crossings below, and
each block's shortest bench was run once at each of them with ``make
crossings`` (``signoff/crossings/crossings.toml``), outside CI. The figures
below are from one such run after the preamp, clock, T/H, ladder and latch
repairs of the drawn slice, before the preamp's output short went from 12 to
8 um. The decision rows are from the extracted slice with its rewired latch
and the 8 um short, the rest from the schematic.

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
     - 3.21
     - 4.60
     - 4.05
     - 4.07
     - 3.15
   * - Early to input switch gap, ps (30 to 80)
     - 80.2 *
     - 63.1
     - 44.0
     - 73.2
     - 56.9
   * - Input switch to plate short gap, ps (30 to 80)
     - 60.8
     - 45.7
     - 37.7
     - 65.9
     - 38.6
   * - PLB fall to P2 fall, ns (1.0 at ss)
     - 1.06
     - 0.80
     - 0.65
     - 1.04
     - 0.71
   * - Track phase, ns (1.0)
     - 0.88 *
     - 1.60
     - 1.78
     - 1.31
     - 1.71
   * - PR release to PLB fall, ns (1.0)
     - 1.34
     - 1.61
     - 1.77
     - 1.42
     - 1.30
   * - Worst phase edge, ps (60)
     - 62.6 *
     - 57.7
     - 43.3
     - 59.4
     - 53.5
   * - CM loop phase margin, deg (60)
     - 80.5
     - 79.3
     - 78.7
     - 78.4
     - 81.0
   * - CM loop current, uA (50)
     - 28.9
     - 43.0
     - 36.7
     - 35.8
     - 29.1
   * - Input switch spread, ps (35 at ss)
     - 11.3
     - 4.4
     - 1.8
     - 14.9
     - 3.4
   * - Track time constant, ps (150)
     - 148.1
     - 124.2
     - 105.7
     - 141.2
     - 119.5
   * - T/H settling from sampling, ns (1.0)
     - 0.91
     - 1.03 *
     - 0.59
     - 0.75
     - 0.72
   * - PR release after T/H settling, ns (0.1)
     - 0.57
     - -0.22 *
     - 0.07 *
     - 0.24
     - 0.42
   * - T/H gain (0.85 to 0.9)
     - 0.825 *
     - 0.821 *
     - 0.851
     - 0.848 *
     - 0.858
   * - Held common mode against T16, mV (20)
     - 3.0
     - 2.1
     - 1.5
     - 10.4
     - 6.9
   * - Decision time from PLB at 8 mV, ns (1.2)
     - 0.89
     - 0.64
     - 0.52
     - 1.00
     - 0.58
   * - Wrong decisions at 8 mV (0)
     - 0
     - 0
     - 6 *
     - 0
     - 0

The misses, all listed in ``signoff/pending`` under ``corner_crossings``,
are these:

- At ff_cold the drawn slice makes 6 wrong decisions at 8 mV of overdrive,
  where the table before this round's latch rewiring and 8 um short had
  none. Comparators 16 and 31 stop following the alternating input. On the
  schematic slice at ff_cold the 8 um short gives no error (0.40 ns) and the
  12 um short leaves a comparator undecided in some cycle, so the short alone is
  not the cause. The comparators there sit close to failing, and the PR
  release 0.07 ns after the T/H settles (with the 12 um short) is the first
  suspect. The cause was not confirmed.

- The track phase at ss_hot (0.88 ns) and the early switch gap there
  (80.2 ps). The poly resistors of the latch delay rise by about 0.5e-3 per
  kelvin, so the latch edge comes about 0.19 ns later at 85 C.
- The phase edges at ss_hot (62.6 ps).
- The T/H at ff_hot_low_supply, which settles in 1.03 ns while PR releases
  the preamps 0.22 ns before it has settled. PR is timed by a poly RC delay,
  which is short with low resistors, while the hot, low supply slows the
  follower. The PR margin at ff_cold (0.07 ns) has the same cause. A PR delay
  of ``l=72`` in place of 66 gave 0.105 ns at ff_cold in an earlier round but
  cut the window at ss from 1.225 to 1.139 ns and the clocked gain there from
  2.13 to 2.03, and was not kept.
- The T/H gain at ss_hot, ff_hot_low_supply and ss_low_passives (0.821 to
  0.848), as at ff (row th_gain_range).

None of them is mended yet.
