Design review
=============

The plan was reviewed against the specification before design work started. The reviewers
worked concrete cases through it by hand from the kit's models and the process specification.
A second reading of the plan added cases S1 to S4. Every case below was accepted and the plan
was changed for it, with no limit eased. The last column names the bench or run that covers
the case, or the part that will bring it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - At ss_cold the first operating points put Vgs_n + Vgs_p at 1.1 to 1.2 V, above the
       1.08 V supply, so neither tail had headroom at mid-scale taps and the gain fell to
       about 1. With one pair conducting, the output common mode also moved by 0.2 to 0.33 V.
     - Input devices in weak inversion with their bodies on their sources, a tail current
       switch, rppd loads and a gain of at least 7 at every tap. The plan's 1 um inputs
       were later shortened to 0.5 um (NMOS) and 0.25 um (PMOS) for the input capacitance
       of case S2, and ss_cold still gives a gain of 13.
     - ``make preamp`` at tt, ss_cold and ss_hot; offset row at 0.6 V and ss_cold
   * - DR2
     - serious
     - Narrow range at ss_hot, step from 0.389 to 0.811 V. Every tap takes 5 to 7 fC of gate
       charge of one sign, and the 32 kohm string leaves taps 14 and 15 42 to 72 mV high at
       the next edge, so the code reads 13.
     - 8 pF kit MIM on TOP and on BOT, a 0.3 LSB budget for the tap residual at the next
       edge, and the range-change settling stated in the datasheet.
     - step bench, residual of taps 8, 14 and 15 at the first judged edge, every corner;
       ``make ladder`` with the comparators as tap loads
   * - DR3
     - serious
     - At an offset sigma of 4.0 mV the 99th percentile of INL is 0.62 LSB, over 0.6 LSB.
       At 3.6 mV, with sigma estimated from 30 offsets, the row failed for about 20% of seeds.
     - Offset targets of 3.0 mV at the narrow taps and 3.2 mV at 0.2 and 1.0 V, 60
       comparators a linearity run, a Gaussian fit per tap and draws from the fit. Built
       with 45 comparators a sample (three converters, one deck each) for CPU time, and a fit
       that pools every comparator: a mean quadratic and a variance linear in common mode.
     - linearity rows at every corner with two samples; tests/test_linearity.py on synthetic
       offsets at 3.0, 3.6 and 4.0 mV and in reverse order
   * - DR4
     - serious
     - VIN stayed put through power-down, so D already held the right code at release, and a
       clock gate stuck off or a bias line 60 ns slow still read 0 to 6 ns.
     - VIN moves during power-down, wake_ns is the later of a lasting correct code and the
       bias lines within 1%, and the measure fails without a CLKD edge after release.
     - wake bench; planted fault holding the gate enable low (listed in signoff/pending
       until the wake row is met at every corner)
   * - DR5
     - serious
     - The first agreement ramp ran 1.06 us, and the offset and whole-circuit runs came to
       45 to 55 minutes on 8 cores before faults, extraction and the flow.
     - Offsets by successive approximation in one run, two half-range agreement ramps,
       whole-circuit transients under 600 ns, and CPU time printed for every bench. Built
       with one agreement ramp of 520 ns a range at 8 samples per LSB.
     - CPU time table in the CI log and the README
   * - DR6
     - moderate
     - Settling in 0.4 to 0.6 ns at a gain of 5 to 7 needs 0.25 to 0.3 mS a side and the
       clock load is 0.5 to 0.9 pF, so the first power table was low.
     - Preamplifiers at 80 uA at most and the clock buffer at 0.3 mW, 2.17 mW in total.
     - power row in both ranges
   * - DR7
     - moderate
     - An asynchronous PD edge inside the gate latch's aperture gives runt pulses on CLKC and
       CLKD, and the register can hold a half-settled word through power-down.
     - Two-flop PD synchroniser on the falling edge of CLK ahead of the kit's latch clock
       gate, with the bias following PD directly.
     - ``make clkgate``, PD edge swept over +-50 ps of a rising edge
   * - DR8
     - moderate
     - The bench mirror's reference leg counted in supply current gave 21 uA in power-down,
       and a floating 1 pF IBIAS line dumps its charge onto VBN at release.
     - Currents taken at the ADC's own pins, IBIAS from a host mirror on its own supply with
       a 1 pF line, and the power-down figure summing VDDA, VDDD and IBIAS.
     - powerdown bench printing each pin; wake bench with the 1 pF line at every corner
   * - DR9
     - moderate
     - If comparator 8 resolves inside the register's aperture, y3 and y0 can be caught on
       opposite sides and give 1111 or 0000 for a true 8.
     - The sums of products stay as specified. The regeneration time constant is measured at
       ss_hot and the error rate goes in the datasheet, with a retiming stage above one in
       10^12 conversions.
     - ``make regeneration`` at ss_hot (63 ps, in the design notes); the error rate goes in the
       datasheet (not built yet)
   * - DR10
     - moderate
     - Steps landing at code centres let transition errors up to 1.5 LSB pass.
     - Steps land 0.1 LSB past taps 1, 8 and 15 from both ends.
     - step row at every corner in both ranges
   * - DR11
     - minor
     - The range switch's PMOS is weakest at ss_hot, not ss_cold. With CLK held high in
       power-down CLKC stays high. The kit has rising-edge flip-flops only.
     - Switch sized at ss_hot, the held-high state stated, CLKD made the inverse of CLKC.
     - ramp row at ss_hot in the wide range; powerdown row with the clock held high
   * - S1
     - serious
     - At ss_hot, 1.08 V and a common mode of 1.0 V only the NMOS pair conducts. A gain of 7
       from resistor loads needs about 0.28 V across them, which puts the drains near the
       NMOS sources, so Vds collapses and the gain falls to about 1.
     - Two stages. The complementary first stage drops only 0.19 V across its 15 kohm
       loads, which leaves the NMOS pair saturated at 1.0 V and ss_hot, and an NMOS second
       stage supplies the rest of the gain (7.8 at least at ss_hot). PMOS current sources
       beside larger loads were tried first and still fell to a gain of 3.3 there.
     - ``make preamp`` at ss_hot; offset row at 1.0 V and ss_hot
   * - S2
     - serious
     - The step budget added the 0.9 ns input pole and the 0.6 ns preamplifier pole as if
       independent. In cascade they leave 0.64 LSB at the next edge, 0.94 LSB with the
       ladder, and an offset of 1.5 sigma then gives a code 2 LSB wrong while the nominal
       bench passes.
     - Both poles budgeted together, and the step bench holds the lag at the first judged
       edge below 1 LSB less a 3-sigma offset of 3.0 mV (0.68 LSB narrow).
     - step_lag row of signoff/lapseflash.toml
   * - S3
     - serious
     - The wake bench took whatever code the circuit settled to as the reference, so a
       fast-charge path that never hands over could settle to a wrong code and still pass.
     - The reference code and bias levels come from a second run with the same input in
       which PD is never asserted, and that code must lie within 1 LSB of ideal.
     - wake_reference row of signoff/lapseflash.toml
   * - S4
     - moderate
     - Nothing limited the IBIAS pin's voltage in power-down. A host on a 3.3 V supply would
       overstress the 1.2 V devices of the open switch and leave far more charge on the line.
     - The host's compliance is limited to VDDA in the port table, and the wake and
       power-down benches let the line float up to that limit before release.
     - wake bench (IBIAS at release printed) and powerdown bench

