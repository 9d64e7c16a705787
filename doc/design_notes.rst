Design notes
============

Each entry is a failure met while designing, with its cause and the fix. The
figures come from ``signoff sim`` runs of the named bench on the schematic, or
from ``make tables`` where the delay table is named.

Delay line and bias mirror
--------------------------

- The plan's starved share of 60% or more is out of reach. An unstarved stage
  with this tap load already takes 33 to 45 ps, and the tap load is about
  11 fF, not 8 (8.2 fF for the next cell and a sampler input alone). The delay
  table gives a starved share of 38, 42 and 35% at tt, ss_cold and ff_hot, so
  the fine mode needs about 400 uA instead of 150 to 200 uA, and the diode
  ratio is 12.5 units to 1 instead of about 5.
- The rule that the inverter carries twice the starving current at ss_cold is
  not met: its drive there is 1.5 times (NMOS) and 1.0 times (PMOS). A wider
  inverter raises the tap load and the current needed with it. The range ratio
  holds at every corner without it.
- Units with L = 0.25 or 0.18 um put the range ratio at 4.4 to 4.7 at ff_hot.
  Units of L = 0.15 um keep it between 3.87 and 4.11 over the three corners.
- With a plain replica, ``vbp`` was still 3.8 mV off 80 ns after a range
  change, because the replica current fell twelvefold in coarse. The replica
  and PMOS diode units now switch with ``range``, so the replica carries 40 uA
  in both ranges. That costs 2.8 pJ for bias and reference against the 2.5 pJ
  budget.
- A PMOS of w = 33.6 um in 80 fingers failed with "could not find a valid
  modelname", because w/nf fell just below the 0.42 um bin edge. The unit
  finger is now 0.5 um.
- Rising and falling stages differ at ss_cold and ff_hot, where the PMOS
  shifts against the NMOS, which gives an odd/even tap spacing spread of 8 to
  10% (0.4% at tt). It is left in, because it belongs to the stage, and it
  shows as about 0.1 LSB of odd/even DNL at those corners.

Sampler, reference and clock driver
-----------------------------------

- A plain StrongARM took 730 to 1070 ps to resolve at ss_cold, because
  nfet_01v8 passes only about 6 uA/um with its gate at vref (0.855 V) there,
  and all of a StrongARM's latch current runs through the input pair. The
  sampler became a double-tail latch, whose second stage regenerates through
  its own devices.
- With a clocked tail on the input pair, the kickback (0.6 to 0.85 fC) pulled
  vref down by 7 to 10 mV and flipped 10 mV decisions. The pair's sources now
  sit at vss and a clocked foot switches its drains, so the pair holds the same
  channel charge in both phases.
- At ff_hot the input stage finished before the latch stage was enabled, and
  decisions came out wrong. A local inverter enables the latch first and a
  second one then starts the input stage.
- The whole converter at ss_cold read conversions 1, 3, 4 and 5 of
  ``convert`` wrong. A sampler whose tap sat at a rail, opposite to its last
  decision, kept the old output: with a standard input pair the vref side
  integrated so slowly that the latch stage resolved from its own memory. The
  input pair is now nfet_01v8_lvt, 0.42/0.5 um, long enough that the latch
  still leads the input stage at ff_hot. The ``decisions`` bench keeps the case
  as a row: rail and 10 mV taps, each after a decision the other way, at every
  corner. The old sampler gives two errors there at ss_cold.
- ``resolve_ps`` moved with the time step (343 ps with a 100 ps limit against
  328 ps at 10 ps). The sampler bench times its decisions with a 20 ps limit.

- Under 20 fixed-seed mismatch samples at tt, ``dnl`` gives 0.40 to 3.21 LSB
  against the 0.5 LSB limit, while the tap delays alone give at most 0.07 LSB.
  The samplers' thresholds spread by 5 to 26 ps rms within a sample. The
  double-tail latch integrates slowly through its long low-threshold pair, so
  the threshold mismatch of the release devices, and the delay mismatch of the
  two minimum local clock inverters, move its decision time. This stays open.
  A StrongARM with a low-threshold pair was tried here: it decided every rail
  and 10 mV case right at the three corners when the tap was stiff, but its
  kickback pulled a 1 kOhm tap down by about 30 mV and flipped the 10 mV
  decisions.

Edge conditioner
----------------

- The ``start`` dummy load was first sized for a 2.5 fF front cell and a 5 fF
  clock-driver input. The real cells present about 7 fF and 2.5 fF, which put
  the stop chain 5.6 ps behind the start chain. The dummy was cut to about
  7 fF, which leaves 0.5 ps.
- With a p/n ratio of 2 in the last stage, the output rise was 64 to 68 ps at
  ss_cold. A ratio of 2.5 brings it to 53 to 57 ps.

Encoder
-------

- In Icarus, ``rst_n`` given 0 in its declaration never fired the asynchronous
  reset, because there was no edge. The test bench now drives it from x to 0
  at time 0.
- Yosys ``check -assert`` failed until the kit Liberty was read with
  ``read_liberty -lib``, because it did not know the cells' pin directions.

Benches
-------

- In the ngspice control language ``>`` and ``<`` redirect output, so a
  comparison written with them silently writes a file. Comparisons are written
  ``gt``, ``lt``, ``le`` and ``eq``.
- The first whole-converter run used ``reltol=1e-4`` and had not finished
  ``convert`` after 10 minutes of one core. The benches now run at the
  simulator's default tolerances.
