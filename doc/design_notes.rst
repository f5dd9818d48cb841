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
0.5 pF on CLKC. The synchroniser carries the inverse of PD, so its reset state is the
powered-down one, and a NAND holds its clock while RST_N is low. With PD released just
after a falling edge CLKC runs again 2.53 to 2.55 cycles later (clock_restart row), and in
power-down it stays below 1e-6 of VDDD with the clock running.

The encoder registers T[15:1] on CLKD, filters and encodes the registered word, and clocks
the output register on the next CLKD edge, so D follows the sampling edge by one and a half
cycles. A comparator that decides late can then cost one LSB at most. ``make regeneration``
measures the StrongARM's time constant and its delay to T for 1 mV, and prints the rate of
decisions still unresolved 1.7 ns after the CLKC edge (1.9 ns to CLKD less 0.2 ns of setup):
2.6e-5 a conversion at ss_cold (108.7 ps), 4.7e-8 at ss_hot (67.3 ps), 5.6e-17 at tt and
1.7e-30 at ff_hot, narrow range, counting inputs on both sides of a trip point. The encoder
synthesises to sg13g2_stdcell cells (``make encoder``).

benches/encoder_tb.sv drives every one of the 32,768 values of T, bubbles included, through
the encoder with CLKD running, and compares D two cycles later with a reference encoder of
its own (a majority vote, then the sums of products written as loops). T changes on the
falling edge, because the kit's cell models carry zero delays. scripts/logic_bench.py runs
it on the RTL, on Yosys's netlist and on the stock flow's routed netlist with the kit's
cell models in Icarus 13, and the reset test (benches/encoder_reset_tb.sv) holds RST_N low
from time 0 with the clock running and counts X or Z on D from the first edge on. Icarus 12
leaves the cell models' delayed clock and data undriven, so every gate-level output reads
X there, and the bench refuses it. ``make flow`` runs OpenROAD-flow-scripts on the encoder
(flow/config.mk) with the slow and fast Liberty, a 4 ns clock on CLKD and a 5% derate in the
SDC, with the track pitches and routing layer adjustment that the platform's own settings
miss. It takes about 45 s on two cores. scripts/flow_report.py reads the worst setup and
hold slack of each corner and the routing, antenna and unrouted counts from its reports.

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

With the two-stage comparator the whole ``signoff run`` of revision e291d8d met the ramp,
step, lag, offset and power rows at every corner. The ramp's transitions sat within 0.127
LSB of ideal, the quantisation of the ramp. Its wake figure (42 to 58 ns) and power-down
current (21.5 uA) came from decks that released PD after 120 ns and read the current while
the fold-sink bias still decayed. The next section starts both from the idle state.

Wake-up and power-down from the idle state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake deck now starts from the operating point with PD asserted, the state that a gap of
microseconds between bursts leaves, and the power-down deck takes that operating point with
the clock low (and a short transient from it with the clock raised). Both are harder than
the old decks, which released PD after 120 ns or read the current while the fold-sink bias
still decayed.

From the idle state every comparator's fold-sink bias (sinkbias, 80 um2 of gates) is empty.
With XPB at one eighth of the PMOS tail it took about 80 ns to charge, the first stage had
no gain until then, and the second-stage tail current of comparator 8, which the wake
figure follows, came within 1% only after 65 to 85 ns at tt. XPB now carries half of the
tail into a diode of half a sink, which charges the node about four times faster at the
same sink current. In series with XPB, XPR (half a pair device on the tap) copies the PMOS
pair's source voltage, so XPB starves with XPT where XPT leaves saturation at ss_cold. The
cascode gate has a small branch of its own (XPC, XCB and XCD), so it no longer follows the
sink bias down at the high taps, and the fold nodes stay between 0.3 and 0.46 V at ss_cold.
With the stand-in bias of ``make preamp`` at ss_cold the second-stage tail's smallest drain
margin went from 38 mV to 254 mV. XPR's gate sits on the tap, and the step residual of
tap 8 rose from 0.25 to 0.41 LSB at tt (step bench, narrow range, lag 0.36 LSB against the step_lag row's
0.68 LSB).

Wake-up from the idle state, ``signoff sim signoff/lapseflash.toml wake`` on this revision
(schematic), wake_ns with the code time in brackets:

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap 2
     - Tap 8
     - Tap 14
   * - tt
     - 28.1 ns (code 28.1)
     - 27.2 ns (code 24.1)
     - 32.1 ns (code 32.1)
   * - ss_cold
     - 46.2 ns (code 16.3)
     - 55.0 ns (code 32.3)
     - 44.1 ns (code 32.3)
   * - ss_hot
     - 45.5 ns (code 32.3)
     - 48.4 ns (code 32.3)
     - 45.2 ns (code 36.3)
   * - ff_hot
     - 36.0 ns (code 36.0)
     - 25.6 ns (code 20.0)
     - 26.5 ns (code 24.0)

The code includes two cycles of pipeline and about 2.5 cycles of clock restart, so it
cannot come before about 18 ns. At ss the bias figure is the later one: the sinks follow a
PMOS tail that is partly starved at mid-scale taps, and a starved diode charges slowly. At
tap 2 at ff_hot the code is the later one. Every comparator pushes charge of one sign into
its tap when it wakes, and in the narrow range that charge leaves the 8 pF end capacitors
only through the 8R segments, with a time constant of about 50 ns. An intermediate cut with
XPR's drain on the cascode node read 40.1 ns at tt and tap 2.

After a PD pulse of 3, 6 or 14 ns while converting (wake_short_pd row, tap 8), the
discharged window gives 28.2, 26.6 and 24.8 ns at tt. At ss_hot a 3 ns pulse gave
42.0 ns on the intermediate cut, set by the same tail current as the idle-state row.

