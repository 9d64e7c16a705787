# kerf-tdc

kerf-tdc is a 5-bit flash time-to-digital converter on SKY130 (1.8 V core
devices), the phase detector of a low-power all-digital PLL. A rising edge of
`ref` walks a 32-tap current-starved delay line, a rising edge of `fb` fires 32
StrongARM sense-amplifier flip-flops on the taps, and a bubble-correcting
encoder registers the thermometer as a 5-bit code one `fb` period later. A
ratioed bias mirror starves the line at one of two currents, so the `range` pin
switches the LSB between fine (35 to 70 ps) and coarse (four times fine)
without trim. The line and its mirror are drawn as one unit array, and every
bench simulates them extracted.

```
            +-------------------+  start   +---------------------------------+
 ref ------>|                   |--------->| dummy | 32 starved cells | dummy |
            | edge conditioner  |          +---------------------------------+
 fb  ------>|  (matched chains) |  stop        | d1 ... d32      ^ vbn, vbp
            +-------------------+----+         v                 |
                    |                |   +-----------------+  +-------------+
                    |  clock driver  +-->| 32 StrongARM    |  | ratioed     |<-- ibias
                    |  (sclk spine)      | samplers vs vref|  | bias mirror |<-- range
                    |                    +-----------------+  +-------------+
                    |                          | q1 ... q32
                    |                    +-----------------+
                    +------------------->| encoder (RTL)   |--> code[4:0], over
                         register clock  +-----------------+<-- rst_n
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 1.71 to 1.89 V, -40 to 85 C |
| `ref` | input | reference clock, 50 MHz; its rising edge starts the line |
| `fb` | input | feedback clock, 50 MHz; its rising edge samples the taps |
| `range` | input | 0 fine, 1 coarse; conversions in the first 80 ns after a change are not valid |
| `ibias` | input | 20 uA sunk into the pin |
| `rst_n` | input | asynchronous active-low reset of the output register |
| `code[4:0]` | output | code of the previous conversion, registered on the rising edge of `fb` |
| `over` | output | registered overflow, set when the edge has passed all 32 taps |

## Results

Every figure below is from the schematic, with estimated wire loads and no
extraction, from the `signoff run` of `.ci/run` on this revision of the design
(the same figures as `signoff sim` of each bench and corner). The limit column holds the specification's limit or, for the rows
marked project, the design's own.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lsb_fine | `line.lsb_fine_ps` | 35 to 70 ps | 47.0 | 54.9 | 43.3 |
| range_ratio | `line.range_ratio` | 3.4 to 4.6 | 3.90 | 4.14 | 4.09 |
| full_scale_lsb | `line.full_scale_lsb` | at least 31 | 31 | 31 | 31 |
| full_scale_ns | `line.full_scale_ns` | at least 1.05 ns | 1.46 | 1.70 | 1.34 |
| coarse_line (project) | `line.coarse_line_ns` | at most 8.5 ns | 6.17 | 7.71 | 5.88 |
| function_typical, function_corners | `convert.code_errors` | 0 | 0 | 0 | 0 |
| transfer_fine_error | `transfer_fine.max_error_lsb` | at most 1 LSB | 0.52 | 0.52 | 0.47 |
| transfer_fine_monotonic | `transfer_fine.reversals` | 0 | 0 | 0 | 0 |
| code_offset_fine (reported) | `transfer_fine.code_offset_lsb` | none | 4.51 | 4.68 | 4.24 |
| transfer_coarse_error | `transfer_coarse.max_error_lsb` | at most 1 LSB | 0.47 | 0.47 | 0.48 |
| transfer_coarse_monotonic | `transfer_coarse.reversals` | 0 | 0 | 0 | 0 |
| code_offset_coarse (reported) | `transfer_coarse.code_offset_lsb` | none | 0.54 | 0.39 | 0.34 |
| energy | `energy.energy_pj` | at most 20 pJ, tt | 9.83 | | |
| dnl_fine | `dnl.dnl_max_lsb`, 20 mismatch samples | at most 0.5 LSB, tt | 3.21 (missed) | | |
| jitter (stretch, estimate) | `jitter.jitter_lsb_rms` | at most 0.2 LSB | 0.097 | 0.094 | 0.086 |
| sampler_resolve (project) | `sampler.resolve_ps` | at most 500 ps | 341 | 439 | 270 |
| sampler_decisions (project) | `decisions.decision_errors` | 0 | 0 | 0 | 0 |
| conditioner_match (project) | `conditioner.delay_mismatch_ps` | -5 to 5 ps | -0.51 | 0.38 | -0.94 |
| conditioner_pins (project) | `conditioner.pin_cap_mismatch_pct` | at most 5% | 0.07 | 0.15 | 0.04 |

`dnl_fine` is missed: the tap delays alone give at most 0.07 LSB of DNL over the
20 samples, but the samplers' thresholds spread by tens of picoseconds under
mismatch (`doc/design_notes.rst`). The jitter figure is an estimate from
`.noise`, because ngspice's devices are silent in a transient. It adds each
stage's white current noise over its own switching window, and takes all noise
slower than the walk, flicker included, as common to the whole line, which
overstates it.

One `transfer_fine` run at tt took 11.8 minutes of one core (`signoff sim`,
this revision), so that bench may take 24 minutes; `transfer_coarse`, which
runs longer at ss_cold, may take 30. The whole of `.ci/run` took 26 minutes on
this 8-core machine (181 minutes of CPU), from a clean clone with an empty
HOME, and ended with `SIGNOFF OPEN`.

The model, the encoder's bench around its reference model and the OpenROAD flow
are not built yet, so `model_agreement` and the five encoder rows stand in
`signoff/pending`, with everything else that is not met or not built.

## Use

The project needs the `signoff` command, ngspice, Magic, Netgen, Yosys (with
`read_slang`), Icarus Verilog, OpenROAD and the SKY130 kit under `PDK_ROOT`, as
on the `chip` machines. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Set up, then run the main job, the `convert` bench at the typical corner on the
extracted line:

```
make setup convert
```

Run the tests (pytest, the encoder's Icarus test, the encoder netlist, the
drawn line and its extraction, and `signoff run` on every configuration in
`signoff/`, then the pending list):

```
make check
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the line and mirror into `build/gds/tdc_line.gds` |
| `make extract` | extracts the drawn line with Magic through `signoff extract` and merges each device's fingers into `build/extracted/tdc_line_nf.spice`, the netlist that both configurations simulate |
| `make crossings` | runs the blocks' shortest benches at the crossing corners of `crossings/kerf_tdc.toml`, outside CI, and writes `doc/crossings.rst` |
| `make tables` | writes the device and delay tables to `build/tables/` and redraws the plots in `doc/plots/` |

`.venv/bin/python layout/tdc_line.py --png` redraws `doc/plots/tdc_line_layout.png`.
Every Python package named by the specification (numpy, scipy, pytest, gdstk)
is served, so none was substituted; matplotlib draws the plots.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `tdc.spice` is the level above with the estimated wire loads of the blocks that stay schematic |
| `layout/` | the line and mirror's drawing script and the finger merge of its extraction |
| `rtl/` | the encoder in SystemVerilog |
| `benches/` | ngspice decks, one a bench of `signoff/kerf_tdc.toml` |
| `kerf/` | measurement code that the benches' post scripts call |
| `scripts/` | device and delay tables, encoder netlist, CPU table, crossing table |
| `signoff/` | sign-off configurations (`kerf_tdc.toml`, kind models; `tdc_line.toml`, kind analog), locked limits and the pending list |
| `crossings/` | the crossing corners, kept out of `signoff/` so that CI does not run them |
| `tests/` | pytest tests and their cases, the encoder's Icarus test, planted faults |
| `doc/` | design review, design notes, crossing runs and plots |
