Crossing runs
=============

We run each block's shortest bench once, outside CI, at the corners that cross the
specification's ranges: slow and hot, fast and cold, fast and hot at low supply, the
skewed processes, and typical transistors with the passives at either end. The walk runs
without mismatch here. Every figure below is from the schematic samplers and conditioner,
with the line as the models configuration simulates it, from ``make crossings`` on revision 1e7c69b.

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
     - 399.72
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.6382
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.01154
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 59.839
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 2.9753
     - missed on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 6.072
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
     - 179.76
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 4
     - missed on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.5548
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.039859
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
     - 219.94
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.9411
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.15048
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 43.488
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.6795
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.4794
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
     - 239.45
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.4893
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.025327
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 47.554
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.9802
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
     - 301.08
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.4912
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.029167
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
     - 5.4411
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
     - 250.84
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.511
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.066336
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.549
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7027
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.8925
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
     - 252.75
     - met on the schematic
   * - Sampler decisions on rail and 10 mV taps, each after a decision the other way
     - at most 0
     - 0
     - met on the schematic
   * - Stop chain delay less start chain delay, with their loads
     - at least -5, at most 5 ps
     - -0.511
     - met on the schematic
   * - Pin capacitance mismatch of ref and fb
     - at most 5 %
     - 0.066336
     - met on the schematic
   * - Fine LSB of the line and mirror, nominal
     - at least 35, at most 70 ps
     - 46.549
     - met on the schematic
   * - Range ratio of the line and mirror, nominal
     - at least 3.4, at most 4.6
     - 3.7036
     - met on the schematic
   * - 34-stage coarse line with the samplers evaluating, nominal
     - at most 8.5 ns
     - 5.8915
     - met on the schematic
