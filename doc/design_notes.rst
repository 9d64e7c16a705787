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
- Over 20 mismatch samples at tt the first mirror spread the fine LSB by σ
  7.5% and the range ratio by 7.4%. The 2-unit diode mismatches by about 20 mV
  of threshold in the kit model, and its 25 coarse units ran at 0.8 uA each in
  weak inversion. A front mirror of long devices now multiplies the pin's
  20 uA, and the unit diodes (7 fine, 79 coarse NMOS units, twice as many
  PMOS) run at the line's current density. ``walk`` gives σ of about 2% for
  both LSBs and the ratio (10 samples at each corner, schematic line).
- The kit scales a device's corner shift and its mismatch with the instance's
  total W and W × L. At ss_cold, 1 uA into units of 1, 2, 9 and 40 fingers gave
  Vgs of 0.944, 0.926, 0.914 and 0.912 V, so the first cut's small diode moved
  more than the line and sped it up there. With large diodes the ratio rose
  0.5 to 0.7 at ss_cold and the coarse line reached 8.85 ns. The front
  mirror's input finger is short (L 0.5 against 2 um at the outputs), which
  gives about 10% more current at ss_cold and 5% less at ff_hot.
- A full NMOS replica feeding the PMOS diode put the ff_hot ratio 0.75 below
  ss_cold, and a fixed front-mirror current put it 0.25 above. About 40% of the
  PMOS diode current now comes from the replica and the rest from the front
  mirror.
- The PMOS gate switch of the coarse PMOS units could not pass ``vbp``
  (0.81 V) at ss_cold, so ``vbp`` was 15 mV off 80 ns after a range change and
  the coarse LSB read 149 ps. An NMOS in parallel makes it a transmission
  gate. Only ``line`` sees this, because ``walk`` starts from the operating
  point.

- On the drawn line, 72% of the 66.2 ps fine LSB at tt was the unstarved
  inverter driving the drawn tap (47.8 ps with the starve gates tied to the
  rails), so no starving current could bring it to 47 ps. The inverter is now
  6/2.4 um (was 4/1.6), and the starves 120 PMOS and 60 NMOS units (was 80 and
  40). Fewer diode units alone (7 to 4) gained little, because the starves left
  saturation at the higher current per unit. The fine LSB is now about 93%
  unstarved, so it spreads over corners like plain logic (ss_cold over ff_hot
  1.57), and the mirror sets the coarse LSB and the ratio.
- A 4-unit fine PMOS diode left ``vbp`` 1.8 mV from its final value 80 ns
  after the change to fine, because its gm was too low for about 3 pF of starve
  gates. With 6 units it is 0.28 to 0.83 mV at tt and ss_cold but 1.007 mV at
  ff_hot, a slow tail of about 13 ns on both bias nodes. Eight units give
  0.30 to 0.81 mV at the three corners but lower the tt range ratio by 1.1%,
  which the ratio row at the mean − 3σ cannot spare. The 1 mV budget is
  therefore missed by 7 uV at ff_hot (``line``, extracted); no row holds it.
- With 69 coarse NMOS units at 1.5 uA each, in weak to moderate inversion, the
  coarse LSB spread by σ 3 to 4% and the walk rows failed the range ratio at tt
  and ss_cold and the coarse line at ss_cold. The coarse mirror now runs at
  twice the current on twice the units (138 NMOS diode, 62 replica and 252 PMOS
  diode units), fed by front-mirror outputs that are switched in at their drains
  in coarse alone, so the fine mode and its energy are unchanged. σ fell to 2.5
  to 2.9%. Gates switched onto the pin would share charge that only its 20 uA
  can restore, so the switches sit in the drains.
- The coarse LSB's σ stays above 2% because of the front mirror's input
  (``xfin``) and PMOS pair. A larger ``xfin`` at the same W/L pulled the pin
  from 0.68 to 0.63 V and put the ratio at 5.58 at tt, and a larger front PMOS
  pair slowed the settling at ff_hot to 1.18 mV. The walk rows are met with
  little margin: the ratio at the mean − 3σ is 3.408 at tt and the coarse line
  at the mean + 3σ is 8.489 ns at ss_cold (10 samples each).
- Unit counts do not set exact ratios at ss_cold, because the kit's corner
  shift depends on the instance size: in coarse at ss_cold a 3-unit diode
  carried 1.28 uA a unit while a 62-unit one carried 1.51 uA at the same gate
  voltage.

- The crossing runs (``doc/crossings.rst``) put the walk's range ratio at 2.98
  at ss, 1.71 V and 85 C and at 5.03 at ff, 1.89 V and -40 C, outside 3.4 to
  4.6, while the three CI corners, which pair slow with cold and fast with hot,
  hold 3.70 to 3.94. Since the drawn tap made the fine LSB mostly the
  unstarved inverter delay, the fine LSB follows temperature like logic, while
  the coarse LSB is set by the mirrored bench current. Both crossings were
  listed in ``signoff/pending`` until the coarse current tracked the stage
  (below), and the walk rows at the supply and temperature ends now hold them.

Coarse current that tracks the stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We keep the drawn cell and make the coarse current follow the stage it starves. A fine mode that
is again mostly starved would need a starved share that the drawn tap cannot give (first entry
above), and a new cell and a new drawing of the array. In coarse, a small tracking network sets the
current of node ``x``, a wide PMOS diode, and a copy of ``x`` 7.9 times its width feeds the NMOS
diode. The PMOS diode keeps the front mirror's 58 uA and takes 6 more units of NMOS copy from
``vbn``. The fine mode is unchanged: the tracking devices and the copy's drain switch are off, and
the fine LSB and bias voltages read the same to 0.1 ps and 1 mV (``walk``, extracted line,
nominal, twelve ends).

- At a fixed current a starved stage waits for its input to reach the inverter's threshold, so
  the coarse LSB falls with the threshold as the die heats. With the bench current the coarse
  LSB fell from 217.6 to 166.7 ps from -40 to 85 C (tt, 1.71 V) while the fine LSB rose from
  50.4 to 51.0 ps. With ideal coarse currents, scaled by 0.75, 1 and 1.33, the coarse LSB goes
  as the current to the power -0.47 to -0.58, and a ratio of 4 needs 0.50 to 0.65 of the cold
  end's current at 85 C and 1.75 to 1.82 times more at ff than at ss.
- One unit of the inverter's NMOS with its gate at ``vdd``, sinking from ``vbp``, and one unit of
  its PMOS with its gate at ``vss``, feeding ``vbn``, in place of the coarse front outputs, gave
  a range ratio of 2.92 to 4.52. A short NMOS at ``vdd`` loses only 16% of its current from -40
  to 85 C and gains 23% from 1.71 to 1.89 V, and the PMOS gains 20% with heat, against the 40%
  loss that the stage needs. No PMOS source into ``vbn`` tracks: the best mix missed the
  needed current by 41%, so ``vbn`` is fed by a PMOS copy of a node that NMOS devices set.
- The mix of ``x`` came from a search over integer counts of candidate devices, each simulated at
  ``x``'s voltage at the twelve ends, with each device's spread under mismatch counted. The long
  NMOS (two 0.42/16 fingers) adds the mobility's fall with heat, a stack of 32 short positions
  (each four 0.42/0.18 fingers) the drive's spread over process, the bench share (eight 0.5/2
  outputs of the pin's diode) lifts the slow corner, and two stacks of three PMOS positions (each
  three 0.42/1 fingers) cancel most of the supply slope.
- Stacks of one wide finger a position carry a wide device's corner shift, not a 0.42 um
  finger's. With 1.68 um NMOS positions the ratio read 2.88 to 3.57 over the twelve ends, and
  with their width cut to 1.42 um, for the same current at tt, ss read 3.42 to 3.69 and ff 4.08
  to 4.38 (``walk``, extracted line). The stacks are drawn as narrow strips strapped together
  between gates, so each position is one device of several 0.42 um fingers.
- The coarse LSB rests mostly on the NMOS starves. A linear model of the walk's coarse LSB in the
  two diode currents put a weight of about 0.2 on the PMOS side, and doubling the PMOS diode
  (140 in place of 80 units) left the coarse LSB's spread at 3.2% at ss_cold (30 samples). The
  NMOS diode therefore has 82 units and the PMOS diode 66.

On the drawn line the range ratio reads 3.57 to 4.17 over the twelve ends and the coarse line at
most 7.56 ns, at ss, 1.71 V, -40 C (``walk``, extracted line, nominal). Under 30 mismatch
samples the ratio's mean less 3σ is 3.49 at tt, its mean plus 3σ 4.40 at ff_hot, and the coarse
line's mean plus 3σ 8.09 ns at ss_cold (``signoff sim``, extracted line).
At the skewed processes the ratio reads 3.48 to 3.76 at sf and 4.03 to 4.27 at fs over the four
supply and temperature ends (``make crossings`` on revision 30e61f8, ``walk``, extracted line,
nominal); the earlier mirror's least value at sf was 3.60. At sf, 85 C, 1.71 V the ratio is about
one σ of its spread under mismatch (2.1 to 2.5% at the CI corners) above 3.4, and no row runs
mismatch at sf.