The power-down current from the settled idle state at ff_hot is 7.69 uA with the clock low
and 7.71 uA with it high (VDDA 5.88, VDDD 1.77 and 1.78, IBIAS 0.052 uA), and 11.20 uA with
PD and RST_N asserted and the clock running, where the synchroniser's NAND still toggles.
After PD the supply falls below 20 uA within 70 ns (quiet_time row).

Offset against its limit
~~~~~~~~~~~~~~~~~~~~~~~~

The offset row's sigma over 30 samples depends on which mismatch numbers each device draws,
and a device added to the comparator shifts the draws of every device after it. Cuts that
share every matched device gave quite different worst figures over the twelve corners and
common modes (``signoff sim signoff/lapseflash.toml offset``, new deck):

- XPR's drain on the cascode node: 4.53 mV at ff_hot and 0.2 V, 7 of 12 cases over 4 mV.
  At tt the same circuit with XPR listed last in the preamplifier gave 3.83 and 3.65 mV at
  0.2 and 1.0 V, against 4.18 and 4.12 mV in its natural order.
- Today's cut (cascode gate on its own branch): 3.85 mV at ss_hot and 1.0 V, all 12 within
  4 mV.
- Before XPR, at tt: 3.73 and 3.34 mV at 0.2 and 1.0 V.

The sigma of 30 samples has a spread of about 13%, and these figures agree with each other
within it. The row is therefore met by today's sample set and not by a margin: the
comparator's sigma at its worst corner lies close to 4 mV. At 0.2 V each sink's threshold
mismatch reaches the input at 1.5 mV/mV, and the PMOS pair has 3 um2 a device. More matched
area within the 40 fF input budget is needed in any case for the 3.0 to 3.2 mV that the INL
row asks (case DR3 of the design review).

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

Drawn core
----------

layout/core.tcl draws the core in Magic from the kit's device generators. The 15 comparator
slices stand in one column at a pitch of 93.6 um, and the 16 units of the core string stand
in a column beside them, one unit a slice and all in one orientation, with a dummy on TOP
and one on BOT at its ends. Each string node is a 2 um Metal4 wire from head to head, and
tap k leaves it on a 2.1 um stub to comparator k, so no tap runs beside another tap, CLKC
or VIN. Both 8R segments, the range switches and the inverter sit in one block under
slice 1, where the references enter. TOP returns to that block on a 3 um TopMetal1 wire,
about 19 ohm with its vias, and every unit carries the same 22 ohm of heads and node wire,
under 0.02 LSB in all. The two 8 pF MIM capacitors lie over comparators 3 and 13.

Every device of a slice comes from circuits/comparator.sp through a placement table, and
the script fails if one is left unplaced. The input pairs are single fingers in A B B A
order with a shorted dummy at each end, in their own wells, and the sinks are eight fingers
in A B B A A B B A order with dummies. The rows run from the PMOS pair and the fold sinks
through the NMOS pair and the second stage to the loads and the latch, so that the fast
nets cross one channel. Sources on a row's own body join its tie strip on Metal2, and the
fast nets take the tracks nearest their rows. VIN's shared riser is on Metal5 with nothing
beside it, and its tracks in each slice pass under CLKC's riser on Metal2. A VSS track
between the tap and VIN tracks keeps their coupling at 0.2 fF a comparator, and CLKC
couples under 0.06 fF into any tap.

The core measures 94.7 um by 1443.9 um (0.137 mm2, slice 67.9 um by 93.6 um). It has zero
DRC errors in the kit's deck and matches its schematic (``signoff run signoff/core.toml``),
and scripts/layout_rules.py finds no LU.b or wide-metal spacing violation (693 N+ areas,
122 ties). Each rppd body sits on a node of its own in the extraction, so only the model's
body capacitance is counted. The extraction of this layout carries 6.0 pF of wiring, and
the table gives the nets that set the comparator's speed, for comparator 8 and for the
shared lines, against the first drawn core (ladder in one row under the slices).

.. list-table::
   :header-rows: 1

   * - Net
     - First drawn core
     - This core
   * - VIN, whole core
     - 278 fF
     - 222 fF
   * - CLKC, whole core
     - 266 fF
     - 202 fF
   * - VBN, whole core
     - 683 fF
     - 575 fF
   * - tap 8
     - 114 fF, 80 fF of it to taps 7 and 9
     - 31 fF
   * - outp, outn
     - 18.7, 15.3 fF
     - 11.5, 11.8 fF
   * - gain nodes midn, midp
     - 18.9, 22.8 fF
     - 13.1, 13.5 fF
   * - fold nodes foldn, foldp
     - 23.1, 23.7 fF
     - 15.4, 16.3 fF
   * - tails sn, sp
     - 25.7, 24.4 fF
     - 10.9, 16.4 fF

The first drawn core read 2 wrong bits in the core_step row at tt, ss_cold and ss_hot (bit 1
at the first edge after each falling step). The local taps alone did not cure it: with them
the tap and VIN waveforms at tt moved by a few tenths of a mV. The MIM plates did, because
a plate adds 2 to 6 fF to every node of the slice under it, and comparators 1 and 15 have
only half an LSB of overdrive at the first decision after a full-scale step. With the
plates over comparators 1 and 2, bit 1 failed; with one at each end, bits 1 and 15 failed;
over comparators 3 and 13, tt and ss_cold read no wrong bit. At ss_hot bit 1 still failed
while VIN was 12 to 15 mV from its final value at that edge, and the shorter slice wiring
above brought it to no wrong bit at every corner.

With the core listed in signoff/lapseflash.toml, every whole-circuit bench simulates this
extraction (CI acb058f). Against the schematic with estimated wire loads (CI de50111):

- The ramp stays free of missing codes and backsteps, with transition errors of 0.25 LSB
  at most (0.13 LSB on the schematic).
- The code error after a step rises from 0.1 to 1.1 LSB at tt, ss_cold and ss_hot narrow
  and ff_hot wide, and the lag from 0.47 to 0.535 LSB.
