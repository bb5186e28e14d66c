Design review
=============

The plan was reviewed before any circuit existed, by working concrete cases
through it at the worst corner with real loads. The table keeps each fault
found, its severity, the fix or the reason for none, and the test or run that
covers it. A figure is written as ``bench.figure`` and rows are those of
``signoff/hagstone_flash.toml``. Cases 12 and 13 came from a second reading of
the plan and were checked on the schematic. Cases 14 to 24 came from reading
the first cut's netlists and rerunning single benches, cases 25 to 28 from
a reading of the changed plan, case 29 from simulating the extracted
slice in the comparator benches, and cases 30 to 32 from a clean-clone run and
a rerun of the decision bench at ff and -40 C with its nodes saved.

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
       decision_errors, p2_after_decision); ``clock_timing.plb_to_p2_ns_50``
       and its 45 and 55 % copies
   * - 5
     - major
     - In track the far comparators' preamps are fully steered and do not
       recover before PL, so the end thresholds move inward.
     - The preamp outputs are shorted by PR until after the T/H has settled.
     - ``preamp_gain.pl_fraction_k1_45`` to ``pl_fraction_k31_55``; row
       preamp_time_constant (not met, see ``signoff/pending``)
   * - 6
     - major
     - A ladder of 1.5 to 2 kohm leaves 6 to 11 mV of kickback on the taps
       when the latches fire.
     - Ladder of 400 ohm in all (1.25 mA from the references), and a 2 pF
       MIM bypass from every tap to VREFN.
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
     - PR is released by an RC delay from the sampling edge, once the T/H
       has settled (row th_preamp_release_margin).
     - rows preamp_release, preamp_release_duty45 and
       preamp_release_duty55 (``preamp_gain.wrong_decisions_50`` and so on);
       ``clock_timing.pr_to_plb_ns_50`` (row clock_preamp_release) and its
       45 and 55 % copies (rows clock_preamp_release_duty45 and
       clock_preamp_release_duty55)
   * - 14
     - major
     - When PR released, the StrongARM's reset pulled the preamp outputs'
       common mode from 0.59 to 0.37 V at tt (0.15 V at ff) through its
       input gates, and 20 uA left it at 0.49 V (tt) by the next latch edge,
       so the static preamp rows described a point never reached.
     - The latches reset when hold ends, so their kick lands while PR is
       high and the preamps recover during track. Kick-cancellation dummies
       were tried first and removed, because they held about 28 % of the
       output capacitance through the window. The output short is 8 um,
       because the charge that a 12 um short put on both outputs as PR fell
       still left their common mode 51 mV low at tt and 55 % duty.
     - rows preamp_clocked_gain_k1, preamp_clocked_gain_k31,
       preamp_edge_cm_k1 and preamp_edge_cm_k31, at 45, 50 and 55 % duty
   * - 15
     - major
     - The 2/0.15 output short left -24 mV across comparator 31 in track at
       ff, which moved the end thresholds outward by 4.3 mV.
     - An 8/0.15 lvt short (0.019 held LSB at worst over the corners and
       duties).
     - rows end_thresholds, end_thresholds_duty45 and end_thresholds_duty55
       (``preamp_gain.threshold_error_lsb_50`` and so on)
   * - 16
     - major
     - The comparator benches started every hold from 0.45 V a side, where
       the T/H sits at 0.29 V in track at ff and steps up 160 mV.
     - The comparator benches are driven by their own T/H with its loop.
     - row offset_real_th
   * - 17
     - major
     - Latch figures were timed from PL, 190 ps after PLB falls, with PL
       loaded by 1.2 pF against 150 fF in the converter.
     - Every latch figure is timed from PLB at the latch, and every phase is
       loaded as in the converter.
     - row decision_time; ``clock_timing.pr_to_plb_ns_50`` (row
       clock_preamp_release) and its 45 and 55 % copies
   * - 18
     - major
     - At 45 % CLK high time the track phase was 0.94 ns at ss, and at 55 %
       the T/H and preamp window lost 0.25 ns.
     - Hold and PR are timed from the sampling edge, and the latches fire at
       the later of the rising CLK edge and a delay from sampling.
     - every clock row at 45, 50 and 55 % duty
   * - 19
     - minor
     - From the CLK pin the T/H settled at 1.345 ns at ss and PR released
       70 ps later (earlier than settling at tt and ff).
     - PR is released by an RC delay from the sampling edge.
     - row th_preamp_release_margin
   * - 20
     - minor
     - The SR outputs were unloaded in every bench and in the converter.
     - 20 fF of encoder input and wire on Q and QB.
     - ``hf_adc`` and the comparator benches
   * - 21
     - major
     - 400 ohm over 32 segments leaves 0.22 square a segment, and the kit's
       poly model has no contact resistance, so heads in series with the
       string or taps carrying current would move the end thresholds by
       about 0.38 held LSB.
     - One continuous strip with side-tab taps that carry no ladder current,
       bodies sized with their tap regions, multi-row heads taken from the
       end segments.
     - ``tests/test_ladder_geometry.py`` (drawn taps within 0.02 LSB)
   * - 22
     - major
     - The converter decks took about 3.6 s of CPU per simulated ns, because
       ngspice lowers trtol to 1 when an XSPICE device is present.
     - ``set xtrtol=7`` in both converter decks, checked at ss; the offset
       bench is one transient a sample.
     - run times in the README
   * - 23
     - minor
     - The loop's sense node floats in the operating point, so VCMB started
       at the rail and still drifted 3 mV at 200 ns.
     - Start-up shown from a supply ramp; the benches start settled and
       check it (case 30).
     - row converter_startup_time and the settledness rows
   * - 24
     - major
     - Over eight mismatch draws at tt the bias reference ran from 8.8 to
       13.4 uA, and the whole converter drew up to 29.9 mW.
     - A matched core and output references built from the loads' own
       units.
     - rows bias_reference_sigma and power_over_mismatch (30 samples)
   * - 25
     - major
     - At 55 % duty the window from PR's release to the latch clock is only
       about 1.3 ns at ss, which caps the preamp's gain near 2.5.
     - The latches fire at the later of the rising CLK edge and a delay from
       sampling, which holds the ss window near 1.5 ns at every duty.
     - rows preamp_clocked_gain_k1_duty55 and preamp_clocked_gain_k31_duty55
   * - 26
     - major
     - Faults rerun their rows at every corner and sample after the main
       phase, so a fault on a long row would add half an hour.
     - The circuit fault is aimed at the bias bench, the layout fault at
       the slice's LVS, and the two configurations run side by side.
     - ``[[fault]]`` entries of both configurations
   * - 27
     - major
     - One seed's offsets mix systematic and random parts, so the model
       would double the random variance if it took them as systematic.
     - Not built yet; the model takes both from the same command.
     - model_linearity (pending)
   * - 28
     - moderate
     - The slice's schematic would hold the preamp's wire-estimate
       capacitors, which LVS refuses.
     - The estimates moved up into ``hf_comparator``, which only the
       schematic converter uses.
     - LVS of ``signoff/hf_slice4.toml``
   * - 29
     - major
     - On the extracted slice each preamp output carried 72 fF of wiring
       against the 5 fF estimate, and the decision at 8 mV took 1.40 ns at
       ss, with P2 falling 0.37 ns before the slowest SR output.
     - Spaced output tracks, the output short drawn beside the loads and the
       kick dummies removed (58.5 fF, 1.24 ns at ss). The latch's own wiring
       was the larger share, so its cross-coupled devices now sit at each
       comparator's centre with short, separate tracks (StrongARM outputs
       13.4 to 8 fF), which gives 1.00 ns at ss with P2 falling 0.034 ns
       after the slowest SR output.
     - rows decision_time and p2_after_decision on the extracted slice

   * - 30
     - critical
     - Every bench with the common-mode loop started at an operating point
       with VCMB near a rail and measured while it slewed. At ff, 1.89 V and
       -40 C the decision bench's held common mode was still 77 mV above T16
       in cycle 20, the searched thresholds were 15 mV off, and every
       comparator stopped following the 8 mV input.
     - Settled start: the hold frame starts in track, VCMB and the loop's
       sampled node start near their running levels, and searches and
       records begin once the held common mode has settled.
     - rows decision_errors_ff_cold and the settledness rows (``*_cm_drift``,
       ``*_cm_level``) of every bench that searches or records
   * - 31
     - major
     - The decision, loaded-offset and preamp benches put several T/Hs on
       one loop, which then settled about three times slower than the
       converter's and was still 2 mV off when the decision bench's search
       began.
     - Each T/H of the decision and loaded-offset benches has its own loop;
       the preamp bench's other T/Hs take a copy of VCMB.
     - rows decision_cm_drift, offset_real_th_cm_drift and
       preamp_held_cm_drift
   * - 32
     - major
     - The check took about 340 CPU-minutes of simulation, which a 2-core
       machine cannot finish within CI's 120 minutes.
     - Settled starts in place of 420 ns waits, the CLK duties of the clock
       and preamp benches in one run a corner, a shorter start-up bench, and
       one configuration at a time so that every run has a core of its own.
     - README run times, from a clean-clone run
   * - 33
     - major
     - The model's block run held all 31 comparators of an array in one
       transient. ngspice's parse grows about as the square of the kit's
       device count and every independent group pays for the others' time
       points, so one array took far longer than the plan's 10 minutes a
       run.
     - A transient for each group of seven or eight comparators on its own
       T/H, with every comparator's references searched at once, and a seed
       for each transient.
     - rows dnl, inl and model_instances at tt, ss and ff, with the run's
       CPU printed as ``model_linearity.cpu_s``
   * - 34
     - minor
     - A random sigma taken from the 31 comparators of one array has about
       13 % error, and one seed's offsets mix the systematic and random
       parts.
     - Two seeded arrays against one with the kit's mismatch off, 62
       differences.
     - ``model_linearity.offsets_compared`` and ``random_sigma_mv``
   * - 35
     - minor
     - The DNL and INL rows did not name the offset sigma their instances
       carry, below the drawn slice's 4.67 mV.
     - Both rows name it and give the tt figures with 4.67 mV.
     - README results table; datasheet, "Converter model"

Not a fault: the stretch offset of 3 mV is out of reach with these input
devices, because the pairs alone give 3.5 mV.