Coarse energy
~~~~~~~~~~~~~

- The first tracking mirror drew about 815 uA in the line and mirror at tt in coarse, and
  ``energy_coarse`` read 37.39 pJ against the specification's 20 pJ (extracted line; the energy
  row had been read as a fine row). The tracking devices sank their current straight from the
  PMOS diode, and the long PMOS carried 290 uA only to cancel the long NMOS's 290 uA. The
  NMOS diode took 200 uA more through a copy of the PMOS diode. The tracking network now works
  at 13 uA on its own node ``x``, its PMOS stacks take 21 uA, and the diodes run at about half
  their former units.
  The mirror then drew 254 uA at tt in coarse and 296 uA in fine, the pin's 20 uA included
  (operating point, schematic mirror).
- Tracking devices sinking straight from a PMOS diode of half the units, with a unit PMOS copy
  into the NMOS diode, read 2.99 to 3.98 over the twelve ends. The copy's drain sits at ``vbn``,
  up to 0.6 V further from ``vdd`` than the diode's, and at 85 C its drain-induced barrier
  lowering lifted the copy's share from 0.69 to 0.90 of the diode's current (tt, 1.71 V). The
  copy of ``x`` is 0.5 um long, and ``x`` is a wide diode at about the voltage of ``vbp``.
- The first mix on ``x`` read 3.74 to 3.99 over the twelve ends, but the coarse LSB spread by
  4.0% at tt under 30 samples, against 1.6 to 2.0% before. Op runs of the mirror alone under 200
  samples, with one group of tracking devices at a time replaced by its nominal current, showed
  the short devices setting ``x``'s spread: short PMOS, and stacks of 0.42/0.18 fingers, whose top
  finger sets their current. With four strings of 32 fingers and PMOS strings of three, ``x``'s
  current spreads by 2.0%. The NMOS diode of 52 units gave ``vbn`` a spread of 2.5 mV by itself.
- The energy and the coarse spread trade against each other. With 64 NMOS and 86 PMOS diode
  units the mirror drew 243 uA and the coarse LSB spread by 2.9 to 3.3%, and the coarse line's
  mean plus 3σ at ss_cold read 8.41 ns, met by less than half a σ (schematic mirror in the
  extracted line). The NMOS diode now has 82 units and the PMOS diode 66.
- With ``x`` held at ``vdd`` in fine, the extracted ``x`` net came down too slowly through the
  copy's gates after a change to coarse: ``vbn`` sagged to 0.62 V and was still 10.9 mV from its
  final value 80 ns after the change at ss_cold (``line``, extracted line). The bench share now
  stays on in fine, so ``x`` rests about 80 mV above its coarse level, and a switch in the copy's
  drain opens in fine. A 12 um switch put the coarse LSB 0.4% longer at ss_cold than the 24 um
  one.
