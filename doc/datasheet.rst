lapseflash datasheet
====================

lapseflash is a 4-bit flash ADC for the column read-out of a compute-in-memory macro. It
converts one column voltage per clock at 250 MS/s on IHP SG13G2 with sg13_lv devices and a
single 1.2 V supply, in a wide (0.15 to 1.05 V) or a narrow (0.375 to 0.825 V) input range.
It powers down between layer bursts and wakes for the next one. Every comparator has a
complementary preamplifier, NMOS and PMOS input pairs in parallel, so that the taps near
both rails resolve with the same circuit.

.. code-block:: text

    VREFP --50R--+-- TGp --+                              +--------------+
                 +-- 8R ---+ TOP (8 pF MIM)               |  comparator  |x15  T[15:1]  +---------+
                           16R ladder, taps k ------------+ preamp N||P  +------------->| bubble  | D[3:0]
    VIN ------(1 kOhm column)-----------------------------+ StrongARM    |              | encoder +------->
                           BOT (8 pF MIM)                 | SR latch     |              | register|
    VREFN --50R--+-- TGn --+                              +-------+------+              +----+----+
                 +-- 8R ---+                      VBN VBP VSW     | CLKC           CLKD      |
    IBIAS ----> bias generator (mirror bank, PD, fast charge)     +--- clock buffer: PD sync, gate, drivers

The reference ladder is a string of 16 rppd units with an 8-unit segment at each end. A
transmission gate across each segment closes in the wide range and opens in the narrow
range. The 15 comparators sample on the rising edge of CLKC, the thermometer is registered
on CLKD, filtered by a three-input majority and encoded by sums of products, and the code is
registered on the next CLKD edge. The design contains no feedback amplifier and no
self-biased block, so no stability or start-up figure applies.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VIN
     - input
     - column voltage, driven through the column's 1 kOhm
   * - VREFP, VREFN
     - input
     - ladder ends, 1.05 V and 0.15 V through 50 Ohm
   * - NARROW
     - input
     - 1 selects 0.375 to 0.825 V, 0 selects 0.15 to 1.05 V
   * - CLK
     - input
     - conversion clock, 250 MHz, 50% duty
   * - PD
     - input
     - 1 powers the ADC down, asynchronous
   * - RST_N
     - input
     - asynchronous reset of the thermometer and output registers, active low; it also holds
       CLKC and CLKD stopped
   * - IBIAS
     - input
     - 10 uA sunk from a host mirror on a supply of at most VDDA, up to 1 pF of line
   * - D3 to D0
     - output
     - output code
   * - VDDA, VDDD
     - supply
     - 1.2 V for the analog blocks and for the logic and clock buffer
   * - VSS
     - ground
     - common ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDDA, VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 100 C
   * - Conversion rate
     - 250 MS/s
   * - LSB
     - 28.125 mV narrow, 56.25 mV wide
   * - Latency
     - D takes the code of a sampling edge of CLK one and a half cycles after it
   * - Range change
     - the end capacitors settle in about 0.4 us

Results
-------

