hagstone-flash datasheet
========================

hagstone-flash is a 5-bit, 200 MS/s flash ADC macro on SKY130 for the receive
lane of a short-reach optical link. One fully differential, bottom-plate
sampled track-and-hold (T/H) holds the input for all 31 comparators, so every
comparator sees the same held value and no skew exists between samplers. Each
comparator is a PMOS dual-pair preamp, a StrongARM latch and an SR latch, and
its threshold is set by a tap pair of a res_generic_po ladder. A constant-gm
bias feeds the preamp tails, the follower sinks and the T/H's common-mode
loop, a clock generator makes every phase from CLK, and a synthesised encoder
with three-input bubble correction turns the thermometer code into offset
binary.

Block diagram
-------------

::

   VINP/VINN --> T/H (TGs, C_hold, SF) --+--> 31 x [preamp > StrongARM > SR] --> thermometer --> encoder --> D[4:0]
                      ^                  |              ^        ^
   VREFP/VREFN --> ladder (taps T1..T31) ---------------+        |
   CLK --> clock generator --> P1E P1 P2 PR (T/H, preamp reset), PL (latches), PE (encoder)
   bias (constant-gm, start-up) --> preamp tails, follower sinks, CM loop

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V, one supply for the analog blocks and the encoder
   * - VINP, VINN
     - analog in
     - 1.0 Vpp differential full scale, common mode 0.90 V, characterised
       from a 50 ohm source on each side
   * - VREFP, VREFN
     - analog in
     - ladder ends at 0.70 V and 0.20 V, about 1.25 mA, from a low-impedance
       reference (2 ohm in the testbenches)
   * - CLK
     - digital in
     - 200 MHz, high for 45 to 55 % of the period, sampled on the falling edge
   * - RST_N
     - digital in
     - encoder reset, active low, asynchronous
   * - D[4:0]
     - digital out
     - offset binary (code 16 at zero differential input), registered

Timing
------

The falling CLK edge is the sampling edge. The clock generator opens the early
switch (P1E) 0.36 ns after the CLK pin's falling crossing at tt, which is the
sampling instant, and the T/H output settles within 1.0 ns of that instant at
every corner. The rising CLK edge fires the latches (PL), and the T/H tracks
again once the slowest latch has decided (3.75 ns after the falling CLK edge at
tt). The encoder registers the thermometer code on the next falling CLK edge
and its output register on the one after, so a sample appears on D[4:0] two
periods (10 ns) after its sampling edge and stays for one period.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Parameter
     - Value
     - Source
   * - Clock frequency
     - 200 MHz
     - specification
   * - CLK high time
     - 45 to 55 % of the period
     - clock_timing at the three duties
   * - Sampling instant after CLK falls
     - 0.36 ns at tt
     - model_linearity block run, schematic
   * - Latency, sampling edge to D[4:0]
     - 2 periods
     - encoder_bench, converter_ramp
   * - Start-up, supply ramp end to valid codes
     - at most 400 ns (300 / 370 / 265 ns at tt / ss / ff)
     - converter_startup, schematic
   * - Reset
     - RST_N low clears D[4:0] to 0 at once; codes are valid from the second
       falling CLK edge after release
     - encoder_bench, Icarus

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - Supply
     - 1.71 to 1.89 V
     - 1.80 V (tt), 1.71 V (ss), 1.89 V (ff)
   * - Temperature
     - -40 to 85 C
     - 27 C (tt), -40 C (ss), 85 C (ff)
   * - Resistors and capacitors
     - kit corners
     - typical, high (ss), low (ff)
   * - Input common mode
     - 0.90 V
     - all
   * - References
     - 0.70 V and 0.20 V
     - all

Results
-------

