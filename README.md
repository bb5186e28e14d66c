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

All figures are from the schematic (no block is drawn yet), from one
`signoff run` on a clean clone (`make check`, with the circuits and benches of
this commit), at the corners of
`signoff/hagstone_flash.limits.toml`: tt (1.80 V, 27 C), ss (1.71 V, -40 C,
high R and C) and ff (1.89 V, 85 C, low R and C). The offset sigma is over 30
fixed-seed mismatch samples at tt. The table gives the worst corner where a
row holds at every corner.

| Row | Limit | Result | Status |
|---|---|---|---|
| Codes seen on a 1.2 Vpp ramp (`converter_ramp.codes_seen`) | all 32, at tt and at every corner | 32 / 32 / 32 (tt/ss/ff) | met |
| Code decreases on the rising ramp (`converter_ramp.backsteps`) | none | 0 / 0 / 0 | met |
| Ramp density (`converter_ramp.samples_per_lsb`) | at least 4 | 4.11 | met |
| SNDR at 95.3125 MHz, -0.5 dBFS, 128 points (`converter_sndr.sndr_db`) | at least 27 dB at tt | 30.9 dB at tt (31.5 dB at ss, from `signoff sim`) | met (stretch 29 dB met) |
| Power, ladder included (`converter_sndr.power_mw`) | at most 28 mW at tt | 25.8 mW at tt (19.7 mW at ss) | met |
| Comparator offset sigma (`comparator_offset.offset_mv`) | at most 5 mV | 3.30 mV | met (stretch 3 mV missed) |
| Decision time at 8 mV (`comparator_decision.decision_ns`) | at most 1.2 ns | 0.24 / 0.31 / 0.19 ns (tt/ss/ff) | met |
| T/H settling from the sampling instant (`track_hold_settling.settle_ns`) | at most 1.0 ns | 0.75 / 0.87 / 0.62 ns | met |
| T/H SFDR at 95.3125 MHz (`track_hold_sfdr.sfdr_db`) | at least 38 dB | 61.9 / 49.2 / 52.2 dB | met |
| CM loop phase margin (`cm_servo_loop.phase_margin_deg`) | at least 60 deg | 82.0 / 82.2 / 81.7 deg | met |
| Bias start-up after a 1 us supply ramp (`bias_startup.startup_us`) | at most 1.0 us | 0 (up before the ramp ends) | met |
| DNL and INL, 95th percentile of 100 model instances | 0.9 and 0.7 LSB | not built | pending |
| Encoder bench and flow | 0 failures, no negative slack | not built | pending |

The project's own rows (preamp gain and margin, clock gaps, T/H gain, switch
resistance and others) are in `signoff/hagstone_flash.toml`, and every row not
met is listed with its figure in `signoff/pending`. The main misses are the
preamp's output time constant (1.38 ns at tt against 0.3 ns), the clock edges
and non-overlap gaps (90 to 139 ps against 60 and 80 ps), the T/H gain at ff
(0.82 against 0.85) and the ladder tap error at the latch clock edge at ff
(0.14 held LSB against 0.1).

The settling row is timed from the sampling instant, the rise of the early
switch's gate. The clock generator adds 0.40 ns (tt) to 0.50 ns (ss) from the
CLK pin to that edge. This latency moves the whole hold frame and is printed
apart as `track_hold_settling.clk_settle_ns` (1.14 / 1.34 / 0.96 ns from the
CLK pin).

![Output code against the held input on the typical ramp](doc/ramp_tt.png)

![Output spectrum at 95.3125 MHz, typical](doc/spectrum_tt.png)

The two plots are made by `scripts/plots.py` (`make plots`) from the records of
the same run.

## Run times

The converter runs are the longest of the sign-off, because XSPICE's bridges
to the encoder double the number of time points through every clock edge.
Each is one ngspice thread with KLU, measured as wall time on an 8-core machine
while the rest of the sign-off ran beside it.

| Bench | tt | ss | ff |
|---|---|---|---|
| converter_ramp (1.01 us) | 60 min | 64 min | 56 min |
| converter_sndr (0.86 us) | 45 min | 56 min (`signoff sim`) | not run |

A whole `make check` took about 75 minutes on that machine, against an aim of
30 minutes. The comparator offset row adds 30 mismatch samples of about 3.4
minutes each.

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
  the pending list, `signoff/pending`.
- ngspice 45 with XSPICE and its Icarus Verilog co-simulation library
  (`ivlng.so`, used by `d_cosim`), and Icarus Verilog (`iverilog`).
- The SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3 with NumPy and pytest (`.ci/run` installs the pinned versions).

On a fresh machine two commands do all the set-up and the runs. The first
builds the encoder and the sizing tables, then runs the whole converter at
typical and prints its codes and SNDR. The second is the test command: it runs
the pytest suite and then `signoff run` on every configuration in `signoff/`.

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
| `rtl/` | the encoder (`encoder.sv`) |
| `hagstone/` | the measurement code (SNDR, SFDR, codes, DNL and INL) |
| `scripts/` | the sizing-table generator, the datasheet plots and the layout picture |
| `signoff/` | the configurations, the locked limits, the pending list and the crossing corners (`signoff/crossings/`, run by `make crossings`, outside CI) |
| `tests/` | pytest tests of the measurement code and of the drawn ladder's tap positions; `tests/faults/` holds the planted faults |
| `doc/` | error budget, design review, design notes, the crossings table and plots |