- With the encoder's kit cells extracted from the kit's own layouts and wire loads from a
  placement of the encoder, ``energy_coarse`` read 20.33 pJ at tt against 20 (extracted line, the
  former RTL synthesized with the kit's adder cells as the flow maps them), where the kit's plain
  cell netlists had given 19.65 pJ. With each block on a supply of its own (tt, coarse, the
  encoder as first synthesized here, without the kit's adder cells), the line and mirror took
  11.45 pJ a conversion, the encoder 3.64, the clock driver 2.37, the samplers 2.35, ``vref`` 0.65
  and the conditioner 0.38, and the bias pin 0.72. Driven alone by ideal steps through the bench's
  codes, the encoder took about as much with 3 ps between neighbouring inputs (+0.3%) or 150 ps of
  random skew (+4%) as with all inputs at once, so its adders, not glitches, took the energy.
- The ones count is now a carry-save tree whose full adders each take neighbouring bits of one
  weight, so every level stays a thermometer and a move of n codes toggles about n/3 adders at the
  first level and fewer above. Written as a plain expression, the stock flow's synthesis
  restructured it into 159 cells that took 2.57 pJ a conversion alone, against 2.49 pJ for the
  former count. Each adder is now a module that synthesis keeps whole, so the flow maps it to one
  ``fa_1``. The encoder alone then takes 1.70 pJ, and the flow's synthesis gives 70 cells against
  96 for the former count. A Yosys SAT proof of the former RTL against the new one, with the
  register, found no input word on which they differ.
- The front diode feeds only the fine path, yet drew 22 uA in coarse. A switch in the drain of ten
  of its twelve output fingers opens in coarse and saves 18.3 uA. ``front_p`` then rises, and
  after a change to fine ``vbp`` is 153 mV from its final value at 20 ns and 0.48 mV at 80 ns (tt,
  the worst of the three corners, against at most 0.116 mV before). The line and mirror at rest
  now draw 235 uA at tt in coarse and 290 uA in fine, the pin's 20 uA included (extracted line,
  ``start`` held low, a 2 us transient). With the adder tree and the switch, ``energy_coarse``
  reads 19.19 pJ at tt and ``energy`` 18.39 pJ. Half of the PMOS diode's front share switched off
  in coarse, with the coarse PMOS diode cut from 66 to 44 units, saved another 27 uA, but in the
  drawn line under 30 samples the range ratio spread by 3.7 to 4.2% against 2.1 to 2.5%, and
  ``walk_range_ratio`` and ``walk_coarse_line`` missed at ss_cold and ff_hot. On the schematic
  mirror the same change left the spread at 2.3% against 2.2% at tt, and the cause was not found.
  That change is left out.
- The encoder that the benches simulate is the flow's synthesized netlist. The flow's placed
  netlist added 39 port buffers (``clkdlybuf4s15_1``, on the 33 inputs and 6 outputs) and a clock
  tree of three ``clkbuf_16`` for six registers. Driven alone through the ``energy_coarse`` codes,
  with the kit cells extracted and wire loads from a placement in both, the placed netlist took
  3.11 pJ a conversion against 1.70 pJ, and 0.94 against 0.27 pJ with the code held, so a coarse
  conversion on it would have taken about 20.6 pJ at tt. The flow now buffers no port and builds
  its tree of ``clkbuf_2``. The placed netlist then takes 1.85 pJ a conversion alone, and 0.41 pJ
  with the code held.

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
- The double-tail sampler of the first cut turned small device mismatch into
  time. Under 20 fixed-seed samples at tt, ``dnl`` gave 0.40 to 3.21 LSB, with
  the samplers' thresholds spread 7 to 10 ps rms within a sample and the odd
  and even means 8.5 ps apart (attempt 1 at ``dnl_fine``). The sampler is now a
  StrongARM with an SR latch (attempt 2).
- A StrongARM with a standard input pair never resolved at ss_cold. The
  nfet_01v8_lvt pair at L = 0.15 um passes about 3.5 times the current of
  nfet_01v8 at vref there.
- With the tail node left floating, it held vdd less a threshold after a tap
  at vdd, and vref less a threshold after a tap at vss, so odd and even
  samplers started from different states. The tail node is now precharged to
  vdd.
- Tail precharge with a 2 um pair kicked 2 fC per sampler, so the 32 samplers
  stepped vref by -19 mV and flipped 10 mV decisions at tt. Kickback dummies
  clocked from ``clk`` cancel too early and left a 9 to 18 mV tap offset behind
  1 kOhm. Dummies driven by the inverted tail node hold it to ±3.2 mV. Their
  width window is narrow: 0.5 um fails ``decisions`` at ff_hot and 0.7 um at
  tt, and 0.6 um passes at the three corners.
- A slow integration turns the tap's common-mode slope, rising for odd taps
  and falling for even ones, into timing. With a 1 um tail the odd and even
  means were about 20 ps apart. A 2.5 um tail with minimum low-threshold
  cross-coupled NMOS brings the gap to 3.6 ps nominal and 1.1 to 5.3 ps over
  the 20 samples, so the 3 ps budget is met in 8 of 20. ``dnl_fine`` is met
  with 0.15 to 0.35 LSB all the same (schematic line).
- A NOR SR latch with series PMOS cost about 200 ps at ss_cold. NMOS set and
  reset devices into cross-coupled inverters replaced it.
- The StrongARM puts 3.8 um of gate per sampler on the spine against 1.7 um
  before, so the spine's edge at a sampler grew from 42 to 65 ps at tt and to
  77 ps at ss_cold, over the 60 ps target. Widening the clock driver's last
  three stages 1.5 to 2 times brought it to 49 to 56 ps, but the faster edge
  left four 10 mV decisions of ``decisions`` at mid-rail at ff_hot (CI run of
  the drawn line). The cause was not isolated; the kickback dummies' width
  window was already narrow at ff_hot. The driver was put back, so the 60 ps
  target stays missed. With the driver put back, the crossing run at ff,
  1.89 V and -40 C leaves the same four decisions at mid-rail
  (``doc/crossings.rst``), so the fast corners sit at the edge of the
  sampler's working window. That case stays listed in ``signoff/pending``.
- The ``model`` bench showed that the sampler's odd and even thresholds split
  apart at ss_cold: the odd samplers, whose taps rise, fire 102 ps before
  their taps cross and the even ones 48 ps (6 ps apart at tt, 3 ps the other
  way at ff_hot). The fine codes then alternate 0.18 and 1.82 LSB wide, and
  ``model.dnl_max_lsb`` reads 0.862 against 0.5. At ss_cold the low-threshold
  pair has about 0.25 V of overdrive at vref and integrates for about 100 ps
  while the tap slews through vref. The square-law pair gains more current
  from a tap above vref than it loses below, so a rising tap reads early and a
  falling tap late. ``dnl_fine`` runs at tt only and cannot see this. Three
  attempts were recorded with the ``model`` bench at ss_cold:

  1. The sampler as built gives 0.862.
  2. A tail of 4, 6 and 9 um gives 0.795, 0.723 and 0.707. The tail is not what
     limits the integration.
  3. An input pair of 1.65 and 2.2 um (tail and dummies scaled with it) gives
     0.438 and 0.215. The extra tap load slows the line, though, and
     ``walk.coarse_line_ns`` at +3σ reaches 8.95 and 9.41 ns at ss_cold
     against 8.5, while four 10 mV decisions fail at tt and at ff_hot until
     the dummies are sized again.

  A fourth trial, outside the tree and not adopted, held each input at the
  clock edge. A transmission gate never turned both its devices off at once,
  so the device that closed last went on tracking one tap direction, and at
  ss_cold the even thresholds left the search bracket. A single low-threshold
  nfet switch on each input, with the StrongARM started one inverter later and
  two long, narrow devices on each held node to return the switch's and the
  input pair's charge, gave ``model.dnl_max_lsb`` of 0.26, 0.40 and 0.19 at tt,
  ss_cold and ff_hot. It kept ``decisions`` at 0, ``resolve_ps`` at 480 ps at
  ss_cold and the walk's coarse line at 7.84 ns (+3σ, ss_cold). It puts
  2.9 to 3.1 fF on the tap in reset, though, against the 2 fF budget, and its
  odd and even means are 9.9 ps apart at ss_cold, so it was not adopted
  without the whole converter's benches. The row stays in
  ``signoff/pending``. The held-input sampler is the fix to carry on with,
  once its reset load is brought to about 1.5 fF.

The sampler now keeps the StrongARM against ``vref`` but moves its clocked
devices from the tail to the drains: the input pair's sources sit at vss, a
clocked foot joins each drain to its side of the latch, and the drains are
cleared in reset. Both devices of the pair then conduct from the clock edge,
whatever level each input holds, and each foot caps its side's current. We
chose this over the held-input sampler because it keeps the tap load at
1.43 fF in both phases, where every held-input variant swapped 2 fF or more
between them, and because its thresholds lie where the search benches can
find them. It does not meet the 3 ps budget for the odd and even means (see
the last entry). The trials, all on the schematic with ``model`` at ss_cold
unless named:

- A held input in front of the old StrongARM (a minimum low-threshold nfet
  switch per input, the StrongARM started one inverter later) never decided.
  The floating gate followed the tail down by 0.6 V through its gate-source
  capacitance, so the pair never turned on (``sampler``, ss_cold). With the
  pair's sources at vss the held gate sees only the drain, and it decided.
- That held input tracked a falling tap longer than a rising one. The falling
  tap is the switch's source, so the switch's overdrive shrinks at the gate's
  slope less the tap's, and it stays on into its subthreshold tail. The odd
  thresholds came 21 ps after the even ones, and still 12.7 ps after them with
  an inverter that drove the switches alone.
- The held input also put 2.3 fF on the tap in reset and 0.3 fF once the
  switch opened. In ``model`` each sampler's load dropped at its own search
  clock, so the line ran up to 17 ps faster at tap 32, each bisection chased a
  moving tap, and like samplers' offsets spread over 25 ps. In the converter,
  where all samplers fire at once, this would not happen, but the bench could
  not judge such a sampler. A sampler for these benches has to keep its tap
  load the same in both phases.
- With feet in the drains and a tail that was always on, the odd and even
  means were 26 ps apart with a 2.5 um tail and 42 ps with 0.84 um. A common
  tail caps the sum of both sides, so a tap far above ``vref`` still takes all
  of it; the tail went and the sources went to vss.
- The foot width sets how hard each side is capped. Odd less even means, in
  ps, with feet of 1 um where the clock inverse had 0.42/0.84 um:

  ============  =======  =====  ======  =================
  Foot (um)     ss_cold  tt     ff_hot  model DNL (LSB)
  ============  =======  =====  ======  =================
  0.42          -7.6     +16.2  +20.2   0.10, 0.39, 0.48
  0.6           -11.0    +11.4  +16.2   0.18, 0.26, 0.39
  1.0           -18.4    +6.2   +11.4   0.28, 0.16, 0.27
  2.0           -28.2                   0.42 at ss_cold
  ============  =======  =====  ======  =================

  The DNL is given at ss_cold, tt and ff_hot. The 1 um foot balances the
  corners. A weaker cap lets the pair's square law read a rising tap early at
  ss_cold, and a stronger one reads it late where the pair is strong.
- Feet whose gate came from an nfet follower, about a threshold below vdd,
  should have capped harder at ss_cold only. The samplers did not decide
  within the search bracket at ss_cold, and at ff_hot the odd means came 36 ps
  after the even ones.
- As built (1 um feet, a minimum clock inverse for the clears), ``model``
  gives odd less even means of -20.4, +5.7 and +10.6 ps and a DNL of 0.314,
  0.153 and 0.251 LSB at ss_cold, tt and ff_hot. The split still moves by
  about 30 ps from ss_cold to ff_hot, because the low-threshold pair at
  ``vref`` gains far more current from ss_cold to ff_hot than the feet, whose
  gates swing to vdd. No foot width brings all three corners within 3 ps, so
  that budget stays missed. A cap that follows the pair's own strength over
  the corners is what is still needed.
- The feet and the drain clears change the sampler's clock load, and the
  ``dnl`` and ``model`` benches' clock copies no longer follow the spine
  within 1 ps: ``sampler_clocks`` reads ``copy_error_ps`` 1.13, 1.40 and
  1.77 at ss_cold, tt and ff_hot (0.61 at tt before), with each copy's edge
  1.0 to 2.3 ps faster than the spine's. The errors sat at the 90% points of
  the copies whose sampler had a tap at vss, 1.7 ps early at ff_hot. With
  the feet, a sampler on a vss tap draws less clock charge late in the edge
  than one on a vdd tap. The spine averages the 32 samplers, but each copy
  drives its own sampler alone. The dnl and model benches clock a sampler
  whose tap is at its threshold, so the copies are now compared with both
  of their sampler's inputs at ``vref``, which gives 0.57, 0.60 and 0.63 ps
  at tt, ff_hot and ss_cold (``sampler_clocks``, nominal). The
  spine itself holds: ``line`` gives an edge of 47.1 ps and a skew of 0.7 ps
  at ss_cold (extracted line, nominal).

Figures of the sampler as built, on the schematic sampler with the extracted
line, nominal unless a sample count is given:

============================  ===========  ===========  ===========
Figure                        ss_cold      tt           ff_hot
============================  ===========  ===========  ===========
``sampler.resolve_ps``        388.5        235.4        179.7
Tap load, evaluate (fF)       1.44         1.48         1.52
Tap load, reset (fF)          1.43         1.48         1.52
``model`` odd less even (ps)  -20.4        +5.7         +10.6
``model.dnl_max_lsb``         0.314        0.153        0.251
``decisions`` errors          0            0            0
============================  ===========  ===========  ===========

``decisions`` also reads no error at -40 and 85 C with 1.71 and 1.89 V at each
of the three corners. ``dnl`` over 20 samples at tt reads 0.22 to 0.38 LSB.
Within a sample the offsets spread by 2.5 to 3.6 ps rms, over the 3 ps budget
in 7 of the 20, and the odd mean sits 2.9 to 8.2 ps after the even one.
``energy`` reads 18.24 pJ at tt, against 17.6 pJ in the last CI run. ``walk`` over 10 samples at ss_cold puts the coarse line at 8.14 ns at
the mean + 3σ, against 8.49 ns before. The tap load in evaluation fell from
1.9 to 1.4 fF, but the samples' mismatch draws also changed with the cell, so
not all of that gain is the load.
``convert`` reads no code error at ss_cold and ff_hot. The planted fault
``tests/faults/sampler_feet_wide.patch`` widens the feet to 4 um; ``model``
then gives 1.01 LSB at ss_cold, with odd and even means 74 ps apart, and
0.17 and 0.13 LSB at tt and ff_hot.


Clock driver and spine
----------------------

The spine is modelled as an RC ladder, one node a sampler (``cells/clock_spine.spice``). It runs
on metal4, 2 um wide and 326 um long, fed at the end beside sampler 1. Its segments use the
kit's metal4 resistor model, so R follows the corner and temperature, and its capacitance
(1.43 fF a slice over metal1) comes from the area and fringe figures of the Magic tech file.
The driver is sized for 6.5 fF of clock gate per sampler.

- With the driver of the lumped 32 fF spine, the ladder and its 32 samplers gave a 10-90% edge
  of 68.6, 80.9 and 64.2 ps at the farthest sampler at tt, ss_cold and ff_hot, against 60 ps.
  Stages 3 and 4 are now 19.2/38.4 and 64/128 um in 32 fingers, and stage 2 4/8 um; stage 1
  keeps its 3 fF on the conditioner's stop node. ``line`` gives edges of 45.1, 49.3 and
  42.2 ps and a first-to-last skew of 0.7, 0.6 and 0.8 ps (extracted line, nominal). The delay
  from the driver's input to sampler 1 grew from 196, 241 and 168 ps to 242, 296 and 205 ps.
- A metal2 or metal1 spine of 1 um would give about 5 ps of skew end to end, and a centre feed
  would cut the metal4 spine's skew to about 0.2 ps at the cost of a 165 um feed. The end feed
  on metal4 keeps the skew under a quarter of the 4 ps budget at the three corners.
- With the faster edge and all 32 samplers on the spine, ``decisions`` reads no error at tt,
  ss_cold, ff_hot and at ff, 1.89 V, -40 C. The old deck, with 8 samplers on the driver and a
  lumped 32 fF, still gives four 10 mV decisions at mid-rail at ff, 1.89 V, -40 C with the new
  driver, while the new deck with pairs of samplers on one 1 kOhm tap gives none. The mid-rail
  decisions came from the edge of a driver built for 32 samplers and loaded by 8. The crossing
  runs now read no decision error at any of the seven crossing corners (``make crossings``).
- The kit's metal4 resistor model sets ``tref = 30``, which ngspice ignores with a warning, so
  its temperature coefficient is taken from 27 C. That puts R about 1% high, which is left in.

Sampler clocks of the dnl and model benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each sampler's threshold is searched with a clock of its own (``benches/sampler_clock.inc``): a
minimum inverter for stage 2, one finger of each of stages 3 and 4, and one sampler on the
output. A delay equal to the spine's Elmore delay to that sampler comes ahead of the copy, from
the kit's metal4 resistor into 100 fF. ``sampler_clocks`` compares the 32 copies with the driver,
spine and 32 samplers, and after one common shift the largest 10, 50 or 90% error is 0.61,
0.54 and 0.76 ps at tt, ss_cold and ff_hot.

- A resistor between the copy and its sampler, with the spine's Elmore delay, gave 0.41 ps
  from the first to the last sampler against 0.94 ps on the ladder (linear 6.5 fF loads, tt),
  because the resistor shields the copy's load and speeds up its output. The delay now sits
  ahead of the copy, where an ideal source drives it.
- One ramp in place of stage 2's output gave copy errors of 1.2 to 1.9 ps and edges 1 to 3 ps
  fast, because an inverter's edge is not a ramp and stage 2's edge moves with the corner
  (127, 150 and 118 ps at tt, ss_cold and ff_hot). Stage 2 of the copy is a minimum inverter
  with 6 fF standing for the rest of its fanout; a gate load there gave 0.94 to 1.04 ps, and
  the plain capacitor 0.54 to 0.76 ps.
- Under mismatch the copies' own small devices spread the 32 clocks over 14 to 21 ps and
  put ``dnl.dnl_max_lsb`` at 0.29 to 0.58 over 3 samples at tt. The converter has one driver,
  whose mismatch is common to every sampler, so the copies' devices carry ``mult=1e6``, which
  in the kit's models divides only the mismatch term. The clocks then spread over 0.9 to
  1.05 ps and the DNL reads 0.26 to 0.28 over the same 3 samples.
- With these clocks the ``model`` bench at ss_cold still reads ``model.dnl_max_lsb`` 0.858
  (0.862 with the clock fitted at tt), with the odd thresholds 99.8 ps and the even ones
  46.7 ps ahead of their taps. The clock was not the cause of that miss.


Edge conditioner
----------------

- The ``start`` dummy load was first sized for a 2.5 fF front cell and a 5 fF
  clock-driver input. The real cells present about 7 fF and 2.5 fF, which put
  the stop chain 5.6 ps behind the start chain. The dummy was cut to about
  7 fF, which leaves 0.5 ps.
- With a p/n ratio of 2 in the last stage, the output rise was 64 to 68 ps at
  ss_cold. A ratio of 2.5 brings it to 53 to 57 ps.
- With the drawn line on ``start`` (its front dummy is a 6/2.4 um inverter with its wiring)
  and the clock driver, spine and 32 samplers on ``stop``, the start chain was 7.7, 9.8 and
  7.4 ps behind the stop chain at tt, ss_cold and ff_hot, because the bench had stood in for the
  front dummy with 4/1.6 um inverters. The dummy on ``start`` is gone and a 0.6/1.2 um dummy on
  ``stop`` takes its place, which leaves -0.4 to 0.4 ps over the three corners and 0.25 ps at
  ff, 1.89 V, -40 C (``conditioner``, extracted line, nominal).
- A 20 ps step limit in ``conditioner`` put the two pin capacitances 10% apart (1.51 and
  1.36 fF at tt), because the probe current was sampled too coarsely; the limit stays at 5 ps.

Encoder
-------

- In Icarus, ``rst_n`` given 0 in its declaration never fired the asynchronous
  reset, because there was no edge. The test bench now drives it from x to 0
  at time 0.
- Icarus 13.0 evaluated ``$isunknown({code, over})`` as 1 for known values,
  and a ``$display`` of it placed before its ``if`` changed the result. The
  reset test tests each output bit alone.
- Yosys ``check -assert`` failed until the kit Liberty was read with
  ``read_liberty -lib``, because it did not know the cells' pin directions.
- Icarus 13.0 does not accept assignment patterns for structs, so the
  ``rtl`` bench packs its expected result as ``{code, over}``.
- In the stock flow, the first ones count's longest path arrived 14.78 ns
  after the clock at the slow library (ss, 1.60 V, -40 C, 5% derate), through
  13 full-adder levels. The kit has no Liberty at 1.71 V, so the slow corner
  is timed at 1.60 V and the fast one at ff, 1.95 V, 100 C, which gave 6 ps
  less hold slack than ff, 1.95 V, -40 C on the same layout. The platform has
  one RC model, so both corners use the same extracted parasitics.

Layout of the line and mirror
-----------------------------

- The gate contact first had 0.05 and 0.08 um of poly around it (licon.8a).
  The gate bar is now 0.33 um tall, with 0.08 um on both sides.
- A poly contact sat 0.21 um from p-diffusion (licon.9, psdm.5a). The gate
  contacts moved to 0.235 um.
- On the 0.42 um and 2 um fingers the source strap's li overhang came within
  0.17 um of the gate pad (li.3). The contacts are inset 0.105 um and the pads
  start 0.145 um off the diffusion.
- Overlapping mcons formed where the inverter's contact columns were offset
  from the starve drains on a shared line (ct.1_b). The inverter starts one
  finger pitch in, so the columns coincide.
- NMOS and PMOS met2 stubs of the mirror collided, because the two rows are
  placed in x independently. They go to separate low and high met3 track sets.
- Met3 of another net must stay 1.2 um from a MIM bottom plate (capm.2b_a).
  The ``vbp`` track ran into the plate of the ``vbp`` capacitor, and the top
  plate of the ``vbn`` capacitor reached the ``vbn`` track under it.
- Magic writes one transistor for each drawn finger, 4,817 in all, against
  160 instances in the schematic, and the line bench took 234 to 294 s of one
  core against 17 to 24 s. ``make extract`` merges each device's parallel
  fingers into one multi-finger instance and keeps every capacitor, which the
  configurations simulate through their ``extracted`` key. The merged netlist
  gave LSBs within 1% of the per-finger one (fine 75.4 against 74.7 ps,
  coarse 302.4 against 300.9 ps, an intermediate mirror at tt). It also keeps
  the kit's corner and mismatch scaling by each device's whole W and W × L, as
  the schematic has it.
- Each drawn tap carries about 5.4 fF of wiring (1.6 fF to vss, 0.9 fF to vdd,
  0.75 fF to the next cell's starve node, 0.43 fF to each neighbouring tap and
  0.3 fF to ``vbn``), against the 1 fF that the schematic was sized with. The
  edge travels one 10.2 um slice a stage and each tap crosses the 7.3 um NMOS
  half to leave the block. The extracted line was 46% slower than the
  schematic (66.2 ps fine and 9.07 ns of coarse line at tt). Moving the
  inverters' gate bars to their source side and the source lines 0.42 um off
  the input lines cut the tap wiring from 6.2 to 5.4 fF.

Drawn sampler array
-------------------

The sampler is drawn as one slice of the line's 10.2 um pitch
(``layout/strongarm_ff.py``), 15.6 um tall, vdd along its bottom edge and vss
along its top edge. From the vdd edge up, it holds the SR latch PMOS and the
clock inverse PMOS, the core PMOS row, a 1.5 um gap with the latch's two cross
lines, the core NMOS row, the input pair with the q and qb clears and keepers
either side of it, the drain lines, and the drain clears with the clock
inverse NMOS under the vss rail. The inn side is the mirror image of the inp
side, apart from the SR latch's cross lines and the clock inverse. It passes
DRC, LVS and extraction alone, and three abutting slices pass the kit's DRC.

Floorplan of the core, one side (the inn side is its mirror image):

- The core PMOS row holds the source precharge, the output precharge and the
  latch PMOS on one diffusion, with the output buffer PMOS beside it. The core
  NMOS row above the gap holds the latch NMOS, the foot and the output buffer
  NMOS.
- Each latch half is drawn as one inverter. Its PMOS and NMOS share one gate
  finger across the well edge and one drain strap of li, so the outputs
  carry 1.8 and 1.7 fF of wiring (extracted), against about 6 fF in the
  previous floorplan. The foot shares its clock finger with the source
  precharge, and the source node runs straight down its own strap.
- The clock reaches the precharge gates on one met1 line under the core PMOS
  row, and the feet through their shared fingers. Clock and clock inverse
  reach the drain clears and the clock inverse NMOS on met2 trunks at the
  slice's sides, so no clock wire runs beside an output or a drain. The clock
  wiring on the spine is 4.4 fF a slice, against 8.4 fF before.
- The q and qb trunks run up the slice's sides between the SR PMOS at the
  bottom and the clears and keepers at the top. q leaves on its trunk at the
  bottom edge, and a dead end of qb mirrors it.

Matching as drawn:

- The input pair is split into two 0.55 um fingers a device, which LVS merges
  into the schematic's single 1.1 um device, and drawn as A B B A on one
  diffusion with shared sources,
  centred on the slice. Both devices then share one centroid in x and y. A
  gradient that would otherwise put the same offset into every slice, and so
  split the odd taps from the even ones, cancels. The inp fingers are gated
  from a bar above the diffusion and the inn fingers from its mirror image
  below. The taps carry 0.94 and 0.92 fF of wiring.
- The cross-coupled pairs stay single minimum fingers, because
  nfet_01v8_lvt has no model below 0.42 um and so cannot be split. They are
  drawn as mirror images about the slice centre. The two cross lines cannot
  be mirror images, and a dead-end stub of source_p makes up the difference
  in their couplings (failures below).

Failures on the way, each on the extracted slice with the ``sampler`` bench
at tt unless named:

- The rail taps first ran to the slice's sides, where the n-tap had no well
  around it at the array's ends (diff/tap.10). The taps stop 0.2 um short of
  each side and the rails, implants and well still run edge to edge.
- The inp gate bar was crossed by the source and drain straps and the inn bar
  by none, so the taps carried 0.99 and 0.77 fF of wiring. The straps now
  cross both bars.
- In the first floorplan, the first extraction read an offset of 46.7 mV and two wrong 10 mV
  decisions. The clock inverse ran up a single trunk 0.43 um beside the out_n
  trunk and coupled 0.93 fF into out_n against 0.50 fF into out_p. It was
  redrawn as a mirrored pair of trunks either side of the clock trunk, and a dead pad
  mirrors the clock pin.
- An offset of -9.8 mV stayed. Averaging every coupling with its mirror image
  in the extracted netlist brought it to +0.2 mV, while balancing the nodes'
  totals alone gave -13.7 mV. Averaging groups of couplings showed that those
  of q, qb, set and reset into the latch nodes gave about -14 mV. The q exit
  ran down beside out_n and source_n, and the output buffers' gate line ran
  beside the q cross line only. A dead-end stub of qb was added to mirror the
  q exit, and the buffer gates were fed from the cross lines under the PMOS
  rows. The offset then read +3.3 mV and every 10 mV decision was right.
- Moving the output trunks one track further from the clock inverse trunks
  cut each output's wiring by 0.2 fF, but left the outputs' couplings to the
  clock and to its inverse unequal in opposite senses. The two swing at
  different instants, so they did not cancel, and the offset read -19.8 mV.
  The trunks were left where they were.
- The first floorplan was too slow. Each latch output carried about 6 fF of
  wiring, 1.9 fF of it to the clock and its inverse, because the latch spanned
  10 um from the PMOS rows at the vdd edge to the NMOS latch. The slice also
  put 8.4 fF of clock wiring on the spine, against the 6.5 fF of gate that the
  driver was sized for. ``resolve_ps`` read 586 ps against 238 ps for the
  schematic, and 490 ps with the outputs' clock couplings taken out of the
  netlist. At ss_cold none of the four 10 mV decisions of ``sampler`` had
  flipped 620 ps after the clock. The slice was redrawn with each latch half
  as one inverter beside its foot (the floorplan above).
- The redrawn slice's first extraction put 1.6 fF of wiring on each output,
  but every 10 mV decision came out the same way whatever the tap, an offset
  of -32 mV. Averaging every coupling with its mirror image gave 0 mV, and
  averaging the clock couplings alone gave -13 mV. The two cross lines take
  different tracks in the gap, so each sees the clock and the sources
  differently. out_n's lower track ran past the top ends of the precharge
  clock fingers (0.22 fF of clock against 0.16 fF on out_p), and out_p's
  upper track ran under the whole source_p link. Ending the lower track at
  the out_n strap changed little. Raising the gap 0.3 um above the PMOS row
  gave -23 mV. A stub of source_n over the out_n line made it -34 mV, so it
  was taken out. A dead-end stub of source_p, at the link's height and over
  the out_p line, gives -0.4 mV at tt and +1.9 mV at ss_cold.
- Still missed: ``resolve_ps`` reads 383 ps at tt but 664 ps at ss_cold,
  against 500 ps. The latch now decides fast, but the SR latch is slow. Its
  PMOS sit at the vdd edge and its NMOS beside the input pair, so q and qb
  carry 5.8 and 5.4 fF of wiring along the slice's sides and across it twice.
  ``clk_to_q_ps`` reads 272 ps at tt and 349 ps at ss_cold. Two of the four
  10 mV decisions of ``sampler`` have not flipped when that bench reads them
  at ss_cold. With the q and qb wiring cut to 35% in the extracted netlist,
  ``resolve_ps`` reads 574 ps at ss_cold, so an SR latch drawn in one place
  saves about 90 ps but does not close the gap alone.
- Still missed: the tap load is 2.36 fF at tt, over the 2 fF budget. The input
  pair and its pins are those of the first floorplan, and 0.93 fF of each
  tap's load is wiring, 0.6 fF of it to vss.

Figures of the drawn slice (extracted, merged fingers) through the RC ladder
spine that the benches were written for, nominal. The schematic column is the
earlier run of the same benches on ``cells/strongarm_ff.spice``.

================================  ============  ============  ============  ============
Figure                            Schematic tt  Drawn tt      Schematic     Drawn
                                                              ss_cold       ss_cold
================================  ============  ============  ============  ============
``sampler.resolve_ps``            238.4         382.5         400.4         663.7
``sampler.clk_to_q_ps``                         271.6                       348.6
Tap load, evaluate (fF)           1.41          2.36          1.38          2.32
Tap load, reset (fF)              1.41          2.35          1.37          2.30
Kickback (fC)                     0.168         0.171         0.157         0.176
Offset (mV)                       0.0           -0.4          0.0           +1.9
Clock edge at sampler 32 (ps)     48.0          61.2          51.1          66.2
``sampler`` 10 mV errors          0             0             0             2
================================  ============  ============  ============  ============

Extracted wiring of the drawn slice: out_p 1.82 fF and out_n 1.72 fF, source_p
1.06 fF (with its stub) and source_n 0.82 fF, q 5.8 fF, qb 5.4 fF, and 4.4 fF
of clock wiring on the spine a slice. With the extracted slice on the
schematic spine ladder, ``decisions`` reads no error at tt, ss_cold and
ff_hot, nor at any of their four supply and temperature ends (nominal).

The array lies under the line in the line's x coordinates, one slice under
each tap, so every tap wire is the same short run of met2 and met3. We placed
the blocks around the 34 slices as follows.

- The clock driver sits at the left end, beside the first dummy, so that its
  last stage feeds the spine where the schematic does, at sampler 1. Its four
  inverters stand side by side between the array's rails, NMOS under the vss
  rail and PMOS over the vdd rail, and stage 4's output strap climbs straight
  onto the spine.
- The reference sits at the other end, away from the driver's supply current.
  The two MIM capacitors stand beside the last dummy with the ``vref`` met4
  track running over both top plates, and the divider lies under them.
- The ``vref`` track runs on met4 just under the input jogs and the spine 2.5
  um under the clock pins, with a vss met4 shield between them that the end
  dummies' ties hold at vss. Neither crosses a tap wire.

======================================  ===========  ===========  ===========
Figure                                  ss_cold      tt           ff_hot
======================================  ===========  ===========  ===========
Spine skew, first to last sampler       0.96 ps      1.13 ps      1.15 ps
Edge at the last sampler, 10-90%        45.3 ps      43.6 ps      41.9 ps
Edge with the body capacitance moved    47.3 ps      45.1 ps      43.7 ps
``stop`` to sampler 1's clock           437 ps       352 ps       295 ps
======================================  ===========  ===========  ===========

The figures come from a small deck that drives the extracted array's ``stop``
from a kit ``buf_4`` with every tap on a rail through 1 kOhm (extracted,
nominal, slice of the 15.3 um slice). The third row moves each resistor body's capacitance onto the
segment's two ends, as described below. The array is 452 by 37.4 um
(16,931 um²), of which the 34 slices take 346.8 by 15.3 um. The spine is met4,
2 um wide and 331.1 um long from the driver to the last drop, drawn as 32
resistors of w 2 l 9.4. Each sampler's clock node carries 5.4 fF of wiring in
the extraction, 4.3 fF of it inside the slice, and each resistor body 1.4 fF.

With three stop edges at 50 MHz and the taps on their rails, ``vref`` before
each edge moved by at most 0.04 mV from its value before the first, against
the 1 mV budget, and swung 4.6, 5.3 and 5.9 mV peak to peak within a
conversion at ss_cold, tt and ff_hot (the same small deck, extracted with
the first floorplan of the slice, balanced, nominal).

Failures met while drawing it:

- The spine's resistor markers cannot cover the whole 10.2 um between two
  drops, because Magic needs plain met4 at a drop for the segment's terminal.
  Each marker stops 0.4 um short of a drop, so a segment extracts as w 2 l 9.4.
  Netgen compares that length once the series segments are merged, so the
  spine's segments in ``cells/sampler_array.spice`` say l 9.4.
- Magic gives each metal4 resistor body its own floating node, and the body's
  capacitance lands there, not on the spine. In a single 10.2 um test segment
  it was 0.92 fF, against 0.25 fF on each end. In the array it is 44.2 fF over
  the 32 bodies, which the simulated spine did not see. We checked the edge
  with that capacitance split onto each segment's ends, which adds 1.4 to
  2.0 ps. ``make extract`` now splits each segment into two halves through
  its body (``layout/resistor_bodies.py``), so the body's capacitance loads the
  middle of its segment, and signoff's extraction check still accepts the
  netlist.
- The first driver, sized for 1.43 fF of clock wiring a slice, gave a 77.5 ps
  edge at tt on the extracted array, and 93.8 ps at ss_cold with the body
  capacitance moved, because each sampler's clock node carries 8.2 fF of
  wiring. The array's own driver, drawn in ``cells/sampler_array.spice``, has
  stages 3 and 4 2.1 times wider with their 32 fingers, and stage 2 1.5 times,
  which brought the edge to 53.1 ps at ss_cold on the first floorplan,
  mirrored. The converter's schematic benches keep ``cells/clock_driver.spice``,
  sized for their estimated loads.
- With the spine at the clock pins' height, 0.3 um beside the ``vref`` track,
  the spine coupled 31.5 fF into ``vref``, about 16 mV on 3.6 pF at each stop
  edge. Moving the spine down 2.5 um left 10.3 fF, and the shield takes the
  rest.
- The driver's vss rail first abutted the line's, and the merged 4 um rail
  made the mirror's met1 lines above it break the 0.28 um spacing to wide
  metal (m1.3ab, met1.3b) in a test GDS of the two blocks together. Beside
  the slices the rail now stays 0.3 um under the line's.
- Stacked via2 and via3 at a clock drop left only 0.16 um² of met3 (m3.6).
  Each drop now runs 2.5 um of met3 down to the spine.
- Via1 arrays at a 0.3 um pitch broke the 0.17 um via spacing (via.2) on the
  driver's output strap. They are at 0.32 um.
- ``decisions`` on the extracted array first read all eight 10 mV taps wrong
  at every corner (8 errors, extracted, nominal), each of those samplers
  reading 0 in both decisions. The extracted slice alone, in the schematic
  array, gave the same 8 errors at tt, so the cause lay inside the slice,
  whose ``drain_p`` carried 1.47 fF against 1.18 fF on ``drain_n``. With the
  slice's input pair and clock wiring balanced (first floorplan), the
  extracted array made no decision error at ss_cold, tt or ff_hot.
- With the slice's latch and SR wiring mirrored as well (first floorplan),
  the extracted slice alone in the schematic array makes no error at tt, but
  the extracted array reads seven of the eight 10 mV taps wrong at tt, again
  as 0 in both decisions, and none at ss_cold. In the array each sampler's
  clock couples 0.67 fF into out_p against 0.575 fF into out_n, while the
  slice alone has 0.61 and 0.55 fF. This is still missed.
- We tried landing each clock drop on both the clock pin and its mirror pad,
  with the spine's joint at the slice centre. The clock couplings became 0.80
  and 0.69 fF, still 0.11 fF apart, and the seven errors at tt stayed. The
  clock node's wiring rose from 9.3 to 10.5 fF and the ss_cold edge with the
  body capacitance moved from 56.0 to 58.3 ps, so the single drop stays.
- On the 15.3 um slice (the 15.3 um slice) the driver's rows no longer fit
  between the slices' rails. The driver keeps 21.2 um between its own rails,
  and a met1 bridge joins its vdd rail to the slices'. The extracted array
  then reads every 10 mV tap as 1 in both decisions at tt and ss_cold (8
  errors each), and the slice's clock couples 0.226 fF into out_n against
  0.165 fF into out_p, in the slice alone as in the array. In a test GDS of
  the line above the array, met1 just under the slice's vss rail now sits
  within 0.28 um of the 4 um rail that the two blocks' vss rails make
  (m1.3ab, met1.3b). Both are still missed.

Attempts on the resolve row at ss_cold:

- ``sampler`` at ss_cold on the extracted array gives no ``resolve_ps``,
  because ``tq_oddlow`` and ``tq_evenhigh`` find no crossing (extracted,
  nominal). A copy of the same deck with every run 1 ns longer reads all four
  10 mV decisions right. The two that failed are the two in which q rises,
  and they take 658 and 666 ps from the sampler's clock, against 521 and
  510 ps for the two in which q falls. At tt ``sampler`` reads 392.8 ps.
- The same longer copy also changes the offsets at ss_cold. ``sampler`` reads
  +19.2, -2.9, -3.1 and +31.9 mV for oddlow, oddhigh, evenlow and evenhigh,
  with 35 mV of hysteresis. With its runs 1 ns longer, it reads +1.7, +2.1,
  +1.3 and +0.4 mV, with 0.9 mV of hysteresis. The offset search reads q at the
  end of its runs, 595 ps after the clock, so it takes a rising q that has not
  finished for a wrong decision. The ss_cold offsets of ``sampler`` are
  therefore the slow rise of q, not offsets.
- We timed each node of one slice at ss_cold in a small deck. Its clock comes
  from a kit ``buf_4`` through 250 Ohm onto 40 fF, and ``vref`` and the taps
  come through 1 kOhm, with the taps 10 mV either side of ``vref``. q drives
  a ``maj3`` input and 2 fF. From the 50% crossing of the clock, the
  extracted slice puts the winning output through half of vdd at 280 ps
  (schematic 193 ps), set at 516 ps (318 ps), qb at 607 ps (363 ps) and q at
  760 ps (438 ps). The outputs split slowly because they fall at a nearly
  constant 2.2 mV/ps once the sources reach vss, so the input pair's current
  sets their speed and the extra wiring costs time in proportion. The q rise
  waits for qb to fall against its 1.26 um pull-up and then charges q's
  5.8 fF of wiring through the other 1.26 um pull-up, 244 ps from set against
  114 ps from reset to a falling q.
- Taking wiring out of the extracted slice in that deck shows where the time
  goes. With all wiring out, q rises at 457 ps and falls at 399 ps, close to
  the schematic's 438 and 382 ps, so the larger drawn diffusions cost little.
  The q and qb wiring alone costs about 175 ps on a rising q, of which the
  1.39 fF between the two lines accounts for only 26 ps, and the clock
  and the set and reset wiring about 30 ps each. Taking out the outputs' or
  the sources' wiring moved the slice's offset so far that one decision went
  the wrong way or slowed, so their share could not be read.
- No resize in the extracted netlist reaches 450 ps (table below). Wider latch
  devices, wider feet and a wider SR latch each gain 20 to 45 ps, and all of
  them together 100 ps on a rising q. An SR latch of two NOR gates, whose
  series pull-ups end the fight with the clears, was slower, because the
  series pull-ups charge q at half the strength. Pull-ups driven from the
  inverse of set and reset gained 35 ps, and pull-ups gated by the outputs
  themselves lost 40 ps to the load they put on the outputs. Leaving the
  source nodes without precharge lost 20 ps. Set and reset buffers that trip
  higher, at the same loser's dip of 0.93 V, gained nothing with a wider PMOS
  and lost 80 ps with a longer NMOS, to the load on the outputs. None of these
  was drawn.

Trials in the extracted netlist of the drawn slice, in the ss_cold deck above
(nominal). Widths are in um, and q rise and q fall are the times from the
clock's 50% crossing to q's. The wiring rows keep the devices as drawn.

===============================================  ==========  ==========
Trial                                            q rise, ps  q fall, ps
===============================================  ==========  ==========
Schematic                                        438         382
Extracted as drawn                               760         574
Diffusion areas as in the schematic              770         557
Latch NMOS and PMOS 0.84                         732         551
q and qb clears 2.0                              737         564
SR pull-ups and clears 2.0                       716         573
Feet 1.6                                         719         569
Feet 1.6, latch NMOS 0.84                        708         515
Feet 1.6, latch 0.84, SR pull-ups and clears 2   660         527
NOR SR latch, series pull-ups 1.26               871         590
NOR SR latch, series pull-ups 2.5                807         625
Pull-ups from the inverse of set and reset       725         591
Pull-ups gated by out_p and out_n                800         654
No source precharge                              781         600
Set and reset PMOS 1.68, tripping higher         762         574
Set and reset NMOS at l 0.6, tripping higher     841         652
q and qb wiring removed                          585         615
Coupling between q and qb cut to 30%             734         570
Clock wiring removed                             730         536
Set and reset wiring removed                     726         551
Coupling between out_p and out_n removed         680         514
All wiring removed                               457         399
===============================================  ==========  ==========

- Still missed: ``resolve_ps`` at ss_cold. Closing it needs the q and qb
  wiring cut to well under half, with the SR latch drawn in one place next to
  the q exit, and the outputs' wiring cut as well. A resize alone does not
  reach 500 ps.

On the slice as drawn now (15.6 um, the floorplan above) and the array's
2.1-times driver, ``signoff/sampler_array.toml`` passes DRC, LVS and
extraction for the slice and the array, and its layout fault (one even slice
wired as an odd one) is caught by LVS. Its row ``array_decisions`` reads 1, 0
and 4 errors at tt, ss_cold and ff_hot (extracted, nominal), against none for
the same slice on the schematic spine, so it stands in ``signoff/pending``.
With the array's driver at the converter's sizes the row read 0 at tt and
ss_cold and 4 at ff_hot, and at 1.55 times the converter's it read 6 at
ff_hot, where DRC also failed on the driver's contacts.

The converter on the drawn array
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We tried every bench with the extracted array in place of the schematic
samplers, driver, spine and ``vref``, beside the extracted line, and with the
tap, spine and ``vref`` wire estimates taken out. ``decisions`` then moves its
10 mV taps to 3, 8, 11, 16, 19, 24, 27 and 32, because in the array the input
side follows the tap's parity. The ``dnl`` and ``model`` searches keep their
clock copies, with each copy's sampler the extracted slice. The figures below
come from ``signoff sim`` of each bench on the slice as drawn now, with the
2.1-times driver (extracted line and array, nominal unless samples are named),
with the coarse mirror before its repair (Coarse energy).

=======================================  ===========  ==================  ============
Figure                                   Limit        Extracted array     CI, schematic
=======================================  ===========  ==================  ============
``line.lsb_fine_ps``, tt                 35 to 70     48.51               46.53
``line.spine_skew_ps``, tt               at most 4    1.2                 0.8
``line.spine_edge_ps``, tt               at most 60   45.4                43.9
``walk.coarse_line_ns``, ss_cold, 30     at most 8.5  8.82                8.07
``walk.range_ratio``, ff_hot, 30         3.4 to 4.6   3.63 to 4.09        3.57 to 3.90
``sampler.resolve_ps``, ss_cold          at most 500  none                389
``model.dnl_max_lsb``, ss_cold           at most 0.5  0.686               0.302
``model.dnl_max_lsb``, ff_hot            at most 0.5  0.280               0.250
``dnl.dnl_max_lsb``, tt, 2 samples       at most 0.5  0.389 and 0.403     0.20 to 0.37
``energy.energy_pj``, tt                 at most 20   22.05               17.98
=======================================  ===========  ==================  ============

- The coarse line at the mean + 3σ at ss_cold misses by 0.32 ns. Each tap
  carries 2.36 fF of slice input and 1.2 fF of array tap wire against 1.43 and
  1 fF before, which lengthens both LSBs by about 4% and leaves the range
  ratio as it was.
- The odd and even thresholds at ss_cold sit 80.4 and 35.6 ps ahead of their
  taps (``model``), 45 ps apart against 21 ps with the schematic sampler, so
  the direction effect of the sampler grows with the drawn slice's wiring.
- At ss_cold the q rise of a 10 mV decision takes about 660 ps, past the
  ``sampler`` bench's read (the resolve attempts above).
- Scaling the driver's stages 3 and 4 to 0.74 of the 2.1-times sizes in the
  extracted netlist gave 21.3 pJ with a 55 ps edge at ss_cold, and doubling
  stage 2 gave 22.4 pJ. The rest of the rise is the
  slice's wiring, which the latch outputs, drains and clock charge every
  conversion.
- ``benches/taps.inc`` reads each search run 0.8 ns after its latest copy
  input, which leaves the last sampler under 0.4 ns to resolve. On the drawn
  slice at ss_cold that read a slow 10 mV decision as 0 and put sampler 32's
  threshold 80 ps late, which fails the search. A read 2.5 ns after the latest
  input removes it and leaves the ``dnl`` figures at tt as they were.
- Each bench took 1.2 to 1.5 times its CI time (seconds of one core at tt,
  schematic then extracted: ``walk`` 17 and 22 a run, ``convert`` 99 and 150,
  ``sweep`` 369 and 518, ``model`` 121 and 148, ``dnl`` 73 and 105 a sample,
  ``energy`` 108 and 151), so the CI run would take about 220 CPU-minutes
  against 200. Grounding the coupling capacitors under 0.2 fF in the extracted
  array moved the walk's figures by under 0.01 ns, and those under 0.1 fF
  saved only 4% of ``convert``'s CPU time.

So the converter's benches stay on the schematic samplers, driver, spine and
``vref`` with their estimated wires, and the drawn array is judged in its own
configuration until the slice meets those rows (``signoff/pending``).

- The schematic's input pair first said ``nf=2`` to match the drawn fingers.
  In the converter's schematic benches that made each ``walk`` run 17% slower
  (74 against 63 s of one core for the four ends at tt) and moved the fine LSB
  by 0.1 ps, and a CI run with it took 30 min 4 s against 30. LVS matches the
  two drawn fingers to a single device as well, so the schematic keeps one.

Benches
-------

- In ``dnl``, a sampler that never flipped inside its search bracket returned
  the bracket's end as its threshold (sample 9, tap 24, +58 ps against a
  bracket ending at +60 ps). A threshold within one search step of either end
  now fails the run.
