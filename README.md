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

Every block is transistors, and the core (ladder and 15 comparators) is drawn in Magic with zero DRC errors and an LVS match. Every whole-circuit bench simulates the core as Magic extracts it, and the converter converts at every corner on that extraction. A model of the converter (lapseflash/model.py) takes its parameters from block simulations of the same netlists at each corner, and gives the linearity and spectrum figures. The encoder has a self-checking testbench and goes through the kit's stock OpenROAD flow. The datasheet is [doc/datasheet.rst](doc/datasheet.rst). Several rows of the specification are still open (see Results and signoff/pending).

## Results

Every figure comes from `signoff run signoff/lapseflash.toml` or `signoff run signoff/core.toml` in "CI 9e8e33f", the .ci/run on a fresh clone of commit 9e8e33f, whose circuits, benches and model are those of this revision. "Extracted" means the whole circuit with the drawn core as Magic extracts it, and the bias generator, clock buffer and encoder as transistors of the kit. The offset row simulates one comparator's schematic with mismatch, as the specification asks, and the clock rows simulate the clock buffer alone. "Model" figures run the model on parameters that its bench measures at the same corner on the extracted core (and, for the linearity rows, on the comparator's schematic with mismatch). Unless noted, each figure is the worst over the corners that the row names, five of them since the lock gained ff_low_hot (ff, 1.08 V, 100 C).