Every figure below comes from the run "CI 9e8e33f" (.ci/run on a fresh clone of commit
9e8e33f, whose circuits, benches and model are those of this revision) unless another run is
named. The source says what was simulated: "extracted" is the whole circuit with the drawn
core as Magic extracts it and the bias generator, clock buffer and encoder as transistors,
"schematic" a block's schematic with estimated wire loads, and "model" the converter's model
on parameters that its bench measured at the same corner. Each figure is the worst over
-20 to 100 C and 1.08 to 1.32 V, five sign-off corners (tt, ss at -20 and 100 C and 1.08 V,
ff at 100 C and 1.32 V, ff at 100 C and 1.08 V), unless a corner is named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Specification
     - Source
   * - Resolution, missing codes (tt)
     - 4 bits, none missing in either range
     - none missing
     - extracted
   * - Transition error on a slow ramp, 250 MS/s
     - 0.253 LSB
     - at most 1 LSB
     - extracted
   * - Code error after full-scale steps
     - 1.1 LSB (tt, ss narrow, ff_hot wide), 2.1 LSB (ff, 1.08 V, narrow), for a step that
       starts 0.25 ns after the CLK edge; a step that starts 0.5 to 1 ns after the edge fails
       at tt too, by more
     - at most 1 LSB, not met
     - extracted
   * - DNL, narrow range, 99% of 200 converters
     - 0.513 LSB
     - at most 0.75 LSB
     - model, offsets from the schematic comparator with mismatch
   * - INL against an end-point line, narrow, 99% of 200 converters
     - 0.523 LSB
     - at most 0.6 LSB
     - model, as DNL
   * - Comparator offset sigma before trim
     - 3.85 mV (ss, 100 C, 1.0 V); 5.96 mV at ff, 1.08 V, 100 C and 1.0 V
     - at most 4 mV, not met at ff and 1.08 V
     - schematic, 30 samples
   * - Model against transistors, transitions of the typical ramp
     - 0.125 LSB, one sample of the 8-per-LSB ramp, both ranges
     - at most 0.25 LSB
     - model and extracted, tt
   * - SNDR near Nyquist (124.3 MHz, full scale)
     - 20.2 to 22.7 dB; 21.2 dB narrow and 22.3 dB wide at tt
     - 23 dB stretch goal, not met
     - model, comparator noise an estimate
   * - Comparator input noise
     - 0.20 to 0.41 mV rms over the taps and corners
     - none
     - estimate from .noise of the preamplifiers, latch left out
   * - Supply power, 250 MS/s, full-scale sine near Nyquist, tt
     - 3.09 mW narrow, 3.02 mW wide
     - at most 3 mW, not met
     - extracted
   * - Ladder current from the references, tt
     - 27.9 uA narrow, 55.2 uA wide
     - reported apart from supply power
     - extracted
   * - Power-down current, ff, 1.32 V, 100 C
     - 7.70 uA (clock held high or low), 11.2 uA with RST_N low and the clock running
     - at most 20 uA
     - extracted
   * - Time to fall below 20 uA after PD, ff, 1.32 V, 100 C
     - 85.0 ns
     - none
     - extracted
   * - Wake-up from the idle state to the first correct code
     - 25.0 to 48.1 ns over the corners and probed taps, no value at ss, -20 C, tap 8
     - at most 40 ns, not met
     - extracted
   * - Wake-up after a PD pulse of 3 to 14 ns, tt
     - 36.6 to 37.7 ns
     - at most 40 ns
     - extracted
   * - Late-decision error rate, each error 1 LSB at most
     - 2.6e-5 a conversion at ss, -20 C (time constant 108.7 ps), 4.7e-8 at ss, 100 C
       (67.3 ps), 5.6e-17 at tt, 1.7e-30 at ff, 1.32 V, narrow range
     - under 1e-12 a conversion wanted
     - schematic comparator, ``make regeneration`` on this revision
   * - Encoder, all 32,768 thermometer words, RTL, synthesised and routed netlists
     - 0 failures, 0 unknown outputs after reset
     - 0
     - Icarus 13 with the kit's cell models
   * - Encoder slack after routing, 4 ns clock, 5% derate
     - setup 2.437 ns (slow), hold 0.219 ns (fast), 0 violations
     - 0 ns or more, no violation
     - stock OpenROAD flow
   * - Core area (ladder, 15 comparators, MIM over the array)
     - 94.7 um by 1443.9 um, 0.137 mm2
     - none
     - layout, DRC clean, LVS match

The late decisions come from the StrongARM's regeneration time constant, which the bench
measures at each corner, and the time left before the thermometer register samples T. The
plan called for a thermometer retiming stage where this rate passes 1e-12 a conversion, and
T is registered on CLKD before the bubble filter and the encoder, so a late comparator costs
one LSB at most.

The figures that miss are listed with their causes in the project's pending list and design
notes. The offset, step and core-step misses at ff and 1.08 V come from the NMOS input pair,
whose drains leave saturation at a 1.0 V tap at the low supply, and from the preamplifier's
slow recovery after a full-scale overdrive. The wake-up and power misses come from the drawn
core's wiring on the bias lines, CLKC and the latch nodes. The SNDR is set by bandwidth, not
noise: the column's pole (0.61 to 0.78 ns over the corners) and the preamplifiers' (0.93 to
1.61 ns) leave about 0.64 of a full-scale sine at 124 MHz at the comparators at tt.

Plots
-----

The plots are made by scripts/plots.py from the records of CI 9e8e33f, and each names it.

.. image:: transfer.png

Transfer curve of the transistors and of the model in the narrow range at tt (agreement
bench), and the spread of DNL and INL per code over the 200 converters drawn in the linearity
run with the highest INL percentile (ss, 100 C, sample 2).

.. image:: inl_spread.png

Largest INL of each of those 200 converters.

.. image:: wake.png

Wake-up from the idle state at tt with VIN 0.25 LSB above tap 8: PD, VBN, the load drop of
comparator 8 and the output code.

.. image:: core_layout.png

The drawn core, turned a quarter (scripts/layout_png.py).
