# hagstone-flash

hagstone-flash is a 5-bit, 200 MS/s flash ADC macro on SKY130 for the receive
lane of a short-reach optical link. A single fully differential,
bottom-plate-sampled track-and-hold (T/H) holds the input for all 31
comparators, so the comparators see one held value and no skew exists between
samplers. Each comparator is a PMOS dual-pair preamp, a StrongARM latch and an
SR latch. A res_generic_po ladder gives the thresholds, a constant-gm bias feeds
the preamp tails and the follower sinks, and a clock generator makes the
phases. A SystemVerilog encoder with three-input bubble correction turns the
thermometer code into 5 bits.

```
 VINP/VINN ──► T/H (TGs, C_hold, SF) ──┬──► 31 × [preamp ► StrongARM ► SR] ──► thermometer ──► encoder ──► D[4:0]
                    ▲                  │              ▲        ▲
 VREFP/VREFN ──► ladder (taps T1..T31) ───────────────┘        │
 CLK ──► clock generator ──► P1E P1 P2 PR (T/H, preamp reset), PL (latches), PE (encoder)
 bias (constant-gm, start-up) ──► preamp tails, follower sinks, CM loop
```

The full scale is 1.0 Vpp differential (one LSB is 31.25 mV), the supply 1.71 to
1.89 V and the temperature range -40 to 85 C. The ladder references and the
clock come from outside the macro.

## Results

The datasheet (`doc/datasheet.rst`) gives the ports, timing, operating
conditions and every result by corner, with its source and plots.

The figures below are from a clean-clone run of `.ci/run` (`make check`) with
an empty HOME on commit bc2d87e, which ended SIGNOFF OPEN for the converter
(every failing item on the pending list) and SIGNOFF PASS for the drawn
slice. The corners are those of `signoff/hagstone_flash.limits.toml`: tt
(1.80 V, 27 C), ss (1.71 V, -40 C, high R and C) and ff (1.89 V, 85 C, low R
and C). Rows marked extracted simulate the drawn slice's extracted netlist
(capacitance only) with the other blocks from the schematic. The rest are
from the schematic. Mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | Result | Status |
|---|---|---|---|
| Codes seen on a 1.1 Vpp ramp (`converter_ramp.codes_seen`) | all 32, at tt and at every corner | 32 / 32 / 32 (tt/ss/ff) | met |
| Code decreases on the rising ramp (`converter_ramp.backsteps`) | none | 0 / 0 / 0 | met |
| Ramp density (`converter_ramp.samples_per_lsb`) | at least 4 | 4.03 | met |
| Typical ramp at 45 and 55 % CLK duty (`signoff sim`, outside CI, an earlier round) | all 32 codes, no decrease | 32 and 32 codes, 0 decreases | met |
| SNDR at 95.3125 MHz, -0.5 dBFS, 128 points (`converter_sndr.sndr_db`) | at least 27 dB at tt | 31.18 dB | met (stretch 29 dB met) |
| Power, ladder included (`converter_sndr.power_mw`) | at most 28 mW at tt | 25.75 mW | met |
| Power in every mismatch sample (`converter_supply.power_mw`) | at most 28 mW | 25.05 to 27.12 mW | met |
| Bias reference over mismatch (`converter_supply.iref_ua`) | sigma at most 3 % of the mean | 2.1 % | met |
| Comparator offset sigma (`comparator_offset.offset_mv`) | at most 5 mV | 4.67 mV, extracted | met (stretch 3 mV not met) |
| Decision time at 8 mV from PLB (`comparator_decision.decision_ns`) | at most 1.2 ns | 0.68 / 1.00 / 0.53 ns, extracted | met |
| Wrong decisions at 8 mV at ff, 1.89 V, -40 C (`decision_errors_ff_cold`) | none | 0, extracted | met |
| Drawn slice alone, decision time at 8 mV (`slice_decision.decision_ns`) | at most 1.2 ns | 0.70 / 1.03 / 0.54 ns, no error, extracted | met |
| Drawn slice, Magic and KLayout DRC, netgen LVS | clean, match | clean, match, 21,112 um^2 | met |
| T/H settling from the sampling instant (`track_hold_settling.settle_ns`) | at most 1.0 ns | 0.74 / 0.93 / 0.60 ns | met |
| T/H SFDR at 95.3125 MHz (`track_hold_sfdr.sfdr_db`) | at least 38 dB | 63.2 / 50.9 / 52.9 dB | met |
| CM loop phase margin (`cm_servo_loop.phase_margin_deg`) | at least 60 deg | 79.6 / 80.4 / 78.8 deg | met |
| Bias start-up after a 1 us supply ramp (`bias_startup.startup_us`) | at most 1.0 us | 0 (up before the ramp ends) | met |
| Converter start-up, VCMB within 1 mV (`converter_startup.startup_ns`) | at most 400 ns after a 100 ns ramp | 300 / 370 / 265 ns | met |
| Held common mode settled in every bench that searches or records (`*_cm_drift`, `*_cm_level`) | change at most 1 mV, within 20 mV of T16 | 0.68 mV and 15.1 mV at worst | met |
| Ladder tap error at the latch edge (`converter_ramp.tap_error_lsb`) | at most 0.1 held LSB | 0.031 / 0.009 / 0.087 | met |
| Track time constant (`switch_ron.track_tau_ps`) | at most 150 ps | 125 / 141 / 119 ps | met |
| T/H gain (`track_hold_settling.th_gain`) | 0.85 to 0.9 | 0.857 / 0.867 / 0.825 | pending at ff |
| DNL and INL, 95th percentile of 100 model instances (`model_linearity`, two samples a corner) | at most 0.9 and 0.7 LSB | 0.60 / 0.66 / 0.58 and 0.34 / 0.38 / 0.33 LSB at worst, model with the model's 3.3 to 3.9 mV random offset sigma; 0.79 and 0.45 LSB at tt with the offset row's 4.67 mV | met |
| Model SNDR against the transistor run (`model_agreement_db`) | within 1.5 dB at tt | 31.70 against 31.18 dB | met |
| Follower, preamp and latch noise, and clock path jitter (`noise_estimates`, `.noise` at static operating points) | at most 1.5 mV and 1 ps rms | 0.38 mV and 0.20 ps at worst, estimate | met |
| Encoder self-checking bench and reset test (`encoder_bench`) | no failure, no unknown output | 0 and 0, Icarus | met |
| Encoder through the stock flow at 5 ns, slow and fast Liberty, 5 % derate (`encoder_flow`) | no negative slack, no violation | 0.329 ns worst (hold, fast), 0 violations | met |