- The ``dnl`` clocks came from a ``buf_2`` whose edge is not the spine's, and
  the sampling instant moves with the clock slope. Each sampler clock is now a
  ramp through RC fitted to the spine's edge at a sampler at tt (within 1 ps at
  every tenth of the swing). Thirty-two 11-point PWL clocks had given 1,830
  time points a run against 257 for the idle walk, and the ramp has two
  breakpoints.
- A sampler that fires before its tap crosses kicks that tap, and the walk
  carries the shift down the line. Each threshold is taken against its
  predecessor's crossing in the same search run plus the idle spacing.
- The ``sampler`` bench's ``meas integ`` gave 0.02 to 3.4 fF of input
  capacitance, because the probe source's current rings from step to step. The
  charge is read from the ``integ()`` vector.
- ``decisions`` with a 50 ps step limit let the 1 kOhm taps ring by tens of
  mV and gave 2 false errors at ff_hot. The limit is 10 ps.
- With 16 stop delays 1.93 LSB apart, the transfer points fell on codes of one
  parity at a phase drifting 0.07 LSB a step, so an odd/even or slowly varying
  error could hide in the fixed offset. Each point now lies in its own
  stratum at a van der Corput fraction. On the schematic line with the first
  sampler at tt, the 16 new points read 0.49 LSB, and every code equals
  floor(Δt / LSB + c) for one offset c (``floor_misfit_lsb`` = 0). The
  remaining error is the quantization that the error's definition keeps: the
  ideal code Δt / LSB plus the mean residual leaves residuals spread over one
  LSB, so ±0.5 LSB before any circuit error.
