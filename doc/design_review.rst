Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
no simulation. Every finding below held for the plan and changed it. The last
column names the test or run that now covers it. Rows 11 to 15 come from a
second review of the plan, revised with the figures of the first schematic, and
rows R1 to R7 from a review of that schematic against its own runs. Rows R8
and R9 come from the model's runs at every corner. Rows 16 to 21 come from a
review of the drawn line, the model and the encoder flow, and rows 22 to 26
from a review of the spine and bench repairs that followed. Rows R10 and R11
come from coarse-mode energy runs.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stop edge during the clearing walk of the falling ``ref`` edge reads
       0...0 1...1 and gave 31 − k with ``over`` set, so the coarse
       characteristic ran backwards over a third of the period.
     - high
     - The encoder reads filtered bit 1 clear with bit 32 set as early: code 0,
       ``over`` clear. The characteristic wraps at the fall of ``ref``.
     - ``rtl`` clearing cases, ``kerf.encoder`` tests, conversion 1 of
       ``convert`` (stop 3.4 ns ahead of ``ref``)
   * - 2
     - Stop delays spread over 0 to 31 LSB put the top points past code 31 once
       the code offset is added, so the transfer error failed by construction.
     - high
     - The transfer benches place their 16 points between the measured 0-to-1
       and 30-to-31 transitions, 0.5 LSB inside, and ``fb`` may lead ``ref``.
     - ``transfer_fine``, ``transfer_coarse``
   * - 3
     - Evaluating samplers load the taps that switch after the stop edge, so the
       tap spacing seen in a conversion is 7 to 9% above the one that sets the
       codes.
     - high
     - Every reference LSB comes from a walk with the samplers idle.
     - period 0 of ``transfer_*``, ``line``, ``dnl``
   * - 4
     - 130 uA into 8 fF gives about 74 ps, not 50, once the intrinsic share is
       fixed, and at ss_cold the inverter limits the fine mode, so the ratio
       falls to about 3.2.
     - high
     - The delay model ``t0 + C (vdd/2) / I`` is stated, the delay table is
       taken with a starved input at every corner, the starved part is kept at
       60% or more of the fine delay, and the inverter carries twice the
       starving current at ss_cold.
     - ``make tables``, ``line`` at every corner
   * - 5
     - The coarse line did not clear within the 9 ns low time of ``ref`` at 55%
       duty, so a large stop delay followed by a small one read stale taps.
     - high
     - Coarse LSB at most 240 ps, and the 34-stage coarse delay with the
       samplers evaluating held to 8.5 ns by a project row.
     - ``line`` (``coarse_line_ns``), the large-then-small pair in
       ``transfer_coarse``, ``convert``
   * - 6
     - The ones count takes about 9 ns at ss_cold but the register was clocked
       7.7 ns after the samplers, on the fall of ``fb``.
     - high
     - The output register takes the next rising ``stop`` edge (one period of
       latency), from the conditioner ahead of the sampler clock driver.
     - ``rtl`` latency checks of every case, ``flow`` setup slack at the
       slow corner, ``convert`` and ``transfer_*`` at every corner
   * - 7
     - The bias did not settle to 1% in 40 ns, 1% of ``vbn`` is about 2 LSB at
       code 31, and only one direction of a range change was run.
     - medium
     - 1 mV on ``vbn`` and ``vbp`` within 80 ns, conversions in the first 80 ns
       after a change not valid, decoupling sized against each diode's 1/gm,
       and ``convert`` changes coarse to fine to coarse.
     - ``convert``
   * - 8
     - Sampler kickback pulls every tap at the stop edge, so rising taps read
       late and falling taps early, an odd/even DNL that idle samplers hide.
     - medium
     - Sampler thresholds are searched on a live starved tap, so the DNL
       includes aperture and kickback.
     - ``dnl`` (``offset_odd_ps``, ``offset_even_ps``)
   * - 9
     - About 160 whole-circuit conversions and the other jobs came to about 40
       minutes of CI on 8 cores.
     - medium
     - ``convert`` cut to six conversions with idle settling, circuit faults
       aimed at ``line``, CI budget 45 minutes on 8 cores.
     - CI log of each landing
   * - 10
     - The encoder's only registers are its outputs, so its hold slack depends
       on an input delay that was never set. A routed clock tree later than
       the new sampler decisions lets the register take the new conversion.
     - medium
     - The flow sets minimum and maximum input delays from the simulated
       stop-to-sampler-output delay at the fast and slow corners, relative to
       the stop edge at the encoder's clock port, so the encoder's own tree,
       propagated, delays only its register.
     - ``flow`` (``hold_slack_ns`` 0.33 ns, ``setup_slack_ns`` 5.31 ns, worst of
       the slow and fast libraries with a 5% derate and the routed tree)
   * - 11
     - The range ratio had no mismatch budget, yet a walk row holds it at
       ± 3σ. With the 25 coarse diode units in weak inversion its σ was near
       6%, so ± 18% failed 3.4 to 4.6 at every corner.
     - high
     - Budgets for the σ of the coarse LSB (4%) and of the ratio (3%), and a
       mirror sized against the ratio.
     - ``walk`` rows at the mean ± 3σ, 10 samples at every corner
   * - 12
     - A fine-LSB σ of 4% cannot come from 2 to 9 unit diodes at 20 uA,
       because more units push them into weak inversion.
     - high
     - A front mirror multiplies ``ibias``, so the unit diodes run at the
       line's current density with more units. Settling stays 1 mV in 80 ns.
     - ``walk`` rows, ``line`` (``vbn_settle_mv``, ``vbp_settle_mv``),
       ``energy``
   * - 13
     - Ten mismatch samples at three corners, rerun by circuit faults aimed at
       walk rows, took about 70 CPU-minutes more than the 200 allowed.
     - high
     - Circuit faults aim at ``line`` rows, each walk sample starts from its
       operating point, and CI prints a table of each bench's core-minutes.
     - CI log of each landing (``scripts/cpu_table.py``)
   * - 14
     - The 240 ps coarse ceiling is an idle figure, while the 8.5 ns row has
       the samplers evaluating, so a part 2σ slow at ss_cold reached 9.1 to
       9.5 ns.
     - medium
     - Coarse ceiling 231 ps, and the walk's coarse line held to 8.5 ns at the
       mean + 3σ at every corner.
     - ``walk`` (``coarse_line_ns``), ``line``
   * - 15
     - The delay model ``t0 + C (vdd/2) / I`` gives a range ratio of 5 to 5.8
       with 12.5 units, against 3.9 to 4.1 on transistors.
     - medium
     - The model is fitted to the delay tables for each range and corner.
     - ``make tables``
   * - R1
     - The sampler was a double-tail latch, not a StrongARM, and its sampling
       instant spread 7 to 10 ps rms within a mismatch sample, so ``dnl`` read
       0.40 to 3.21 LSB.
     - high
     - A StrongARM sense amplifier with an SR output latch, its tail clocked
       from the spine with no local inverter.
     - ``dnl`` (20 samples), ``sampler``, ``decisions``
   * - R2
     - A threshold that never flipped inside its search bracket was returned
       as the bracket's end, each sampler's clock came from a ``buf_2``, not
       an edge like the spine's, and the taps had no history before the start.
     - high
     - A threshold within one search step of either end fails the run, each
       sampler clock has the spine's edge, and each tap sits at its starting
       rail before the start edge.
     - ``dnl``, ``tests/test_dnl*.py``
   * - R3
     - The fine LSB spread by σ 7.5% and the range ratio by 7.4% over 20
       samples at tt, set by the 2-unit diode and the weakly inverted coarse
       units.
     - high
     - The mirror was rebuilt against the budgets of rows 11 and 12.
     - ``walk`` rows, ``line``
   * - R4
     - No bench ran the whole converter under mismatch.
     - medium
     - A project row holds ``convert.code_errors`` to 0 over 4 fixed-seed
       samples at tt.
     - ``convert`` (``function_mismatch``)
   * - R5
     - The 16 transfer points stepped by 1.93 LSB, so they fell on codes of
       one parity at a slowly drifting phase, and an odd/even or slow error
       hid in the fixed offset.
     - medium
     - One point in each of 16 equal strata between the two transitions, at
       the base-2 van der Corput fraction of its index, so both parities and
       phases over the whole code are visited. The post script also prints
       ``floor_misfit_lsb``, the spread of thresholds that no single offset
       explains.
     - ``transfer_fine``, ``transfer_coarse``, ``tests/test_linearity.py``
   * - R6
     - Icarus 13.0 returned 1 from ``$isunknown({code, over})`` for known
       values, so the reset test could fail or pass by accident.
     - medium
     - Each output bit is tested alone.
     - ``rtl`` (``reset_unknowns``)
   * - R7
     - The first landing's CI took up to 182 CPU-minutes, near a 2-core
       machine's 120 minutes of wall time.
     - medium
     - CI prints its wall and CPU time and each bench's core-minutes, held to
       200 CPU-minutes.
     - ``.ci/run`` log
   * - R8
     - At ss_cold the samplers of rising (odd) taps fire 102 ps ahead of their
       taps and those of falling taps 48 ps, so fine codes alternate 0.18 and
       1.82 LSB wide (model DNL 0.86 LSB). ``dnl_fine`` runs at tt only and
       cannot see it; it gave the 0.91 LSB fine transfer error at ss_cold.
     - high
     - The input pair's sources sit at vss, and clocked feet on its drains
       cap each side's current (design notes, Sampler). ``model`` gives a DNL
       of 0.30, 0.15 and 0.25 LSB at ss_cold, tt and ff_hot (CI run). The odd
       and even means are still 21 ps apart at ss_cold and 10.5 ps at ff_hot,
       against the 3 ps budget, listed in ``signoff/pending``.
     - ``model`` (``model_dnl`` at every corner)
   * - R9
     - The ``dnl`` bench's search bracket reaches 100 ps ahead of each tap,
       and the odd thresholds sit 102 ps ahead at ss_cold, so a bench at
       other corners would stop on its bracket.
     - medium
     - The ``model`` bench shares the deck and searches 250 ps ahead to 50 ps
       behind; a threshold in the last step at either end still fails.
     - ``model`` at every corner
   * - R10
     - A coarse conversion took 37.4 pJ at tt against 20 pJ, because the
       tracking devices burned a standing current.
     - high
     - Tracking at 13 uA on its own node, copied into the NMOS diode.
     - ``energy_coarse``
   * - R11
     - With the encoder's kit cells extracted and wire loads added, a coarse
       conversion took 20.3 pJ at tt.
     - medium
     - Adders on neighbouring bits, each kept whole; front diode mostly off
       in coarse; no port buffers, a small clock tree.
     - ``energy_coarse``
   * - 16
     - The sampler clock spine was one lumped 32 fF node, while the drawn pitch
       puts the 32 samplers over about 330 um. An end-fed spine could skew the
       first and last sampler by 3 to 11 ps and bow the INL, and no bench could
       see it.
     - high
     - The spine is a metal4 RC ladder with one node a sampler
       (``cells/clock_spine.spice``), included by every bench that clocks a
       sampler. ``line`` prints its skew and its edge at the farthest sampler.
     - ``line`` (``spine_skew``, ``spine_edge`` at every corner)
   * - 17
     - The ``dnl`` and ``model`` benches clocked each sampler from a ramp
       fitted to the spine at tt and used it at every corner.
     - high
     - Each sampler's clock is a copy of the driver's last stages with the
       spine's Elmore delay to that sampler ahead of it
       (``benches/sampler_clock.inc``), so it follows the corner.
     - ``sampler_clocks`` (``sampler_clock_copy``)
   * - 18
     - ``decisions`` hung 8 samplers on the clock driver, and ``conditioner``
       loaded ``start`` with the old delay cell and ``sclk`` with no samplers.
     - medium
     - All 32 samplers hang on the spine in ``decisions``, and ``conditioner``
       carries the real front dummy, cell 1, driver, spine and samplers.
     - ``decisions`` (``sampler_decisions``, ``decisions_ends``),
       ``conditioner``
   * - 19
     - The range ratio was a balance of process against temperature. The fine
       LSB follows the unstarved inverter while the coarse LSB followed the
       bench current, so ss, 1.71 V, 85 C read 2.98 and ff, 1.89 V, -40 C read
       5.03.
     - high
     - In coarse, tracking devices with their gates at the rails set the
       current of a node of their own, and a wide PMOS copy of that node feeds
       the NMOS diode. The ratio reads 3.57 to 4.17 over the twelve supply
       and temperature ends (``walk``, nominal, CI run). The walk's mismatch
       rows run 30 samples.
     - ``walk`` (``walk_ends_*`` with ``at``, ``walk_*`` at 30 samples)
   * - 20
     - Wire capacitance had no corner, although about a quarter of the tap load
       is wire.
     - medium
     - A crossing run scales every extracted and estimated wire capacitance by
       0.9 and 1.1, an assumption stated as one because the kit gives Magic no
       interconnect corners.
     - ``make crossings`` (``doc/crossings.rst``)
   * - 21
     - At ss_cold a rising tap's sampler read 0 inside a wide code after some
       conversion histories, a reversal that the transfer bench's 16 points
       could not find.
     - high
     - A dense sweep converts 34 stop delays 0.24 LSB apart over mid-scale,
       each after a long and a short conversion, and counts reversals. The
       whole-converter version runs outside CI.
     - ``sweep`` (``sweep_reversals`` at every corner), ``make sweep-
       converter``
   * - 22
     - The ``conditioner`` bench's output register drove ``q1`` to ``q5``, the
       nets of samplers 1 to 5, so two outputs fought on ``q2`` and ``q4``.
     - medium
     - The register outputs have their own nets.
     - ``conditioner`` at every corner and at ff, 1.89 V, -40 C (``make
       crossings``)
   * - 23
     - ``sampler`` clocked its samplers through the old lumped 32 fF, so
       ``resolve_ps`` and ``clk_to_q_ps`` were judged on a spine the chip does
       not have.
     - medium
     - The bench carries the spine ladder with its 32 samplers, those under
       test at the far end, each timed at its own clock node.
     - ``sampler`` (``sampler_resolve``)
   * - 24
     - The encoder's input delays came from a spine delay of 167.7 and 240.6
       ps, about 55 ps optimistic after the ladder, and the README and
       datasheet showed old figures.
     - medium
     - The input delays come again from ``line`` and ``sampler`` (0.327 and
       0.709 ns), the flow was rerun, and the documents were measured again.
     - ``flow``, README, datasheet
   * - 25
     - The sampler's odd and even split at ss_cold is a direction effect: an
       NMOS pair sees a rising input about 50 ps sooner than a falling one,
       whatever its slope, and ``model_dnl`` read 0.86 LSB.
     - high
     - The input pair's sources sit at vss and clocked feet on its drains cap
       each side's current. ``model_dnl`` reads 0.30, 0.15 and 0.25 LSB at
       ss_cold, tt and ff_hot. The odd and even means are still 21 ps apart at
       ss_cold against the 3 ps budget, listed in ``signoff/pending``.
     - ``model`` (``model_dnl``), planted fault ``sampler_feet_wide``
   * - 26
     - The rows to come would take CI past 30 minutes, while the transfer
       benches cost about 8 core-minutes a corner.
     - medium
     - KLU in the whole-converter harness, ``walk``, ``dnl`` and ``sweep``, the
       same points and samples. CI prints each bench's core-minutes.
     - ``.ci/run`` log, README
