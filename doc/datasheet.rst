kerf-tdc datasheet
==================

kerf-tdc is a 5-bit flash time-to-digital converter for SKY130 1.8 V core
devices. It measures the time from a rising edge of ``ref`` to a rising edge
of ``fb`` and is meant as the phase detector of a low-power all-digital PLL.
The ``range`` pin selects a fine LSB of 38 to 60 ps or a coarse LSB of about
four times that, without trim. Both settings come from one ratioed bias mirror
built of the same unit transistor as the line. In coarse mode its current
comes from a small tracking network on a node of its own, copied into the
mirror, so the coarse LSB follows the stage it starves and the ratio holds
over supply and temperature.

::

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

A rising ``ref`` sends an edge down the current-starved line, one LSB a tap.
The rising ``fb`` fires the 32 samplers through a clock driver and a metal4
spine, and each compares its tap with ``vref`` (vdd/2) and holds its
decision. The encoder filters bubbles with a
majority of three, counts the ones and registers the result on the next rising
``fb``.

Sources of the figures
----------------------

Each figure below names its bench. Unless stated otherwise it comes from the
``signoff run signoff/kerf_tdc.toml`` of ``.ci/run`` on a clean clone of
revision b8c8e3e, which ended ``SIGNOFF PASS``, with the line and bias mirror
simulated from their drawn layout (Magic extraction, fingers merged by ``make
extract``), the encoder as the gate netlist of the stock flow's synthesis,
each kit cell extracted from the kit's layout and each net's wire load
estimated from a placement (``make netlist``; the flow's clock tree of three
``clkbuf_2`` is not in it), and every other block as schematic with estimated
wire loads. A merged device takes the kit's corner shift for its whole width,
not for its 0.5 um fingers, so the ss_cold figures are for a line slightly
faster than the drawn one. Figures marked *model* come from ``kerf/model.py``
fed by block simulations of the same run. Minimum and maximum are taken over
the corners below, and typical is tt. Where a row has mismatch samples, σ is
given for the samples named.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.89 V
     - 85 C
     - low

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Pin
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V, -40 to 85 C
   * - ``ref``
     - input
     - reference clock, 50 MHz, duty 45 to 55%; its rising edge is the start edge
   * - ``fb``
     - input
     - feedback clock, 50 MHz, duty 45 to 55%; its rising edge is the stop edge
   * - ``range``
     - input
     - 0 selects the fine LSB, 1 the coarse LSB
   * - ``ibias``
     - input
     - 20 uA sunk into the pin; the pin sits at 0.63 to 0.74 V
   * - ``rst_n``
     - input
     - asynchronous active-low reset of the output register
   * - ``code[4:0]``
     - output
     - binary code of the previous conversion, registered on the rising ``fb``
   * - ``over``
     - output
     - registered overflow, set when the edge has passed all 32 taps

Transfer function and timing
----------------------------

The code of a conversion is ``floor(Δt / LSB) + offset``, where Δt is the time
from the rising ``ref`` to the rising ``fb``. The offset comes from the stop
clock's insertion delay, the sampler aperture and the conditioner mismatch. It
is fixed at each corner and is given in the table below. A stop edge earlier
than ``-offset`` LSB reads code 0, and one past the last tap reads code 31 with
``over`` set, so the input range is ``-offset`` to ``31 - offset`` LSB.

``code`` and ``over`` change only on a rising ``fb``, and then show the
conversion taken at the previous rising ``fb`` (a latency of one period).
``rst_n`` low clears both at once, without a clock.

A falling ``ref`` clears the line before the next start edge. A stop edge that
lands while the line clears finds the first taps reset and the last still
set. The encoder reads that pattern (filtered bit 1 clear, bit 32 set) as an
early stop, code 0 with ``over`` clear, so the characteristic wraps at the fall
of ``ref`` rather than running backwards.

Range change
------------

