* StrongARM regeneration time constant from the decision delay
.include corner.inc
.include ../circuits/comparator.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* STAND-IN BIAS
ibn vdda vbn 5u
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
cbn vbn 0 3p
ibp vbp 0 5u
xbp vbp vbp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
cbp vbp vdda 3p
vswref vswsrc 0 {vdd/2} ; the bias divider holds VSW at half of vdda
rsw vswsrc vsw 1k
csw vsw 0 1p

* INPUTS
* The rising clock edge at 2 ns is the only decision in each run.
.param vcm = 0.6
.param delta = 0
vin vin_source 0 {vcm + delta/2}
rcolumn vin_source vin 1k
vtap tap_source 0 {vcm - delta/2}
rtap tap_source tap 4k
vclk clk_source 0 pulse(0 {vdd} 2n 80p 80p 1.92n 4n)
rclk clk_source clk 50

* DEVICE UNDER TEST
xcmp vin tap clk t tb vbn vbp vsw vdda vddd 0 comparator
xload_t1 tl1 t vddd vddd 0 sg13g2_nand2_1
xload_t2 tl2 t vddd vddd 0 sg13g2_nand2_1
xload_t3 tl3 t vddd vddd 0 sg13g2_nand2_1
xload_tb1 tbl1 tb vddd vddd 0 sg13g2_nand2_1
xload_tb2 tbl2 tb vddd vddd 0 sg13g2_nand2_1
xload_tb3 tbl3 tb vddd vddd 0 sg13g2_nand2_1
xcw_t t 0 cparasitic c=5f
xcw_tb tb 0 cparasitic c=5f

* The SR latch starts with T low. An operating point leaves it metastable, and every
* decision below is a positive step, which sets T.
.ic v(t)=0 v(tb)={vdd}

.option method=gear reltol=1e-4

.control
set num_threads=1
set width = 200
let low = -0.004
let high = 0.004
let decision = 0
let index = 0
let balance = 0
let tau_ps = 0
let delay_1mv_ps = 0
let step_uv = vector(4)
let delay_ps = vector(4)
let delay_t_ps = vector(4)

* BALANCE POINT
* The inputs are first set to the trip point of this instance, found by bisection to
* well under 1 uV, because its systematic offset is larger than the smallest step.
while decision < 24
  let middle = (low + high)/2
  alterparam delta = $&middle
  reset
  tran 5p 3.9n
  let split = v(xcmp.xlat.o1) - v(xcmp.xlat.o2)
  meas tran split_end find split at=3.9n
  if split_end > 0
    let low = middle
  else
    let high = middle
  end
  let decision = decision + 1
end
let balance = (low + high)/2
let balance_uv = balance*1e6
echo "balance_uv = $&balance_uv"

* DECISION DELAY
* The delay runs from the clock edge at half supply to a split of half supply between
* the StrongARM outputs, and on to T at half supply.
let step_uv[0] = 1
let step_uv[1] = 10
let step_uv[2] = 100
let step_uv[3] = 1000
while index < 4
  let applied = balance + step_uv[index]*1e-6
  alterparam delta = $&applied
  reset
  tran 5p 3.9n
  let split = abs(v(xcmp.xlat.o1) - v(xcmp.xlat.o2))
  let half = v(vdda)/2
  let threshold = half[0]
  meas tran edge when v(clk)=$&threshold rise=1
  meas tran resolved when split=$&threshold rise=1
  let delay_ps[index] = (resolved - edge)*1e12
  let t_set = -1
  meas tran t_set when v(t)=$&threshold rise=1
  let delay_t_ps[index] = (t_set - edge)*1e12
  let index = index + 1
end
let log_step = ln(step_uv)
print step_uv log_step delay_ps delay_t_ps

* TIME CONSTANT
* Each decade of input takes tau times ln(10) off the delay.
let tau_ps = (delay_ps[0] - delay_ps[3])/ln(1000)
let delay_1mv_ps = delay_ps[3]
let delay_t_1mv_ps = delay_t_ps[3]
echo "tau_ps = $&tau_ps"
echo "delay_1mv_ps = $&delay_1mv_ps"
echo "delay_t_1mv_ps = $&delay_t_1mv_ps"

* LATE DECISIONS
* A step V sets T at delay_t(1 mV) + tau ln(1 mV / V). The step that sets T just at the
* end of t_available is V_unresolved = V_logic exp(-t_available / tau), where V_logic is
* the logic level referred to the input through the preamplifier and the StrongARM's
* integration phase. Every late T is counted as a wrong code.
let t_available_ps = 1900 - 200 ; CLKC to CLKD at least 1.90 ns (ss_cold, ss_hot), less 0.2 ns setup of sg13g2_dfrbp_1 (slow_1p08V_125C, 0.1 ns edges)
let v_logic = 1e-3*exp(delay_t_1mv_ps/tau_ps) ; 1 mV at the comparator input, moved back by its measured delay to T
let v_unresolved = v_logic*exp(-t_available_ps/tau_ps)
let lsb = 0.028125 ; narrow range, the smaller LSB

* Inputs within V_unresolved of a trip point on either side are late, and a uniform input
* lies within one LSB of a single trip point, so the window is 2 V_unresolved in one LSB.
let late_errors = 2*v_unresolved/lsb
echo "t_available_ps = $&t_available_ps"
if vecmin(delay_t_ps) < 0
  echo "late_errors_per_conversion not measured, because T did not rise in every run"
else
  echo "v_logic_v = $&v_logic"
  echo "v_unresolved_v = $&v_unresolved"
  echo "late_errors_per_conversion = $&late_errors"
end
.endc
.end
