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

Figures come from the schematic (transistors of the kit with estimated wire loads). Nothing is extracted yet and the model is not built. Unless noted, each figure is the worst over the corners that the row names, from one whole `signoff run signoff/lapseflash.toml` of this revision.

| Row | Limit | Value | Where (worst) | Source | Status | Run |
|---|---|---|---|---|---|---|
| codes missing on the ramp, tt | 0 | 0 | both ranges | schematic | met | CI e291d8d |
| code steps against the ramp, tt | 0 | 0 | both ranges | schematic | met | CI e291d8d |
| transition error on the ramp, 250 MS/s | 1 LSB | 0.127 LSB | ff_hot | schematic | met | CI e291d8d |
| code error after full-scale steps | 1 LSB | 0.1 LSB | every corner | schematic | met | CI e291d8d |
| input and ladder lag after a step (project row) | 0.68 LSB | 0.278 LSB | ss_hot, narrow | schematic | met | CI e291d8d |
| comparator offset sigma, 30 samples | 4 mV | 3.74 mV | ff_hot, 0.2 V | schematic | met | CI e291d8d |
| supply power, 250 MS/s, tt | 3 mW | 2.72 mW | narrow | schematic | met | CI e291d8d |
| ladder reference current, tt | none | 27.9 uA narrow, 55.2 uA wide | | schematic | reported | CI e291d8d |
| power-down current, ff_hot | 20 uA | 21.5 uA | clock held low or high | schematic | missed, pending | CI e291d8d |
| wake-up to the first correct code | 40 ns | 42 to 58 ns, no value at ss_hot | every corner | schematic | missed, pending | CI e291d8d |
| code without power-down against ideal (project row) | 1 LSB | 0 LSB where measured | no value at ss_hot | schematic | pending with wake | CI e291d8d |
| transition error on the ramp, 500 MS/s, tt (stretch) | 1 LSB | 0.128 LSB | both ranges | schematic | met | CI e291d8d |
| codes missing on the ramp, 500 MS/s, tt (stretch) | 0 | 0 | both ranges | schematic | met | CI e291d8d |
| DNL and INL, narrow range | 0.75 and 0.6 LSB | | | model | not built | none |
| model against transistors | 0.25 LSB | | | model | not built | none |
| SNDR near Nyquist (stretch) | 23 dB | | | model | not built | none |
| encoder testbench, reset test, routed slack and violations | 0 | | | logic | not built | none |

"CI e291d8d" is the `signoff run signoff/lapseflash.toml` that .ci/run made on a fresh clone of commit e291d8d, whose circuits and benches are those of this revision. A run made just before it on the same circuits gave the same figures with the same seeds. The wake-up code itself is right and lasting 12 to 24 ns after release at every corner. The wake figure is set by the tail current of comparator 8, whose fold-sink bias charges slowly after release. The same node decays slowly after PD and keeps the power-down current over its limit at the end of the 200 ns power-down transient. The design notes (doc/design_notes.rst) give the block results, the failures met on the way and the attempts on every missed row.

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

ngspice analysis time of the run "CI e291d8d" on 8 cores (56 minutes of wall time), summed per bench as .ci/run prints it. CI is over its 30-minute aim, mostly because of the 360 offset runs and the ten whole-circuit ramps.

| Bench | Runs | CPU time |
|---|---|---|
| ramp | 10 | 8907 s |
| offset | 360 | 6549 s |
| wake | 12 | 4104 s |
| step | 8 | 2215 s |
| power | 2 | 1048 s |
| powerdown | 2 | 186 s |
| total | 394 | 23009 s |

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