``range`` may change at most once every 100 ns. Conversions in the first 80 ns
after a change are not valid, because the mirror's ``vbn`` and ``vbp`` need
that long to settle within 1 mV. The ``line`` bench steps ``range`` both ways
and prints the error left 80 ns after each change.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench figure
     - Min
     - Typ
     - Max
     - σ under mismatch
     - Unit
   * - Fine LSB
     - ``line.lsb_fine_ps``
     - 38.0
     - 46.5
     - 59.5
     - 0.65 to 0.91% (``walk``)
     - ps
   * - Coarse LSB
     - ``line.lsb_coarse_ps``
     - 156.0
     - 173.8
     - 224.6
     - 2.6 to 2.9% (``walk``)
     - ps
   * - Range ratio, coarse to fine
     - ``line.range_ratio``
     - 3.74
     - 3.74
     - 4.10
     - 2.1 to 2.4% (``walk``)
     - 
   * - Fine full scale, 31 LSB
     - ``line.full_scale_ns``
     - 1.18
     - 1.44
     - 1.84
     - 
     - ns
   * - Coarse line, 34 stages, samplers evaluating
     - ``line.coarse_line_ns``
     - 5.19
     - 5.80
     - 7.61
     - 2.4 to 2.8% (``walk``)
     - ns
   * - Code offset, fine
     - ``transfer_fine.code_offset_lsb``
     - 4.34
     - 4.68
     - 4.88
     - 
     - LSB
   * - Code offset, coarse
     - ``transfer_coarse.code_offset_lsb``
     - 0.45
     - 0.92
     - 1.05
     - 
     - LSB
   * - Largest transfer error, fine, 16 points
     - ``transfer_fine.max_error_lsb``
     - 0.50
     - 0.56
     - 0.73
     - 
     - LSB
   * - Largest transfer error, coarse, 16 points
     - ``transfer_coarse.max_error_lsb``
     - 0.48
     - 0.49
     - 0.71
     - 
     - LSB
   * - Code reversals, both ranges
     - ``transfer_*.reversals``
     - 0
     - 0
     - 0
     - 
     - 
   * - Fine DNL, tap delays and sampler offsets on transistors, tt
     - ``dnl.dnl_max_lsb``
     - 0.15
     - 0.28 (mean)
     - 0.43
     - 0.074 over 20 samples
     - LSB
   * - Fine DNL, model
     - ``model.dnl_max_lsb``
     - 0.16
     - 0.16
     - 0.32
     - 
     - LSB
   * - Fine INL, model, end-point
     - ``model.inl_max_lsb``
     - 0.16
     - 0.16
     - 0.30
     - 
     - LSB
   * - Model LSB against the whole converter
     - ``model.lsb_error_pct``
     - 0.05
     - 0.05
     - 0.22
     - 
     - %
   * - Energy per fine conversion, 50 MHz, tt, one stop delay near mid-scale
     - ``energy.energy_pj``
     - 
     - 18.4
     - 
     - 
     - pJ
   * - Energy per coarse conversion, 50 MHz, tt, stop delays jumping about the
       coarse range
     - ``energy_coarse.energy_pj``
     - 
     - 19.2
     - 
     - 
     - pJ
   * - Jitter at tap 32, estimate
     - ``jitter.jitter_lsb_rms``
     - 0.0098
     - 0.0102
     - 0.0134
     - 
     - LSB rms
   * - Sampler resolve time, 10 mV
     - ``sampler.resolve_ps``
     - 179
     - 235
     - 389
     - 
     - ps
   * - Sampler clock to output, rail input
     - ``sampler.clk_to_q_ps``
     - 122
     - 148
     - 192
     - 
     - ps
   * - Sampler input capacitance, evaluating / reset
     - ``sampler.input_cap_eval_ff``, ``input_cap_reset_ff``
     - 1.44 / 1.43
     - 1.48 / 1.48
     - 1.53 / 1.52
     - 
     - fF
   * - Spine delay, driver input to sampler clock
     - ``line.spine_delay_ps``
     - 206
     - 243
     - 298
     - 
     - ps
   * - Bias error 80 ns after a range change, ``vbn`` / ``vbp``
     - ``line.vbn_settle_mv``, ``vbp_settle_mv``
     - 0.158 / 0.393
     - 0.183 / 0.477
     - 0.183 / 0.477
     - 
     - mV
   * - ``ibias`` pin voltage
     - ``line.ibias_pin_v``
     - 0.63
     - 0.68
     - 0.74
     - 
     - V

Notes on the table:

- The line and mirror rows come from the extracted layout, the sampler rows
  from the sampler's schematic, and the whole-converter rows (``transfer_*``,
  ``energy``, ``energy_coarse``) from the extracted line with every other
  block as schematic.
- The σ column is taken over the 30 fixed-seed mismatch samples of the
  ``walk`` bench at each corner, and gives the least and greatest of the
  three corners. The ``dnl`` row runs 20 samples at tt only.
- The model rows are nominal, with no mismatch. The model takes its tap
  delays and sampler offsets from the ``model`` bench's own block runs at each
  corner, with each sampler clocked by a copy of the driver and spine at its
  own place along the spine.
- The sampler's odd and even threshold means (rising and falling taps) are
  19.9 and 25.7 ps ahead of their taps at tt, 48.1 and 27.1 ps at ss_cold and
  12.3 and 22.7 ps at ff_hot (``model``), so fine codes still alternate a
  little wide and narrow. The model's DNL is at most 0.31 LSB.

Supply and temperature
----------------------

