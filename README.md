# kerf-tdc

kerf-tdc is a 5-bit flash time-to-digital converter on SKY130 (1.8 V core
devices), the phase detector of a low-power all-digital PLL. A rising edge of
`ref` walks a 32-tap current-starved delay line, a rising edge of `fb` fires 32
StrongARM sense-amplifier flip-flops on the taps, and a bubble-correcting
encoder registers the thermometer as a 5-bit code one `fb` period later. A
ratioed bias mirror starves the line at one of two currents, so the `range` pin
switches the LSB between fine (35 to 70 ps) and coarse (four times fine)
without trim. In coarse mode the mirror's current comes from devices that track
the stage it starves, so the ratio holds over supply and temperature. The line and its mirror are drawn as one unit array, and every
bench simulates them extracted. The 32 samplers, their clock driver, spine and
`vref` are drawn as a second block under the line and signed off in their own
configuration, while the converter's benches still simulate those blocks as
schematics with estimated wires (below). The datasheet, with the electrical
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
revision b8c8e3e, which ended with `SIGNOFF PASS` for `kerf_tdc` and `tdc_line`
and `SIGNOFF OPEN` for `sampler_array`, whose one open row stands in
`signoff/pending`. The line and its bias mirror are simulated from their drawn
layout, extracted by Magic with each device's fingers merged (`make extract`). A
merged device takes the kit's corner shift for its whole width, not for its 0.5
um fingers, so the ss_cold figures are for a line slightly faster than the drawn
one. The samplers, reference, conditioner, clock driver and spine ladder are
schematic, with estimated wire loads in `cells/tdc.spice`. The encoder is the
gate netlist of the stock flow's synthesis, each kit cell extracted by Magic from
the kit's own layout (junction areas and the cell's wiring), with each net's
wire load estimated from a placement in the flow's steps (`make netlist`). The
flow's clock tree of three `clkbuf_2` is not in it. signoff
labels these rows "schematic" because those blocks are; only `tdc_line.lsb_fine`
in `signoff/tdc_line.toml` runs with nothing but the extracted line. The limit
column holds the specification's limit or, for the rows marked project, the
design's own. Rows with samples give the range over fixed-seed mismatch samples
at the corner named, or the mean − 3σ and mean + 3σ where the row is held there.
Rows at the ends give the range over the four supply and temperature ends (1.71
and 1.89 V, -40 and 85 C) of each corner's process. The encoder's rows are
judged once and stand in the tt column.

