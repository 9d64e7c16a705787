# kerf-tdc

kerf-tdc is a 5-bit flash time-to-digital converter on SKY130 (1.8 V core
devices), the phase detector of a low-power all-digital PLL. A rising edge of
`ref` walks a 32-tap current-starved delay line, a rising edge of `fb` fires 32
StrongARM sense-amplifier flip-flops on the taps, and a bubble-correcting
encoder registers the thermometer as a 5-bit code one `fb` period later. A
ratioed bias mirror starves the line at one of two currents, so the `range` pin
switches the LSB between fine (35 to 70 ps) and coarse (four times fine)
without trim. The line and its mirror are drawn as one unit array, and every
bench simulates them extracted. The datasheet, with the electrical
characteristics, timing and plots, is `doc/datasheet.rst`.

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

Every figure below comes from the `signoff run` of `.ci/run` on a clean clone of
this revision. The line and its bias mirror are simulated from their drawn
layout, extracted by Magic with each device's fingers merged (`make extract`).
The samplers, reference, conditioner, clock driver and encoder are schematic,
with estimated wire loads in `cells/tdc.spice`. signoff labels these rows
"schematic" because those blocks are; only `tdc_line.lsb_fine` in
`signoff/tdc_line.toml` runs with nothing but the extracted line. The limit
column holds the specification's limit or, for the rows marked project, the
design's own. Rows with samples give the range over fixed-seed mismatch samples
at the corner named, or the mean − 3σ and mean + 3σ where the row is held there.
The encoder's rows are judged once and stand in the tt column.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lsb_fine | `line.lsb_fine_ps` | 35 to 70 ps | 46.5 | 59.6 | 38.0 |
| lsb_fine (`tdc_line`, extracted line alone) | `line.lsb_fine_ps` | 35 to 70 ps | 46.6 | 59.4 | 38.0 |
| range_ratio | `line.range_ratio` | 3.4 to 4.6 | 3.70 | 3.83 | 3.94 |
| full_scale_lsb | `line.full_scale_lsb` | at least 31 | 31 | 31 | 31 |
| full_scale_ns | `line.full_scale_ns` | at least 1.05 ns | 1.44 | 1.85 | 1.18 |
| coarse_line (project) | `line.coarse_line_ns` | at most 8.5 ns | 5.91 | 7.88 | 5.14 |
| walk_lsb_fine (project), ± 3σ of 10 samples | `walk.lsb_fine_ps` | 35 to 70 ps | 45.5 to 47.6 | 58.3 to 60.7 | 36.9 to 39.1 |
| walk_range_ratio (project), ± 3σ of 10 samples | `walk.range_ratio` | 3.4 to 4.6 | 3.41 to 3.98 | 3.50 to 4.16 | 3.60 to 4.25 |
| walk_coarse_line (project), + 3σ of 10 samples | `walk.coarse_line_ns` | at most 8.5 ns | 6.32 | 8.49 | 5.50 |
| function_typical, function_corners | `convert.code_errors` | 0 | 0 | 0 | 0 |
| function_mismatch (project), 4 samples | `convert.code_errors` | 0 | 0 in each | | |
| transfer_fine_error | `transfer_fine.max_error_lsb` | at most 1 LSB | 0.49 | 0.91 | 0.55 |
| transfer_fine_monotonic | `transfer_fine.reversals` | 0 | 0 | 0 | 0 |
| code_offset_fine (reported) | `transfer_fine.code_offset_lsb` | none | 3.66 | 3.48 | 3.86 |
| transfer_coarse_error | `transfer_coarse.max_error_lsb` | at most 1 LSB | 0.53 | 0.47 | 0.47 |
| transfer_coarse_monotonic | `transfer_coarse.reversals` | 0 | 0 | 0 | 0 |
| code_offset_coarse (reported) | `transfer_coarse.code_offset_lsb` | none | 0.70 | 0.21 | 0.74 |
| energy | `energy.energy_pj` | at most 20 pJ, tt | 17.6 | | |
| dnl_fine, 20 samples | `dnl.dnl_max_lsb` | at most 0.5 LSB, tt | 0.19 to 0.44 | | |
| jitter (stretch, estimate) | `jitter.jitter_lsb_rms` | at most 0.2 LSB | 0.010 | 0.010 | 0.013 |
| sampler_resolve (project) | `sampler.resolve_ps` | at most 500 ps | 252 | 454 | 185 |
| sampler_decisions (project) | `decisions.decision_errors` | 0 | 0 | 0 | 0 |
| conditioner_match (project) | `conditioner.delay_mismatch_ps` | -5 to 5 ps | -0.51 | 0.38 | -0.94 |
| conditioner_pins (project) | `conditioner.pin_cap_mismatch_pct` | at most 5% | 0.07 | 0.15 | 0.04 |
| model_agreement (model) | `model.lsb_error_pct` | at most 5% | 0.02 | 0.21 | 0.06 |
| inl_model (stretch, model) | `model.inl_max_lsb` | at most 1 LSB | 0.13 | 0.88 | 0.04 |
| model_dnl (project, model) | `model.dnl_max_lsb` | at most 0.5 LSB | 0.15 | **0.86, missed** | 0.04 |
| encoder_bench | `rtl.failures` | 0 | 0 | | |
| encoder_reset | `rtl.reset_unknowns` | 0 | 0 | | |
| encoder_setup_slack | `flow.setup_slack_ns` | at least 0 | 5.31 | | |
| encoder_hold_slack | `flow.hold_slack_ns` | at least 0 | 0.33 | | |
| encoder_routing | `flow.route_violations` | 0 | 0 | | |

