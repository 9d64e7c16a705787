Design review
=============

The plan was reviewed before design work by reading and hand calculation, with
no simulation. Every finding below held for the plan and changed it. The last
column names the test or run that now covers it.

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
     - ``tests/rtl`` clearing cases, ``kerf.encoder`` tests, conversion 1 of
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
     - ``tests/rtl`` latency case, ``convert`` and ``transfer_*`` at every
       corner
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
       the register clock pin, with the clock tree propagated.
     - ``flow`` (not built yet, listed in ``signoff/pending``)