- Supply power at tt rises from 2.78 to 3.09 mW narrow and from 2.70 to 3.01 mW wide.
- Wake-up from the idle state takes 38.1 to 46.0 ns at tt (27.2 to 32.1 ns on the
  schematic) and 43.2 to 48.1 ns at ss, with no value at ss_cold tap 8. The short
  power-down pulses give 36.6 to 37.7 ns.
- Power-down current, the clock rows and the reference code are unchanged.

VIN's wiring is mostly fringe to the substrate and wells, 52 to 65 aF/um for an isolated
0.2 um wire, so its 1.3 mm riser alone holds 67 fF. A slice of half today's height is what
would bring VIN near the 40 fF of the first floorplan.

Model
-----

lapseflash/model.py is the converter as equations. The ladder gives each tap from the unit
resistance (contacts included), the two range switches, the 50 ohm references and the 8-unit
segments, and the dummies carry no current. Each comparator trips at its tap plus its own
offset, and sees the pin voltage through its preamplifier's pole, while the pin sees the
source through the column's pole. A decision is taken at each sampling instant with the
comparator's input noise added, and the thermometer goes through the bubble filter and the
sums of products of the encoder. The model reads its parameters from a file that block
simulations write at the corner of the run (lapseflash/parameters.py), on the core as
signoff supplies it, which is the drawn core's extraction.

The figures below are from the runs of CI 9e8e33f unless a run is named.

- An operating point in each range gives the taps and the voltages at the reference pins.
  The unit and switch resistances are fitted to the wide range alone, and the narrow range
  follows from them with both switches open, so a narrow segment that is not eight units
  shows up as a difference from the transistors.
- A DC sweep of VIN gives each comparator's static trip point, where its preamplifier's
  outputs cross, and its gain there. Without mismatch the offsets are below 2 uV at tt,
  so the thresholds are the taps.
- AC runs at taps 2, 8 and 14, at their own trip points, give the preamplifiers' -3 dB
  time constant (1.09 to 1.40 ns at tt, narrow, as one pole for both stages, and 0.93 to
  1.61 ns over the corners) and the column's (0.65 ns narrow and 0.71 ns wide at tt, 0.61
  to 0.78 ns over the corners: 1 kohm against VIN's extracted load).
- .noise at the same taps gives the output noise of each preamplifier, which we refer to
  its input by its gain: 0.21 to 0.35 mV rms at tt, 0.20 to 0.41 mV over the corners.
  This is an estimate. ngspice has no
  periodic noise analysis, and the noise of the StrongARM and the kickback are left out.

The parameters of every run are in its folder as parameters.json. The three model benches
run these simulations again each, because benches share no results:

- agreement (tt, both ranges) runs the ramp bench's deck at 8 samples per LSB (124
  samples, 520 ns) on the whole circuit and compares the 15 transitions of D with the
  model's on the same source and sampling times. Both sides are read at the same samples,
  so the difference is a multiple of 1/8 LSB. In CI 9e8e33f the narrow range's transistor
  transitions all lie one sample (+0.127 LSB) above ideal, and the model's lie there for
  codes 1 to 7 and at +0.002 LSB for codes 8 to 15. In the wide range both lie at +0.127
  LSB for codes 1 to 7 and +0.002 LSB above, but for the model's transition 15 at -0.123
  LSB. Both ranges read 0.125 LSB. The ideal transitions lie 0.002 LSB from a sample, so a
  shift of a few uV moves a transition by a whole sample.
- spectrum (every corner, both ranges) runs the model alone with 1024 samples of a sine at
  509/1024 of the clock (124.3 MHz), full scale, and prints SNDR with and without the
  noise estimate. At tt it gives 22.3 dB wide and 21.2 dB narrow, and 20.2 to 22.7 dB over
  the corners, under the stretch row's 23 dB. The noise costs at most 0.04 dB. The poles do: at 124 MHz the column keeps 0.89 of
  the sine and the preamplifier 0.72, so the comparators see a sine of about 0.64 of full
  scale, and an ideal 4-bit quantiser loses about 4 dB on that. A flash converter without a
  sampler has this limit, and a faster preamplifier, not the comparator's noise, would
  move it.
- linearity (every corner, two mismatch samples) takes the ladder from its own operating
  point and the offsets of 45 comparators with mismatch, described below.

The spectrum bench also prints the largest difference between the model's taps and the
extraction's (project row model_ladder, 0.1 LSB at tt). It is below 0.01 LSB at every corner.
The planted fault for the model (tests/faults/segment_unit_shorted.patch) draws and
netlists one unit of the upper segment with both ends on TOP. With it the narrow taps lie
0.29 to 0.74 LSB below the model's at tt: model_ladder reads 0.739 LSB (CI 9e8e33f, faults),
and the agreement row 2.00 LSB (``signoff sim`` on a patched copy of revision ae947eb). The fault is aimed at model_ladder,
because a rerun of the agreement row would cost about 1,240 s of CI's CPU time.

Linearity
~~~~~~~~~

The linearity bench (lapseflash/linearity.py, lapseflash/offsets.py) searches the trip points
of three converters' comparators, 15 each at the narrow taps, by the offset bench's successive
approximation, each converter in a deck of its own with its own bias generator and host
mirror and a mismatch seed of its own (the sample's seed, plus 1000 for each further
converter). The step comes 1.75 ns after the CLKC edge, because at ss_cold a decision on a few
uV took up to 1.5 ns, and a search step taken while a StrongARM was still undecided fails
the run beyond 0.125 mV. The fit per tap pools every comparator: the mean is a quadratic in
common mode and the variance linear in it. The mean of a tap's own three copies would carry
sigma/sqrt(3) into every draw and raise the INL percentile by about 14%. 200 converters are
drawn from the fit onto the taps of the ladder's operating point in the same sample (with
the rppd mismatch), and the 99th percentiles of their largest absolute DNL and end-point INL are
the figures. On synthetic offsets without a ladder error the INL percentile is 0.599 LSB at
4.0 mV and 0.577 LSB at 3.85 mV (median of 400 seeds), close to the 0.62 and 0.578 LSB of the
design reviews.

