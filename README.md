# lapseflash

lapseflash is a 4-bit flash ADC for the column read-out of a compute-in-memory macro. It converts one column voltage per clock at 250 MS/s on IHP SG13G2 with sg13_lv devices and a single 1.2 V supply, in a wide (0.15 to 1.05 V) or a narrow (0.375 to 0.825 V) input range. It powers down between layer bursts and wakes within ten clock cycles. Every comparator has a complementary preamplifier, with NMOS and PMOS input pairs in parallel, so that taps near both rails resolve with the same circuit.

```
 VREFP --50R--+-- TGp --+                              +--------------+
              +-- 8R ---+ TOP (8 pF MIM)               |  comparator  |x15  T[15:1]  +---------+
                        16R ladder, taps k ------------+ preamp N||P  +------------->| bubble  | D[3:0]
 VIN ------(1 kOhm column)-----------------------------+ StrongARM    |              | encoder +------->
                        BOT (8 pF MIM)                 | SR latch     |              | register|
 VREFN --50R--+-- TGn --+                              +-------+------+              +----+----+
              +-- 8R ---+                      VBN VBP VSW     | CLKC           CLKD      |
 IBIAS ----> bias generator (mirror bank, PD, fast charge)     +--- clock buffer: PD sync, gate, drivers
```

Every block is transistors, and the core (ladder and 15 comparators) is drawn in Magic with zero DRC errors and an LVS match. Every whole-circuit bench simulates the core as Magic extracts it, and the converter converts at every corner on that extraction. Several rows of the specification are still open (see Results and signoff/pending).

## Results

Every figure comes from `signoff run signoff/lapseflash.toml` or `signoff run signoff/core.toml`. "Extracted" means the whole circuit with the drawn core as Magic extracts it (its wiring and its devices as drawn), and the bias generator, clock buffer and encoder as transistors of the kit. The offset row simulates one comparator's schematic with mismatch, as the specification asks, and the clock rows simulate the clock buffer alone. The model is not built. Unless noted, each figure is the worst over the corners that the row names.

| Row | Limit | Value | Where (worst) | Source | Status | Run |
|---|---|---|---|---|---|---|
| codes missing on the ramp, tt | 0 | 0 | both ranges | extracted | met | CI acb058f |
| code steps against the ramp, tt | 0 | 0 | both ranges | extracted | met | CI acb058f |
| transition error on the ramp, 250 MS/s | 1 LSB | 0.252 LSB | ss_cold and ss_hot, wide | extracted | met | CI acb058f |
| code error after full-scale steps | 1 LSB | 1.1 LSB | tt, ss_cold and ss_hot narrow, ff_hot wide | extracted | missed, pending | CI acb058f |
| input and ladder lag after a step (project row) | 0.68 LSB | 0.535 LSB | ss_hot, narrow | extracted | met | CI acb058f |
| comparator offset sigma, 30 samples | 4 mV | 3.85 mV | ss_hot, 1.0 V | schematic comparator | met, at its limit (design notes) | CI 38b78ca |
| supply power, 250 MS/s, tt | 3 mW | 3.09 mW (3.01 mW wide) | narrow | extracted | missed, pending | CI acb058f |
| ladder reference current, tt | none | 27.9 uA narrow, 55.2 uA wide | | extracted | reported | CI acb058f |
| power-down current, ff_hot, from the idle state | 20 uA | 7.70 uA | clock held high | extracted | met | CI acb058f |
| power-down current with RST_N low and the clock running (project row) | 20 uA | 11.2 uA | ff_hot | extracted | met | CI acb058f |
| time to fall below 20 uA after PD (stretch) | none | 85.0 ns | ff_hot | extracted | reported | CI acb058f |
| CLK cycles from PD release to CLKC (project row) | 3 | 2.60 cycles | ss_cold | schematic clock buffer | met | CI acb058f |
| highest CLKC in power-down, clock running (project row) | 0.1 of VDDD | 5.9e-6 of VDDD | ff_hot | schematic clock buffer | met | CI acb058f |
| wake-up to the first correct code, from the idle state | 40 ns | 48.1 ns, and no value at ss_cold tap 8; 25.0 and 29.5 ns at ff_hot taps 8 and 14 | ss_cold, tap 2 | extracted | missed at tt, ss_cold, ss_hot and ff_hot tap 2, pending | CI acb058f |
| code without power-down against ideal (project row) | 1 LSB | 0 LSB | every corner and tap | extracted | met | CI acb058f |
| wake-up after a PD pulse of 3, 6 or 14 ns, tt (project row) | 40 ns | 36.6 to 37.7 ns | tap 8 | extracted | met | CI acb058f |
| comparator memory, half-shift of transition 8 (stretch) | none | 0.90 mV at tt and ff_hot, with 0.88 mV resolution | | extracted | reported | CI acb058f |
| transition error on the ramp, 500 MS/s, tt (stretch) | 1 LSB | 0.253 LSB | wide | extracted | met | CI acb058f |
| codes missing on the ramp, 500 MS/s, tt (stretch) | 0 | 0 | both ranges | extracted | met | CI acb058f |
| drawn core: DRC errors, LVS, area | 0, match | 0, match, 0.137 mm2 | | layout | met | CI acb058f |
| wrong thermometer bits of the core after full-scale steps (project row) | 0 | 0 | every corner | extracted core alone | met | CI acb058f |
| DNL and INL, narrow range | 0.75 and 0.6 LSB | | | model | not built | none |
| model against transistors | 0.25 LSB | | | model | not built | none |
| SNDR near Nyquist (stretch) | 23 dB | | | model | not built | none |
| encoder testbench, reset test, routed slack and violations | 0 | | | logic | not built | none |