| Row | Bench figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lsb_fine | `line.lsb_fine_ps` | 35 to 70 ps | 46.5 | 59.5 | 38.0 |
| lsb_fine (`tdc_line`, extracted line alone) | `line.lsb_fine_ps` | 35 to 70 ps | 46.5 | 59.3 | 38.0 |
| range_ratio | `line.range_ratio` | 3.4 to 4.6 | 3.74 | 3.77 | 4.10 |
| full_scale_lsb | `line.full_scale_lsb` | at least 31 | 31 | 31 | 31 |
| full_scale_ns | `line.full_scale_ns` | at least 1.05 ns | 1.44 | 1.84 | 1.18 |
| coarse_line (project) | `line.coarse_line_ns` | at most 8.5 ns | 5.80 | 7.61 | 5.19 |
| spine_skew (project) | `line.spine_skew_ps` | at most 4 ps | 0.8 | 0.7 | 0.9 |
| spine_edge (project) | `line.spine_edge_ps` | at most 60 ps | 44.0 | 47.1 | 41.6 |
| walk_lsb_fine (project), ± 3σ of 30 samples | `walk.lsb_fine_ps` | 35 to 70 ps | 45.5 to 47.7 | 58.3 to 60.6 | 37.0 to 39.1 |
| walk_range_ratio (project), ± 3σ of 30 samples | `walk.range_ratio` | 3.4 to 4.6 | 3.51 to 3.97 | 3.52 to 4.07 | 3.83 to 4.39 |
| walk_coarse_line (project), + 3σ of 30 samples | `walk.coarse_line_ns` | at most 8.5 ns | 6.27 | 8.21 | 5.68 |
| walk_ends_range_ratio (project), four ends | `walk.range_ratio` | 3.4 to 4.6 | 3.74 to 3.94 | 3.57 to 3.78 | 3.93 to 4.17 |
| walk_ends_lsb_fine (project), four ends | `walk.lsb_fine_ps` | 35 to 70 ps | 42.1 to 51.0 | 49.0 to 59.8 | 36.2 to 43.5 |
| walk_ends_coarse_line (project), four ends | `walk.coarse_line_ns` | at most 8.5 ns | 5.31 to 6.57 | 6.13 to 7.56 | 4.78 to 5.93 |
| function_typical, function_corners | `convert.code_errors` | 0 | 0 | 0 | 0 |
| function_mismatch (project), 4 samples | `convert.code_errors` | 0 | 0 in each | | |
| transfer_fine_error | `transfer_fine.max_error_lsb` | at most 1 LSB | 0.56 | 0.73 | 0.50 |
| transfer_fine_monotonic | `transfer_fine.reversals` | 0 | 0 | 0 | 0 |
| code_offset_fine (reported) | `transfer_fine.code_offset_lsb` | none | 4.68 | 4.34 | 4.88 |
| transfer_coarse_error | `transfer_coarse.max_error_lsb` | at most 1 LSB | 0.49 | 0.48 | 0.71 |
| transfer_coarse_monotonic | `transfer_coarse.reversals` | 0 | 0 | 0 | 0 |
| code_offset_coarse (reported) | `transfer_coarse.code_offset_lsb` | none | 0.92 | 0.45 | 1.05 |
| sweep_reversals (project) | `sweep.reversals` | 0 | 0 | 0 | 0 |
| energy, fine, one stop delay near mid-scale, encoder cells extracted with placement wire loads | `energy.energy_pj` | at most 20 pJ, tt | 18.4 | | |
| energy_coarse, coarse, stop delays jumping about the coarse range, encoder cells extracted with placement wire loads | `energy_coarse.energy_pj` | at most 20 pJ, tt | 19.2 | | |
| dnl_fine, 20 samples | `dnl.dnl_max_lsb` | at most 0.5 LSB, tt | 0.15 to 0.43 | | |
| jitter (stretch, estimate) | `jitter.jitter_lsb_rms` | at most 0.2 LSB | 0.010 | 0.010 | 0.013 |
| sampler_resolve (project) | `sampler.resolve_ps` | at most 500 ps | 235 | 389 | 179 |
| sampler_decisions (project) | `decisions.decision_errors` | 0 | 0 | 0 | 0 |
| decisions_ends (project), four ends | `decisions.decision_errors` | 0 | 0 | 0 | 0 |
| sampler_clock_copy (project) | `sampler_clocks.copy_error_ps` | at most 1 ps | 0.57 | 0.63 | 0.60 |
| conditioner_match (project) | `conditioner.delay_mismatch_ps` | -5 to 5 ps | 0.19 | -0.43 | 0.39 |
| conditioner_pins (project) | `conditioner.pin_cap_mismatch_pct` | at most 5% | 0.07 | 0.16 | 0.04 |
| model_agreement (model) | `model.lsb_error_pct` | at most 5% | 0.05 | 0.22 | 0.10 |
| inl_model (stretch, model) | `model.inl_max_lsb` | at most 1 LSB | 0.16 | 0.30 | 0.24 |
| model_dnl (project, model) | `model.dnl_max_lsb` | at most 0.5 LSB | 0.16 | 0.32 | 0.23 |
| encoder_bench | `rtl.failures` | 0 | 0 | | |
| encoder_reset | `rtl.reset_unknowns` | 0 | 0 | | |
| encoder_setup_slack | `flow.setup_slack_ns` | at least 0 | 9.23 | | |
| encoder_hold_slack | `flow.hold_slack_ns` | at least 0 | 0.28 | | |
| encoder_routing | `flow.route_violations` | 0 | 0 | | |

`signoff/tdc_line.toml` also passes DRC (KLayout's deck and Magic's), LVS and
its planted layout fault. Its line and mirror take 18,394 um²
(`doc/plots/tdc_line_layout.png`).

The sampler array (`cells/sampler_array.spice`) is drawn under the line in the
line's x coordinates (`layout/sampler_array.py`, `doc/plots/core_layout.png`):
34 identical sampler slices of 10.2 by 15.6 um (`layout/strongarm_ff.py`, two of
them end dummies), one under each tap, the clock driver at the end beside
sampler 1, the metal4 spine drawn as 32 kit metal resistors, and the `vref`
divider and MIM capacitors at the far end, 16,931 um² in all.
`signoff/sampler_array.toml` passes DRC, LVS and extraction for the slice and
the array, and LVS catches its planted layout fault (one even slice wired as an
odd one). Its row on the extracted array, `array_decisions`, reads 1, 0 and 4
wrong 10 mV decisions at tt, ss_cold and ff_hot, so that configuration ends
`SIGNOFF OPEN` with the row in `signoff/pending`. On the extracted array the
spine's first-to-last skew is 1.2, 1.1 and 1.4 ps and its edge at the last
sampler 45.4, 47.7 and 43.6 ps at tt, ss_cold and ff_hot (`line` bench,
extracted line and array, nominal). The same trial run of every bench on the
extracted array, made before the coarse mirror's repair, misses
`walk_coarse_line`, `sampler_resolve` and `model_dnl` at ss_cold, `energy` at tt
and the fine DNL row at tt under mismatch, so the converter's configuration
keeps the schematic samplers until the slice meets them (`doc/design_notes.rst`,
The converter on the drawn array).

