lapseflash wake-up from power-down, narrow range
.include blocks.inc
.include harness.inc

* TIMING
* With pd_pulse = 0 the run starts from the operating point with PD asserted, the
* idle state after a long gap between bursts. Otherwise the converter runs, PD is
* asserted for pd_pulse ns and released. VIN moves during PD from 3 LSB below the
* probed tap to 0.25 LSB above it, and PD is released just after a falling CLK edge.
* The second run never asserts PD and gives the reference code and bias levels.
.param narrow = 1
.param tap = {probe_tap}
.param pulse_ns = 0
.param period = 4n
.param lsb = 0.028125
.param vlow = 0.375
.param vin_final = {vlow + (tap + 0.25)*lsb}
.param vin_start = {vlow + (tap - 3)*lsb}
.param pd_enable = 1
.param release = {pulse_ns > 0 ? 9*period + 150p : 3*period + 150p}
.param pd_on = {pulse_ns > 0 ? release - pulse_ns*1n : 0}
.param move = {pulse_ns > 0 ? pd_on + 0.4*pulse_ns*1n : release - 2*period}
.param pd_start = {pulse_ns > 0 ? 0 : pd_enable*vdd}
.csparam release_time = {pulse_ns > 0 ? 9*period + 150p : 3*period + 150p}
.csparam vin_reference = {vlow + (tap + 0.25)*lsb}
vin vin_source 0 pwl(0 {vin_start} {move} {vin_start} {move + 100p} {vin_final})
vpd pd_source 0 pwl(0 {pd_start} {pd_on} {pd_start} {pd_on + 100p} {pd_enable*vdd} {release} {pd_enable*vdd} {release + 100p} 0)
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

* A shunt of 1e12 ohm on every node lets the operating point with PD asserted converge at ss_cold,
* where the encoder's flip-flops leave nodes that nothing conducts to.
.option method=gear reltol=1e-3 klu rshunt=1e12
.tran 100p {release + 60n}

* Comparator 8's nets go by their names in the core's flat extraction.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(xdut.clkd) v(d0) v(d1) v(d2) v(d3) v(ibias) v(xdut.vbn) v(xdut.vbp) v(vdda) v(narrow) v(vin_source) v(xdut.xcore.xcmp8_outp) v(xdut.xcore.xcmp8_outn)
run
rusage time
let clkd = v(xdut.clkd)
let ibias = v(ibias)
let vbn_gs = v(xdut.vbn)
let vbp_gs = v(vdda) - v(xdut.vbp)
let tail_drop = 2*v(vdda) - v(xdut.xcore.xcmp8_outp) - v(xdut.xcore.xcmp8_outn)
meas tran ibias_release_v find v(ibias) at=$&release_time
wrdata wake.dat v(pd) clkd v(d0) v(d1) v(d2) v(d3) ibias vbn_gs vbp_gs tail_drop v(narrow) v(vin_source)

alterparam pd_enable = 0
alterparam pulse_ns = 0
alterparam vin_start = $&vin_reference
reset
tran 100p 36n
rusage time
let clkd = v(xdut.clkd)
let ibias = v(ibias)
let vbn_gs = v(xdut.vbn)
let vbp_gs = v(vdda) - v(xdut.vbp)
let tail_drop = 2*v(vdda) - v(xdut.xcore.xcmp8_outp) - v(xdut.xcore.xcmp8_outn)
wrdata wake_reference.dat v(pd) clkd v(d0) v(d1) v(d2) v(d3) ibias vbn_gs vbp_gs tail_drop v(narrow) v(vin_source)
.endc
.end