"CI acb058f" is the .ci/run on a fresh clone of commit acb058f, whose circuits, layout and benches are those of this revision except the offset deck's integration method, and "CI 38b78ca" the one on commit 38b78ca, which gave every other figure of the table again. The schematic with estimated wire loads met the step, power and tt wake rows (CI de50111, design notes), and the extracted core misses them. The wake-up code is right 16 to 44 ns after release at every corner, and the bias lines, whose wiring is far above the first floorplan's estimate, set the figure. The code error after a step comes from comparator 14, whose preamplifier recovers from a full-scale overdrive of the other sign too slowly by the first edge. The offset row is met by its sample set and not by a margin: other cuts that share every matched device read up to 4.53 mV (design notes, Offset against its limit). The design notes (doc/design_notes.rst) give the block results, the drawn core, the crossings, the failures met on the way and the attempts on every missed row. The design review (doc/design_review.rst) lists the cases found in the plan and in the design as built, with what covers each.

The drawn core is 94.7 um by 1443.9 um (0.137 mm2): one column of 15 comparator slices at a 93.6 um pitch, with the 16 units of the ladder's string beside them, one a slice, the two 8R segments and the range switches under comparator 1, and the two 8 pF MIM capacitors over comparators 3 and 13. The plot (doc/core_layout.png, made by scripts/layout_png.py from build/layout/core.gds) is turned a quarter, so the column runs from the segments at the right to comparator 15 at the left.

![Core layout](doc/core_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | input | column voltage, driven through the column's 1 kOhm |
| VREFP, VREFN | input | ladder ends, 1.05 V and 0.15 V through 50 Ohm |
| NARROW | input | 1 selects 0.375 to 0.825 V, 0 selects 0.15 to 1.05 V |
| CLK | input | conversion clock, 250 MHz, 50% duty |
| PD | input | 1 powers the ADC down, asynchronous |
| RST_N | input | asynchronous reset of the thermometer and output registers, active low. While it is low the clock buffer holds CLKC and CLKD stopped, as in power-down. |
| IBIAS | input | 10 uA sunk from a host mirror with up to 1 pF of line, under 0.1 uA in power-down. The host's compliance must not exceed VDDA, because the pin floats up to it in power-down. |
| D3 to D0 | output | output code, updated one and a half cycles after the sampling edge of CLK: the thermometer is registered on CLKD half a cycle after it, and the output register takes the encoded code on the next CLKD edge |
| VDDA, VDDD | supply | 1.2 V for the analog blocks and for the logic and clock buffer |
| VSS | ground | common ground |

In the narrow range LSB is 28.125 mV and in the wide range 56.25 mV. The transition into code k lies at VL + k LSB. With CLK held low in power-down the comparators rest in reset. With CLK held high CLKC stays high and every StrongARM holds its decision.

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys, Magic, Python 3.11 with numpy and scipy and KLayout's Python module, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make typical    # synthesises the encoder and converts the narrow-range ramp at tt
    make check      # unit tests, then signoff run on every configuration in signoff/

`make preamp`, `make regeneration`, `make bias`, `make clkgate` and `make ladder` run the block benches at their corners and leave the logs in build/. `make crossings` runs the shortest bench of every block at four corner crossings outside the sign-off table (design notes, Crossings). `make layout` draws the core into build/layout/core.gds with Magic, and `make rules` checks two of the kit's rules on it with the project's own script: latch-up tie distance (LU.b) and wide-metal spacing, where the kit's deck misses some cases. .ci/run installs what it needs and runs `make check` (tests, rules, then every sign-off configuration), then prints the CPU time of every bench and its wall time.

## CPU time

ngspice analysis time of the run "CI 38b78ca" on 8 cores (1673 s of wall time), summed per bench as .ci/run prints it, fault reruns included. At 11,774 s it is over the 10,000 s that the project set itself, and the simulations take about 98 minutes on 2 cores, inside the 120 minutes that a CI run may take but with little room (listed in signoff/pending). The extracted core has about 1.5 times the schematic's devices. Every looser tolerance, trapezoidal integration of the whole circuit and every longer step cap that was tried stopped some run with a time step too small or gave no gain, and merging the extraction's parallel fingers changes the simulated gate capacitance (design notes, CPU time). The offset deck alone runs on trapezoidal integration, checked on all its 360 runs.

| Configuration | Bench | Runs | CPU time |
|---|---|---|---|
| core | core_step (extracted core alone) | 4 | 188 s |
| lapseflash | ramp | 10 | 5416 s |
| lapseflash | wake | 15 | 2177 s |
| lapseflash | step | 8 | 1596 s |
| lapseflash | power | 2 | 865 s |
| lapseflash | offset | 360 | 800 s |
| lapseflash | memory | 2 | 415 s |
| lapseflash | quiet | 1 | 111 s |
| lapseflash | powerdown | 3 | 88 s |
| lapseflash | clockwake | 4 | 54 s |
| lapseflash, planted fault | clockwake | 4 | 63 s |
| total | | 413 | 11,774 s |

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: ladder, comparator, bias, clkgate, the generated core (circuits/core.py writes core.sp) and the top level |
| rtl/encoder.sv | thermometer register, bubble filter, thermometer-to-binary encoder and output register |
| benches/ | ngspice decks of the sign-off rows and the block sweeps |
| lapseflash/ | measurement code that the benches call, with tests in tests/ |
| layout/ | Magic Tcl that draws the core from the kit's device generators (core.tcl, with the ladder, the comparator slice and the placement and wiring procedures) |
| scripts/ | synthesis, netlist and corner helpers, the layout rule check and the layout plot |
| signoff/ | the sign-off configurations (lapseflash.toml for the converter, core.toml for the drawn core), the copy of the locked limits and the pending list |
| doc/ | design review, design notes and the core layout plot |