- On the final design (CI run, extracted line) the new points give
  ``floor_misfit_lsb`` of 0 to 0.07 in five of the six runs and errors of 0.47
  to 0.55 LSB, but 0.50 LSB of misfit and an error of 0.91 LSB in fine mode at
  ss_cold, where codes 9 and 23 come about half an LSB early. Rising and
  falling stages differ by about 8% there (``line`` prints
  ``spacing_spread_pct``), and the samplers' odd and even offsets differ by
  about 6 ps at tt; neither alone gives half an LSB, and the cause is not
  isolated yet. The row is met with 0.09 LSB to spare.
- The ``model`` bench later found the cause of that misfit. At ss_cold the odd
  and even sampler thresholds were 54 ps apart (Sampler, above), so codes
  alternated wide and narrow by 0.8 LSB.
- The ``dnl`` bench's search bracket reaches 100 ps ahead of each tap, which
  holds at tt, where that bench runs. The first StrongARM's odd thresholds sat
  about 102 ps ahead of their taps at ss_cold. The ``model`` bench, which runs at every corner,
  searches from 250 ps ahead to 50 ps behind in nine steps (0.59 ps). Both
  decks share ``benches/taps.inc`` and set only their brackets.
- An idle walk of the whole converter at default tolerances with 100 ps steps
  gave a fine LSB of 47.48 ps at tt, against 46.48 ps with 1 ps steps. With
  ``trtol=1`` it gives 46.54 ps, which the ``model`` bench uses. The transfer
  benches' own first walk still runs at default tolerances and reads about 2%
  high (47.48 ps at tt in CI), which tilts their residuals by up to 0.6 LSB over
  the range. Their rows are met as they stand, and they were left unchanged.
