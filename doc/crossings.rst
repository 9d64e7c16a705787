Crossing runs
=============

We run each block's shortest bench once, outside CI, at the corners that cross the
specification's ranges: slow and hot, fast and cold, fast and hot at low supply, the
skewed processes, and typical transistors with the passives at either end. The walk runs
without mismatch here. Every figure below is from the schematic samplers and conditioner,
with the line as the models configuration simulates it, from ``make crossings`` on revision 30e61f8.

This file is written by ``scripts/crossings.py`` from the runs' own tables.

ss_hot (ss, 1.71 V, 85 C, R and C high)
---------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 3.5692
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 59.836
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 7.5572
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 351.77
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.1394
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.011947
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 59.836
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.5692
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 7.1385
     - met on the schematic

ff_cold (ff, 1.89 V, -40 C, R and C low)
----------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 4.1712
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 36.201
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 5.934
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 169.72
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.2468
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.041399
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 36.201
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.96
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 4.7803
     - met on the schematic

ff_hot_low (ff, 1.71 V, 85 C, R and C low)
------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 4.1712
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 36.201
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 5.934
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 207.59
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.3714
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.15142
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 43.534
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.9301
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.7109
     - met on the schematic

sf (sf, 1.80 V, 27 C)
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 3.4831
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 43.712
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 6.6655
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 229.29
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1579
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.025084
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 47.596
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.4857
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.5756
     - met on the schematic

fs (fs, 1.80 V, 27 C)
---------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 4.2748
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 41.26
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 6.883
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 263.52
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.2993
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.028863
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.122
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 4.0559
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 6.2334
     - met on the schematic

tt_rc_high (tt, 1.80 V, 27 C, R and C high)
-------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 3.7406
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 42.144
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 6.5767
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 235.53
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1916
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.066166
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.529
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7372
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.802
     - met on the schematic

tt_rc_low (tt, 1.80 V, 27 C, R and C low)
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Value
     - Status
   * - Range ratio of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 3.4, at most 4.6
     - 3.7403
     - met on the schematic
   * - Fine LSB of the line and mirror at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at least 35, at most 70 ps
     - 42.143
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating at -40 and 85 C and 1.71 and 1.89 V, nominal
     - at most 8.5 ns
     - 6.5748
     - met on the schematic
   * - Sampler resolves 10 mV after its clock edge
     - at most 500 ps
     - 234.87
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps at both supply and temperature ends of each corner
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - 0.1916
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.066166
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.528
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7378
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.8004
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
     - 45 (met)
     - 46.529 (met)
     - 48.052 (met)
   * - Coarse LSB of the line and mirror, nominal, against the 231 ps budget
     - at most 231 ps
     - 167.99 (met)
     - 173.77 (met)
     - 179.73 (met)
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7331 (met)
     - 3.7347 (met)
     - 3.7403 (met)
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.6069 (met)
     - 5.8005 (met)
     - 5.995 (met)
   * - Spread of the 32 sampler clocks along the spine
     - at most 4 ps
     - 0.8 (met)
     - 0.8 (met)
     - 0.9 (met)
   * - Slowest 10-90% sampler clock edge on the spine
     - at most 60 ps
     - 43.6 (met)
     - 44 (met)
     - 44.3 (met)
