Crossing runs
=============

We run each block's shortest bench once, outside CI, at the corners that cross the
specification's ranges: slow and hot, fast and cold, fast and hot at low supply, the
skewed processes, and typical transistors with the passives at either end. The walk runs
without mismatch here. Every figure below is from the schematic samplers and conditioner,
with the line as the models configuration simulates it, from ``make crossings`` on revision 772135c.

This file is written by ``scripts/crossings.py`` from the runs' own tables.

ss_hot (ss, 1.71 V, 85 C, R and C high)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 394.58
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.1401
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.011947
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 59.839
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 2.9757
     - missed on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 6.0723
     - met on the schematic

ff_cold (ff, 1.89 V, -40 C, R and C low)
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 177.64
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.2462
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.041399
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 36.192
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 5.0296
     - missed on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 6.2367
     - met on the schematic

ff_hot_low (ff, 1.71 V, 85 C, R and C low)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 215.32
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.3716
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.15114
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 43.488
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.6789
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.4818
     - met on the schematic

sf (sf, 1.80 V, 27 C)
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 238.08
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1584
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.024561
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 47.554
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.9803
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 6.5014
     - met on the schematic

fs (fs, 1.80 V, 27 C)
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 297.21
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.295
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.028863
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.151
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.4653
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.4392
     - met on the schematic

tt_rc_high (tt, 1.80 V, 27 C, R and C high)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 245.82
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1925
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.0662
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.549
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7026
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.8917
     - met on the schematic

tt_rc_low (tt, 1.80 V, 27 C, R and C low)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 247.83
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1925
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.0662
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.545
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7029
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.8919
     - met on the schematic

Wire capacitance (tt, 1.80 V, 27 C)
-----------------------------------

The kit gives Magic no interconnect corners, so we assume that every wire capacitance can
be 10% below or above its extracted or estimated value. ``crossings/wires.toml`` runs the
``line`` and ``walk`` benches at tt on copies of the cells, benches and extracted line in
which every capacitor of the extracted line, every estimated ``cw_`` wire load and the
spine's capacitance are scaled together. The 1.00 copy checks that the copies reproduce
the nominal design.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Wire C × 0.90
     - Wire C × 1.00
     - Wire C × 1.10
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 45.007 (met)
     - 46.549 (met)
     - 48.079 (met)
   * - Coarse LSB of the line and mirror, nominal, against the 231 ps budget
     - at most 231 ps
     - 166.59 (met)
     - 172.35 (met)
     - 178.23 (met)
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7014 (met)
     - 3.7026 (met)
     - 3.707 (met)
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.7022 (met)
     - 5.892 (met)
     - 6.0802 (met)
   * - Spread of the 32 sampler clocks along the spine
     - at most 4 ps
     - 0.7 (met)
     - 0.7 (met)
     - 0.8 (met)
   * - Slowest 10-90% sampler clock edge on the spine
     - at most 60 ps
     - 44.8 (met)
     - 45.1 (met)
     - 45.5 (met)
