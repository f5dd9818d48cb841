Design notes
============

These notes keep what we learned while building the first cut of every block and joining
them into the whole converter. Figures name the command that made them. "Schematic" means
transistors of the kit with estimated wire loads, simulated in ngspice 45 with gear
integration, reltol of 1e-4 and the KLU solver.

Floorplan and wire loads
------------------------

The core is one column of 15 comparator slices at a 24 um pitch, 360 um long, with the
ladder stripes beside their comparators and the two 8 pF MIM capacitors over the array.
We estimate wire capacitance at 0.1 fF/um and place it with the kit's ``cparasitic``
(circuits/core.py writes circuits/core.sp).

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Load
   * - VIN, CLKC, VBN, VBP, VSW
     - along the column, 400 um
     - 40 fF each
   * - TOP, BOT
     - ladder end to its MIM plate
     - 5 fF each
   * - tap k
     - ladder stripe to comparator, 20 um
     - 2 fF
   * - T[k], TB[k]
     - comparator to encoder, 50 um and 20 um
     - 5 fF and 2 fF

The bias generator, clock buffer and encoder sit at the ends of the column and are not
part of the drawn core.

Blocks
------

Ladder
~~~~~~

Sixteen rppd units of about 1 kohm (2 um by 7.5 um) form the core string, with an 8R
segment and a transmission-gate switch at each end, 8 pF of MIM on TOP and on BOT and a
dummy at each end. ``make ladder`` at tt, with the 15 first-cut comparators as tap loads
and a stand-in bias, gives a static tap error of at most 0.022 LSB narrow and 0.115 LSB
wide, 27.9 uA narrow and 55.1 uA wide from the references, and a range change that
settles to 0.1 LSB in 138 ns towards narrow and 4.1 ns towards wide. After a full-scale
step the worst tap is 4.0 LSB narrow and 3.1 LSB wide away from its settled level at the
next edge, against a budget of 0.3 LSB (see Step settling). With today's two-stage
comparators as the loads the same bench gives 0.49 LSB narrow and 0.24 LSB wide, over the
0.3 LSB budget. The whole-circuit step bench takes the residual against the tap's level two
cycles later, at the end of the hold, and reads at most 0.34 LSB (tap 8, ss_hot, narrow).
The narrow string's common shift drains only slowly through the 8R segments, so that
reference is not yet settled and the ladder bench's figure is the truer one. Every code of
the step rows is right at every corner all the same.

Comparator
~~~~~~~~~~

The preamplifier has two stages. The first is the complementary stage: NMOS (6 um by
0.5 um) and PMOS (12 um by 0.25 um) pairs in parallel with their bodies on their sources,
a tail current switch on VSW that takes the NMOS tail when the NMOS pair starves, and a
replica driven by the tap alone that sets the PMOS tail. The PMOS drains fold through
common-gate devices onto the same 15 kohm rppd loads, with 32 um2 sinks that stay off the
signal path. The second stage is an NMOS pair with a 20 uA tail on 29 kohm loads, which
drives the StrongARM. ``make preamp`` gives, over 0.15 to 1.05 V in 25 mV steps (gain,
time constant and input capacitance over 0.2 to 1.0 V):

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, least (at V)
     - Gain, most
     - Output common mode (V)
     - Time constant, most
     - Input capacitance, vin / tap
     - Current, most
   * - tt
     - 10.8 (0.20)
     - 17.1
     - 0.89 to 0.92
     - 0.545 ns
     - 36.8 / 38.2 fF
     - 106 uA
   * - ss_cold
     - 13.1 (0.375)
     - 17.3
     - 0.79 to 0.83
     - 0.597 ns
     - 39.0 / 39.2 fF
     - 90 uA
   * - ss_hot
     - 7.8 (1.00)
     - 12.1
     - 0.76 to 0.80
     - 0.577 ns
     - 37.3 / 38.2 fF
     - 99 uA

