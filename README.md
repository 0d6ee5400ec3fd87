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

RESULTS_TABLE

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog 13 and the sky130A PDK under `$PDK_ROOT`. Python 3.11 with numpy, scipy, matplotlib and
pytest is installed from `requirements.txt` by the commands below.

| Command | What it does |
|---|---|
| `make ramp` | Main job: builds the encoder, runs the 100-cycle ramp at the typical corner and plots the residue against the input in `doc/ramp_tt.png` |
| `make check` | Tests: pytest on the measurements, then `signoff run` on every configuration in `signoff/` |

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