The project's own rows (preamp gain at the latch edge, clock timing at 45, 50
and 55 % duty, the held common mode of every bench that searches or records,
and others) are in `signoff/hagstone_flash.toml`, and every row not met is
listed with its figure in `signoff/pending`. The preamp's gain at the latch
edge holds at every corner and duty (2.12 at ss at worst), its output common
mode at the latch edge stays within 35 mV of its static level, and the end
thresholds within 0.019 held LSB. The offset sigma meets its row with little
margin (4.67 mV, against a Pelgrom estimate of about 4.2 mV). The main misses
are the preamp's output time constant (0.74 to 1.42 ns against 0.3 ns), the
T/H gain at ff (0.825), the offset on a T/H loaded by real preamps against the
bench's capacitor (0.63 and 1.75 mV on two samples against 0.3 mV) and the
crossing corners in `doc/crossings.rst`. The drawn slice's wrong decisions at
ff, 1.89 V and -40 C came from the bench, which searched while the T/H's
common-mode loop was still slewing from its start. Every bench with the loop
now starts settled (Design notes, "Benches that start settled"), and that
case is a row of its own.

The settling row is timed from the sampling instant, the rise of the early
switch's gate. The clock generator adds 0.39 ns (tt) to 0.48 ns (ss) from the
CLK pin to that edge, and this latency moves the whole hold frame.

The drawn slice holds four comparators with four ladder segments, dummy
segments and dummy devices, each preamp's two input pairs in a common
centroid, and is built by `layout/hf_slice4.py` (`make layout`). The
comparator benches place it at comparators 1 to 4 (offset and decision), 15 to
18 and 28 to 31 (decision) beside the ladder. The ladder's 2 pF tap bypass
capacitors sit outside the slice and are not drawn yet.

![The drawn four-comparator slice](doc/slice_layout.png)

![Output code against the held input on the typical ramp](doc/ramp_tt.png)

![Output spectrum at 95.3125 MHz, typical](doc/spectrum_tt.png)

The ramp, spectrum, offset and model DNL and INL plots are made by
`scripts/plots.py` (`make plots`, which needs matplotlib) from the records of
the clean-clone run above, and the layout picture by `scripts/layout_png.py`
(`make layout-png`). The datasheet shows all of them.

## Run times

Each run is one ngspice thread. The converter decks use KLU and
`set xtrtol=7`. The two configurations run one after the other with every
core, so each run has a core of its own, and a run's CPU time below is the
time from its `run.log.cmd` (`command.log.cmd` for a command) to the last
write of its log in the clean-clone run on commit 8c7841e (8 cores of 2.0 GHz,
nothing else running).