Review of the design as built
-----------------------------

A second review read the converter as built (two-stage preamplifier, bias generator with its
fast-charge window) and worked cases R1 to R7 by hand and with short runs. Each case was
fixed at its cause or is listed in signoff/pending with its best figure, and each keeps a
row or bench that would catch it again.

.. list-table::
   :header-rows: 1
   :widths: 6 10 40 30 24

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - After a gap of microseconds every comparator's local bias nodes are empty, and about
       3 uA from XPB recharged the 68 um2 of gates on the fold-sink bias. The PMOS pair's
       current had no sink, the fold nodes rose to about 1.17 V and the first stage had no
       gain. The wake deck asserted PD for only 120 ns, so these nodes were still partly
       charged at release and the figure was too good.
     - The wake deck starts from the operating point with PD asserted. XPB now carries half
       of the PMOS tail into a diode of half a sink, so the node charges about four times
       faster. A switched fast-charge path in every comparator was tried and not kept
       (design notes, attempts on the wake row). The row is met at tt and ff_hot and still
       missed at ss_hot and ss_cold, where it is listed with its figures.
     - wake and wake_reference rows at every corner and tap, from the idle state
   * - R2
     - serious
     - The power-down current was averaged 130 to 180 ns after PD, while the fold-sink bias
       still decayed, and read 21.5 uA.
     - The powerdown deck takes the settled idle state: the operating point with PD high and
       the clock low, and for the clock held high a short transient from that point. The
       time to fall below 20 uA after PD is a figure of its own.
     - powerdown_current row (clock low and high), quiet_time row
   * - R3
     - serious
     - The output register sampled T on CLKD about 1.9 ns after the CLKC edge. A late T8
       could reach the sums of products for D3 and D0 on opposite sides and give 0000 or
       1111 for a true 7 or 8.
     - T[15:1] is registered on CLKD, then filtered and encoded, and the output register
       clocks a cycle later, so a late decision costs one LSB at most. Latency is one
       cycle longer, in the README's port table and in the wake figure.
     - ``make regeneration``, which prints the error rate from the measured time constant at
       every corner it runs; logic testbench (not built yet)
   * - R4
     - moderate
     - At ss_cold XPT enters triode from a common mode of 0.475 V, but XPB and the sinks kept
       the replica current, so the loads carried 2 I_sink - I_p and the second-stage tail
       kept about 36 mV of margin at narrow taps 10 to 12.
     - XPR, half a pair device on the tap, sits in series with XPB, so XPB sees the drop of
       XPT and the sinks starve with the PMOS tail. The cascode gate has a branch of its
       own, so the fold nodes stay up where the sinks starve. The smallest margin at
       ss_cold is now 254 mV in ``make preamp``.
     - ``make preamp``, which prints the second-stage tail's drain margin at every corner
   * - R5
     - moderate
     - A PD pulse shorter than about 30 ns left the window's RC charged, so the fast-charge
       window was short or missing.
     - An NMOS on PD empties the RC at once.
     - wake_short_pd row (PD pulses of 3, 6 and 14 ns while converting)
   * - R6
     - moderate
     - The synchroniser's flops reset to an enabled gate, so with PD and RST_N asserted and
       the clock running CLKC and CLKD toggled.
     - The synchroniser carries the inverse of PD, so its reset state is powered down, and
       RST_N also holds its clock.
     - powerdown_reset, clock_restart and clock_quiet_in_pd rows; planted fault holding the
       gate enable low, caught by clock_restart
   * - R7
     - serious
     - The whole run summed 23,000 s of ngspice CPU, over three hours on the 2 cores that a
       CI machine may have.
     - Whole-circuit transients at reltol 1e-3 or 2e-3 and step caps of 100 to 400 ps
       (one a bench), the offset search in one transient with an ideal CLKC, the memory bench on
       one transition, shorter wake and clock-restart records, each checked side by side
       (design notes, CPU time). The sum and the wall time are printed by .ci/run. With the
       extracted core in every whole-circuit bench the sum is over the 10,000 s ceiling,
       because every looser tolerance, trapezoidal integration of the whole circuit (damped
       or not) and every longer step cap stopped some run with a time step too small or
       saved no time, and merged fingers change the simulated gate capacitance. The offset
       deck alone runs on trapezoidal integration. It is listed in signoff/pending.
     - CPU table of .ci/run and the README