The ``walk`` bench runs the line and mirror, with the samplers as their tap
loads, at 1.71 and 1.89 V and at -40 and 85 C for each process corner
(nominal). Over those twelve ends the fine LSB is 36.2 to 59.8 ps, the range
ratio 3.57 to 4.17 and the coarse line at most 7.56 ns. The ``decisions`` bench
finds every sampler decision right at the same twelve ends, and the dense
sweep (``sweep``) converts 34 fine stop delays 0.24 LSB apart over codes 12 to
21, each after a long and a short conversion, with no reversal at any corner.

Outside CI, on revision 7cfc4d1, ``convert`` reads every conversion right at
all twelve ends, through its changes from coarse to fine and back (``signoff
sim`` with ``--at``, extracted line, nominal). On revision 30e61f8, before the
encoder and front-mirror changes, ``transfer_fine`` at the eight ends of ss and
ff read a largest error of 0.47 to 0.66 LSB with no reversal; it was not run
again.

Energy and jitter
-----------------

The energy of one fine conversion at 50 MHz is 18.4 pJ at tt (``energy``, six
conversions at one stop delay of 0.8 ns, near mid-scale, after two settling
cycles), or 0.92 mW. One coarse conversion takes 19.2 pJ at tt
(``energy_coarse``, seven conversions whose stop delays jump about the coarse
range from -0.1 to 5.0 ns, as in frequency acquisition, after two settling
cycles). Both benches count all supply current and the 20 uA bias at vdd. The
line and mirror at rest draw 290 uA at tt in fine and 235 uA in coarse, the
pin's 20 uA included (design notes, extracted line), about 10.4 and 8.5 pJ a
conversion. The rest follows the code: the samplers and the encoder switch on
every code that a conversion moves, so the coarse figure grows with the size
of the moves. The ``energy_coarse`` deck with stop delays of 2.5, 0.4, 5.5, 1.2,
6.4, 3.3 and -0.2 ns, two of them past full scale, reads 18.8 pJ a conversion
(run outside CI).

ngspice's devices make no noise in a transient, so the jitter is an estimate
from ``.noise`` (``jitter``): each stage's white current noise is integrated
over its own switching window, and all noise slower than the walk, flicker
included, is taken as common to the whole line. The estimate at tap 32 is
0.010 LSB rms at tt and at most 0.013 LSB rms over the corners, against the
specification's stretch limit of 0.2 LSB.

Layout of the line
------------------

The delay line and its bias mirror are drawn as one array of identical
0.5/0.15 um unit transistors, 18,394 um² in all (``layout/tdc_line.py``,
``make layout``). The 34 delay cells are identical slices at one pitch, the
mirror's diodes, copies and tracking devices sit in common-centroid groups
with dummies, and the taps leave on one side at one pitch. ``signoff run
signoff/tdc_line.toml`` passes DRC, LVS and its planted layout fault on it, and
gives a fine LSB of 46.5, 59.3 and 38.0 ps at tt, ss_cold and ff_hot on the
extracted line alone.

.. image:: plots/tdc_line_layout.png

Layout of the sampler array
---------------------------

The 32 samplers, their clock driver and spine and the ``vref`` divider with
its decoupling are drawn as one block under the line, in the line's x
coordinates (``layout/sampler_array.py``). Each sampler is one slice of 10.2
by 15.6 um (``layout/strongarm_ff.py``), drawn once and repeated in one
orientation, with its centre under its tap, so every tap wire is the same
short run of metal 2 and metal 3. Odd and even samplers differ only in the
metal 3 jog that takes the tap to the positive or the negative input. A dummy
slice stands at each end. The input pair is drawn as two 0.55 um fingers a
device in A B B A order, and the latch halves as mirror images about the
slice centre.

The clock driver sits beside sampler 1 and feeds a metal 4 spine, 2 um wide
and 331 um long, drawn as 32 kit metal resistors so that its extraction
carries the spine's resistance. The ``vref`` track runs on metal 4 beside the
spine with a vss shield between them, and the divider and its two MIM
capacitors stand beyond the last dummy. The block takes 16,931 um².

``signoff run signoff/sampler_array.toml`` passes DRC, LVS and extraction for
the slice and the array, and LVS catches its planted layout fault. On the
extracted array the spine's first-to-last skew is 1.2, 1.1 and 1.4 ps and the
edge at the last sampler 45.4, 47.7 and 43.6 ps at tt, ss_cold and ff_hot
(``line`` bench, extracted line and array, nominal), against 4 and 60 ps. The array's own row still misses: 1, 0 and 4 of its eight 10 mV
decisions read wrong at tt, ss_cold and ff_hot (extracted, nominal). The
figures of this datasheet come from the converter with the samplers, driver,
spine and ``vref`` as schematics with estimated wires, because on the
extracted array the slice still misses the coarse line, resolve and DNL rows
at ss_cold, the energy row at tt and the fine DNL row at tt under mismatch, in
trial runs made before the coarse mirror's repair (``signoff/pending``).