| Row | Limit | Value | Where (worst) | Source | Status | Run |
|---|---|---|---|---|---|---|
| codes missing on the ramp, tt | 0 | 0 | both ranges | extracted | met | CI 9e8e33f |
| code steps against the ramp, tt | 0 | 0 | both ranges | extracted | met | CI 9e8e33f |
| transition error on the ramp, 250 MS/s | 1 LSB | 0.253 LSB | every corner, 4 samples per LSB | extracted | met | CI 9e8e33f |
| code error after full-scale steps | 1 LSB | 2.1 LSB; 1.1 LSB at tt, ss_cold and ss_hot narrow and ff_hot wide | ff_low_hot, narrow; for a step that starts 0.25 ns after the CLK edge; a step that starts 0.5 to 1 ns after the edge fails at tt too, by more | extracted | missed, pending | CI 9e8e33f |
| input and ladder lag after a step (project row) | 0.68 LSB | 0.604 LSB | ff_low_hot, narrow | extracted | met | CI 9e8e33f |
| comparator offset sigma, 30 samples | 4 mV | 5.96 mV; 3.85 mV at the other corners | ff_low_hot, 1.0 V | schematic comparator | missed at ff_low_hot, pending | CI 9e8e33f |
| DNL, narrow, 99% of 200 draws | 0.75 LSB | 0.513 LSB | ss_hot, sample 2 | model | met | CI 9e8e33f |
| INL, narrow, 99% of 200 draws | 0.6 LSB | 0.523 LSB | ss_hot, sample 2 | model | met | CI 9e8e33f |
| supply power, 250 MS/s, tt | 3 mW | 3.09 mW (3.02 mW wide) | narrow | extracted | missed, pending | CI 9e8e33f |
| ladder reference current, tt | none | 27.9 uA narrow, 55.2 uA wide | | extracted | reported | CI 9e8e33f |
| power-down current, ff_hot, from the idle state | 20 uA | 7.70 uA | clock held high | extracted | met | CI 9e8e33f |
| power-down current with RST_N low and the clock running (project row) | 20 uA | 11.2 uA | ff_hot | extracted | met | CI 9e8e33f |
| time to fall below 20 uA after PD (stretch) | none | 85.0 ns | ff_hot | extracted | reported | CI 9e8e33f |
| CLK cycles from PD release to CLKC (project row) | 3 | 2.60 cycles | ss_cold | schematic clock buffer | met | CI 9e8e33f |
| highest CLKC in power-down, clock running (project row) | 0.1 of VDDD | 7.5e-6 of VDDD | ff_low_hot | schematic clock buffer | met | CI 9e8e33f |
| wake-up to the first correct code, from the idle state | 40 ns | 48.1 ns, and no value at ss_cold tap 8; 25.0 to 38.3 ns at ff_hot taps 8 and 14 and ff_low_hot taps 2 and 8 | ss_cold, tap 2 | extracted | missed, pending | CI 9e8e33f |
| code without power-down against ideal (project row) | 1 LSB | 0 LSB | every corner and tap | extracted | met | CI 9e8e33f |
| wake-up after a PD pulse of 3, 6 or 14 ns, tt (project row) | 40 ns | 36.6 to 37.7 ns | tap 8 | extracted | met | CI 9e8e33f |
| comparator memory, half-shift of transition 8, tt (stretch) | none | 0.90 mV, with 0.88 mV resolution | | extracted | reported | CI 9e8e33f |
| transition error on the ramp, 500 MS/s, tt (stretch) | 1 LSB | 0.506 LSB | narrow | extracted | met | CI 9e8e33f |
| codes missing on the ramp, 500 MS/s, tt (stretch) | 0 | 0 | both ranges | extracted | met | CI 9e8e33f |
| model against transistors, transitions of the typical ramp | 0.25 LSB | 0.125 LSB, one sample of the 8-per-LSB ramp | both ranges | model and extracted | met | CI 9e8e33f |
| model's taps against the extraction's, tt (project row) | 0.1 LSB | 4.3e-6 LSB, under 0.01 LSB at every corner | narrow | model and extracted | met | CI 9e8e33f |
| SNDR near Nyquist, noise an estimate (stretch) | 23 dB | 20.2 dB; 21.2 and 22.3 dB at tt | ff_low_hot, wide | model | missed, listed | CI 9e8e33f |
| encoder testbench failures, RTL, synthesised and routed | 0 | 0 of 3 x 32,768 words | | logic | met | CI 9e8e33f |
| encoder outputs unknown after reset | 0 | 0 | | logic | met | CI 9e8e33f |
| setup and hold slack of the routed encoder, 5% derate | 0 ns | 2.437 ns (slow) and 0.219 ns (fast) | | flow | met | CI 9e8e33f |
| routing, antenna and unrouted violations | 0 | 0 | | flow | met | CI 9e8e33f |
| drawn core: DRC errors, LVS, area | 0, match | 0, match, 0.137 mm2 | | layout | met | CI 9e8e33f |
| wrong thermometer bits of the core after full-scale steps (project row) | 0 | 2; 0 at the other corners | ff_low_hot | extracted core alone | missed at ff_low_hot, pending | CI 9e8e33f |

The schematic with estimated wire loads met the step, power and tt wake rows (CI de50111, design notes), and the extracted core misses them. At ff_low_hot the NMOS pair's drains leave saturation at a 1.0 V tap, which sets the offset miss there, and the same preamplifier's slow recovery from a full-scale overdrive sets the step and core-step misses. The wake-up code is right 16 to 44 ns after release at every corner, and the bias lines, whose wiring is far above the first floorplan's estimate, set the figure. The model's SNDR is limited by the column's and the preamplifiers' poles, which leave about 0.64 of a full-scale sine at 124 MHz at the comparators, and not by the noise estimate (design notes, Model). The design notes (doc/design_notes.rst) give the block results, the model, the drawn core, the crossings, the failures met on the way and the attempts on every missed row. The design review (doc/design_review.rst) lists the cases found in the plan and in the design as built, with what covers each.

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

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Yosys, Magic, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3.11 with numpy, scipy and matplotlib and KLayout's Python module, and `signoff`, the sign-off command that judges every row. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

    make typical    # synthesises the encoder and converts the narrow-range ramp at tt
    make check      # unit tests, then signoff run on every configuration in signoff/