Two choices depart from the plan. The input pairs are shorter than 1 um, because at 1 um
their gate charge put over 60 fF on VIN at mid-scale and slowed the first stage to 0.9 ns,
and the step budget allows about 40 fF. The current is up to 106 uA against the plan's
80 uA, which the 3 mW power row can carry. VBP no longer biases the preamplifier, and the
bias generator keeps it only as the source of VBN.

``make regeneration`` gives a StrongARM time constant of 67 ps at ss_hot (37 ps at tt), and
a decision 472 ps (274 ps at tt) after the clock edge for 1 mV at the comparator input. The rate of
late decisions that follows from it goes into the datasheet, which is not built yet.

Bias generator
~~~~~~~~~~~~~~

IBIAS enters through a transmission gate into one weak-inversion diode. VBP is a cascoded
copy of four times the input into eight PMOS units (40 uA), and VBN copies VBP into eight
NMOS units. The cascode gates come from a replica of the input with a cascode diode on
top, so every lower mirror device has the input's drain voltage while the host line sees a
single diode. VSW is a 2 x 6 kohm divider at half of VDDA, and power-down opens every path.
At release a window of a little over half of an 11 ns RC adds a diode nine times wider
beside the input, fed about 90 uA through a resistor, so the host line settles about ten
times faster until it hands over. ``make bias`` (1 pF on each line, the host line at VDDA
when PD falls) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - IBIAS, VBN, VBP, VSW within 1% after release
     - IBIAS pin
     - VSW
     - Unit error at 0.3 / 0.6 V, NMOS
     - Block current
     - PD, pin / supply
   * - tt
     - 12.2, 23.5, 17.7, 13.6 ns
     - 0.273 V
     - 0.599 V
     - -7.0 / +9.7%
     - 217 uA
     - 0.001 / 0.023 uA
   * - ss_cold
     - 24.0, 26.7, 24.2, 16.3 ns
     - 0.360 V
     - 0.538 V
     - -23 / -7.1%
     - 187 uA
     - 0.0002 / 0.011 uA
   * - ss_hot
     - 28.6, 27.6, 26.0, 16.6 ns
     - 0.273 V
     - 0.539 V
     - -12 / +2.9%
     - 192 uA
     - 0.004 / 0.091 uA
   * - ff_hot
     - 15.8, 19.8, 17.0, 11.2 ns
     - 0.172 V
     - 0.660 V
     - +11 / +28%
     - 251 uA
     - 0.053 / 1.4 uA

The unit error is the NMOS unit's own drain-voltage sensitivity at 0.5 um length, read at
0.3 and 0.6 V against half of the pin current. The window's feed current follows VDDA
minus the input voltage, so it is about two thirds of its value at ss_cold and 1.3 times
at ff_hot, and the input hands over up to about 10 mV from its final level. The last part
then settles with the input's own time constant of about 4 ns.

Clock buffer and encoder
~~~~~~~~~~~~~~~~~~~~~~~~

The clock buffer synchronises PD with two sg13g2_dfrbp_1 on the falling edge of CLK and
gates CLK with sg13g2_lgcp_1. CLKC is driven by inv_1, inv_4, inv_16 and three inv_16 in
parallel, and CLKD by an inv_4. ``make clkgate`` sweeps the PD edge over +-50 ps around a
rising CLK edge (case DR7). At tt and at ss_hot no CLKC or CLKD pulse is shorter than
1.98 ns, the edges take 67 to 80 ps at tt and 108 to 128 ps at ss_hot, the clock runs again
10.3 ns (tt) and 10.4 ns (ss_hot) after PD falls, and the buffer draws 0.34 mW at tt with
0.5 pF on CLKC. The encoder synthesises to 39 cells of sg13g2_stdcell
(``make encoder``).

Whole converter
---------------

The first whole-circuit results, with the first-cut comparator (single-stage preamplifier
on 47 kohm loads), from ``signoff sim signoff/lapseflash.toml BENCH`` on the schematic:

- ramp at tt (first-cut bias generator): no missing code and no backstep in either range,
  largest transition error 0.25 LSB. Most transitions sit 0.13 to 0.25 LSB high. The ramp
  moves 1/8 LSB a sample, so every figure is quantised to 0.125 LSB.