.. image:: plots/core_layout.png

Encoder
-------

The encoder is ``rtl/tdc_encoder.sv``: a majority-of-three bubble filter over
the 32 sampler outputs (a set sampler is assumed below tap 1 and a clear one
above tap 32), the ones count of filtered bits 1 to 31, ``over`` from filtered
bit 32, the clearing rule above, and an output register with an asynchronous
reset. The ``rtl`` bench checks it in Icarus against a reference model over
every clean thermometer, every single bubble, every double bubble two or more
taps apart, every clearing pattern and 1,000 fixed-seed random words, each
through the register's one-period latency. It reads 0 failures and 0 unknown
output bits during and after reset.

The ones count is a carry-save tree of 26 full adders. Each takes neighbouring
bits of one weight, so every level stays a thermometer and a long move of the
code toggles few adders, and each is a module that synthesis keeps whole, so the
flow maps it to one ``fa_1`` cell.

The ``flow`` bench takes the encoder through the kit's stock OpenROAD flow for
sky130_fd_sc_hd to a routed layout, timed at the kit's slow (ss, 1.60 V,
-40 C) and fast (ff, 1.95 V, 100 C) libraries with a 5% derate and the clock
tree propagated. The kit has no library at 1.71 V or 1.89 V, so these are the
nearest views outside the specified range. The sampler outputs arrive 0.327 ns
after the stop edge at the earliest (``line.spine_delay_ps`` to the nearest
sampler plus ``sampler.clk_to_q_ps`` at ff_hot) and 0.709 ns at the latest
(``sampler.clock_delay_ps`` to the farthest sampler plus
``sampler.resolve_ps`` at ss_cold), and these are the input delays of
``flow/constraint.sdc``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Core area
     - 2,455 um²
   * - Standard cells (without fill and taps)
     - 73
   * - Setup slack, worst of both libraries
     - 9.23 ns
   * - Hold slack, worst of both libraries
     - 0.28 ns
   * - Detailed-route violations
     - 0

In the whole converter the encoder is simulated as the gate netlist of the
flow's synthesis step, each kit cell as Magic extracts it from the kit's layout,
with each net's wire load estimated from a placement in the flow's steps (``make
netlist``). The clock tree that the flow adds later, three ``clkbuf_2``, is not
simulated. Simulated alone through the ``energy_coarse`` codes, the placed
netlist takes 0.15 pJ a conversion more than the synthesized one. The flow
buffers none of the encoder's ports, because the samplers and the converter's
pins sit beside it. ``convert`` reads ``code`` and ``over``
3 ns after each register edge and finds every conversion right at the three
corners and under 4 mismatch samples at tt.

Plots
-----

The transfer curves come from the ``transfer_fine`` and ``transfer_coarse``
benches (whole converter, extracted line). The ideal line of each corner is
Δt / LSB plus that corner's offset, with the LSB of the bench's idle walk.

.. image:: plots/transfer_fine.png

.. image:: plots/transfer_coarse.png

The fine LSB and the range ratio at each corner, from ``line`` (nominal) and
from the 30 mismatch samples of ``walk``, both on the extracted line:

.. image:: plots/lsb_corners.png

DNL and INL by code from the model at the three corners, from each corner's
``model`` run (``model.txt``), redrawn by ``kerf/model.py``:

.. image:: plots/model_dnl.png

``make plots`` draws these four from the last ``signoff run`` of
``signoff/kerf_tdc.toml`` (``scripts/plots.py``), and ``layout/tdc_line.py
--png`` draws the layout.

Limits of this revision
-----------------------

Every row of ``signoff/kerf_tdc.toml`` and ``signoff/tdc_line.toml`` is met,
and both end ``SIGNOFF PASS``. Design targets missed with no row to hold them:

- The sampler's odd and even threshold means are 21.4 ps apart at ss_cold,
  5.9 ps at tt and 10.4 ps at ff_hot against 3 ps (``model``, nominal). The clocked feet
  that cap each side's current balance the split over the corners but cannot
  follow the input pair's strength from ss_cold to ff_hot. It is listed in
  ``signoff/pending``.
- The energy at tt is 18.4 pJ a fine conversion and 19.2 pJ a coarse one
  against the plan's 16 pJ budget. The specification's 20 pJ is met in both
  ranges. The encoder's clock tree, which the simulated netlist leaves out,
  adds about 0.15 pJ.
