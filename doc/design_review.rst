Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner with real loads. The table keeps each fault
found, its severity, the fix or the reason for none, and the test or run that
covers it. A figure is written as ``bench.figure`` and rows are those of
``signoff/hagstone_flash.toml``. Cases 12 and 13 came from a second reading of
the plan and were checked on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 30 24

   * - #
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - critical
     - A preamp with plain diode loads needs its outputs near 1 V for a gain
       of 3, which puts the low-side pair of comparator 1 (gates at 0.22 V)
       into triode. At 0.6 V the gain falls to about 1, and the latch's
       offset is barely divided.
     - Input n-wells at VDD, NMOS sinks beside lvt diode loads taking 80 % of
       the current, a small cross-coupled pair, pfet_01v8_lvt latch inputs.
     - ``preamp_gain.gain_k1``, ``gain_k31``, ``margin_k1_v``,
       ``margin_k31_v`` (rows preamp_gain_k1, preamp_gain_k31,
       preamp_margin_k1, preamp_margin_k31); ``comparator_offset.offset_mv``
   * - 2
     - critical
     - An nfet early switch cannot pass VCMB (0.93 to 1.3 V) at ss -40 C, so
       the hold node is never reset in track.
     - P1E is a pfet_01v8_lvt switch across the two hold nodes, with two
       small pfets to VCMB for the common mode.
     - ``track_hold_settling.hold_reset_mv`` and ``hold_reset_diff_mv`` at ss
   * - 3
     - critical
     - T/H settling at ss with 31 preamp gates on each output, the bias at
       0.63 of typical and every hold starting from 0.45 V.
     - Follower current of at least 2.5 mA at ss -40 C, one long-L sink,
       switch gaps inside the window.
     - row th_settling (``track_hold_settling.settle_ns``, timed from the
       sampling instant); row th_follower_current
   * - 4
     - major
     - Track resumed 150 to 300 ps after PL, while a latch with 8 mV of
       overdrive may still be deciding, so slow decisions flip toward
       mid-scale.
     - P2 falls one delay line after PL, longer than the slowest decision.
     - ``comparator_decision`` with the input reversing when P2 falls (rows
       decision_errors, p2_after_decision); ``clock_timing.pl_to_p2_ns``
   * - 5
     - major
     - In track the far comparators' preamps are fully steered and do not
       recover before PL, so the end thresholds move inward.
     - The preamp outputs are shorted by PR until after the T/H has settled.
     - ``preamp_gain.pl_fraction_k1`` and ``pl_fraction_k31``; row
       preamp_time_constant (not met, see ``signoff/pending``)
   * - 6
     - major
     - A ladder of 1.5 to 2 kohm leaves 6 to 11 mV of kickback on the taps
       when the latches fire.
     - Ladder of 400 ohm in all (1.25 mA from the references).
     - row ladder_kickback (``converter_ramp.tap_error_lsb``)
   * - 7
     - major
     - With body effect the input nfet is off above 1.1 V at ss, so the
       switch resistance varies 3 to 1 over the input range and HD3 reaches
       -40 dBc.
     - Bodies tied to the input side, beta-matched lvt devices.
     - row th_switch_spread (``switch_ron.ron_spread_ps``); row th_sfdr
   * - 8
     - major
     - If a reset between bisection steps drew new mismatch, the offset
       search would converge near 0 mV whatever the true sigma.
     - The bisection is kept only while it agrees with a one-transient
       staircase on the same sample.
     - rows offset_method_gap, offset_method_planted, offset_method_seeds
   * - 9
     - major
     - The follower's Cgd and the P1E junction bring the T/H gain to about
       0.85, so with equal segments the input full scale would be 1.17 Vpp.
     - 1 pF hold capacitors; the ladder's end segments absorb the gain.
     - row th_gain_range (``track_hold_settling.th_gain``)
   * - 10
     - minor
     - The hold node carries the inverted sample; wired as first drawn, a
       rising ramp gives falling codes.
     - Pair A takes OUTN against refp, pair B takes refn against OUTP.
     - rows ramp_backsteps_typical and ramp_backsteps; row th_sign
   * - 11
     - minor
     - The converter run time was estimated, not measured.
     - Time the converter runs at tt and ss.
     - run times in the README
   * - 12
     - major
     - The static replica of the CM loop does not see the early switch's
       channel charge, which lifts both held outputs at the sampling edge
       (measured +107 mV at tt and +210 mV at ff with an ideal VCMB), so the
       preamp pairs are unbalanced by that much.
     - The loop senses the held outputs themselves, through a resistive
       averager sampled only late in hold, when PR is low.
     - row th_held_common_mode (``track_hold_settling.held_cm_mv``); row
       cm_servo_stability
   * - 13
     - major
     - A preamp released at the sampling edge is driven the wrong way while
       the T/H output moves from its track value, and with a slow output it
       has not recovered at PL, so comparator 31 decides wrong at 8 mV.
     - PR is the CLK delayed by the hold extension, so it releases the
       preamps about 1 ns after sampling, once the T/H has settled.
     - row preamp_release (``preamp_gain.wrong_decisions``);
       ``clock_timing.pr_to_pl_ns`` (row clock_preamp_release)

Not a fault: the stretch offset of 3 mV is out of reach with these input
devices, because the pairs alone give 3.5 mV.
