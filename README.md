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

The OTA is drawn: its core, its two boosters (each drawn once and placed twice) and its bias are Magic
scripts under `layout/`, and every bench of the stage simulates these four leaf cells as extracted from
their layouts (devices and capacitance, from `signoff`'s own extraction). The MDAC, CMFB, comparators,
ladder and drivers stay schematic, with estimated wire loads, so `signoff` labels the stage's rows
schematic or configured, never extracted. The comparator bench holds no OTA and is schematic throughout.

The figures below are from the clean-clone CI run of commit b5dc40e on 2026-12-25 (`.ci/run`, the whole
`signoff run` of both configurations), which ended in SIGNOFF OPEN for the stage (19 of 25 rows met, the
other six listed in `signoff/pending`) and SIGNOFF PASS for the drawn OTA. The figures that CI does not
print (the 10 ns settling away from tt and the comparator's nominal offset) come from `signoff sim
signoff/arnstage.toml BENCH --corner CORNER --samples 0` runs of the same blocks, which also gave every
figure of CI that they share. ss_hot and ss_cold differ only in temperature, so rows held at 85 °C read
the same at both.

| Row | Limit | OTA | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Settling error at 20 ns (mV) | ≤ 0.8 | extracted | 0.078 | 0.354 | 0.051 | 0.116 | 0.437 |
| Settling error at 10 ns (mV), stretch | ≤ 0.8 at tt | extracted | 3.90 | 16.4 | 5.18 | 0.723 | 7.13 |
| Stage gain error (%) | ≤ 0.2 | extracted | 0.020 | 0.024 | 0.036 | 0.012 | 0.009 |
| OTA gain over ±0.6 V (dB) | ≥ 80 | extracted | 96.7 | 92.3 | 96.5 | 98.5 | 88.6 |
| OTA gain at ±0.8 V (dB) | ≥ 60 | extracted | 94.6 | 83.7 | 93.9 | 97.6 | 80.4 |
| Loop phase margin (deg) | ≥ 60 | extracted | 86.9 | 88.0 | 90.4 | 86.8 | 86.0 |
| Loop phase margin of the drawn top cell (deg), `signoff/ota.toml` | ≥ 60 | extracted, flat | 86.9 | 88.0 | 90.3 | 86.8 | 86.0 |
| Booster unity gain over f−3dB | ≥ 1 | extracted | 2.34 | 2.40 | 2.47 | 2.15 | 1.92 |
| Booster phase margin (deg) | ≥ 45 | extracted | 49.6 | 53.3 | 53.4 | 46.6 | 49.4 |
| CM loop phase margin (deg) | ≥ 45 | extracted | 91.8 | 90.5 | 86.9 | 92.9 | 95.7 |
| Comparator offset, nominal (mV, signed) | | none | −2.72 | −2.26 | −1.76 | −2.66 | −3.18 |
| Input-referred noise at 85 °C (µV, .noise estimate) | ≤ 200 | extracted | 179.2 | 170.5 | 170.5 | 190.8 | 190.9 |
| Power (mW) | ≤ 5 at tt | extracted | 3.05 | | | | |
| Start-up time after the ramp, −40 / 85 °C (µs) | ≤ 2 | extracted | 0.395 / 0.145 | 0.745 / 0.395 | 0.745 / 0.395 | 0.195 / 0 | 0.645 / 0.295 |
| Tail current error after start-up, −40 / 85 °C (%) | ≤ 10 | extracted | 3.38 / 1.84 | 2.57 / 1.40 | 2.57 / 1.40 | 4.35 / 2.20 | 3.28 / 1.17 |
| Ramp residue error, 100 cycles (mV) | ≤ 3.1 | extracted | 1.91 | 1.97 | 1.94 | 2.10 | 2.39 |
| Ramp residue peak (mV) | ≤ 800 | extracted | 721.6 | 721.0 | 721.3 | 721.8 | 722.2 |
| Codes more than one step from ideal thresholds | | extracted | 0 | 0 | 0 | 0 | 0 |
| Fast-input residue error at the fitted lag (mV), project row | ≤ 3.1 at tt | extracted | 2.20 | | | | |
| Fitted sampling lag of the fast input (ns), project row | ≤ 0.5 at tt | extracted | 0.209 | | | | |

The comparator offsets at corners other than tt came from a 121 mV input span, which the bench has since
narrowed to 61 mV. Both spans gave the same −2.72 mV at tt. The ramp with the input common mode at 0.75
and 0.85 V gave 2.02 and 1.85 mV at ss_cold, 2.36 and 2.46 mV at ff_hot, with no code more than one step
from ideal (`--at incm=0.75` and `--at incm=0.85`). The 20 fixed-seed mismatch samples of `gain`
at tt gave 0.002 to 0.067 % (limit 0.2), and the comparator offset sigma over 30 samples at tt was
5.26 mV (limit 15).

Other figures printed by the same runs: closed-loop −3 dB frequency 95.0 MHz at tt (74.8 MHz at ss_hot,
123 MHz at ff_cold), OTA second pole 11.3 to 14.1 times the loop unity-gain frequency, OTA gain over ±0.4 V
91.5 dB at ff_hot. The least Vds − Vdsat that `ota_dc` prints is 4.6 mV, in the PMOS cascodes at ff_hot.
The sampled noise term is kT of the whole summing node (1379 fF at tt, 117.4 µV), which is above the
99.2 µV of the `.noise` run and is the one used.

The amplify-phase noise splits over the device groups as below, in percent of its output noise power,
from ngspice's per-device noise in the same `noise` runs at 85 °C. The tail and the bias give under
0.001 %.

| Group | tt | ss_hot, ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|
| Input pair | 48.0 | 47.4 | 47.4 | 46.3 |
| Sinks | 21.6 | 22.1 | 21.0 | 20.9 |
| Sources | 14.8 | 14.3 | 15.1 | 14.8 |
| Boosters | 12.1 | 11.2 | 13.7 | 13.9 |
| Cascodes | 2.0 | 2.5 | 1.9 | 2.4 |
| Switches | 1.5 | 2.5 | 1.1 | 1.8 |

![Residue and its error against the input at tt, from a `signoff sim` ramp run of the committed deck](doc/ramp_tt.png)

## Layout

Each leaf is drawn from the kit's device generators by a short Magic Tcl script, and `make layout`
builds them and the top cell `ota` in `build/layout/`. The input pair is common-centroid with dummies,
and each matched pair of sources, cascodes and sinks is interdigitated with end dummies. `signoff/ota.toml`
holds the top cell, which is DRC-clean and matches `spice/ota.spice` in LVS. Its row
`loop_phase_margin_drawn` runs `ota_loop` on the flat extraction of the top cell with the bias.

| Cell | Size (µm) | Area (µm²) |
|---|---|---|
| `ota` (top) | 52.6 × 139.0 | 7311 |
| `ota_core` | 45.0 × 73.0 | 3285 |
| `ota_nboost` | 20.8 × 29.8 | 620 |
| `ota_pboost` | 18.7 × 22.4 | 419 |
| `bias` | 54.3 × 60.5 | 3287 |

The stage runs leave out the straps between the leaves. Their capacitance, summed over every capacitor of
each net in `signoff extract signoff/ota.toml`, is small against the leaves' own:

| Net | Top cell (fF) | Leaves alone (fF) |
|---|---|---|
| foldp / foldn | 108.90 / 109.42 | 108.83 / 109.35 |
| sinkp / sinkn | 36.77 / 36.19 | 36.69 / 36.10 |
| pcascp / pcascn | 34.14 / 35.42 | 34.07 / 35.35 |
| ncascp / ncascn | 18.55 / 17.50 | 18.42 / 17.37 |

![The drawn OTA](doc/ota_layout.png)

## Encoder

The encoder registers the six decisions on the rising edge of `clk` and counts them into `code`. The DAC
select is decoded from the decisions ahead of its own six flops, so `up` and `dn` leave the block
straight from flops. `make flow` takes the encoder through the stock OpenROAD flow on sky130hd with the
slow (ss, 1.60 V, 100 °C) and fast (ff, 1.95 V, −40 °C) Liberty corners and no port buffers, and
`flow/timing.tcl` then times the routed block with its extracted parasitics and a 5 % derate (early
0.95, late 1.05). The extraction uses the platform's one set of RC rules at both corners.

The constraints in `flow/encoder.sdc` follow the stage's timing, with the drivers' figures from
`make driver-timing` (the whole stage at ss_hot, deck `flow/driver_timing.sp`):

| Port | Constraint | Origin |
|---|---|---|
| `clk` | 50 ns period, 0.1 ns edges | phases with 100 ps edges |
| `therm` | valid 0.5 ns before `clk`, held until 48 ns after it, 0.252 ns edges (20 to 80 %) | comparators latch when ph1e falls, 2.0 ns before `clk`; t3's edge on a 20 fF route |
| `up`, `dn` | valid 1.685 ns after `clk` | ph2 at 1.5 ns, ph2late 0.298 ns behind it, mid-select NOR 0.113 ns |
| `code` | valid 21.5 ns after `clk` | drives nothing in the stage, and is taken with the residue when ph2 falls |
| `rst_n` | released 36 ns after `clk` | released 10 ns into the cycle in the transistor runs |
| every output | 40.6 fF load | drivers' gates and a 100 µm route, from the charge into `up1` |

The figures below come from `signoff sim signoff/arnstage.toml flow --corner tt`, which ran the flow in
1.8 minutes on one core.

| Figure | Value | Limit |
|---|---|---|
| Worst setup slack, slow and fast corners (ns) | 0.156 | ≥ 0 |
| Worst hold slack, slow and fast corners (ns) | 0.465 | ≥ 0 |
| Routing DRC and antenna violations | 0 | 0 |
| Clock to `up` and `dn` at the slow corner (ns) | 1.529 | |
| Standard-cell area (µm²), 12 flops in a 50 × 50 µm block | 528 | |

The worst setup path runs from the `up[1]` flop to its pin. The transistor runs model the routed delay in
d_cosim: its delay of 1.36 ns and the 0.17 ns that the bridges and the 100 Ω outputs add give 1.534 ns
from `clk` to `up1` in `make driver-timing`, where the later mid select settles 0.153 ns before ph2late
rises at ss_hot. The same deck at ff_cold (`signoff sim` with `--corner ff_cold`) gave 0.066 ns, because
the slow corner's delay is kept at every corner. With this delay the ramp at tt (`signoff sim
signoff/arnstage.toml ramp --corner tt`) gave a residue error of 1.92 mV, a residue peak of 721.6 mV, no
code more than one step from ideal, and a select that changes at the drivers 0.178 ns ahead of ph2late
(`select_margin_ns`). The fast-input run at tt (`sine`) gave 2.20 mV at a fitted lag of 0.209 ns. Neither
has been rerun at the other corners with this delay, and `power` has not been rerun at all.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| The p side's NMOS-cascode booster with its sense and reference inputs swapped | `tests/faults/ota_booster_inputs.patch` | `ota_gain_0p6` (50.7 dB at tt) |
| The straps to the n side's PMOS-cascode booster drawn at the p side's columns | `tests/faults/ota_layout_strap.patch` | LVS of `ota` |
| The encoder's reset word written as the mid code (3) in place of its thermometer word | `tests/faults/encoder_reset_code.patch` | `logic_bench` (18 failures) |
| Both feedback capacitors drawn at half a unit, which nearly doubles the stage gain | `tests/faults/mdac_feedback_half.patch` | `model_agreement` (52.5 mV at tt) |

The logic fault's figure comes from `make logic-bench` on a copy of the tree with the patch applied, after
the DAC select was moved ahead of its own flops.

## Encoder bench

`make logic-bench` runs two Icarus testbenches on `rtl/encoder.sv` and prints `failures` and `unknowns`.
The `logic` bench of `signoff/arnstage.toml` calls the same target, which fails if a compile or a run
fails or a figure is missing.

`benches/logic/encoder_tb.sv` closes the loop through the real-number model with its default parameters.
The model's decisions go into the encoder, and the encoder's up and dn set the model's DAC level. Over
444 cycles the input ramps slowly from −0.78 to +0.78 V and back, then takes 304 random levels. In the
last 64 cycles every 6-bit word is forced into the flops in turn, and before them about one cycle in six
gets a bubble between the model and the encoder (a pair swapped across the transition, or a lone flipped
bit away from it). Reset is held for the first two cycles and asserted twice more, once in ph1 and once
inside ph2. The bench checks:

- code, up and dn at both ph2 edges and 0.1 ns after each reset edge, against the DAC rule applied to the
  word that the flops took, or against mid code (3, no unit selected) from reset until the next clk edge
- the residue at the end of ph2 against 4·vin − (code − 3)·0.8 V within 0.8 mV, on every cycle
- the residue within ±0.8 V on every cycle whose flops took the model's own word outside reset
- that every code and every word was registered, and that bubble, reset and range checks all ran

`benches/logic/encoder_reset_tb.sv` clocks unknown decisions into the encoder, asserts reset between two
edges and counts the output bits that are X or Z 1 ns after the assertion and 1 ns after the next clk
edge, with the decisions still unknown.

| Row | Figure | Limit | Result |
|---|---|---|---|
| `logic_bench` | `logic.failures` | 0 | 0 |
| `logic_reset` | `logic.unknowns` | 0 | 0 |

These results are from `signoff sim signoff/arnstage.toml logic --corner tt` on commit f7f0f5a. We also
ran both benches by hand on ten single edits of the encoder that were not kept. Nine were caught. A
synchronous reset gave 3 failures and 9 unknowns, and a code counted from the unregistered decisions
gave 11 failures and 6 unknowns. The other seven were caught by the bench alone: the reset word as the
number 3, a priority encoder in place of the count, adjacent bits paired for the units, the partner
index off by one, up and dn swapped, dn as a NAND and up from one bit only. The reset word written in
reversed bit order (6'b111000) was not caught, because it gives the same outputs.

## Run time

Each bench runs at the coarsest step that agreed with a finer run of it. The checks were run once, outside
CI, at the corners named.

| Bench | Step | Check |
|---|---|---|
| `settle` | 200 ps | within 0.001 mV of 10 ps at 20 ns, at tt, ss_hot and ff_hot |
| `gain` | 200 ps | within 0.0016 % of 20 ps, at tt (100 ps read within 0.002 % of 10 ps) |
| `power` | 200 ps, reltol 1e-3 | 3.055 against 3.056 mW at 50 ps, and 3.0555 against 3.0549 mW at reltol 1e-4, at tt |
| `ramp` | 400 ps, reltol 1e-3 | every cycle's residue within 0.067 mV of 200 ps, which read within 0.011 mV of 100 ps at reltol 1e-4, at tt |
| `sine` | 200 ps, reltol 1e-3 | within 0.015 mV of 100 ps at reltol 1e-4, at tt |
| `comp` | 50 ps | a 61 mV input span in place of 121 mV gave the same offset, at tt |
| `startup` | 1 ns, reltol 1e-3 | start-up time within one 50 ns cycle and final CM error within 1.6 mV of reltol 1e-4, at tt, −40 and 85 °C |

The clean-clone CI run of commit 506fe81 took 29 minutes on 8 cores and 162 CPU-minutes in all
(user and system time of `.ci/run` and everything it started, from `/usr/bin/time`), within the budget of
200. The table gives the wall time of each bench's runs in it, each run one ngspice process on one core,
read from the run folders. Up to three simulations of other work ran beside it, so these times add up to
more than the CPU time.

| Bench | Runs | Minutes | Longest run (min) |
|---|---|---|---|
| `ramp` | 5 | 69.2 | 14.5 |
| `gain` | 25 | 47.9 | 2.4 |
| `comp` | 30 | 24.6 | 0.9 |
| `startup` | 10 | 18.7 | 2.3 |
| `settle` | 5 | 6.3 | 1.4 |
| `loop` | 5 | 6.0 | 2.1 |
| `ota_dc` | 5 | 6.0 | 2.3 |
| `power` | 1 | 4.6 | 4.6 |
| `sine` | 1 | 3.5 | 3.5 |
| `booster` | 5 | 2.8 | 1.0 |
| `noise` | 5 | 2.6 | 0.6 |
| `cmloop` | 5 | 1.0 | 0.4 |
| All | 102 | 193.3 | |

The planted circuit fault took under two minutes of wall time and `signoff/ota.toml` under half a minute.
At two runs at a time, as on a two-core machine, the run comes to about 85 minutes, an estimate from the
CPU time.

## Status

Every binding transistor row is met at the five corners, with the OTA leaves and bias extracted, and the
drawn top cell meets its own row in `signoff/ota.toml`. Among the corner crossings run outside CI
(`doc/crossings.rst`), `ota_dc` and `booster` find no operating point at ss, −40 °C, 1.62 V with low
resistors and capacitors, which is listed. The whole CI run of 506fe81 took 162 CPU-minutes,
within the budget of 200. The real-number model with its `model` bench (`doc/linearity.rst` for the
long records), the encoder's self-checking bench and reset test, its OpenROAD flow, and the model and
logic faults are in place. The datasheet is not finished. Each open item is a row of `signoff/pending`.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Icarus Verilog 13, Magic, Netgen, the OpenROAD flow scripts under `$FLOW_HOME` (with OpenROAD, Yosys and
KLayout) and the sky130A PDK under `$PDK_ROOT`. Python 3.11 with numpy, scipy, matplotlib and pytest is
installed from `requirements.txt` by the commands below.

| Command | What it does |
|---|---|
| `make ramp` | Main job: builds the encoder, runs the 100-cycle ramp at the typical corner and plots the residue against the input in `doc/ramp_tt.png` |
| `make check` | Tests: pytest on the measurements, then `signoff run` on every configuration in `signoff/` |
| `make layout` | Draws the OTA leaves, the bias and the top cell into `build/layout/` (both commands above run it) |
| `make layout-plot` | Redraws `doc/ota_layout.png` from the built top cell, with KLayout's Python module |
| `make logic-bench` | The encoder's self-checking bench around the model and its reset test, in Icarus |
| `make linearity` | Outside CI: the `model` bench at each corner (`MODEL_CORNERS=tt,ss_hot` for fewer), then an 8192-point spectrum and a 10-bit code-density ramp on the model with each corner's fitted parameters, written to `doc/linearity.rst` |
| `make flow` | The encoder through the stock OpenROAD flow into `build/flow/`, then its routed slack and violations (the `flow` bench) |
| `make driver-timing` | Outside CI: the drivers' delays, the select load and the decision edges that `flow/encoder.sdc` takes, from the whole stage at ss_hot |
| `make crossings` | Outside CI: each block's shortest bench at the crossed corners `ss_cold_low` and `ff_hot_high`, written to `doc/crossings.rst` (`RAMP=1` adds the ramp at two input common modes) |

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that every
failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block or leaf cell, the OTA parent `ota.spice` and the stage parent `arnstage.spice` |
| `layout/` | One Magic Tcl script a drawn cell, and the layout plot |
| `rtl/` | The encoder and its d_cosim wrapper |
| `flow/` | The encoder's OpenROAD configuration, constraints, sign-off timing script and the drivers' timing deck |
| `model/` | The real-number model of the stage and its two Icarus testbenches |
| `benches/` | ngspice decks, one a figure group, shared pieces in `benches/lib/`, and the encoder's testbenches in `benches/logic/` |
| `arnstage/` | Measurements on the records that the decks write, and the ramp plot |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configurations of the stage and of the drawn OTA, the locked limits and the pending list |
| `doc/` | Design review, failure notes and plots |