`signoff/tdc_line.toml` also passes DRC (KLayout's deck and Magic's), LVS and
its planted layout fault, and ends with `SIGNOFF PASS`. Its line is 16,354 um²
(`doc/plots/tdc_line_layout.png`).

The 16 transfer points visit both parities and phases across the whole code.
Their error is quantization alone where `floor_misfit_lsb` is 0, as in fine
mode at tt and coarse mode at ss_cold and ff_hot. In fine mode at ss_cold no
single offset explains the codes by 0.50 LSB, which brings that error to
0.91 LSB. The model bench shows why: at ss_cold the samplers of rising taps
fire 54 ps earlier against their taps than those of falling taps, so fine codes
alternate wide and narrow, and the model's DNL reads 0.86 LSB against the
design's 0.5. Three attempts on the sampler are in `doc/design_notes.rst`; the
row stays in `signoff/pending`.

The model rows run the model on tap delays and sampler offsets that the
`model` bench simulates at each corner (extracted line, nominal), and compare
its mean fine LSB with an idle walk of the whole converter. The encoder rows
come from the `rtl` bench in Icarus and from the `flow` bench, the kit's stock
OpenROAD flow timed at the slow and fast libraries with a 5% derate
(`doc/datasheet.rst`, Encoder). The jitter
figure is an estimate from `.noise`, because ngspice's devices are silent in a
transient. It adds each stage's white current noise over its own switching
window, and takes all noise slower than the walk, flicker included, as common to
the whole line, which overstates it.

