lapseflash supply power with a full-scale input near Nyquist
.include blocks.inc
.include harness.inc

* INPUT
* 15 cycles of the input in 32 conversions, so the codes spread over the range.
.param period = 4n
.param vlow = {narrow > 0.5 ? 0.375 : 0.15}
.param vhigh = {narrow > 0.5 ? 0.825 : 1.05}
.csparam supply = {vdd}
.param fin = {15/(32*period)}
.param settle = {4*period}
.param window = {32*period}
vin vin_source 0 sin({(vlow + vhigh)/2} {(vhigh - vlow)/2} {fin} {settle})
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vpd pd_source 0 0
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

* On the extracted core reltol 2e-3 stopped with a time step too small at tt, which 1e-3 passes.
.option method=gear reltol=1e-3 klu
.tran 400p {settle + window}

.control
set num_threads=1
save vdda#branch vddd#branch vrefp#branch vibias#branch
run
rusage time
meas tran analog_a avg i(vdda) from=16n to=144n
meas tran digital_a avg i(vddd) from=16n to=144n
meas tran ladder_a avg i(vrefp) from=16n to=144n
meas tran ibias_a avg i(vibias) from=16n to=144n
let supply_mw = -(analog_a + digital_a)*supply*1000
let analog_mw = -analog_a*supply*1000
let digital_mw = -digital_a*supply*1000
let ladder_ua = -ladder_a*1e6
let ibias_ua = ibias_a*1e6
print supply_mw analog_mw digital_mw ladder_ua ibias_ua
.endc
.end
