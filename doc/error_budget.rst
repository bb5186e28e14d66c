Error budget
============

The converter is untrimmed, so every size in ``circuits/`` follows from the
budget below. All voltages are differential. One LSB is 31.25 mV at the
converter input. The T/H gain G (about 0.87) scales the held signal, so one LSB
at the comparators (the held LSB) is G times 31.25 mV, about 27 mV. The ladder's
inner segments are scaled by G and its two end segments take up the rest of the
0.5 V, so every threshold lands on (k - 16) LSB referred to the input.

Each line names the bench or estimate that checks it. A bench figure is written
as ``bench.figure`` and is printed by ``signoff sim`` or ``signoff run``.
Estimates are hand calculations and say so. Because ngspice has no periodic
noise analysis and its devices are silent in transient, the noise of the
clocked circuits is estimated with ``.noise`` at static operating points, and
every ideal source that holds a node for such a point is explained in its
bench.

Noise and quantization
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Source
     - Estimate
     - Budget
     - Checked by
   * - Quantization
     - LSB/sqrt(12) = 9.02 mV rms, ideal SNDR 31.9 dB at full scale and
       31.4 dB at -0.5 dBFS
     - reference
     - ``converter_sndr.sndr_db`` against 27 dB
   * - kT/C
     - sqrt(2kT/C) = 0.10 mV rms for 1 pF on each side at 85 C
     - 0.5 mV rms
     - estimate (ngspice devices are silent in transient)
   * - Follower noise
     - The follower in hold, with its hold nodes held at their level and 1.86 pF
       of preamp inputs a side, output noise from 1 MHz to 10 GHz:
       0.10, 0.085 and 0.12 mV rms differential at tt, ss and ff (hand
       estimate 4kT(2/3)/gm into 4 pF, about 30 uV rms a side)
     - 1.5 mV rms with the next two lines
       (``noise_estimates.noise_total_mv``: 0.34, 0.28 and 0.38 mV)
     - ``noise_estimates.follower_noise_mv``, a ``.noise`` estimate from a
       static operating point, ``signoff sim`` on the schematic
   * - Preamp noise
     - Comparator 16 at its threshold with PR low, output noise from 1 MHz
       to 10 GHz over its static gain of 3.1 to 3.2: 0.28, 0.25 and
       0.32 mV rms input-referred at tt, ss and ff (hand estimate 0.3 mV)
     - as above
     - ``noise_estimates.preamp_noise_mv``, a ``.noise`` estimate from a
       static operating point, ``signoff sim`` on the schematic
   * - Latch noise
     - StrongARM held at the instant PLB falls, with its tail on and its
       drains and outputs at the reset level. The input-referred density
       over 1/(2T), where T is the time from PLB to the outputs leaving
       reset (130, 204 and 101 ps), gives 0.30, 0.22 and 0.35 mV rms at the
       latch input and 0.15, 0.11 and 0.18 mV through a preamp gain of 2.
       The regeneration's own noise is not counted.
     - as above
     - ``noise_estimates.latch_noise_mv``, a ``.noise`` estimate from a
       static operating point, ``signoff sim`` on the schematic
   * - Aperture jitter
     - SNR = -20 log(2 pi fin sigma_t). At 95.3 MHz, 5 ps rms gives 50 dB.
       The 52 ps of 1/(2 pi fin 2^5) bounds the slope error to half an LSB.
       Each of the seven stages from CLK to P1E is held at its midpoint,
       and its output noise from 1 MHz to 100 GHz over the slope of its
       edge in a transient of the same chain adds to 0.17, 0.20 and
       0.12 ps rms at tt, ss and ff. The static gain of a stage overstates
       the noise that it adds while it switches.
     - internal clock path 1 ps rms, 5 ps rms in all
     - ``noise_estimates.clock_jitter_ps``, a ``.noise`` estimate from
       static operating points, ``signoff sim`` on the schematic

The noise sources add to well under 1 mV rms against the 9 mV of quantization
noise, so SNDR is set by quantization, the T/H's distortion and the
comparators' static errors.