- power at tt (first-cut bias generator): 1.46 mW narrow (1.10 mW VDDA, 0.35 mW VDDD) and
  1.45 mW wide, ladder 27.9 and 55.3 uA, IBIAS 9.92 uA. Today's bias generator draws about
  30 uA more.
- powerdown at ff_hot (bias generator of the fast-charge stack): 9.93 uA with the clock held
  low and 9.93 uA held high (VDDA 8.58 uA, VDDD 1.31 uA, IBIAS 0.043 uA).
- step at tt: 6.1 LSB narrow and 4.1 LSB wide. Tap 8 is 3.3 LSB off at the first judged
  edge, and VIN itself lags by 2.2 LSB. See the step section below.
- offset at tt and 0.2 V: sigma 5.31 mV over 30 samples.
- wake with today's bias generator and the first-cut comparator (``--corner tt,ss_cold,ss_hot,ff_hot --at
  probe_tap=2,8,14``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap 2
     - Tap 8
     - Tap 14
   * - tt
     - 30.0 ns (code 12.1)
     - 36.2 ns (code 28.1)
     - 44.3 ns (code 20.1)
   * - ss_cold
     - 45.9 ns (code 12.2)
     - 42.6 ns (code 12.2)
     - 48.4 ns (code 16.2)
   * - ss_hot
     - 45.0 ns (code 16.2)
     - 36.2 ns (code 32.2)
     - 59.2 ns (code 16.2)
   * - ff_hot
     - 32.0 ns (code 32.0)
     - no lasting code 8
     - 32.6 ns (code 28.0)

In every run but one the bias figure is the later one, and it is set by the tail current of
comparator 8, whose one-cycle mean must come within 1%. Its settling depends on where VIN
sits against tap 8, which is why the taps differ. The run without power-down reads the
ideal code at every corner and tap.

With today's two-stage comparator the whole ``signoff run`` (results in the README) meets
the ramp, step, lag, offset and power rows at every corner. The ramp's transitions now sit
within 0.127 LSB of ideal, the quantisation of the ramp, and the memory described below is
no longer visible there. Two rows moved the wrong way:

- wake: the code is right and lasting 12 to 24 ns after release, and IBIAS, VBN and VBP are
  within 1% after 12 to 30 ns, but the tail current of comparator 8 takes 42 to 58 ns and
  at ss_hot is still 1 to 2.3% off at the end of the record. The preamplifier's fold-sink
  bias (a 2 um by 2 um diode fed 3 uA, with 64 um2 of sink gates on it) charges from zero
  after release, and the first-stage common mode, and with it the second-stage tail,
  follows it.
- power-down: 21.5 uA at ff_hot against 20 uA. The same node decays after PD only through
  the diode's own subthreshold current. At the end of the 200 ns transient it still sits
  at 78 mV in comparator 8, and the 15 kohm first-stage loads each carry about 0.4 uA
  into the sinks.

Both need the same fix, a power-down pull-down on the fold-sink bias with a faster charge
at release.

Comparator memory
~~~~~~~~~~~~~~~~~

With the first-cut comparator, at ff_hot and tap 8 the wake run read 4, 5, 6 and then 7
for good, while the run without power-down, with the same input 0.25 LSB (7 mV) above tap 8 and the same bias levels to
0.1%, reads 8. The only difference is history: in the wake run comparator 8 decided 0 for
many cycles before. The ramp shows the same sign. Its transitions sit up to 0.25 LSB high at
tt and 0.38 LSB high at ff_hot in the narrow range, and the ramp too comes from below. So
that comparator favoured its last decision by some mV, most at ff_hot. The offset
bench starts every decision from the operating point and cannot see it. The cause is not
isolated yet. The likely one is the StrongARM's kick on the preamplifier outputs, which the
1.3 ns outputs have not settled by the next edge.

Step settling
~~~~~~~~~~~~~

With the first-cut comparator the step rows failed for two reasons, both set by the
comparator's input capacitance.

