# ARNSTAGE

ARNSTAGE is the 2.5-bit first stage of a 10-bit, 20 MS/s pipeline ADC on SKY130. It samples a ±0.8 V
differential input, resolves it into a 3-bit code with six comparators, and amplifies the residue
`4·Vin − (code − 3)·0.8 V` by four in a 20 ns amplify phase. The residue amplifier is a fully
differential switched-capacitor stage (Cs = 4·Cf, about 1 pF a side, cap_mim_m3_1 units) around a
folded-cascode OTA whose NMOS and PMOS cascodes are gain-boosted. A switched-capacitor CMFB holds the
output common mode, and the encoder is registered SystemVerilog, co-simulated in ngspice through
d_cosim. It runs from 1.8 V (1.62 to 1.98 V) over −40 to 85 °C.

```
 vinp/vinn ──┬──► mdac: Cs, Cf, switches ◄── up/dn ◄── encoder (SV, d_cosim) ◄── clk, rst_n
             │      sum │   ▲ out                       ▲ t1..t6
             │          ▼   │                           │
             │         ota ◄─ cmfb               6 × comparator ◄── ladder ◄── vrefp/vrefn
             │          ▲                               ▲
             └──────────┼───────────────────────────────┘
 ibias ──► bias ────────┘ (ota, boosters, cmfb, vcmi)
 ph1, ph1e, ph2 ──► drivers ──► mdac, cmfb, comparators
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from `signoff sim signoff/arnstage.toml BENCH --corner CORNER --samples 0` run once for each bench and corner on 2026-12-25, with the blocks as committed. ss_hot and ss_cold differ only in temperature, so rows held at one temperature read the same at both. The whole `signoff run` of `.ci/run` on a clean clone the same day gave the same figures, with the verdict SIGNOFF OPEN (18 of 25 rows met, the rest listed in `signoff/pending`).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling error at 20 ns (mV) | ≤ 0.8 | 0.039 | 0.076 | 0.018 | 0.073 |
| Settling error at 10 ns (mV), stretch | ≤ 0.8 at tt | 0.945 | 5.65 | 1.36 | 0.272 |
| Stage gain error (%) | ≤ 0.2 | 0.084 | 0.023 | 0.112 | 0.078 |
| OTA gain over ±0.6 V (dB) | ≥ 80 | 90.0 | 87.0 | 96.9 | 91.2 |
| OTA gain at ±0.8 V (dB) | ≥ 60 | 88.0 | 78.2 | 92.2 | 90.3 |
| Loop phase margin (deg) | ≥ 60 | 86.8 | 88.9 | 93.6 | 86.7 |
| Booster unity gain over f−3dB | ≥ 1 | 2.41 | 2.72 | 2.97 | 2.15 |
| Booster phase margin (deg) | ≥ 45 | 52.9 | 54.6 | 55.3 | 52.1 |
| CM loop phase margin (deg) | ≥ 45 | 90.7 | 89.6 | 86.3 | 91.6 |
| Comparator offset, nominal (mV, signed) | | −2.72 | −2.26 | −1.76 | −2.66 |
| Input-referred noise at 85 °C (µV, .noise estimate) | ≤ 200 | 187.5 | 180.7 | 180.7 | **202.8** |
| Power (mW) | ≤ 5 at tt | 3.01 | | | |
| Start-up time after the ramp, −40 / 85 °C (µs) | ≤ 2 | 0 / 0 | 0.095 / 0 | 0.095 / 0 | 0 / 0 |
| Tail current error after start-up, −40 / 85 °C (%) | ≤ 10 | 2.04 / 1.93 | 2.29 / 2.05 | 2.29 / 2.05 | 2.22 / 2.22 |
| Ramp residue error, 100 cycles (mV) | ≤ 3.1 | 2.15 | 2.23 | 2.22 | 2.05 |
| Ramp residue peak (mV) | ≤ 800 | 721 | 721 | 721 | 721 |
| Codes more than one step from ideal thresholds | | 0 | 0 | 0 | 0 |
| DAC-select margin to ph2 (ns) | | 1.23 | 1.23 | 1.23 | 1.23 |
| Fast-input residue error at the fitted lag (mV), project row | ≤ 3.1 at tt | 2.24 | | | |
| Fitted sampling lag of the fast input (ns), project row | ≤ 0.5 at tt | 0.207 | | | |

At tt the ramp with the input common mode at 0.75 and 0.85 V gave 2.10 and 2.21 mV, with no code more than one step from ideal (`--at incm=0.75` and `--at incm=0.85`). The 20 fixed-seed mismatch samples of `gain` at tt gave 0.040 to 0.145 % (limit 0.2). The fast-input run fitted a sampling lag of 0.207 ns, the RC of the 50 ohm source and the switches.

![Residue against the input at tt](doc/ramp_tt.png)

Other figures printed by the same runs: closed-loop −3 dB frequency 123 MHz at tt (97 MHz at ss_hot), OTA second pole 11.5 times the loop unity-gain frequency at tt, OTA gain over ±0.4 V 90.6 dB at tt and 89.7 dB at ss_hot. The comparator offset sigma over 30 fixed-seed samples at tt was 5.26 mV (limit 15), from that CI run.


## Status

The whole stage converts at every corner on the schematic. One binding row is missed: the noise estimate
at ff_cold (202.8 µV against 200), where the OTA's amplify-phase noise is twice its budget and the
boosters give a third of it. The real-number model, the encoder's own bench and its OpenROAD flow, the OTA
layout with its extraction, the datasheet and the planted faults are not built yet. Each of these, and
every other open item, is a row of `signoff/pending`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. Python 3.11 with numpy, matplotlib and pytest is
installed from `requirements.txt` by the commands below.

| Command | What it does |
|---|---|
| `make ramp` | Main job: builds the encoder, runs the 100-cycle ramp at the typical corner and plots the residue against the input in `doc/ramp_tt.png` |
| `make check` | Tests: pytest on the measurements, then `signoff run` on every configuration in `signoff/` |
| `make crossings` | Outside CI: each block's shortest bench at the crossed corners `ss_cold_low` and `ff_hot_high`, written to `doc/crossings.rst` (`RAMP=1` adds the ramp at two input common modes) |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block, and the parent `arnstage.spice` |
| `rtl/` | The encoder and its d_cosim wrapper |
| `benches/` | ngspice decks, one a figure group, and shared pieces in `benches/lib/` |
| `arnstage/` | Measurements on the records that the decks write, and the ramp plot |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, failure notes and plots |