Track-and-hold
--------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Source
     - Estimate or rule
     - Budget
     - Checked by
   * - Bottom-plate charge injection
     - The early switch (P1E) opens at the fixed potential VCMB, so its
       charge is signal independent and cancels differentially. Its common
       part lifts both held outputs, which unbalances the preamp pairs.
     - signal-dependent part 0.05 LSB, common shift 20 mV
     - ``track_hold_settling.held_cm_mv``, ``track_hold_sfdr.sfdr_db``
   * - Input switch nonlinearity
     - tracking error R_on(v) C dv/dt at 95.3 MHz, with bodies tied to the
       input side to remove the body effect
     - change of R_on times C_hold 35 ps over 0.65 to 1.15 V at ss
     - ``switch_ron.ron_spread_ps``, ``track_hold_sfdr.sfdr_db``
   * - Follower nonlinearity
     - body tied to source, one long-L sink that stays saturated at the
       0.17 V bottom of the test ramp
     - 45 dB below the signal
     - ``track_hold_sfdr.sfdr_db``
   * - Settling
     - follower current 2.5 mA at ss -40 C into 31 preamp gates and the
       output wire, switch sequence inside the window
     - 0.25 held LSB within 1.0 ns of the sampling edge
     - ``track_hold_settling.settle_ns``
   * - T/H gain
     - C/(C+Cp) times the follower gain, about 0.87
     - absorbed by the ladder's end segments; the rest is the full-scale
       error
     - ``track_hold_settling.th_gain``

Comparators and ladder
----------------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 18 20

   * - Source
     - Estimate or rule
     - Budget
     - Checked by
   * - Comparator offset
     - sqrt(2 sigma_pair^2 + sigma_load^2 + (sigma_latch/G)^2), with
       10.9 mV um for each pfet_01v8_lvt input device of 40 um^2 and G the
       gain measured at the latch edge (``preamp_gain.clocked_gain_k1_55``):
       4.4 mV at tt (G = 2.48 at 55 % duty) and 4.7 mV at ss (G = 2.12),
       against 4.4 mV at the planned G of 2.5. The 30-sample runs at tt give
       4.01 mV on the schematic slice and 4.68 mV on the extracted slice
       (5.98 mV on the slice before its latch was rewired, whose netlist
       draws differently from the same seeds).
     - 4.5 mV design, 5 mV specified
     - ``comparator_offset.offset_mv`` over 30 mismatch samples
   * - Ladder mismatch
     - 12 %/sqrt(W L) for each 22 um^2 segment is 2.5 % of 13.6 mV. The
       ends are held by the references, so the worst threshold walks by
       about 0.9 mV, 0.03 held LSB.
     - 0.05 LSB rms
     - estimate; the ladder carries mismatch in every sample run
   * - Ladder kickback
     - every hold moves about 30 fC into each tap; 400 ohm in all keeps
       the ladder's slowest mode near 0.1 ns
     - tap error at PL 0.1 LSB
     - ``converter_ramp.tap_error_lsb``
   * - Hold-phase timing
     - T/H settled within 1.0 ns of sampling; PR released by an RC delay
       from sampling, at least 0.1 ns after the T/H has settled; latches
       fired at the later of the rising CLK edge and a second delay from
       sampling; P2 falls only after the slowest decision
     - at every corner, at 45, 50 and 55 % duty
     - ``clock_timing.plb_to_p2_ns_50`` against
       ``comparator_decision.decision_ns``, ``clock_timing.track_ns_50``,
       ``track_hold_settling.pr_margin_ns``, and the 45 and 55 % copies of
       both clock figures

Static linearity
----------------

With 4.4 mV of offset against the 27 mV held LSB, the threshold sigma is
0.16 LSB. Over 31 thresholds the 95th percentile of the peak DNL is about
0.73 LSB, and of the peak INL, with the step fitted to minimize the peak INL,
about 0.45 LSB. The limits are 0.9 and 0.7 LSB. They are checked by
``model_linearity`` over 100 instances of the real-number model, which takes
its offsets from its own block runs. It gives 0.55 to 0.66 LSB of DNL and
0.31 to 0.38 LSB of INL at the 95th percentile over tt, ss and ff and two
samples, with a measured random sigma of 3.3 to 3.9 mV (mostly schematic
comparators), and 0.79 and 0.45 LSB at tt with the drawn slice's 4.67 mV in
its place (``signoff sim``, model). The DNL and INL code is in
``hagstone/linearity.py``.
