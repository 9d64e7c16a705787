Design notes
============

Each entry is a failure met while designing, with its cause and the fix.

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