.. list-table:: Linearity, CI 9e8e33f, two samples a corner
   :header-rows: 1

   * - Corner
     - DNL, 99% (LSB)
     - INL, 99% (LSB)
     - Fitted sigma over the taps
   * - tt
     - 0.401, 0.437
     - 0.346, 0.482
     - 2.3 to 2.9 mV
   * - ss_cold
     - 0.468, 0.500
     - 0.460, 0.522
     - 1.6 to 3.6 mV
   * - ss_hot
     - 0.431, 0.513
     - 0.424, 0.523
     - 1.7 to 3.7 mV
   * - ff_hot
     - 0.412, 0.504
     - 0.357, 0.499
     - 2.5 to 3.0 mV
   * - ff_low_hot
     - 0.385, 0.430
     - 0.379, 0.471
     - 1.9 to 3.0 mV

The fitted sigma at the narrow taps stays under the offset row's 3.85 mV at 1.0 V, and the
rows are met with 0.08 LSB of margin on INL. A run of the same bench with all 45 comparators
in one deck, which drew other mismatch, gave 0.5957 LSB at ss_cold, so the margin depends on
the draw, and design review case R11's second-stage fix is still wanted.

Crossings
---------

``make crossings`` runs the shortest bench of every block once at ss, 1.08 V and -20 C
(ss_cold), at ff, 1.08 V and 100 C (ff_hot_low), and with passives against transistors
(ff with rppd and MIM at wcs, ss with them at bcs, both at 1.08 V and 100 C), against the
limits of the block sweeps. The ss_cold crossing is the sign-off corner of that name. It is
not part of CI. Its run on this revision:

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Met
     - Missed
   * - ladder
     - ss_cold
     - wide residual 0.21 LSB
     - narrow residual 0.32 LSB
   * - ladder
     - ff_hot_low
     - wide residual 0.23 LSB
     - narrow residual 0.62 LSB
   * - ladder
     - ff_wcs
     - wide residual 0.26 LSB
     - narrow residual 0.63 LSB
   * - ladder
     - ss_bcs
     - wide residual 0.19 LSB
     - narrow residual 0.43 LSB
   * - clock buffer
     - ss_cold
     - narrowest pulse 1.980 ns, 57 CLKC pulses, restart 10.4 ns, power 0.286 mW
     - none
   * - clock buffer
     - ff_hot_low
     - narrowest pulse 1.985 ns, 57 CLKC pulses, restart 10.3 ns, power 0.265 mW
     - none
   * - clock buffer
     - ff_wcs
     - narrowest pulse 1.985 ns, 57 CLKC pulses, restart 10.3 ns, power 0.296 mW
     - none
   * - clock buffer
     - ss_bcs
     - narrowest pulse 1.980 ns, 57 CLKC pulses, restart 10.4 ns, power 0.254 mW
     - none
   * - bias generator
     - ss_cold
     - IBIAS, VBN, VBP, VSW within 1% 23.8, 26.8, 23.6, 16.2 ns, IBIAS in PD 0.0002 uA
     - none
   * - bias generator
     - ff_hot_low
     - IBIAS, VBN, VBP, VSW within 1% 17.8, 16.3, 7.5, 11.2 ns, IBIAS in PD 0.0480 uA
     - none
   * - bias generator
     - ff_wcs
     - IBIAS, VBN, VBP, VSW within 1% 23.7, 29.8, 25.8, 16.6 ns, IBIAS in PD 0.0486 uA
     - none
   * - bias generator
     - ss_bcs
     - IBIAS, VBN, VBP, VSW within 1% 29.3, 33.5, 30.8, 11.2 ns, IBIAS in PD 0.0037 uA
     - none
   * - comparator
     - ss_cold
     - gain 13.06 at 0.375 V, tail margin 254 mV at 1.050 V
     - late decisions 2.6e-05, time constant 0.662 ns, VIN 42.7 fF, tap 45.1 fF
   * - comparator
     - ff_hot_low
     - late decisions 3.0e-18, time constant 0.575 ns, VIN 37.3 fF, tail margin 336 mV at 0.625 V
     - gain 5.76 at 1.000 V, tap 46.6 fF
   * - comparator
     - ff_wcs
     - late decisions 1.5e-16, VIN 38.9 fF, tail margin 283 mV at 0.625 V
     - gain 4.86 at 1.000 V, time constant 0.654 ns, tap 47.5 fF
   * - comparator
     - ss_bcs
     - time constant 0.525 ns, VIN 37.6 fF, tail margin 295 mV at 1.050 V
     - late decisions 8.5e-09, gain 6.16 at 0.200 V, tap 46.8 fF

The preamplifier's gain falls below 7 where the low supply leaves the NMOS pair's drains
below saturation at a 1.0 V tap (case S1 again, at a corner that the sign-off table does not
hold), and at ss with low-resistance rppd, because the tail current comes from the host
and does not follow the loads. The StrongARM is slowest at ss_cold (108.7 ps), where the
late-decision rate is 2.6e-5 a conversion, each error one LSB at most because T is
registered before the bubble filter. The ladder's narrow residual misses the budget of
case DR2 at every crossing, while the step rows are met. Each miss is listed in
signoff/pending.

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
  64 um2 of sink gates on it) charged from zero at release. The wake deck hid it by
  releasing PD after 120 ns, and the power-down deck by reading 130 to 180 ns after PD,
  while the node still decayed (21.5 uA). Both decks now start from the idle operating
  point, where the current is 7.7 uA, and XPB feeds the node four times harder.
- The wake deck's operating point with PD asserted did not converge at ss_cold, because
  the encoder's flip-flops leave nodes that nothing conducts to at -20 C. A shunt of
  1e12 ohm on every node (rshunt) lets it converge.