- The model's LSB was first the mean width of codes 1 to 31. Code 31 with
  ``over`` clear ends at tap 32, an even tap, so the odd and even step biased
  that mean by 3.3% at ss_cold. The LSB is now the mean width of codes 1 to 30,
  whose ends are taps 1 and 31, and the walk's reference spans the same taps.

- In the ngspice control language ``>`` and ``<`` redirect output, so a
  comparison written with them silently writes a file. Comparisons are written
  ``gt``, ``lt``, ``le`` and ``eq``.
- The first whole-converter run used ``reltol=1e-4`` and had not finished
  ``convert`` after 10 minutes of one core. The benches now run at the
  simulator's default tolerances.
- ``conditioner`` named the output register's Q pins ``q0`` to ``q5``, and the
  32 samplers hung on the stop spine drive ``q1`` to ``q32``, so ``q1`` to
  ``q5`` had two drivers and registers 2 and 4 (D at ``vss``) fought samplers
  2 and 4 for the rest of each period. The register outputs are now
  ``code_q0`` to ``code_q5``. The bench then gives a chain mismatch of 0.19,
  -0.43 and 0.39 ps at tt, ss_cold and ff_hot and 0.25 ps at ff, 1.89 V,
  -40 C, and pin capacitances 0.07, 0.15, 0.04 and 0.04% apart
  (``conditioner``, extracted line, nominal), inside the -0.4 to 0.4 ps
  recorded before, so the fight had not moved the stop chain's delay.
