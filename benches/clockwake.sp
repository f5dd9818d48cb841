lapseflash clock buffer restart after power-down
.include ../circuits/clkgate.sp

* SOURCES
* The run starts from the operating point with PD asserted and RST_N low, so both
* synchroniser flops hold their reset state. The clock runs throughout, and PD is
* released just after a falling CLK edge, the latest phase for the synchroniser.
.param period = 4n
.param release = {5*period + 150p}
.csparam release_time = {5*period + 150p}
.csparam clock_period = 4n
.csparam record_end = {release + 6*period}
.csparam supply = {vdd}
vddd vddd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0)
rpd pd_source pd 50
vrst rst_source 0 pwl(0 0 {period/4} 0 {period/4 + 100p} {vdd})
rrst rst_source rst_n 50

xdut clk pd rst_n clkc clkd vddd 0 clkgate

* LOADS
* CLKC drives the fifteen StrongARM tails and their wire, CLKD the nineteen flops of the
* encoder.
xclkc_load clkc 0 cparasitic c=0.5p
xclkd_wire clkd 0 cparasitic c=40f
xreg1 q1 qn1 clkd qn1 rst_n vddd 0 sg13g2_dfrbp_1
xreg2 q2 qn2 clkd qn2 rst_n vddd 0 sg13g2_dfrbp_1
xreg3 q3 qn3 clkd qn3 rst_n vddd 0 sg13g2_dfrbp_1
xreg4 q4 qn4 clkd qn4 rst_n vddd 0 sg13g2_dfrbp_1
xreg5 q5 qn5 clkd qn5 rst_n vddd 0 sg13g2_dfrbp_1
xreg6 q6 qn6 clkd qn6 rst_n vddd 0 sg13g2_dfrbp_1
xreg7 q7 qn7 clkd qn7 rst_n vddd 0 sg13g2_dfrbp_1
xreg8 q8 qn8 clkd qn8 rst_n vddd 0 sg13g2_dfrbp_1
xreg9 q9 qn9 clkd qn9 rst_n vddd 0 sg13g2_dfrbp_1
xreg10 q10 qn10 clkd qn10 rst_n vddd 0 sg13g2_dfrbp_1
xreg11 q11 qn11 clkd qn11 rst_n vddd 0 sg13g2_dfrbp_1
xreg12 q12 qn12 clkd qn12 rst_n vddd 0 sg13g2_dfrbp_1
xreg13 q13 qn13 clkd qn13 rst_n vddd 0 sg13g2_dfrbp_1
xreg14 q14 qn14 clkd qn14 rst_n vddd 0 sg13g2_dfrbp_1
xreg15 q15 qn15 clkd qn15 rst_n vddd 0 sg13g2_dfrbp_1
xreg16 q16 qn16 clkd qn16 rst_n vddd 0 sg13g2_dfrbp_1
xreg17 q17 qn17 clkd qn17 rst_n vddd 0 sg13g2_dfrbp_1
xreg18 q18 qn18 clkd qn18 rst_n vddd 0 sg13g2_dfrbp_1
xreg19 q19 qn19 clkd qn19 rst_n vddd 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-3 klu
.tran 50p {release + 6*period}

.control
set num_threads=1
save v(clk) v(pd) v(clkc) v(clkd)
run
rusage time

* A CLKC that never rises again, or stops again before the end of the record, is given
* the length of the record, so the figure exists and fails its row.
let half = $&supply/2
let first_rise = -1
let last_rise = -1
meas tran first_rise when v(clkc)=$&half rise=1 from=$&release_time
meas tran last_rise when v(clkc)=$&half rise=LAST from=$&release_time
meas tran clkc_in_pd max v(clkc) from=1n to=$&release_time
let restart_cycles = 6
if first_rise > 0
  if last_rise > $&record_end - 1.5*$&clock_period
    let restart_cycles = (first_rise - $&release_time)/$&clock_period
  end
end
let clkc_pd_fraction = clkc_in_pd/$&supply
print restart_cycles clkc_pd_fraction
.endc
.end