In coarse mode the mirror's current comes from a small tracking network on a
node of its own, whose mix of long and short NMOS and PMOS stacks follows the
stage it starves over process, supply and temperature, and a wide copy of that
node feeds the NMOS diode. The range ratio stays between 3.57 and 4.17 at
the twelve supply and temperature ends of the three process corners (the
`walk_ends_range_ratio` rows above). The front diode feeds only the fine path,
so a switch takes five sixths of its current out in coarse. The standing
current is in the design notes (Coarse energy).

The encoder's ones count is a carry-save tree of full adders, each on
neighbouring bits of one weight and kept whole so that the flow maps it to one
adder cell, so a long move of the code toggles few adders. On the encoder view
above, a coarse conversion takes 19.2 pJ at tt and a fine one 18.4 pJ
(`energy_coarse`, `energy`). The flow buffers none of the encoder's ports and
builds its clock tree of `clkbuf_2`; simulated alone, that tree adds 0.15 pJ a
conversion (design notes, Coarse energy).

The sampler's input pair has its sources at vss and a clocked foot on each
drain that caps that side's current, so a rising tap no longer reads much
earlier than a falling one, and the model's DNL is met at every corner. The
odd and even threshold means are still 21.4 ps apart at ss_cold, 5.9 ps at tt
and 10.4 ps at ff_hot (`model`), against the plan's 3 ps. No row holds that
budget, and it stands in `signoff/pending` with its cause. The dense sweep
(`sweep`) converts 34 fine stop delays 0.24 LSB apart over codes 12 to 21, each
after a long and after a short conversion, and reads no reversal at any
corner.

The model rows run the model on tap delays and sampler offsets that the
`model` bench simulates at each corner (extracted line, nominal), and compare
its mean fine LSB with an idle walk of the whole converter. The encoder rows
come from the `rtl` bench in Icarus and from the `flow` bench, the kit's stock
OpenROAD flow timed at the slow and fast libraries with a 5% derate
(`doc/datasheet.rst`, Encoder). The jitter figure is an estimate from `.noise`,
because ngspice's devices are silent in a transient. It adds each stage's white
current noise over its own switching window, and takes all noise slower than
the walk, flicker included, as common to the whole line, which overstates it.

The crossing runs of `make crossings` on revision 30e61f8 (`doc/crossings.rst`)
meet every row of the blocks' shortest benches at the seven crossing corners
and with the wire capacitance scaled by 0.9 and 1.1. The range ratio's least
value there is 3.48, at sf, 85 C, 1.71 V (nominal), about one σ of its spread
under mismatch above 3.4; no row runs mismatch at sf (design notes, Coarse
current that tracks the stage). They were not run again after the encoder and
front-mirror changes of revisions 7cfc4d1 and b8c8e3e. Every planted fault is
caught: the coarse diode count (`range_ratio` 2.76 to 3.05), the sampler's wide
feet (`model_dnl` 1.01 LSB at ss_cold), the tap labels (LVS) and the encoder's
bubble filter (`rtl`).

The whole of `.ci/run` took 67 min 10 s and 407.0 minutes of CPU (its own
`times` count of every finished child), from a clean clone of revision b8c8e3e
with an empty HOME, on an 8-core KVM guest (AMD EPYC, family 23, 2.0 GHz), with
a run of `convert` at the twelve ends on two cores beside it for about half its
time. That is over the project's budget of 30 minutes and 200 CPU-minutes on 8
cores. Runs of the same benches took 1.7 to 3 times as long as in the CI run of
0e1a91e on the machine of that run (28 min 17 s and 182.7 CPU-minutes, with one
bench fewer). A clean-clone run of revision 7cfc4d1, which differs from b8c8e3e
only in the encoder's flow settings, ended with the same verdicts and the same
figures, except the flow's, in 61 min 36 s and 389.9 CPU-minutes, also with
other simulations beside it. The commits after b8c8e3e change documentation
only. Each bench's share in the run of b8c8e3e, printed by `.ci/run` from the
run folders (`scripts/cpu_table.py`, the wall time of each single-threaded run,
summed), is below. The drawn blocks' configurations run at a lower priority
beside the converter's, so their runs wait for idle cores and their wall times
overstate their CPU time, which is why the sum exceeds the CPU count.

