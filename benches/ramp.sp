lapseflash ramp through the column resistance
.include blocks.inc
.include harness.inc

* RAMP
* From VL + 0.25 LSB to VH - 0.25 LSB at 4 samples per LSB, one sample per cycle. The
* samples fall halfway between quarters of an LSB above VL, so a transition is placed within
* 0.125 LSB, an eighth of the 1 LSB limit. The agreement bench runs this deck at 8 samples per
* LSB and 124 samples, halfway between eighths.
.param period = {1u/fclk_mhz}
.param lsb = {narrow > 0.5 ? 0.028125 : 0.05625}
.param vlow = {narrow > 0.5 ? 0.375 : 0.15}
.param per_lsb = 4
.param samples = 62
.param ramp_start = {4*period}
.param ramp_end = {ramp_start + samples*period}
.param vbegin = {vlow + 0.25*lsb}
.param vend = {vbegin + samples*lsb/per_lsb}
vin vin_source 0 pwl(0 {vbegin} {ramp_start} {vbegin} {ramp_end} {vend})
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
vpd pd_source 0 0
vrst rst_n 0 pwl(0 0 {period} 0 {period + 100p} {vdd})

* Against reltol 1e-3, reltol 2e-3 moved no transition by more than 1/8 LSB. With a 400 ps step
* cap a decision could start on a long step, and the extracted core stopped there with a time
* step too small at ss_hot.
.option method=gear reltol=2e-3 klu
.tran 100p {ramp_end + 2*period}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vin_source) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3)
run
rusage time
wrdata ramp.dat v(clk) v(vin_source) v(rst_n) v(narrow) v(d0) v(d1) v(d2) v(d3)
.endc
.end
