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

Every block is transistors, the whole converter converts at every corner, and the core (ladder and 15 comparators) is drawn in Magic with zero DRC errors and an LVS match. Several rows of the specification are still open (see Results and signoff/pending).

## Results

Whole-circuit figures come from the schematic (transistors of the kit with estimated wire loads) in `signoff run signoff/lapseflash.toml`, and the drawn core's figures from `signoff run signoff/core.toml`, whose row simulates the core as Magic extracts it. The whole-circuit rows do not run on the extracted core yet (see signoff/pending). The model is not built. Unless noted, each figure is the worst over the corners that the row names.

| Row | Limit | Value | Where (worst) | Source | Status | Run |
|---|---|---|---|---|---|---|
| codes missing on the ramp, tt | 0 | 0 | both ranges | schematic | met | CI de50111 |
| code steps against the ramp, tt | 0 | 0 | both ranges | schematic | met | CI de50111 |
| transition error on the ramp, 250 MS/s | 1 LSB | 0.127 LSB | every corner | schematic | met | CI de50111 |
| code error after full-scale steps | 1 LSB | 0.1 LSB | every corner | schematic | met | CI de50111 |
| input and ladder lag after a step (project row) | 0.68 LSB | 0.469 LSB | ss_hot, narrow | schematic | met | CI de50111 |
| comparator offset sigma, 30 samples | 4 mV | 3.85 mV | ss_hot, 1.0 V | schematic | met, at its limit (design notes) | CI de50111 |
| supply power, 250 MS/s, tt | 3 mW | 2.78 mW (2.70 mW wide) | narrow | schematic | met | CI de50111 |
| ladder reference current, tt | none | 27.9 uA narrow, 55.2 uA wide | | schematic | reported | CI de50111 |
| power-down current, ff_hot, from the idle state | 20 uA | 7.71 uA | clock held high | schematic | met | CI de50111 |
| power-down current with RST_N low and the clock running (project row) | 20 uA | 11.2 uA | ff_hot | schematic | met | CI de50111 |
| time to fall below 20 uA after PD (stretch) | none | 70.5 ns | ff_hot | schematic | reported | CI de50111 |
| CLK cycles from PD release to CLKC (project row) | 3 | 2.60 cycles | ss_cold | schematic | met | CI de50111 |
| highest CLKC in power-down, clock running (project row) | 0.1 of VDDD | 5.9e-6 of VDDD | ff_hot | schematic | met | CI de50111 |
| wake-up to the first correct code, from the idle state | 40 ns | 55.0 ns; 25.6 to 36.0 ns at tt and ff_hot | ss_cold, tap 8 | schematic | missed at ss_cold and ss_hot, pending | CI de50111 |
| code without power-down against ideal (project row) | 1 LSB | 0 LSB | every corner and tap | schematic | met | CI de50111 |
| wake-up after a PD pulse of 3, 6 or 14 ns, tt (project row) | 40 ns | 24.8 to 28.2 ns | tap 8 | schematic | met | CI de50111 |
| comparator memory, half-shift of transition 8 (stretch) | none | 0.02 mV at tt, 0.90 mV at ff_hot, with 0.88 mV resolution | | schematic | reported | CI de50111 |
| transition error on the ramp, 500 MS/s, tt (stretch) | 1 LSB | 0.128 LSB | both ranges | schematic | met | CI de50111 |
| codes missing on the ramp, 500 MS/s, tt (stretch) | 0 | 0 | both ranges | schematic | met | CI de50111 |
| drawn core: DRC errors, LVS, area | 0, match | 0, match, 0.213 mm2 | | layout | met | CI de50111 |
| wrong thermometer bits of the core after full-scale steps (project row) | 0 | 2 | tt, ss_cold, ss_hot | extracted | missed, pending | CI de50111 |
| DNL and INL, narrow range | 0.75 and 0.6 LSB | | | model | not built | none |
| model against transistors | 0.25 LSB | | | model | not built | none |
| SNDR near Nyquist (stretch) | 23 dB | | | model | not built | none |
| encoder testbench, reset test, routed slack and violations | 0 | | | logic | not built | none |

"CI de50111" is the .ci/run on a fresh clone of commit de50111, whose circuits, layout and benches are those of this revision. The wake-up code is right 16 to 36 ns after release at every corner. At ss the wake figure is set by the second-stage tail current of comparator 8, whose fold-sink bias follows a partly starved PMOS tail. The offset row is met by its sample set and not by a margin: other cuts that share every matched device read up to 4.53 mV (design notes, Offset against its limit). The design notes (doc/design_notes.rst) give the block results, the crossings, the failures met on the way and the attempts on every missed row. The design review (doc/design_review.rst) lists the cases found in the plan and in the design as built, with what covers each.

The drawn core is 149.8 um by 1418.4 um (0.213 mm2): one column of 15 comparator slices above the ladder, with the two 8 pF MIM capacitors beside the first slices. The plot (doc/core_layout.png, made by scripts/layout_png.py from build/layout/core.gds) is turned a quarter, so the column runs from the ladder at the right to comparator 15 at the left.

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

ngspice analysis time of the run "CI de50111" on 8 cores (1352 s of wall time), summed per bench as .ci/run prints it, fault reruns included. At 9297 s the simulations take about 78 minutes on 2 cores, within the 120 minutes that a CI run may take. Each change that brought it down from 23,009 s is compared side by side in the design notes (CPU time).

| Configuration | Bench | Runs | CPU time |
|---|---|---|---|
| core | core_step (extracted core) | 4 | 267 s |
| lapseflash | ramp | 10 | 3940 s |
| lapseflash | wake | 15 | 1648 s |
| lapseflash | step | 8 | 1256 s |
| lapseflash | offset | 360 | 1019 s |
| lapseflash | power | 2 | 568 s |
| lapseflash | memory | 2 | 316 s |
| lapseflash | quiet | 1 | 91 s |
| lapseflash | powerdown | 3 | 65 s |
| lapseflash | clockwake | 4 | 63 s |
| lapseflash, planted fault | clockwake | 4 | 64 s |
| total | | 413 | 9297 s |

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