| Bench | Runs | CPU-minutes | Longest run, minutes |
|---|---|---|---|
| model_linearity (13 transients and the model a sample run) | 7 | 104.0 | 17.2 (tt, sample 1) |
| converter_ramp (0.82 us) | 3 | 53.8 | 18.2 (ss) |
| comparator_offset (extracted slice) | 30 | 41.9 | 1.6 |
| track_hold_sfdr | 3 | 34.3 | 12.0 (ss) |
| converter_supply | 30 | 26.8 | 1.1 |
| comparator_decision (three extracted slices) | 4 | 26.3 | 7.3 (ff, -40 C) |
| preamp_gain (three duties a run) | 3 | 20.2 | 7.0 (ss) |
| converter_startup (0.5 us) | 3 | 19.2 | 6.7 (ss) |
| converter_sndr (0.75 us) | 1 | 17.8 | 17.8 |
| offset_method | 2 | 17.4 | 9.5 |
| clock_timing (three duties a run) | 3 | 17.2 | 5.9 (tt) |
| offset_real_th | 2 | 11.8 | 6.1 |
| track_hold_settling | 3 | 8.8 | 3.1 (ff) |
| slice_decision (slice configuration) | 3 | 7.0 | 2.4 (tt) |
| encoder_flow (OpenROAD, one core) | 1 | 2.5 | 2.5 |
| noise_estimates, bias_startup, cm_servo_loop, switch_ron, encoder_bench | 13 | 3.8 | 1.5 |
| Total | | 412.8 | |

The three planted faults ran after the main phase in 244 s. The whole
`.ci/run` took 60.1 minutes of wall time and 415.1 minutes of user CPU time.
The same benches took 169.5 CPU-minutes and 26.3
minutes of wall time in the clean-clone run on commit bc2d87e on another
machine; on this one a model group transient took 72 s alone against about
30 s there, so the check costs about 2.4 times as much per core here. On this
machine the check misses its limit of 240 CPU-minutes and its aim of 45
minutes on 8 cores, and a 2-core machine of this speed would need about 210
minutes, beyond CI's 120; this stays in the pending list as `check_cost`. The
model's block runs take a transient for each group of comparators, because one
transient for a whole array grew far beyond the plan's 10 minutes a run
(Design notes, "Model offsets in one transient").

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| VINP, VINN | analog in | 1.0 Vpp differential full scale, common mode 0.90 V |
| VREFP, VREFN | analog in | ladder ends, 0.70 V and 0.20 V, about 1.25 mA |
| CLK | digital in | 200 MHz, high for 45 to 55 % of the period, sampled on the falling edge |
| RST_N | digital in | encoder reset, active low |
| D[4:0] | digital out | offset binary, registered, two clock cycles of latency |

## Getting started

The project needs these tools on the PATH:

- `signoff`, the project's sign-off tool. Only a run whose last line is
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on
  the pending list, `signoff/pending`, which `make check` prints before the
  verdicts.
- ngspice 45 with XSPICE and its Icarus Verilog co-simulation library
  (`ivlng.so`, used by `d_cosim`), and Icarus Verilog (`iverilog`, `vvp`)
  for the encoder's co-simulation, its benches and the converter model.
- OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (whose
  slang frontend reads the SystemVerilog), for the encoder's flow.
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3 with NumPy, pytest and gdstk (`.ci/run` installs the pinned
  versions), and KLayout's Python (`$PYTHON_EXE`) for the layout picture.

On a fresh machine two commands do all the set-up and the runs. The first
builds the encoder, the sizing tables and the slice's layout, then runs the
whole converter at typical and prints its codes and SNDR. The second is the
test command: it runs the pytest suite and then `signoff run` on every
configuration in `signoff/` (the converter's and the drawn slice's).

```
make converter
make check
```

`make tables` writes the sizing tables (gm/ID, current density, Cgg and
intrinsic gain of the four core devices, and the delay of a loaded inverter at
tt, ss and ff) to `build/tables/`. Every size in `circuits/` cites them.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block (`hf_*.spice`); `hf_comparator`, `hf_comparator_array`, `hf_slice4` and `hf_adc` are compositions |
| `benches/` | plain ngspice testbenches, one a bench of the configurations |
| `layout/` | the gdstk script that draws the four-comparator slice (`make layout`) |
| `rtl/` | the encoder (`encoder.sv`) and, in `rtl/tb/`, its self-checking bench and reset test |
| `model/` | the real-number converter model (`hf_adc_model.sv`) and its Icarus bench |
| `flow/` | the encoder's stock OpenROAD flow (`make flow`) |
| `hagstone/` | the measurement code (SNDR, SFDR, codes, DNL and INL, the model's parameters) |
| `scripts/` | the sizing-table generator, the datasheet plots and the layout picture |
| `signoff/` | the configurations, the locked limits, the pending list and the crossing corners (`signoff/crossings/`, run by `make crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code and of the drawn ladder's tap positions; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, error budget, design review, design notes, the encoder flow, the crossings table and plots |