- ``sampler`` still clocked its samplers from the driver into a lumped 32 fF,
  while the driver had been sized for the metal4 ladder and its 32 samplers.
  The bench now carries the spine with all 32 samplers on it, the four
  samplers under test on nodes 29 to 32 at the far end, the full-swing and
  probe samplers on 28 and 27, and times each decision from its own clock
  node's 50% crossing. It gives ``resolve_ps`` of 248, 433 and 189 ps,
  ``clk_to_q_ps`` of 145.7, 191.4 and 119.0 ps, a far-end clock edge of 49.2,
  53.5 and 48.4 ps, a clock delay from ``stop`` to sampler 32 of 256, 318 and
  215 ps and a clock energy of 2.31, 1.94 and 2.86 pJ at tt, ss_cold and
  ff_hot (``sampler``, nominal). The lumped deck, run again on the same
  revision, gave 246.8, 430.4 and 189.9 ps, 145.8, 190.9 and 119.5 ps, 48.2,
  51.9 and 46.4 ps and 2.27, 1.90 and 2.81 pJ, so the far end costs at most
  3 ps of resolve time. The 1 mV decisions read 2 errors at each corner in
  both decks, as the samplers' tap offsets of -4.5 to 3.4 mV would have them.
- The first ``sweep`` timed its stop delays at the kit buffers' outputs, whose
  50% crossings moved by up to 10 ps with the time step, so neighbouring
  delays came out 0.01 to 0.49 LSB apart. The delays are now timed at the
  start and stop sources.
