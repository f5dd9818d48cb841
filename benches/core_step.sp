lapseflash core alone, thermometer bits after full-scale steps
.include ../circuits/core_lvs.sp
.include ../circuits/bias.sp

* The input steps from 0.5 LSB below the range to 0.5 LSB above it and back, twice,
* 0.4 ns after a sampling edge of CLKC. The first decision after each step must set
* every bit, and so must the decision just before the next step.
.param period = 4n
.param lsb = {narrow > 0.5 ? 0.028125 : 0.05625}
.param vlow = {narrow > 0.5 ? 0.375 : 0.15}
.param low_end = {vlow - 0.5*lsb}
.param high_end = {vlow + 16.5*lsb}
.param t0 = {4*period + period/2 + 0.4n}
.param hold = {3*period}
.param edge = 100p
.csparam supply = {vdd}
.csparam start = {t0}
.csparam cycle = {period}
.csparam level_time = {hold}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 1.05
rrefp refp_source refp 50
vrefn refn_source 0 0.15
rrefn refn_source refn 50
vnarrow narrow_source 0 {narrow*vdd}
rnarrow narrow_source narrow 50

* INPUT THROUGH THE COLUMN
vin vin_source 0 pwl(
+ 0 {low_end}
+ {t0} {low_end} {t0 + edge} {high_end}
+ {t0 + hold} {high_end} {t0 + hold + edge} {low_end}
+ {t0 + 2*hold} {low_end} {t0 + 2*hold + edge} {high_end}
+ {t0 + 3*hold} {high_end} {t0 + 3*hold + edge} {low_end} )
rcolumn vin_source vin 1k

* CLOCK DRIVER
* The chain of the clock buffer, fanout of about four a stage.
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
xc1 clkn clk_source vddd 0 sg13g2_inv_1
xc2 clkb clkn vddd 0 sg13g2_inv_4
xc3 clkcn clkb vddd 0 sg13g2_inv_16
xc4a clkc clkcn vddd 0 sg13g2_inv_16
xc4b clkc clkcn vddd 0 sg13g2_inv_16
xc4c clkc clkcn vddd 0 sg13g2_inv_16

* BIAS FROM THE HOST MIRROR
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias_line host_gate host host sg13_lv_pmos w=4u l=2u
xcline ibias_line 0 cparasitic c=1p
vpd pd 0 0
xbias ibias_line pd vbn vbp vsw vdda 0 bias

* CORE
xdut vin refp refn narrow clkc vbn vbp vsw t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdda vddd 0 core

* ONE GATE INPUT ON EACH T
xload1 nl1 t1 vddd vddd 0 sg13g2_nand2_1
xload2 nl2 t2 vddd vddd 0 sg13g2_nand2_1
xload3 nl3 t3 vddd vddd 0 sg13g2_nand2_1
xload4 nl4 t4 vddd vddd 0 sg13g2_nand2_1
xload5 nl5 t5 vddd vddd 0 sg13g2_nand2_1
xload6 nl6 t6 vddd vddd 0 sg13g2_nand2_1
xload7 nl7 t7 vddd vddd 0 sg13g2_nand2_1
xload8 nl8 t8 vddd vddd 0 sg13g2_nand2_1
xload9 nl9 t9 vddd vddd 0 sg13g2_nand2_1
xload10 nl10 t10 vddd vddd 0 sg13g2_nand2_1
xload11 nl11 t11 vddd vddd 0 sg13g2_nand2_1
xload12 nl12 t12 vddd vddd 0 sg13g2_nand2_1
xload13 nl13 t13 vddd vddd 0 sg13g2_nand2_1
xload14 nl14 t14 vddd vddd 0 sg13g2_nand2_1
xload15 nl15 t15 vddd vddd 0 sg13g2_nand2_1

* LATCH STATES AT THE OPERATING POINT
* The SR latches start with T low. The first clock edges set them from the input.
.ic v(t1)=0 v(t2)=0 v(t3)=0 v(t4)=0 v(t5)=0 v(t6)=0 v(t7)=0 v(t8)=0 v(t9)=0 v(t10)=0 v(t11)=0 v(t12)=0 v(t13)=0 v(t14)=0 v(t15)=0

.option method=gear reltol=1e-3 klu
.tran 100p {t0 + 4*hold + period}

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(vin)
run
rusage time

* JUDGING
* T is read 3 ns after each judged edge, in the reset phase that holds it. The
* first judged edge follows each step, the second is the last before the next step.
let wrong = 0
let first_wrong = 0
let half = 0.5*supply
foreach step 0 1 2 3
  let expected = 1 - $step + 2*floor($step/2)
  foreach edge 1 3
    let at = start - 0.4n + $edge*cycle + 3n + $step*level_time
    foreach bit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      meas tran level find v(t$bit) at=$&at
      if (level gt half) ne expected
        let wrong = wrong + 1
        if $edge eq 1
          let first_wrong = first_wrong + 1
        end
      end
    end
  end
end
echo "wrong_bits = $&wrong"
echo "first_edge_wrong_bits = $&first_wrong"
.endc
.end
