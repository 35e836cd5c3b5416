# hunker_tick

hunker_tick is an integer-N all-digital PLL IP for SKY130 at 1.8 V ±5% and -40 to 125 °C. It multiplies a 62.5 MHz reference by N = 14 to 18 and drives the clock root of a chip-to-chip serializer at 875 MHz to 1.125 GHz (1.0 GHz at N = 16), with a loop bandwidth of 3 MHz. A first-order delta-sigma loop around a replica of the TDC line measures the TDC step as a fraction of the reference period, so the normalisation of the loop filter follows process and temperature.

```
 ref_clk ──┬──────────────────────────────► TDC: 32-stage line, sense flops, 16-stage centring line with dither
           │                                   ▲                               tdc_word[31:0]
           │   div_clk ◄── divider: four TSPC 2/3 cells, ratios 8 to 31 ◄──┐          ▼
           │                                                                │   logic on ref_clk: TDC decode,
           │   bias_ref ──► DCO: 3-stage starved ring, 5-bit MIM bank,     │   slip rule, dither, normalised
           │                10-bit fine DAC, two restore stages ────────────┼── PI filter (rtl/)
           │                         ▲ band[4:0] fine[9:0]                  └──► clk_buffer ──► clk_out (serializer)
           └──► characterizer: Johnson counter, replica line, charge pump, C_int, comparator ──► chr_bit
```

## Results

Every figure below comes from a simulation of the schematic (hand-written transistor netlists, no layout yet). "signoff sim" runs are `signoff sim signoff/hunker_tick.toml BENCH --corner CORNER`; the block guides in `doc/blocks/` hold the full tables. Limits are the specification's.

| Row of the specification (limit) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| band_low_edge, lowest frequency of the band set (≤ 875 MHz) | 529.0 | 422.9 | 665.3 | dco bench |
| band_high_edge, highest frequency of the band set (≥ 1125 MHz) | 2031.4 | 1618.4 | 2529.3 | dco bench |
| band_overlap, least overlap of neighbouring bands (≥ 10%) | 91.3 | 86.4 | 94.7 | dco bench |
| line_match, replica against TDC line, worst of 24 mismatch samples (≤ 4%) | 1.02 | 1.19 | 0.92 | lines bench with `--samples 24` |
| dsm_reading, delta-sigma reading of 32 stages against the direct delay (≤ 5%) | 0.12 | 1.29 | 0.31 | characterizer bench, 16 frames a reading |
| divider_margin, highest input frequency at every ratio 14 to 18 (≥ 1.3 GHz) | 2.73 | 2.08 | 3.48 | divider bench |
| lock_typical and lock_corners, reference cycles in lock at the end (≥ 32) | 34 | 35 | no figure (no operating point) | loop bench |
| power, supply power in lock at 1.0 GHz (≤ 20 mW, at tt) | 6.62 mW | (5.73 mW) | not judged | loop bench |
| clock_duty, duty at the serializer clock root (45% to 55%) | 49.96 | 48.32 | no figure | loop bench |

The loop bench runs the whole IP on transistors (bias, DCO with its fine DAC, restore stages and clock buffer, divider, TDC and characterizer) with the loop logic from `rtl/` in ngspice's d_cosim, at 1.0 GHz and N = 16, from preset codes with a 300 ps phase error. It runs 46 reference cycles. At tt and ss_hot the loop settles within 7 cycles and holds lock to the end. At ff_cold the loop deck finds no operating point, so the loop rows of that corner stay open. The rows of the loop model (bandwidth, fallback phase margin, fine headroom, jitter, model agreement), of the logic bench and of the logic flow are not built yet.

![Lock transient at tt, loop bench, schematic](doc/img/lock_tt.png)

The rows not met yet, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up and use

On a fresh machine with the tools listed below, two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Creates the Python environment and runs the main job, the closed loop on transistors at the typical corner (about 35 minutes of one core) |
| `make test` | Creates the Python environment, runs the pytest suite and then `signoff run signoff/hunker_tick.toml` whole; it fails unless signoff's last line is SIGNOFF PASS or SIGNOFF OPEN |

`.ci/run` installs what it uses (apt and pip packages) and calls `make test`, logging its wall time. On a clean clone with 8 cores the whole run took 47 minutes and ended SIGNOFF OPEN, with the loop bench at tt and ss_hot as the longest jobs (about 31 minutes of one core each).

Other targets run single benches or longer sweeps whose results are recorded in the block guides (see `make help`).

## Sign-off

The project is judged by `signoff` (read `signoff help`), a tool the project needs on PATH. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, so the IP is not signed off yet. The configuration is `signoff/hunker_tick.toml`, and the specification's limits are copied unchanged into `signoff/hunker_tick.limits.toml`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE d_cosim | every bench, one thread a run |
| Icarus Verilog 13 | the loop logic inside the transistor loop, and the logic testbench |
| sky130A PDK under `$PDK_ROOT` | device models and standard cells |
| signoff | the sign-off |
| Python 3.11 with the packages in `requirements.txt` | bench scripts, post-processing and tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, hand-written subcircuits with the reason for each size |
| `rtl/` | synthesisable SystemVerilog of the loop logic |
| `benches/` | ngspice decks and the loop bench script; `benches/dev/` holds development decks that CI does not run |
| `hunker_tick/` | bench drivers and measurement code |
| `tests/` | pytest known-answer tests and their cases |
| `doc/` | block guides, design failures, the design review table and the plots |
| `signoff/` | sign-off configuration, locked limits and the pending list |
