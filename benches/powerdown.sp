lapseflash supply current in power-down with the clock held
.include blocks.inc
.include harness.inc

* IDLE STATE
* The run starts from the operating point with PD asserted, the state that a long gap
* between bursts leaves, and the host line at its compliance. RST_N is low there, so
* every flop starts from its reset state. The clock is then held low or raised once.
* With reset_low = 1 RST_N stays asserted and the clock keeps running.
.param narrow = 0
.param clock_high = 0
.param reset_low = 0
.param period = 4n
.param vmid = 0.6
vin vin_source 0 {vmid}
vclk clk_held 0 pwl(0 0 {period/2} 0 {period/2 + 100p} {clock_high*vdd})
vclkrun clk_source clk_held pulse(0 {reset_low*vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vpd pd_source 0 {vdd}
vrst rst_n 0 pwl(0 0 {period/4} 0 {period/4 + 100p} {(1 - reset_low)*vdd})

.option method=gear reltol=1e-4 klu
.tran 50p {6*period}

.control
set num_threads=1
save vdda#branch vddd#branch vibias#branch v(ibias) v(clk) v(xdut.clkc)
run
rusage time
meas tran analog_a avg i(vdda) from=8n to=24n
meas tran digital_a avg i(vddd) from=8n to=24n
meas tran ibias_a avg i(vibias) from=8n to=24n
meas tran ibias_pin_v find v(ibias) at=23.9n
meas tran clkc_v max v(xdut.clkc) from=1n to=24n
let vdda_ua = -analog_a*1e6
let vddd_ua = -digital_a*1e6
let ibias_ua = ibias_a*1e6
let idd_ua = vdda_ua + vddd_ua + ibias_ua
print idd_ua vdda_ua vddd_ua ibias_ua
.endc
.end
