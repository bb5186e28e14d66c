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

RESULTS_TABLE

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V, one supply for analog and logic |
| VINP, VINN | analog in | 1.0 Vpp differential full scale, common mode 0.90 V |
| VREFP, VREFN | analog in | ladder ends, 0.70 V and 0.20 V, about 1.25 mA |
| CLK | digital in | 200 MHz, sampled on the falling edge |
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
| `circuits/` | one SPICE subcircuit a block (`hf_*.spice`); `hf_comparator` and `hf_adc` are compositions |
| `benches/` | plain ngspice testbenches, one a bench of the configuration |
| `rtl/` | the encoder (`encoder.sv`) |
| `hagstone/` | the measurement code (SNDR, SFDR, codes, DNL and INL) |
| `scripts/` | the sizing-table generator |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | error budget, design review and design notes |