`make preamp`, `make regeneration`, `make bias`, `make clkgate` and `make ladder` run the block benches at their corners and leave the logs in build/. `make crossings` runs the shortest bench of every block at four corner crossings outside the sign-off table (design notes, Crossings). `make layout` draws the core into build/layout/core.gds with Magic, and `make rules` checks two of the kit's rules on it with the project's own script: latch-up tie distance (LU.b) and wide-metal spacing, where the kit's deck misses some cases. `make flow` takes the encoder through the stock flow into build/flow. `make plots RUN="CI abc1234"` draws the datasheet's plots from the records of the last sign-off run. .ci/run installs what it needs and runs `make check` (tests, rules, then every sign-off configuration), then prints the CPU time of every bench and its wall time.

The model's benches (agreement, linearity, spectrum) are commands that simulate their blocks through the netlists that signoff supplies and leave each run's parameters as parameters.json in its folder.

## CPU time

ngspice analysis time of the run "CI 9e8e33f" on 8 cores (2,211 s of wall time), summed per bench as .ci/run prints it, fault reruns included. At 14,387 s it is over the 12,000 s that the project set itself (listed in signoff/pending). The .ci/run on a fresh clone of d5ae30b, which changed tests and documents only, gave every figure again to the last digit with 13,921 s of CPU and 2,125 s of wall time. With every run on its own, as on a CI machine of 2 cores, a run took about 9% less CPU than in this loaded one (the step bench at tt, 211 s against 231 s), so the simulations would take about 110 minutes on 2 cores of that host, inside the 120 minutes that a CI run may take but with little room. The .ci/run on a fresh clone of f073209, which changed documents only, gave the same worst figure in every row on a slower host, with 18,123 s of CPU and 2,764 s of wall time. There the step bench at tt took 280 s, as on an otherwise idle machine, so the simulations would take about 150 minutes on 2 cores of that host, over the 120 minutes. The fifth corner added about 1,800 s to the benches that were there before, and the model's benches take 3,056 s with their planted fault. The ramp at 4 samples per LSB, the power run over 32 conversions and the memory row at tt alone took about 2,700 s off (design notes, CPU time).

| Configuration | Bench | Runs | CPU time |
|---|---|---|---|
| core | core_step (extracted core alone) | 5 | 286 s |
| lapseflash | ramp | 12 | 3,929 s |
| lapseflash | wake | 18 | 2,747 s |
| lapseflash | step | 10 | 2,256 s |
| lapseflash | agreement | 2 | 1,359 s |
| lapseflash | linearity | 10 | 1,206 s |
| lapseflash | offset | 450 | 1,074 s |
| lapseflash | power | 2 | 463 s |
| lapseflash | spectrum | 10 | 392 s |
| lapseflash | memory | 1 | 225 s |
| lapseflash | quiet | 1 | 114 s |
| lapseflash | powerdown | 3 | 86 s |
| lapseflash | clockwake | 5 | 69 s |
| lapseflash, planted faults | clockwake, spectrum | 7 | 182 s |
| total | | 536 | 14,387 s |

## Files

| Path | Contents |
|---|---|
| circuits/ | one block a file: ladder, comparator, bias, clkgate, the generated core (circuits/core.py writes core.sp) and the top level |
| rtl/encoder.sv | thermometer register, bubble filter, thermometer-to-binary encoder and output register |
| benches/ | ngspice decks of the sign-off rows and the block sweeps, and the encoder's Icarus testbench and reset test |
| lapseflash/ | measurement code that the benches call, the model and its benches (model.py, parameters.py, agreement.py, linearity.py, offsets.py, spectrum.py), with tests in tests/ |
| flow/ | the stock OpenROAD flow's settings for the encoder |
| layout/ | Magic Tcl that draws the core from the kit's device generators (core.tcl, with the ladder, the comparator slice and the placement and wiring procedures) |
| scripts/ | synthesis, netlist and corner helpers, the logic bench and flow report, the layout rule check, the layout plot and the datasheet's plots |
| signoff/ | the sign-off configurations (lapseflash.toml for the converter, core.toml for the drawn core), the copy of the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the plots |