- VIN drives 15 preamplifier inputs of about 120 fF (large signal) each through the
  column's 1 kohm, a time constant of about 1.9 ns, so 3.75 ns after a full-scale step the
  input is still 2.2 LSB short. The budget of case S2 needs under 0.7 pF in all, about
  40 fF a comparator.
- Every tap takes a charge kick of one sign when the preamplifiers' tails move between
  the pairs, and the 16 kohm core string with 15 loaded taps has a slowest mode of a few
  ns that the MIM capacitors at its ends cannot reach. Tap 8 is 3.3 LSB off at the next
  edge against a budget of 0.3 LSB.

Both needed a comparator with about a third of that input capacitance, which today's
two-stage preamplifier has (39 fF at most), and the second may also need a faster ladder.

Design failures
---------------

- The kit's ``cparasitic``, ``rppd`` and ``cap_cmim`` are subcircuits, but instances named
  with c or r were taken by ngspice as its own elements. Every instance now starts with x.
- ``make`` left PDK at the shell's value, so ngspice loaded no OSDI models for the block
  sweeps. The Makefile now sets PDK for its own recipes.
- The wake bench's bias figure read the preamplifier's load drop at one instant, which the
  StrongARM kicks every cycle, so the line never stayed inside a 1% band. Each line is now
  judged by its mean over one clock period.
- The first bias cut let the 1 pF host line dump its charge into the reference diode at
  release, and its VSW came from 60 kohm with 0.9 pF, so the lines took 40 to 200 ns.
  VSW is now a divider with a 3 kohm source, and the input has its own fast-charge path.
- A plain weak-inversion input diode mirrored into devices at 0.63 V of drain gave 28 to
  50% too much current through DIBL at 0.5 um length. The cascoded input stack brings every
  lower device to the input's drain voltage, which left -10 to +7% at tt.
- The pass NMOS at the IBIAS pin (8 um wide) leaked 0.18 uA at ff_hot in power-down, over
  the 0.1 uA of the port table. A PMOS pass beside a 2 um by 0.5 um NMOS brought it to
  0.042 uA.
- In the narrow range the tap residual after a step is mostly a shift of the whole string,
  not a sag in its middle. Every comparator pushes about 14 fC of one sign into its tap, and
  the end capacitors collect it and drain it only through the 8R segments. Lower
  resistance helps, and tap decoupling does not.
- A first stage on 1 um input pairs with loads dropping only 0.12 V gave a gain of about
  1.9 a stage, because gm/I is only about 15/V there, and put 63 to 67 fF on VIN. Shorter
  pairs (0.5 um NMOS, 0.25 um PMOS) and drops of 0.19 V and 0.3 V fixed both.
- Fold mirrors gave 6.9 mV of offset at 0.2 V, and larger mirrors slow the fold pole in
  proportion. A folded cascode with 32 um2 sinks off the signal path replaced them.
- With the sinks following the switch current, a full-scale input left the fold bias tens
  of ns from its level, and the next decision at the 0.2 V tap was wrong. The first-cut
  comparator failed the same case with an 11 mV residual. The tap-driven replica now sets
  the PMOS tail, and each sink carries the whole tail.
- With the common-gate devices biased from VSW the fold nodes sat at 0.09 to 0.15 V and the
  sinks left saturation at ss. A stacked diode now sets the cascode gate one Vgs above the
  sink gate.
- The two-stage preamplifier's fold-sink bias (a 2 um by 2 um diode fed about 3 uA, with
  64 um2 of sink gates on it) has no path of its own in power-down. It charges from zero
  at release and decays only by subthreshold current after PD, which made the wake row
  slower (42 to 58 ns) and put the power-down current at 21.5 uA. The planned fix is a
  power-down pull-down on that node with a faster charge at release. It is not built yet,
  and both rows are on the pending list.
- The second comparator pass raised the gain at tt to 7.5, but at ss_hot and a 1.0 V
  common mode the NMOS pair's drains sat only 0.11 V above its sources and the gain fell to
  3.3, which is case S1 again. That pass was not kept.

Attempts on unmet figures
-------------------------

