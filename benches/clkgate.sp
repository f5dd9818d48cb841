* clock buffer, PD edge swept across the rising CLK edge
.include corner.inc
.include sg13g2_stdcell.spice
.include ../circuits/clkgate.sp
.option method=gear

* SUPPLY AND STIMULUS
* Rising CLK edges cross mid-supply at 1.05 ns + k * 4 ns. PD starts asserted, is released 50 ps
* after the falling edge of cycle 5, and then toggles every 10 cycles with its edge moved from
* -50 ps to +50 ps around a rising edge, asserting and releasing in turn.
.param period=4n
.param rise_mid=1.05n
.param edge=100p
.param release_time={rise_mid + 5*period + period/2 + 50p}

vsupply supply 0 {vdd}
vmeter supply vddd 0
vclock clock_source 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 2n 0 2.1n {vdd})
rreset reset_source rst_n 50

.param t1={rise_mid + 15*period - 50p - edge/2}
.param t2={rise_mid + 25*period - 50p - edge/2}
.param t3={rise_mid + 35*period - 25p - edge/2}
.param t4={rise_mid + 45*period - 25p - edge/2}
.param t5={rise_mid + 55*period - edge/2}
.param t6={rise_mid + 65*period - edge/2}
.param t7={rise_mid + 75*period + 25p - edge/2}
.param t8={rise_mid + 85*period + 25p - edge/2}
.param t9={rise_mid + 95*period + 50p - edge/2}
.param t10={rise_mid + 105*period + 50p - edge/2}
.param t0={release_time - edge/2}
vpd pd_source 0 pwl(0 {vdd} {t0} {vdd} {t0+edge} 0
+ {t1} 0 {t1+edge} {vdd} {t2} {vdd} {t2+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t4} {vdd} {t4+edge} 0
+ {t5} 0 {t5+edge} {vdd} {t6} {vdd} {t6+edge} 0
+ {t7} 0 {t7+edge} {vdd} {t8} {vdd} {t8+edge} 0
+ {t9} 0 {t9+edge} {vdd} {t10} {vdd} {t10+edge} 0)
rpd pd_source pd 50

xdut clk pd rst_n clkc clkd vddd 0 clkgate

* LOADS
* CLKC sees the fifteen StrongARM clock inputs and their wire. CLKD clocks the output register,
* which has its own supply so that its power stays out of the clock buffer figure.
xclkc_load clkc 0 cparasitic c=0.5p
xclkd_wire clkd 0 cparasitic c=20f
vregister register_supply 0 {vdd}
xreg0 q0 qn0 clkd qn0 rst_n register_supply 0 sg13g2_dfrbp_1
xreg1 q1 qn1 clkd qn1 rst_n register_supply 0 sg13g2_dfrbp_1
xreg2 q2 qn2 clkd qn2 rst_n register_supply 0 sg13g2_dfrbp_1
xreg3 q3 qn3 clkd qn3 rst_n register_supply 0 sg13g2_dfrbp_1

.control
set num_threads=1
save clk pd clkc clkd vddd i(vmeter)
tran 10p 460n

let half = 0.5*mean(v(vddd))
let low = 0.1*mean(v(vddd))
let high = 0.9*mean(v(vddd))

* NARROWEST PULSES
* Each measure is preset to -1 so that a missing edge ends the loop instead of reusing a value.
let clkc_high = 1
let count = 1
repeat 200
  let width = -1
  meas tran width trig v(clkc) val=$&half rise=$&count targ v(clkc) val=$&half fall=$&count
  if width < 0
    break
  end
  if width < clkc_high
    let clkc_high = width
  end
  let count = count + 1
end
let clkc_rises = count - 1

let clkc_low = 1
let count = 1
repeat 200
  let width = -1
  let next = count + 1
  meas tran width trig v(clkc) val=$&half fall=$&count targ v(clkc) val=$&half rise=$&next
  if width < 0
    break
  end
  if width < clkc_low
    let clkc_low = width
  end
  let count = count + 1
end

let clkd_high = 1
let count = 1
repeat 200
  let width = -1
  let next = count + 1
  meas tran width trig v(clkd) val=$&half rise=$&count targ v(clkd) val=$&half fall=$&next
  if width < 0
    break
  end
  if width < clkd_high
    let clkd_high = width
  end
  let count = count + 1
end

let clkd_low = 1
let count = 1
repeat 200
  let width = -1
  meas tran width trig v(clkd) val=$&half fall=$&count targ v(clkd) val=$&half rise=$&count
  if width < 0
    break
  end
  if width < clkd_low
    let clkd_low = width
  end
  let count = count + 1
end

* EDGES, RELEASE AND POWER
let release_time = 1.05e-9 + 5.5*4e-9 + 50e-12
let clkc_rise = -1
let clkc_fall = -1
let clkd_rise = -1
let clkd_fall = -1
let first_rise = -1
meas tran clkc_rise trig v(clkc) val=$&low rise=5 targ v(clkc) val=$&high rise=5
meas tran clkc_fall trig v(clkc) val=$&high fall=5 targ v(clkc) val=$&low fall=5
meas tran clkd_rise trig v(clkd) val=$&low rise=5 targ v(clkd) val=$&high rise=5
meas tran clkd_fall trig v(clkd) val=$&high fall=5 targ v(clkd) val=$&low fall=5
meas tran first_rise when v(clkc)=$&half rise=1 td=$&release_time
let window_start = 1.05e-9 + 9*4e-9
let window_end = 1.05e-9 + 14*4e-9
meas tran supply_current avg i(vmeter) from=$&window_start to=$&window_end

let clkc_min_high_ps = clkc_high*1e12
let clkc_min_low_ps = clkc_low*1e12
let clkd_min_high_ps = clkd_high*1e12
let clkd_min_low_ps = clkd_low*1e12
let clkc_rise_ps = clkc_rise*1e12
let clkc_fall_ps = clkc_fall*1e12
let clkd_rise_ps = clkd_rise*1e12
let clkd_fall_ps = clkd_fall*1e12
let release_ns = (first_rise - release_time)*1e9
let power_mw = supply_current*mean(v(vddd))*1e3
echo "clkc_min_high_ps = $&clkc_min_high_ps"
echo "clkc_min_low_ps = $&clkc_min_low_ps"
echo "clkd_min_high_ps = $&clkd_min_high_ps"
echo "clkd_min_low_ps = $&clkd_min_low_ps"
echo "clkc_pulses = $&clkc_rises"
echo "clkc_rise_ps = $&clkc_rise_ps"
echo "clkc_fall_ps = $&clkc_fall_ps"
echo "clkd_rise_ps = $&clkd_rise_ps"
echo "clkd_fall_ps = $&clkd_fall_ps"
echo "release_ns = $&release_ns"
echo "power_mw = $&power_mw"
.endc
.end