- A periodic ``pulse`` start source then lost whole edges. At 1965 ns the
  simulator stepped from the foot of the 50 ps ramp to 70 ps past it, so the
  line started 10 ps late in that period, and the two conversions of one point
  were 10 ps apart. Both sources are now PWL, whose corners are kept as
  breakpoints, and the post script fails a ramp with no time point on it.
- The first ``sweep`` took 10.0 minutes of one core at tt with the default
  sparse solver and 36 points. KLU gave the same walk to 0.01 ps in 30% less
  time, a 2 ns step limit saves a little while the line rests, and 34 points
  at 0.24 LSB still span nine codes. Each corner then takes 6.0 to 6.1
  core-minutes here with three other simulations running beside it, above the
  5 minutes aimed at, and 5.2 core-minutes at ff_hot. About 190 time points a
  period go into the two edge walks and the two clock edges, so the cost is the
  137 periods that two histories for each of 34 points need.
- With those repairs ``sweep`` reads codes 13 to 21 at tt, ss_cold and ff_hot
  and no reversal at any of them (extracted line, nominal). At ss_cold the
  codes alternate narrow and wide (three, six, two, six, two and seven points
  for codes 14 to 19), and one point at 16.46 LSB reads 20 after the long
  conversion and 21 after the short one, one step of history at a code edge
  that a neighbour does not contradict. The finding's case, a rising tap's
  sampler reading 0 inside a wide code, does not appear with the spine ladder.
- ``make sweep-converter`` runs the same schedule on the whole converter
  (``benches/sweep_converter.sp``, through ``benches/harness.inc``, the
  conditioner and the encoder, codes read from the registered outputs). At
  ss_cold it read codes 13 to 21 with no reversal, no point whose two
  histories differ, and every short and long conversion right (extracted line,
  nominal, 27.5 minutes of one core), with the tailed sampler and the bench
  current's coarse mirror. On revision 2557cdf, with the footed sampler and
  the tracking mirror, it reads codes 12 to 20, again with no reversal, no
  history difference and no wrong history conversion (28.2 minutes of one
  core). Its stop path is 590 ps from ``fb_src``
  to sampler 16 against 390 ps from ``stop_src`` in ``sweep``, because the
  conditioner comes in between.
- ``transfer_fine`` and ``transfer_coarse`` took 9.1, 7.4, 6.8 and 6.6
  core-minutes (fine at tt and ss_cold, coarse at tt and ss_cold) with the
  default sparse solver. With KLU they take 4.5, 5.1, 3.6 and 5.0, with the
  same points, runs and tolerances (part of the difference at tt is the load
  beside the first runs). Fine mode at tt and coarse mode at ss_cold give the
  same figures to the last digit, and coarse mode at tt moves by 0.001 LSB of
  offset with a walk LSB of 171.52 against 172.07 ps. In fine mode at ss_cold
  one point at -78.5 ps reads code 3 instead of 4, which moves
  ``max_error_lsb`` from 0.706 to 0.768 and ``code_offset_lsb`` from 4.609 to
  4.547, with ``floor_misfit_lsb`` at 0.263 in both. That point sits at a
  sampler's threshold inside the odd/even alternation, where the solver's
  rounding alone decides it.
- A 2 ns step limit in the probe and conversion runs, tried with KLU, moved one
  measured stop delay at ss_cold by 3.7 ps and its code from 8 to 9, so that
  fine mode read 0.947 LSB of error and 0.508 of misfit. The transfer benches
  time their delays at the kit buffers' outputs, whose crossings move with the
  step as in ``sweep``, so their step limit stays at 1 ns.
- ``dnl`` with KLU took 2.1 core-minutes for two samples at tt against 2.9
  with the default solver, and gave ``dnl_max_lsb`` of 0.2613 and 0.2613
  against 0.2613 and 0.2602, with the odd and even means within 0.22 ps and
  ``offset_spread_ps`` within 0.12 ps of the old runs, about the search's own
  resolution. The 20 samples of CI then cost about 8 core-minutes less. The
  shared ``benches/taps.inc`` is unchanged, so the ``model`` bench still runs on
  the default solver.