Wake-up, 40 ns on the whole circuit (specification's wake row):

1. First bias cut: an RC-timed boost of every line. Lines within 1% after 40 to 200 ns,
   VSW slowest.
2. A local loop holding the IBIAS pin, boost branches on every line and a stronger VSW
   boost: VBN, VBP and VSW after 33, 12 and 146 ns at tt, 35 to 217 ns at the corners. The
   loop had 0.6 to 9.6 dB of gain, and VSW decayed with 60 kohm and 0.9 pF.
3. A cascoded two-diode input stack with a fast-charge window, VSW from a divider: 41.0 ns
   at tt and tap 8 on the whole circuit, lines within 1% after 38 to 53 ns at the corners
   in the block bench. The two-diode stack doubled the host line's time constant.
4. Today's cut, a single input diode with the cascode gate from a replica and a shorter
   window: 30 to 59 ns on the whole circuit (table above), lines within 1% after 12 to
   29 ns in the block bench. What remains is the window's feed current, which follows
   VDDA, and the comparator's own tail settling. A feed that does not follow the supply is
   the next step, together with the comparator memory above.

Step error and lag (specification's step row, project's step_lag row):

1. First-cut ladder of 1 kohm units with 8 pF at each end: tap 8 is 3.3 LSB off at the first
   judged edge in the narrow range at tt, and VIN lags 2.2 LSB (step bench).
2. Ladder units of 500, 250 and 125 ohm with 8 pF, loaded by the first-cut comparators in an
   earlier form of the ladder bench: tap 8 at 1.66, 0.70 and 0.49 LSB narrow. The residual stopped
   falling because the kick of all 15 taps shifts the whole string, and that charge drains
   from TOP and BOT only through the 8R segments. Smaller end capacitors made it worse,
   capacitors from the references to TOP and BOT changed nothing, and 0.5 pF on every tap
   made it worse.
3. Units of 100 ohm, end units 50 ohm short so that each reference's own 50 ohm completes
   them, switches of 160 um (PMOS) and 80 um (NMOS), and 40 pF at each end: at most
   0.28 LSB on taps 1, 8, 14 and 15 at every corner, static error at most 0.18 LSB. It
   costs 280 uA narrow and 551 uA wide at tt from the references and 0.053 mm2 of MIM, more than
   the area over the comparator array, and it leaves the 2.2 LSB lag of VIN itself. It is
   not adopted. A comparator with a third of today's input capacitance also kicks a third
   as hard, which may let the ladder stay near 250 ohm units.

Preamplifier gain of 7, 0.6 ns and about 40 fF of input (plan targets behind the offset,
step and 500 MS/s rows):

1. First cut with resistor loads: gain 6.65 at tt and 4.5 at ss_hot, 0.85 to 1.3 ns and 81
   to 151 fF over the common mode at tt.
2. Four variants of a second pass. Short wide pairs gave 46 to 66 fF and 0.65 to 1.0 ns
   but a gain of 6.4 at tt. The NMOS body on VSS lowered the gain to 5.8. A 20 um x 0.8 um
   NMOS pair with stacked load sources gave 7.1 at tt, 5.5 at ss_hot and 81 to 110 fF. The
   last variant gave 7.5 at tt but 3.3 at ss_hot, 1.5 ns and 108 fF, and was not adopted.
3. Today's two-stage preamplifier (see Comparator): gain at least 7.8, at most 0.60 ns and
   39 fF at tt, ss_cold and ss_hot, at up to 106 uA. In the block's own offset deck, with a
   stand-in bias and 30 seeds, sigma was 2.67, 1.82 and 3.40 mV at 0.2, 0.6 and 1.0 V at tt,
   and 2.69 and 3.67 mV at 0.2 and 1.0 V at ss_hot. The 1.0 V figures miss the 3.2 mV
   target of the INL row, because the NMOS pair is held to 3 um2 by the input capacitance.

CPU time
--------

Every bench prints the analysis time that ngspice reports after each run, and .ci/run sums
it per bench with scripts/cpu_times.py. The table in the README comes from that print.
