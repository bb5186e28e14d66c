Corner crossings
================

The sign-off runs tt, ss (1.71 V, -40 C, high R and C) and ff (1.89 V, 85 C,
low R and C). The specification's ranges also allow the crossings below, and
each block's shortest bench was run once at each of them with ``make
crossings`` (``signoff/crossings/crossings.toml``), outside CI. The bias, loop
and switch rows are from a run after the preamp, clock, T/H, ladder and latch
repairs, before the preamp's output short went from 12 to 8 um. The decision,
T/H settling, clock and start-up rows are from a later run on the settled
starts (the decision on the extracted slice with its rewired latch and the
8 um short, the rest on the schematic). The clock bench now reads the three
CLK duties in one run, and the table gives its 50 % figures with the worst of
the three where that differs.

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
     - 81.4 * (80.4 to 81.6)
     - 64.5
     - 44.5
     - 73.1
     - 58.4 (58.9 at 55 %)
   * - Input switch to plate short gap, ps (30 to 80)
     - 60.8
     - 45.4
     - 37.7
     - 65.9
     - 38.4
   * - PLB fall to P2 fall, ns (1.0 at ss)
     - 1.06
     - 0.80
     - 0.65
     - 1.04
     - 0.71
   * - Track phase, ns (1.0)
     - 0.88 * (every duty)
     - 1.60 (1.35 at 45 %)
     - 1.78 (1.53 at 45 %)
     - 1.31 (1.06 at 45 %)
     - 1.71 (1.46 at 45 %)
   * - PR release to PLB fall, ns (1.0)
     - 1.35
     - 1.61 (1.36 at 55 %)
     - 1.77 (1.52 at 55 %)
     - 1.42 (1.17 at 55 %)
     - 1.30 (1.09 at 55 %)
   * - Worst phase edge, ps (60)
     - 61.2 * (62.6 at 45 %)
     - 57.2 (57.6 at 45 %)
     - 38.9
     - 55.5
     - 52.3 (53.3 at 45 %)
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
     - 0.98
     - 0.59
     - 0.75
     - 0.72
   * - PR release after T/H settling, ns (0.1)
     - 0.57
     - -0.17 *
     - 0.07 *
     - 0.24
     - 0.41
   * - T/H gain (0.85 to 0.9)
     - 0.825 *
     - 0.822 *
     - 0.851
     - 0.848 *
     - 0.858
   * - Held common mode against T16, mV (20)
     - 2.3
     - 2.4
     - 1.4
     - 10.5
     - 4.2
   * - Decision time from PLB at 8 mV, ns (1.2)
     - 0.89
     - 0.64
     - 0.51
     - 1.00
     - 0.53
   * - Wrong decisions at 8 mV (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Decision bench, held common mode change over the measured cycles, mV (1)
     - 2.46 *
     - 0.88
     - 0.33
     - 0.18
     - 3.72 *
   * - Converter start-up, VCMB within 1 mV, ns (400)
     - 335
     - 215
     - 230
     - 270
     - 305

The misses, all listed in ``signoff/pending`` under ``corner_crossings``,
are these:

- The track phase at ss_hot (0.88 ns at every duty) and the early switch gap
  there (80.4 to 81.6 ps). The poly resistors of the latch delay rise by about
  0.5e-3 per kelvin, so the latch edge comes about 0.19 ns later at 85 C.
- The phase edges at ss_hot (61.0 to 62.6 ps).
- The PR release at ff_hot_low_supply, 0.17 ns before the T/H has settled
  (0.98 ns), and at ff_cold, 0.07 ns after it. PR is timed by a poly RC delay,
  which is short with low resistors, while the hot, low supply slows the
  follower. A PR delay of ``l=72`` in place of 66 gave 0.105 ns at ff_cold in
  an earlier round but cut the window at ss from 1.225 to 1.139 ns and the
  clocked gain there from 2.13 to 2.03, and was not kept.
- The T/H gain at ss_hot, ff_hot_low_supply and ss_low_passives (0.822 to
  0.848), as at ff (row th_gain_range).
- The decision bench's held common mode still changes by 2.46 and 3.72 mV over
  its measured cycles at ss_hot and ff_high_passives, where the loop settles
  more slowly than at the sign-off corners. Every decision there is right.

The six wrong decisions that the drawn slice made at ff_cold in the run
before this one came from the bench, which searched the thresholds while the
loop was still slewing from its start (Design notes, "Benches that start
settled"). From the settled start the bench makes none there, with a decision
time of 0.51 ns and P2 falling 0.138 ns after the slowest SR output, and the
case is the row ``decision_errors_ff_cold``. The T/H settling at
ff_hot_low_supply, 1.03 ns in the earlier run, is 0.98 ns from the settled
start.

None of the misses is mended yet.

The whole converter's SNDR bench (``converter_sndr``, schematic) was run once
at ss and once at ss_hot outside CI, because the decision window is shortest
there. It gave 31.32 dB at ss (18.7 mW) and 31.34 dB at ss_hot (22.1 mW),
against 31.18 dB at tt. At ss_hot the held common mode still moved 2.0 mV
over the four cycles before the tone, because the deck's starting VCMB is
fitted to the three sign-off corners.
