lapseflash full-scale steps through the column resistance
.include blocks.inc
.include harness.inc

* STEPS
* Each step lands 0.1 LSB past tap 1, 8 or 15, from the low end and then from the
* high end, 0.25 ns after a sampling edge. Every level is held for three cycles.
.param period = {1u/fclk_mhz}
.param lsb = {narrow > 0.5 ? 0.028125 : 0.05625}
.param vlow = {narrow > 0.5 ? 0.375 : 0.15}
.param low_end = {vlow - 0.5*lsb}
.param high_end = {vlow + 16.5*lsb}
.param t0 = {3.5*period + 50p + 250p}
.param hold = {3*period}
.param edge = 100p

vin vin_source 0 pwl(
+ 0 {low_end}
+ {t0 + 1*hold} {low_end}   {t0 + 1*hold + edge} {vlow + 1.1*lsb}
+ {t0 + 2*hold} {vlow + 1.1*lsb}   {t0 + 2*hold + edge} {low_end}
+ {t0 + 3*hold} {low_end}   {t0 + 3*hold + edge} {vlow + 8.1*lsb}
+ {t0 + 4*hold} {vlow + 8.1*lsb}   {t0 + 4*hold + edge} {low_end}
+ {t0 + 5*hold} {low_end}   {t0 + 5*hold + edge} {vlow + 15.1*lsb}
+ {t0 + 6*hold} {vlow + 15.1*lsb}   {t0 + 6*hold + edge} {high_end}
+ {t0 + 7*hold} {high_end}   {t0 + 7*hold + edge} {vlow + 0.9*lsb}
+ {t0 + 8*hold} {vlow + 0.9*lsb}   {t0 + 8*hold + edge} {high_end}
+ {t0 + 9*hold} {high_end}   {t0 + 9*hold + edge} {vlow + 7.9*lsb}
+ {t0 + 10*hold} {vlow + 7.9*lsb}   {t0 + 10*hold + edge} {high_end}
+ {t0 + 11*hold} {high_end}   {t0 + 11*hold + edge} {vlow + 14.9*lsb} )
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vpd pd_source 0 0
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

.option method=gear reltol=1e-3 klu
.tran 400p {t0 + 12*hold + period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vin_source) v(vin) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3) v(xdut.xcore.tap1) v(xdut.xcore.tap8) v(xdut.xcore.tap14) v(xdut.xcore.tap15)
run
rusage time
wrdata step.dat v(clk) v(vin_source) v(vin) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3) v(xdut.xcore.tap1) v(xdut.xcore.tap8) v(xdut.xcore.tap14) v(xdut.xcore.tap15)
.endc
.end
