lapseflash comparator memory from a rising and a falling pass over tap 8
.include blocks.inc
.include harness.inc

* PASSES
* The input rises from 0.6875 LSB below tap 8 to 0.6875 LSB above it at 16 samples per LSB,
* one sample per cycle, and falls back at the same rate.
.param narrow = 1
.param period = {1u/fclk_mhz}
.param lsb = 0.028125
.param vlow = 0.375
.param vbottom = {vlow + 7.3125*lsb}
.param vtop = {vlow + 8.6875*lsb}
.param samples = 22
.param pass_start = {4*period}
.param peak = {pass_start + samples*period}
.param pass_end = {peak + samples*period}
vin vin_source 0 pwl(0 {vbottom} {pass_start} {vbottom} {peak} {vtop} {pass_end} {vbottom})
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vpd pd_source 0 0
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

.option method=gear reltol=2e-3 klu
.tran 400p {pass_end + 3*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vin_source) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3)
run
rusage time
wrdata memory.dat v(clk) v(vin_source) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3)
.endc
.end