The crossing runs of `make crossings` (`doc/crossings.rst`) miss three rows: the
walk's range ratio at ss, 1.71 V, 85 C (2.98) and at ff, 1.89 V, -40 C (5.03),
and four 10 mV sampler decisions at ff, 1.89 V, -40 C. They stand in
`signoff/pending` with their causes, as does the planted sampler fault on the
model's DNL row, which signoff cannot judge while that row misses at ss_cold
(under the fault the model reads 1.01, 0.92 and 0.61 LSB at tt, ss_cold and
ff_hot). The other three planted faults (the coarse diode count, the tap labels
and the encoder's bubble filter) are caught.

The whole of `.ci/run` took 18 min 42 s on this 8-core machine and 109.1
minutes of CPU (its own `times` count of every finished child), from a clean
clone of revision 4311673 with an empty HOME, and ended with `SIGNOFF OPEN` for
`kerf_tdc` and `SIGNOFF PASS` for `tdc_line`. The commit after it changes
documentation only. Each bench's share, printed by `.ci/run` from the run
folders (`scripts/cpu_table.py`, the wall time of each single-threaded run,
summed):

| Bench | Runs | Core-minutes |
|---|---|---|
| convert (3 corners and 4 samples) | 7 | 20.9 |
| transfer_fine | 3 | 19.5 |
| transfer_coarse | 3 | 18.9 |
| dnl (20 samples) | 20 | 18.2 |
| walk (10 samples at 3 corners) | 30 | 7.0 |
| model | 3 | 5.6 |
| model under the planted sampler fault | 3 | 5.3 |
| sampler | 3 | 3.3 |
| energy | 1 | 3.0 |
| flow (OpenROAD, one core) | 1 | 1.5 |
| line in `tdc_line.toml` | 3 | 1.1 |
| line | 3 | 1.0 |
| line under the planted coarse-unit fault | 3 | 1.0 |
| conditioner | 3 | 0.3 |
| decisions | 3 | 0.2 |
| rtl, and rtl under the planted encoder fault | 2 | 0.2 |
| jitter (`.noise`) | 3 | 0.0 |
| all runs | 94 | 107.1 |

## Use

The project needs the `signoff` command, ngspice, Magic, Netgen, Yosys (with
`read_slang`), Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`FLOW_HOME`, and the SKY130 kit under `PDK_ROOT`, as on the `chip` machines.
`signoff` is the project's sign-off: only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Set up, then run the main job, the `convert` bench at the typical corner on the
extracted line:

```
make setup convert
```

Run the tests (pytest, the encoder's Icarus bench, the encoder netlist, the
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
| `make sweep` | runs the dense sweep of fine stop delays (`sweep`) at ss_cold into `build/sweep`, outside CI |
| `make sweep-converter` | runs the same sweep on the whole converter, through its conditioner and encoder, at ss_cold into `build/sweep_converter` (about 28 minutes of one core) |
| `make tables` | writes the device and delay tables to `build/tables/` and redraws the plots in `doc/plots/` |
| `make plots` | redraws the datasheet's plots in `doc/plots/` from the last `signoff run` of `signoff/kerf_tdc.toml` (`scripts/plots.py`) |

`.venv/bin/python layout/tdc_line.py --png` redraws `doc/plots/tdc_line_layout.png`.
Every Python package named by the specification (numpy, scipy, pytest, gdstk)
is served, so none was substituted; matplotlib draws the plots.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `tdc.spice` is the level above with the estimated wire loads of the blocks that stay schematic |
| `layout/` | the line and mirror's drawing script and the finger merge of its extraction |
| `rtl/` | the encoder in SystemVerilog |
| `benches/` | ngspice decks, one a bench of `signoff/kerf_tdc.toml`, the decks of the `model` bench, and the encoder's Icarus bench (`benches/rtl/`) |
| `kerf/` | measurement code that the benches' post scripts call, and the converter's model (`model.py`) with its bench (`model_bench.py`) |
| `scripts/` | device and delay tables, encoder netlist, CPU table, crossing table, datasheet plots |
| `flow/` | the encoder's stock OpenROAD flow: settings, constraints and the script of the `flow` bench |
| `signoff/` | sign-off configurations (`kerf_tdc.toml`, kind models; `tdc_line.toml`, kind analog), locked limits and the pending list |
| `crossings/` | the crossing corners, kept out of `signoff/` so that CI does not run them |
| `tests/` | pytest tests and their cases, planted faults |
| `doc/` | datasheet, design review, design notes, crossing runs and plots |
