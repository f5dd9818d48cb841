lapseflash time to fall quiet after PD is asserted
.include blocks.inc
.include harness.inc

* TIMING
* The converter runs from its operating point, PD is asserted after eight cycles and
* the clock stops low four cycles later. The figure is the time from PD to the last
* moment the summed supply and IBIAS current exceeds 20 uA.
.param narrow = 0
.param period = 4n
.param vmid = 0.6
.param pd_on = {8*period + 300p}
.param stop = {12*period}
.param tstop = 2u
.csparam pd_time = {8*period + 300p}
.csparam quiet_limit = 20u
vin vin_source 0 {vmid}
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period} 12)
vpd pd_source 0 pwl(0 0 {pd_on} 0 {pd_on + 100p} {vdd})
vrst rst_n 0 pwl(0 0 {period/4} 0 {period/4 + 100p} {vdd})

.option method=gear reltol=1e-3 klu
.tran 1n {tstop}

.control
set num_threads=1
save vdda#branch vddd#branch vibias#branch
run
rusage time
let idd = -i(vdda) - i(vddd) + i(vibias)
meas tran idd_end_a avg idd from=1.9u to=2u
meas tran quiet_at when idd=$&quiet_limit fall=last
let idd_end_ua = idd_end_a*1e6
print idd_end_ua
if idd_end_a < $&quiet_limit
  let quiet_ns = (quiet_at - $&pd_time)*1e9
  print quiet_ns
end
.endc
.end
