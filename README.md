# kerf-tdc

kerf-tdc is a 5-bit flash time-to-digital converter on SKY130 (1.8 V core
devices), the phase detector of a low-power all-digital PLL. A rising edge of
`ref` walks a 32-tap current-starved delay line, a rising edge of `fb` fires 32
StrongARM samplers on the taps, and a bubble-correcting encoder registers the
thermometer as a 5-bit code one `fb` period later. A ratioed bias mirror starves
the line at one of two currents, so the `range` pin switches the LSB between
fine (35 to 70 ps) and coarse (four times fine) without trim.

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

RESULTS_TABLE

## Use

The project needs the `signoff` command, ngspice, Yosys (with `read_slang`),
Icarus Verilog, OpenROAD and the SKY130 kit under `PDK_ROOT`, as on the `chip`
machines. `signoff` is the project's sign-off: only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`.

Set up, then run the main job, the `convert` bench at the typical corner:

```
make setup convert
```

Run the tests (pytest, the encoder's Icarus test, the encoder netlist and the
whole `signoff run`, then the pending list):

```
make check
```

`make tables` writes the device and delay tables to `build/tables/` and
redraws the plots in `doc/plots/`. Every Python package named by the
specification (numpy, scipy, pytest, gdstk) is served, so none was substituted;
matplotlib draws the plots.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `tdc.spice` is the level above with its estimated wire loads |
| `rtl/` | the encoder in SystemVerilog |
| `benches/` | ngspice decks, one a bench of `signoff/kerf_tdc.toml` |
| `kerf/` | measurement code that the benches' post scripts call |
| `scripts/` | device and delay tables, encoder netlist |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, the encoder's Icarus test |
| `doc/` | design review, design notes and plots |