- The clock-restart figure took the first CLKC edge after release. With the planted fault
  (the gate on the synchroniser's inverted output) CLKC runs in power-down and stops two
  cycles after release, so its first edge came at 0.55 cycles and the fault passed. The
  figure now counts only a clock that is still running at the end of the record.
- The new offset deck printed no analysis time, so the CPU sum of .ci/run stopped on it.
  It now calls rusage like every other deck.
- A wake reference run cut to 32 ns ended one CLKD edge after the first valid code, so no
  reference settled to one code. It runs 36 ns.
- After the synchroniser was made to reset to the powered-down state, the offset deck read
  T at 9.9 ns, before the first CLKC edge at 10.4 ns, and gave offsets such as 14.3 and
  -23.3 mV where the trip points lie at 4.5 and 4.8 mV. The deck now drives CLKC from an
  ideal source with the buffer's edge and searches the trip point in one transient.
- The first drawn core put both MIM plates over comparators 1 and 2, and a plate adds 2 to
  6 fF to every node of the slice under it. Bit 1 was wrong at the first edge after each
  falling step. The plates now lie over comparators 3 and 13.
- The wake deck read comparator 8's outputs by their path in the schematic (xcmp8.outp),
  which the flat extraction names xcmp8_outp. The deck now uses the extraction's names.
- At ss_cold and tap 8 on the extracted core a bias line was still outside its band at
  the end of the wake record, and the post stopped, so the wake_reference row of that run
  had no value either. A run with an unsettled line now gives no wake time and keeps its
  other figures.
- ngspice has no round() in parameter expressions, so a ramp deck whose sample count was
  computed from its samples per LSB stopped at parsing. The count is now a plain number.
- The linearity bench's converters in decks of their own all drew the same mismatch,
  because the header's seed holds for the whole deck and a later .option seed does not
  override it. Each converter's deck now gets a copy of the header with a seed of its own.
- The ladder's operating point with the comparator tails unbiased failed every stepping
  method at ss_cold and fell back to ngspice's transient operating point (16 s). The tails
  are biased there now, and the taps agree within 3 uV.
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

The following attempts start from the idle state. Attempts 5 to 7 were judged in a scratch
deck of the bias generator and the 15 comparators with their latches in reset and ideal
taps (not kept), by the time the second-stage tail drop of each comparator comes within 1%
for good. The as-built comparator gives 65 ns (tap 1) to 83 ns (tap 15) at tt there.

5. A switched copy of XPB (eight times, with its own tap replica) charging sinkbias during
   the bias generator's window, beside a switched diode eight times XSB: 25 to 47 ns at
   tt, but the window ends before VBN and the PMOS tail gate have settled (8 to 13 ns), so
   at ss the copy charges little, and loading the window lines moved VBN by 5%. Buffered
   window lines and a high-threshold inverter for a 15 ns comparator window gave 21 to
   74 ns at tt and 43 to 96 ns at ss_cold for comparator 8.
6. A second RC for a 40 ns comparator window: the first RC was loaded, the bias window grew
   to 16 to 20 ns and VBN took 26 to 37 ns, so comparator 8 took 42 to 53 ns.
7. Sinks of 1 um length at the same W/L (a quarter of the gate area): 25 to 44 ns with the
   switched copy, 27 to 53 ns without. A sink's threshold mismatch reaches the input at
   1.5 mV/mV at 0.2 and 0.4 V (operating-point sensitivity), so the offset row, at 3.74 of
   4 mV, would be lost. Not kept.
8. XPB at half of the PMOS tail: 21 to 43 ns in the scratch deck. With XPR's drain on the
   cascode node the whole circuit gave 26.9 to 40.1 ns at tt and ff_hot and 41.7 to 50.0 ns
   at ss (no value at ss_cold and tap 8).
9. Today's cut, the same with the cascode gate on its own branch and XPR's drain on the sink
   bias: 25.6 to 36.0 ns at tt and ff_hot, 44.1 to 55.0 ns at ss (table above). What
   remains at ss is the starved sink diode, whose small current charges 80 um2 of gates.

On the drawn core, with every whole-circuit bench on its extraction:

10. Ladder string beside the slices, MIMs over comparators 3 and 13, first slice: 45.1 to
    53.7 ns at tt, 40.4 to 44.8 ns at ss_cold (no value at tap 8), 44.7 to 48.3 ns at ss_hot,
    29.3 to 36.3 ns at ff_hot. VBN carried 683 fF of wiring against 40 fF in the schematic's
    estimate, and VBN and the tail of comparator 8 set the figure.
11. Today's layout, with the shorter slice wiring (VBN 575 fF): 38.1 to 46.0 ns at tt, 42.0
    and 48.1 ns at ss_cold (no value at tap 8), 43.2 to 45.0 ns at ss_hot, 25.0 to 40.04 ns
    at ff_hot. The short power-down pulses are met at 36.6 to 37.7 ns. What is left is the
    bias lines' own settling into their wiring, which the bias generator's window was not
    sized for.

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

Step error on the drawn core (specification's step row):

1. First drawn core, ladder in one row under the slices (a trial outside CI): 1.1 LSB at
   tt in the narrow range, lag 0.53 LSB.
2. Ladder string beside the slices, MIMs over comparators 3 and 13: 2.1 LSB at tt narrow
   (code 12 at the first edge after the step from -0.5 to 15.1 LSB), lag 0.52 LSB.
3. Today's layout, with the gain, fold and tail nodes of each slice 23 to 58% lighter:
   1.1 LSB at tt, ss_cold and ss_hot narrow and at ff_hot wide, 0.1 LSB elsewhere, lag at
   most 0.535 LSB. Comparator 14 still reads below at that edge with about 0.6 LSB of
   overdrive, because its preamplifier recovers from 14 LSB of the other sign. A slice of
   half today's height, or a preamplifier that clamps its second stage, is the next step.

Supply power on the drawn core (specification's power row, 3 mW at tt):

1. Ladder string beside the slices, first slice: 3.16 mW narrow.
2. VIN's riser on Metal5: 3.16 mW narrow (the same wiring on CLKC and the slices).
3. Today's layout, CLKC 202 fF instead of 266 fF and the latch nodes 14 to 28% lighter:
   3.09 mW narrow and 3.01 mW wide, against 2.78 and 2.70 mW on the schematic. The
   0.31 mW left is about 0.9 pF switched each cycle, which the latch's eight switching
   nodes in 15 slices, at about 10 fF of wiring each, account for. The schematic carries no
   wiring on those nodes, so the next step is a latch row laid out for its own short
   wiring.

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
it per bench with scripts/cpu_times.py and prints its wall time. A CI machine may have 2
cores and 120 minutes, so the sum must stay under about 10,000 s. The run of revision
e291d8d summed 23,009 s. Each change below was compared side by side with the deck before
it, on the same circuit and corner (``signoff sim``, schematic); CPU times were taken on a
machine loaded with other runs, so the time points are the steadier measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - step, tt, narrow
     - reltol 1e-3 instead of 1e-4, 100 ps step cap instead of 20 ps
     - 726 s, lag 0.2195 LSB
     - 214 s, lag 0.2180 LSB, largest error 0.1 LSB in both
   * - ramp, tt narrow and ss_hot wide
     - reltol 2e-3 instead of 1e-3, 400 ps step cap instead of 100 ps
     - 11,796 and 10,824 time points, largest error 0.1266 LSB
     - 7,607 and 7,004 time points, largest error 0.1266 LSB; at tt two transitions (3 and
       8) one sample (1/8 LSB) apart, at ss_hot every code the same
   * - ramp, tt, narrow
     - ramp from VL + 0.25 LSB to VH - 0.375 LSB instead of VL - 0.25 LSB to VH + 0.25 LSB,
       on the same sample grid (123 samples instead of 132)
     - 7,598 time points; transitions 3 and 5 at +0.127 LSB, the others at +0.002 LSB
     - 7,111 time points; transition 7 at +0.127 LSB, the others at +0.002 LSB. Every
       threshold sits within 0.002 LSB of a sample, so a change of a few uV moves it by one
       sample.
   * - step, tt, narrow
     - 400 ps step cap instead of 100 ps
     - 3,546 time points, lag 0.3789 LSB, tap 8 residual 0.4406 LSB, largest error 0.1 LSB
     - 2,950 time points, lag 0.3732 LSB, tap 8 residual 0.4365 LSB, largest error 0.1 LSB
   * - power, tt, narrow
     - 400 ps step cap instead of 100 ps, then reltol 2e-3 instead of 1e-3
     - 6,201 time points, 2.7266 mW
     - 5,330 time points, 2.7263 mW; then 5,319 and 4,106 time points, 2.7876 and
       2.7824 mW (today's comparator)
   * - memory, tt and ff_hot
     - reltol 2e-3 and a 400 ps step cap, as the ramp
     - 4,315 and 4,290 time points, 0.0222 and 0.9011 mV
     - 2,700 and 2,745 time points, 0.0222 and 0.9011 mV
   * - clock restart, tt
     - reltol 1e-3 and a 50 ps step cap instead of 1e-4 and 20 ps, 6 cycles after release
       instead of 10
     - 2.55 cycles, about 90 s
     - 2.5537 cycles, 15 s
   * - offset, tt, 0.6 and 0.2 V
     - one transient whose circuit elements search the trip point, ideal CLKC with the
       buffer's 51 ps edge, loads measured again
     - about 34 s a sample, sigma 4.364 and 5.629 mV over seeds 1 to 10
     - about 3 s a sample, sigma 4.370 and 5.621 mV; 18 of 20 samples identical and two one
       search step (0.0625 mV) apart, at trip points on a step boundary
   * - memory, tt
     - tap 8 alone instead of taps 7 to 9, 51 cycles instead of 91
     - 0.89 mV (transition 9), resolution 0.87 mV
     - 0.02 mV (transition 8), resolution 0.88 mV
   * - wake
     - PD released after 3 cycles of the idle state instead of 5, reference run of 36 ns
       instead of 40
     - 120 ns simulated a run
     - 108 ns simulated a run

With the core listed as a leaf cell, every whole-circuit bench simulates its extraction:
1319 MOS devices in the core against 861 in the schematic (the split fingers and 90 shorted
dummies of the matched devices), and about 5900 wiring capacitors. Device evaluation is
about 90% of the analysis time, and the encoder's 19 flip-flops and their gates add about
700 devices on top, so a run of the extracted core takes about 1.4 times as long, and the
sum of CI acb058f is 12,353 s against 9,297 s for CI de50111 on the schematic. The
trials below ran on the extracted core (``signoff sim`` with the core listed), in the
layout of this revision or the one before it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - ramp, tt narrow and ss_hot wide
     - reltol 4e-3 instead of 2e-3
     - 558 and 537 s
     - 413 and 373 s, every transition the same at tt and one (transition 13) a sample
       apart at ss_hot. Not adopted: the whole run stopped with a time step too small at
       ss_hot narrow, where 2e-3 (576 s) and 1e-3 (668 s) give the same transitions
   * - ramp, tt, narrow
     - trtol 15 and 30 instead of 7
     - 558 s
     - 405 s with the same transitions at 15, a time step too small at 30. Not adopted:
       trtol 15 stopped the step bench at tt
   * - ramp, tt, narrow
     - 1 ns step cap instead of 400 ps
     - 9,995 time points
     - 10,017 time points. Not adopted
   * - step, tt, narrow
     - reltol 2e-3 instead of 1e-3
     - 215 s, lag 0.5208 LSB, largest error 2.1 LSB
     - 186 s, lag 0.5202 LSB, largest error 2.1 LSB, tap residuals within 0.001 LSB.
       Not adopted, because 4e-3 stopped at tt with a time step too small
   * - power, tt, narrow
     - reltol 1e-3 instead of 2e-3
     - stopped at 91 ns with a time step too small, and so did gmin 1e-10, rshunt 1e12,
       itl4 40, trapezoidal integration and the sparse solver
     - passes, as do 5e-4 and abstol 1e-10 (chgtol 1e-16 passes with three times the time
       points). 4e-3 passed narrow and stopped wide. Adopted
   * - memory, ff_hot
     - reltol 4e-3 instead of 2e-3
     - 176 s, 1.78 mV
     - 141 s, 0.90 mV, one resolution step (0.88 mV) apart and equal to the schematic's.
       Not adopted
   * - wake, tt and ss_hot, tap 8
     - reltol 4e-3 instead of 1e-3 (tt), then a 400 ps step cap instead of 100 ps (ss_hot)
     - 133 s, 46.915 ns; 98 s, 48.28 ns
     - 90 s, 46.915 ns; 88 s, 48.20 ns, within the 80 ps grid of the bias figure. Not
       adopted: on the final layout the 3 ns pulse stopped with a time step too small
   * - ramp, ss_hot, both ranges
     - 100 ps step cap instead of 400 ps, reltol 2e-3
     - wide range stopped at 300 ns with a time step too small (CI a308b26)
     - 582 and 577 s, largest error 0.2516 and 0.1266 LSB. Adopted
   * - offset, tt, 0.2 and 0.6 V, 10 samples
     - reltol 1e-3 instead of 1e-4
     - sigma 3.39 and 3.07 mV
     - one sample stopped with a time step too small. Not adopted

Every stop was a Newton failure at the first point after a large accepted step across a
latch's decision, at the same time whatever gmin, shunt, solver or integration method. SG13G2
devices are known to stop ngspice this way, and tighter tolerances are the usual cure. Looser
tolerances move those points, and a stop on one run of a row fails the whole run, so every
bench keeps the tolerance of the schematic run except the power bench, which needed a tighter
one, and the ramp, whose step cap is back at 100 ps. The wake runs at 100 ps passed at
reltol 4e-3 where 400 ps stopped, so the stops seem to follow long steps into a decision
more than the tolerance. A retry at reltol 1e-3 inside the deck after a stop was tried and dropped, because the
stop's message still marks the run as failed.

The first step figures are from the comparator before XPR. The second step figures, the
first power figures and the offset figures are from the cut with XPR's drain on the cascode
node, the offset ones against a reference deck that reads after real decisions (kept
outside the project). The whole sum of this revision is in the README.

A second round of trials ran on revision cd086b3 with ``signoff sim``, one bench and one
corner a command, side by side with CI cd086b3. Most changes ran on every run of their
bench at every corner; the rows that name fewer runs ran only those. ngspice gives the same result for the same deck and
netlist on every run (the step run at tt narrow repeated CI cd086b3's figures to six
digits), so a stop seen here comes back in CI.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before (CI cd086b3)
     - After
   * - ramp, all 10 runs
     - trapezoidal integration and a 200 ps step cap instead of gear and 100 ps
     - 491 to 585 s a run
     - 351 to 428 s, the same largest error in 9 runs to 1e-6 LSB; ss_hot wide stopped at
       86.7 ns with a time step too small. Not adopted
   * - ramp, ss_hot wide and tt narrow
     - the same with xmu 0.4 (trapezoidal rule damped toward backward Euler)
     - 543 and 580 s
     - ss_hot wide passes (429 s, 0.2516 LSB as before), tt narrow stopped at 176.8 ns; a
       400 ps cap stopped ss_hot wide again. Not adopted
   * - step, all 8 runs
     - trapezoidal integration, 400 ps cap as before
     - 194 to 214 s
     - 162 to 188 s, lag within 0.012 LSB and the same largest error; ss_cold narrow
       stopped at 127.3 ns, which xmu 0.4 passes (180 s). Not adopted
   * - power, both ranges
     - trapezoidal integration, 400 ps cap as before
     - 421 and 426 s, 3.0916 and 3.0078 mW
     - narrow 351 s and 3.0982 mW; wide stopped at 258.9 ns, and with xmu 0.4 both ranges
       stopped. Not adopted
   * - wake, all 15 runs
     - trapezoidal integration, 100 ps cap as before
     - 137 to 180 s; 40.03 ns at tt tap 8 and 48.12 ns at ss_cold tap 2
     - 115 to 158 s, no stop; 39.71 and 50.04 ns. A reference at gear, reltol 1e-4 and a
       20 ps cap gives 40.03 and 48.20 ns, so the CI settings are within 0.1 ns and the
       trapezoidal figure is 1.8 ns off at ss_cold. With xmu 0.4: 39.79 and 48.12 ns, but at
       200 ps tt tap 2 stopped. Not adopted
   * - wake, tt tap 8
     - reference run of 24 ns instead of 36 ns
     - four CLKD edges or more in the reference
     - fewer than four CLKD edges after the reset and the synchroniser, so the post has no
       reference code. Not adopted
   * - ramp, tt narrow, 24 samples
     - a breakpoint source 0.5 and 1.3 ns after each CLK edge with a 400 ps cap, so that
       late decisions start on short steps
     - 10,205 iterations (100 ps cap), both on the merged netlist of the next row
     - 12,643 iterations. Not adopted
   * - ramp, all 10 runs
     - gear with a 200 ps cap instead of 100 ps
     - 8,612 to 9,547 accepted time points a 250 MS/s run, 491 to 585 s
     - 7,419 to 8,035 time points, every figure the same, no stop, but 501 to 606 s on a
       machine as loaded as CI's: the longer steps took more Newton iterations. Not adopted
   * - offset, all 360 runs
     - trapezoidal integration instead of gear, reltol 1e-4 as before
     - 984 s, sigma 2.842 to 3.846 mV
     - 865 s, no stop, every sigma within 0.3% (largest 3.848 mV at ss_hot and 1.0 V), 250
       of the 360 samples identical and the others one to four search steps (0.031 mV
       each) apart. Adopted
   * - ramp, all 10 runs, merged netlist of the next row
     - trapezoidal integration with xmu 0.4 and the 100 ps cap
     - 491 to 585 s
     - 295 to 397 s where it ran; ff_hot narrow and ss_hot narrow stopped. Not adopted
   * - step, tt narrow
     - the extraction with parallel fingers merged into one device of ng fingers and the
       90 dummies whose four terminals share a net left out
     - lag 0.5074 LSB, tap 8 residual 0.677 LSB; 0.5110 and 0.677 LSB at reltol 1e-4 and
       a 20 ps cap
     - lag 0.4322 LSB, tap 8 residual 0.573 LSB; 0.4352 and 0.574 LSB at reltol 1e-4 and
       20 ps. The tt ramp of 24 samples ran 10% faster, power 15%, the step bench no faster,
       and the step bench stopped at ff_hot narrow with the deck unchanged. Not adopted: the
       difference is the circuit, not the tolerance (see below)

Two findings came out of this round.

- The kit's PSP gives a transistor of ng fingers less gate capacitance than ng transistors
  of one finger with the same total width and junctions: 44.4 fF against 56.4 fF for six
  fingers of 6 um by 0.5 um at Vgs = 0, 141.8 against 153.8 fF at 0.6 V and 181.4 against
  193.4 fF at 1.2 V, a constant 12 fF (an AC deck on the kit's models at tt, kept outside
  the project). Their drain currents agree to ten digits. Magic writes every finger of the
  core as a transistor of its own, so the extracted core carries the larger figure on every
  input pair and tap, which is about a sixth of the tap 8 residual after a full-scale step
  and may be part of the step_error miss. Whether the kit's models mean a drawn
  multi-finger device to be simulated as one device of ng fingers is not settled here; the
  kit's KLayout LVS combines parallel devices by default, but its netlist was not simulated.
- Every stop in this round came 0.3 to 1.4 ns after a CLK edge, ten of twelve after the
  rising one, where the comparators decide, and the node named in the message was mostly
  a node held by a source through a resistor (CLK, VIN, VREFP, VREFN, NARROW), which
  suggests an iterate that is no longer finite rather than one hard node. ngspice's OSDI
  load takes the last iterate as the device bias, so a retry after a failed Newton step
  starts from the failed iterate (read in ngspice's source, osdiload.c, not tested).
  Capacitors take about a fifth of the load time (112.7 s against 88.1 s with the 5,389
  wiring capacitors left out, a profile of the short ramp on the merged netlist); the
  coupling capacitors under 10 aF sum to 0.39 fF on VIN alone, so folding them to ground
  was not tried.

So the sum stays over the ceiling: 11,774 s in CI 38b78ca, which has the offset deck on
trapezoidal integration (800 s against 984 s in CI cd086b3) and gave every other figure
again. A cut that keeps every figure
needs either an integration that does not stop after long steps into a decision (which
would allow trapezoidal integration or a 400 ps cap, about 20 to 30% off the ramp),
together with the merged fingers once the question above is settled.

A third round came with the model's benches and the fifth corner, ff_low_hot, which added
about 1,950 s to the sum (``signoff sim`` at ff_low_hot: ramp 4 x 250 to 300 s, step 2 x
220 s, wake 3 x 190 to 240 s, offset 90 samples and the core alone). Each change below ran
on the runs named, side by side with the deck before it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Before
     - After
   * - ramp, ff_low_hot, both ranges and both rates
     - 4 samples per LSB (62 samples) instead of 8 (123), the same tolerances and cap
     - 491 to 585 s a 250 MS/s run at the other corners (CI cd086b3)
     - 298 and 303 s at 250 MS/s, 242 and 247 s at 500 MS/s; largest error 0.253 LSB at
       250 MS/s. Each transition is placed within 0.125 LSB, an eighth of the 1 LSB limit.
       Adopted; the agreement bench keeps 8 samples per LSB
   * - power, tt, both ranges
     - 15 input cycles in 32 conversions instead of 31 in 64
     - 421 and 426 s, 3.0916 and 3.0078 mW (CI cd086b3)
     - 218 and 219 s, 3.0885 and 3.0151 mW. Adopted
   * - agreement, tt, both ranges
     - its transistor ramp on the core, the bias generator and the clock buffer alone,
       thermometer read at each T, instead of the whole circuit
     - 622 and 624 s (whole circuit, outside signoff)
     - 566 and 574 s, the same transitions. Not adopted: 9% less for a ramp that is not the
       typical ramp of the whole circuit
   * - linearity, tt and ss_cold, two samples
     - three converters of 15 comparators in one deck each instead of one deck of 45, each
       converter with a mismatch seed of its own
     - 148 to 185 s a sample (one deck of 45; four converters in one deck took up to 276 s
       at ss_cold, over the 4 minutes a sample)
     - 101 to 126 s a sample at every corner. Adopted. Cost grows faster than the comparator
       count in one deck, because every mismatch instance holds a model of its own
   * - memory, ff_hot
     - left out of CI, the row at tt alone
     - 176 s (CI cd086b3), 0.90 mV with a resolution of 0.88 mV
     - the ff_hot figure stays the one of CI 38b78ca
   * - planted ladder fault
     - aimed at model_ladder, whose bench runs no transient, instead of model_agreement
     - two agreement runs, about 1,240 s, reading 2.00 LSB with the fault (``signoff sim``
       on a patched copy)
     - two spectrum runs at tt, about 80 s, reading 0.739 LSB with the fault

The agreement row needs a ramp of the whole circuit at 8 samples per LSB in both ranges
(about 1,240 s) and the linearity row 45 comparator searches a sample at every corner
(about 1,140 s), and neither has a cheaper form that keeps its resolution. Together with the
fifth corner the sum is over the 12,000 s ceiling (README, CPU time), and it stays listed
in signoff/pending.