Each figure names the bench that produced it and whether it comes from the
schematic, from the drawn slice's extracted netlist (capacitance only, with
the other blocks from the schematic), or from the converter model. Every
figure below is from the clean-clone run of ``.ci/run`` on commit bc2d87e
(README, "Run times"). ``signoff sim`` of ``model_linearity``,
``encoder_bench`` and ``encoder_flow`` earlier in the same round gave the same
figures. The noise figures are estimates from ``.noise`` at static operating
points, because ngspice has no periodic noise analysis (Error budget, "Noise
and quantization").

.. list-table:: Converter, transistors
   :header-rows: 1
   :widths: 36 16 10 10 10 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Codes seen on a 1.1 Vpp ramp (converter_ramp)
     - all 32
     - 32
     - 32
     - 32
     - schematic
   * - Code decreases on the rising ramp
     - none
     - 0
     - 0
     - 0
     - schematic
   * - SNDR at 95.3125 MHz, -0.5 dBFS, 128 points (converter_sndr)
     - at least 27 dB at tt
     - 31.18 dB
     -
     -
     - schematic
   * - Power, ladder included (converter_sndr)
     - at most 28 mW at tt
     - 25.75 mW
     -
     -
     - schematic
   * - Power over 30 mismatch samples (converter_supply)
     - at most 28 mW
     - 25.05 to 27.12 mW
     -
     -
     - schematic
   * - Ladder tap error at the latch edge (converter_ramp)
     - at most 0.1 held LSB
     - 0.031
     - 0.009
     - 0.087
     - schematic
   * - Start-up after a 100 ns supply ramp (converter_startup)
     - at most 400 ns
     - 300 ns
     - 370 ns
     - 265 ns
     - schematic

.. list-table:: Blocks
   :header-rows: 1
   :widths: 36 16 10 10 10 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Comparator offset sigma, 30 samples (comparator_offset)
     - at most 5 mV
     - 4.67 mV
     -
     -
     - extracted
   * - Decision time at 8 mV from PLB (comparator_decision)
     - at most 1.2 ns
     - 0.68 ns
     - 1.00 ns
     - 0.53 ns
     - extracted
   * - T/H settling to 0.25 LSB from the sampling instant (track_hold_settling)
     - at most 1.0 ns
     - 0.74 ns
     - 0.93 ns
     - 0.60 ns
     - schematic
   * - T/H gain (track_hold_settling)
     - 0.85 to 0.9
     - 0.857
     - 0.867
     - 0.825
     - schematic
   * - T/H SFDR at 95.3125 MHz (track_hold_sfdr)
     - at least 38 dB
     - 63.2 dB
     - 50.9 dB
     - 52.9 dB
     - schematic
   * - Track time constant with the 50 ohm source (switch_ron)
     - at most 150 ps
     - 125 ps
     - 141 ps
     - 119 ps
     - schematic
   * - CM loop phase margin (cm_servo_loop)
     - at least 60 deg
     - 79.6 deg
     - 80.4 deg
     - 78.8 deg
     - schematic
   * - Bias start-up after a 1 us supply ramp (bias_startup)
     - at most 1.0 us
     - 0
     - 0
     - 0
     - schematic
   * - Follower, preamp and latch noise at the comparator input
       (noise_estimates)
     - at most 1.5 mV rms
     - 0.34 mV
     - 0.28 mV
     - 0.38 mV
     - .noise estimate, schematic
   * - Clock path jitter, CLK to the sampling edge (noise_estimates)
     - at most 1 ps rms
     - 0.17 ps
     - 0.20 ps
     - 0.12 ps
     - .noise estimate, schematic

.. list-table:: Converter model
   :header-rows: 1
   :widths: 36 16 10 10 10 18

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - Source
   * - Peak DNL, 95th percentile of 100 instances, samples 1 and 2, at the random sigma below or the offset row's 4.67 mV
     - at most 0.9 LSB
     - 0.60, 0.58; 0.79 at 4.67 mV
     - 0.66, 0.65
     - 0.58, 0.55
     - model
   * - Peak INL, 95th percentile of 100 instances, samples 1 and 2, at the random sigma below or the offset row's 4.67 mV
     - at most 0.7 LSB
     - 0.34, 0.33; 0.45 at 4.67 mV
     - 0.38, 0.37
     - 0.33, 0.31
     - model
   * - SNDR of the nominal model, the transistor bench's tone and record
     - within 1.5 dB of 31.18 dB at tt
     - 31.70 dB
     - 31.98 dB
     - 31.00 dB
     - model
   * - Random offset sigma at the comparators, 62 comparators, samples 1 and 2
     - (model input)
     - 3.52, 3.37 mV
     - 3.91, 3.86 mV
     - 3.42, 3.26 mV
     - model_linearity block runs
   * - Systematic offsets, rms over the 31 comparators
     - (model input)
     - 0.46 mV
     - 0.43 mV
     - 0.53 mV
     - model_linearity block runs
   * - T/H gain and track time constant, nominal
     - (model input)
     - 0.861, 167 ps
     - 0.876, 210 ps
     - 0.839, 147 ps
     - model_linearity block runs

.. list-table:: Encoder, sky130_fd_sc_hd
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Limit
     - Result
   * - Self-checking bench, mismatches over 1082 compared codes (encoder_bench)
     - none
     - 0
   * - Unknown output bits after reset, 1194 samples (encoder_bench)
     - none
     - 0
   * - Clock period and derate (encoder_flow)
     - 5 ns, 5 %
     - 5 ns, 5 %
   * - Worst setup slack, slow / fast Liberty
     - at least 0
     - 0.463 / 1.070 ns
   * - Worst hold slack, slow / fast Liberty
     - at least 0
     - 1.077 / 0.329 ns
   * - Routing, antenna and unrouted-net violations
     - none
     - 0
   * - Cells and cell area
     -
     - 181 cells, 2132 um^2 (die 4213 um^2)
   * - Power at tt, input activity 0.1
     -
     - 0.754 mW

The flow's corners and port constraints are described in "Encoder flow". The
encoder's power is stated apart from the converter's, because the encoder runs
as a co-simulated model in the transistor benches and draws no supply current
there.

Converter model
---------------

``model/hf_adc_model.sv`` is a real-number SystemVerilog model of the
converter. The T/H tracks the differential input to first order with the
measured track time constant, starting from zero after each hold (the plate
short), and holds at the sampling instant with the measured gain and
sqrt(2kT/C) of seeded Gaussian noise for 1 pF a side. Each comparator fires at
the latch clock when the held value exceeds its ladder tap difference plus its
offset, and ``rtl/encoder.sv`` itself encodes the result. An instance carries
each comparator's systematic offset plus a Gaussian draw with the measured
random sigma.

``model_linearity`` measures the model's inputs at each corner and sample in
its own block runs, through the sign-off header and netlist. The
comparators' offsets are searched on the drawn slice (comparators 1 to 4) and
on schematic comparators (5 to 31), in groups of seven or eight on a T/H of
their own, once with the kit's mismatch switched off (systematic) and twice
with it on, so that the random sigma comes from 62 differences. The T/H gain
comes from the same runs, the track time constant from an ac run of the T/H in
track, and the ladder taps from the first group's run. DNL and INL come from
the code density of a slow ramp (128 samples per LSB) in every instance, with
the step fitted to minimize peak INL, and the SNDR from the nominal model with
the transistor bench's tone and record.

The model's random sigma (3.3 to 3.9 mV) is lower than the offset row's 4.67 mV,
because 27 of its 31 comparators are schematic comparators, whose sigma is
lower than the drawn slice's (Design notes, "Offset sigma of the drawn slice").
The DNL and INL rows' figures with 4.67 mV come from one run of the model at
tt on sample 1 with the slice's sigma in place of the measured 3.52 mV.

.. image:: dnl_inl_tt.png

Plots
-----

The plots are made by ``scripts/plots.py`` (``make plots``) from the records of
the clean-clone sign-off run named in the README, and the layout picture by
``scripts/layout_png.py`` (``make layout-png``).

.. image:: ramp_tt.png

.. image:: spectrum_tt.png

.. image:: offset_tt.png

.. image:: slice_layout.png

Rows not met
------------

These rows are open in ``signoff/pending`` with the same figures. The offset
sigma's stretch row (3 mV) is printed unmet as well, at 4.67 mV, and is out of
reach without calibration, because the input pairs alone give about 3.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Row
     - Limit
     - Figure
   * - Preamp output time constant (preamp_gain)
     - at most 0.3 ns
     - 1.08 / 1.42 / 0.74 ns at tt / ss / ff, schematic, three attempts
       recorded
   * - T/H gain at ff (track_hold_settling)
     - 0.85 to 0.9
     - 0.825, schematic, three attempts recorded
   * - Offset on a T/H loaded by 27 real preamps against the bench's
       capacitor (offset_real_th)
     - at most 0.3 mV
     - 0.63 and 1.75 mV on samples 1 and 2, extracted, four attempts
       recorded
   * - Crossing corners (``doc/crossings.rst``)
     - the sign-off rows
     - track phase 0.88 ns at ss_hot against 1.0 ns, its early switch gap and
       edges 1 to 2 ps over, PR released 0.17 ns before the T/H has settled at
       ff_hot_low_supply, T/H gain 0.822 to 0.848 at three crossings, the
       decision bench's held common mode moving 2.5 and 3.7 mV at two of them
