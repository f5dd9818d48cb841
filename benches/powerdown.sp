lapseflash supply current in power-down with the clock held
.include blocks.inc
.include harness.inc

* TIMING
* The clock runs for ten cycles, PD is asserted after five, and the clock then
* stops low or high. The host line floats up to its compliance before the mean is taken.
.param narrow = 0
.param period = 4n
.param vmid = 0.6
vin vin_source 0 {vmid}
vclk clk_source 0 pulse({clock_high*vdd} {(1 - clock_high)*vdd} {period/2} 100p 100p {period/2 - 100p} {period} 10)
vpd pd_source 0 pwl(0 0 {5*period + 300p} 0 {5*period + 400p} {vdd})
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

.option method=gear reltol=1e-4 klu
.tran 50p 200n

.control
set num_threads=1
save vdda#branch vddd#branch vibias#branch v(ibias) v(clk) v(xdut.clkc)
run
rusage time
meas tran analog_a avg i(vdda) from=150n to=200n
meas tran digital_a avg i(vddd) from=150n to=200n
meas tran ibias_a avg i(vibias) from=150n to=200n
meas tran ibias_pin_v find v(ibias) at=200n
meas tran clkc_v find v(xdut.clkc) at=200n
let vdda_ua = -analog_a*1e6
let vddd_ua = -digital_a*1e6
let ibias_ua = ibias_a*1e6
let idd_ua = vdda_ua + vddd_ua + ibias_ua
print idd_ua vdda_ua vddd_ua ibias_ua
.endc
.end