| Bench | Runs | Core-minutes |
|---|---|---|
| dnl (20 samples) | 20 | 92.3 |
| walk (30 samples at 3 corners, and the four ends of each) | 102 | 70.6 |
| decisions in `sampler_array.toml` (lower priority) | 3 | 66.2 |
| sweep | 3 | 59.6 |
| transfer_fine | 3 | 38.9 |
| transfer_coarse | 3 | 36.5 |
| convert (3 corners and 4 samples) | 7 | 26.6 |
| decisions (3 corners, and the four ends of each) | 15 | 25.1 |
| line in `tdc_line.toml` (lower priority) | 3 | 22.8 |
| model | 3 | 22.1 |
| model under the planted sampler fault | 3 | 15.6 |
| conditioner | 3 | 10.7 |
| sampler | 3 | 9.7 |
| sampler_clocks | 3 | 6.1 |
| line | 3 | 5.8 |
| energy_coarse | 1 | 5.6 |
| energy | 1 | 4.9 |
| flow (OpenROAD, one core) | 1 | 4.2 |
| line under the planted coarse-unit fault | 3 | 4.0 |
| rtl, and rtl under the planted encoder fault | 2 | 0.3 |
| jitter (`.noise`) | 3 | 0.1 |
| all runs | 188 | 528.0 |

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
| `make layout` | draws the line and mirror, the sampler slice and the sampler array into `build/gds/` |
| `make extract` | extracts the three drawn cells with Magic through `signoff extract` and merges each device's fingers into `build/extracted/CELL_nf.spice`, with the spine's resistor bodies joined to the spine (`extract-line` and `extract-array` do one block each) |
| `make layout-plot` | redraws `doc/plots/core_layout.png`, the array under the line |
| `make crossings` | runs the blocks' shortest benches at the crossing corners of `crossings/kerf_tdc.toml`, outside CI, and writes `doc/crossings.rst` |
| `make sweep` | runs the dense sweep of fine stop delays (`sweep`) at ss_cold into `build/sweep`, outside CI |
| `make sweep-converter` | runs the same sweep on the whole converter, through its conditioner and encoder, at ss_cold into `build/sweep_converter` (about 28 minutes of one core) |
| `make tables` | writes the device and delay tables to `build/tables/` and redraws the plots in `doc/plots/` |
| `make plots` | redraws the datasheet's plots in `doc/plots/` from the last `signoff run` of `signoff/kerf_tdc.toml` (`scripts/plots.py`) |

`.venv/bin/python layout/tdc_line.py --png` redraws `doc/plots/tdc_line_layout.png`,
and `layout/strongarm_ff.py --png` the slice's `doc/plots/strongarm_ff_layout.png`.
Every Python package named by the specification (numpy, scipy, pytest, gdstk)
is served, so none was substituted; matplotlib draws the plots.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `tdc.spice` is the level above with the estimated wire loads of the blocks that stay schematic |
| `layout/` | the drawing scripts of the line and mirror, the sampler slice and the sampler array, and the finger merge and resistor-body join of their extractions |
| `rtl/` | the encoder in SystemVerilog |
| `benches/` | ngspice decks, one a bench of `signoff/kerf_tdc.toml`, the decks of the `model` bench, and the encoder's Icarus bench (`benches/rtl/`) |
| `kerf/` | measurement code that the benches' post scripts call, and the converter's model (`model.py`) with its bench (`model_bench.py`) |
| `scripts/` | device and delay tables, encoder netlist and its wire loads, CPU table, crossing table, datasheet plots |
| `flow/` | the encoder's stock OpenROAD flow: settings, constraints and the script of the `flow` bench |
| `signoff/` | sign-off configurations (`kerf_tdc.toml`, kind models; `tdc_line.toml` and `sampler_array.toml`, kind analog), locked limits and the pending list |
| `crossings/` | the crossing corners and the whole-converter sweep, kept out of `signoff/` so that CI does not run them |
| `tests/` | pytest tests and their cases, planted faults |
| `doc/` | datasheet, design review, design notes, crossing runs and plots |
