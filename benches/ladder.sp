lapseflash ladder with its comparator loads
.include corner.inc
.include ../circuits/ladder.sp
.include ../circuits/comparator.sp
.include ../circuits/core.sp

.param narrow = 1
.param from_lsb = -0.5
.param to_lsb = 15.1
.param clocked = 1
.param period = 4n
.param lsb = {narrow > 0.5 ? 0.028125 : 0.05625}
.param vlow = {narrow > 0.5 ? 0.375 : 0.15}
.param first = {1.04n + 2*period + 0.25n} $ 0.25 ns after the third rising edge
.param edge = 100p

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp refp_source 0 1.05
vrefn refn_source 0 0.15

* BIAS STAND-IN
* Four units per line at four unit currents
ibn vdda vbn 20u
xbn1 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xbn2 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xbn3 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
xbn4 vbn vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ibp vbp 0 20u
xbp1 vbp vbp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xbp2 vbp vbp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xbp3 vbp vbp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
xbp4 vbp vbp vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1
isw vdda vsw 10u
xrsw vsw 0 0 rppd w=2u l=461u b=0 $ 60 kOhm, 0.60 V

* CLOCK
vclk clk_source 0 pulse(0 {clocked*vdd} 1n 80p 80p {period/2 - 80p} {period})
rclk clk_source clkc 50

* INPUT STEP
* Every step is a run of its own from the operating point, so no earlier step leaves charge
* on the end capacitors.
vin vin_source 0 pwl(0 {vlow + from_lsb*lsb} {first} {vlow + from_lsb*lsb} {first + edge} {vlow + to_lsb*lsb})
rcolumn vin_source vin 1k

* CORE
vnarrow narrow_source 0 {narrow*vdd}
rnarrow narrow_source narrow 50
rrefp refp_source refp 50
rrefn refn_source refn 50
xcore vin refp refn narrow clkc vbn vbp vsw
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda vddd 0 core

* STATIC AND RANGE-CHANGE LADDERS
.subckt loaded_ladder refp_source refn_source narrow vdda vss
rrefp refp_source refp 50
rrefn refn_source refn 50
xladder refp refn narrow top bot tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vdda vss ladder
xcw_top top vss cparasitic c=5f
xcw_bot bot vss cparasitic c=5f
xcw_tap1 tap1 vss cparasitic c=2f
xcw_tap2 tap2 vss cparasitic c=2f
xcw_tap3 tap3 vss cparasitic c=2f
xcw_tap4 tap4 vss cparasitic c=2f
xcw_tap5 tap5 vss cparasitic c=2f
xcw_tap6 tap6 vss cparasitic c=2f
xcw_tap7 tap7 vss cparasitic c=2f
xcw_tap8 tap8 vss cparasitic c=2f
xcw_tap9 tap9 vss cparasitic c=2f
xcw_tap10 tap10 vss cparasitic c=2f
xcw_tap11 tap11 vss cparasitic c=2f
xcw_tap12 tap12 vss cparasitic c=2f
xcw_tap13 tap13 vss cparasitic c=2f
xcw_tap14 tap14 vss cparasitic c=2f
xcw_tap15 tap15 vss cparasitic c=2f
.ends loaded_ladder

vstaticnarrow static_narrow 0 {vdd}
xstaticnarrow refp_source refn_source static_narrow vdda 0 loaded_ladder
vstaticwide static_wide 0 0
xstaticwide refp_source refn_source static_wide vdda 0 loaded_ladder

* The range changes 1 ns into the run, through the same 50 Ohm as the core's pin.
vtonarrow to_narrow_source 0 pwl(0 0 1n 0 {1n + edge} {vdd})
rtonarrow to_narrow_source to_narrow 50
xtonarrow refp_source refn_source to_narrow vdda 0 loaded_ladder
vtowide to_wide_source 0 pwl(0 {vdd} 1n {vdd} {1n + edge} 0)
rtowide to_wide_source to_wide 50
xtowide refp_source refn_source to_wide vdda 0 loaded_ladder

.option method=gear reltol=1e-4 noinit

.control
set num_threads=1
save v(xcore.tap1) v(xcore.tap8) v(xcore.tap14) v(xcore.tap15)
+ v(xstaticnarrow.refp) v(xstaticwide.refp) v(xstaticnarrow.refn) v(xstaticwide.refn)
+ v(xstaticnarrow.tap1) v(xstaticnarrow.tap2) v(xstaticnarrow.tap3) v(xstaticnarrow.tap4)
+ v(xstaticnarrow.tap5) v(xstaticnarrow.tap6) v(xstaticnarrow.tap7) v(xstaticnarrow.tap8)
+ v(xstaticnarrow.tap9) v(xstaticnarrow.tap10) v(xstaticnarrow.tap11) v(xstaticnarrow.tap12)
+ v(xstaticnarrow.tap13) v(xstaticnarrow.tap14) v(xstaticnarrow.tap15)
+ v(xstaticwide.tap1) v(xstaticwide.tap2) v(xstaticwide.tap3) v(xstaticwide.tap4)
+ v(xstaticwide.tap5) v(xstaticwide.tap6) v(xstaticwide.tap7) v(xstaticwide.tap8)
+ v(xstaticwide.tap9) v(xstaticwide.tap10) v(xstaticwide.tap11) v(xstaticwide.tap12)
+ v(xstaticwide.tap13) v(xstaticwide.tap14) v(xstaticwide.tap15)
+ v(xtonarrow.tap1) v(xtonarrow.tap2) v(xtonarrow.tap3) v(xtonarrow.tap4)
+ v(xtonarrow.tap5) v(xtonarrow.tap6) v(xtonarrow.tap7) v(xtonarrow.tap8)
+ v(xtonarrow.tap9) v(xtonarrow.tap10) v(xtonarrow.tap11) v(xtonarrow.tap12)
+ v(xtonarrow.tap13) v(xtonarrow.tap14) v(xtonarrow.tap15)
+ v(xtowide.tap1) v(xtowide.tap2) v(xtowide.tap3) v(xtowide.tap4)
+ v(xtowide.tap5) v(xtowide.tap6) v(xtowide.tap7) v(xtowide.tap8)
+ v(xtowide.tap9) v(xtowide.tap10) v(xtowide.tap11) v(xtowide.tap12)
+ v(xtowide.tap13) v(xtowide.tap14) v(xtowide.tap15)

* Tap residual at the first edge after each step, against the edge before it. The ladder's
* settled voltage does not depend on VIN, so any change between the two edges is residue.
let worst_narrow = 0
let worst_wide = 0
let offset_worst = 0
foreach range 1 0
  if $range = 1
    let lsb = 0.028125
    set label = narrow
  else
    let lsb = 0.05625
    set label = wide
  end
  foreach step 1 2 3 4
    if $step = 1
      set from = -0.5
      set to = 15.1
      set name = up_to_tap15
    end
    if $step = 2
      set from = 16.5
      set to = 0.9
      set name = down_to_tap1
    end
    if $step = 3
      set from = -0.5
      set to = 8.1
      set name = up_to_tap8
    end
    if $step = 4
      set from = 16.5
      set to = 7.9
      set name = down_to_tap8
    end
    alterparam narrow=$range
    alterparam from_lsb=$from
    alterparam to_lsb=$to
    reset
    tran 10p 13.3n
    foreach tap 1 8 14 15
      meas tran before find v(xcore.tap$tap) at=9.04n
      meas tran judged find v(xcore.tap$tap) at=13.04n
      let residual = (judged - before)/lsb
      if $range = 1
        let offset = (before - v(xstaticnarrow.tap$tap)[0])/lsb
      else
        let offset = (before - v(xstaticwide.tap$tap)[0])/lsb
      end
      echo "residual_lsb $label $name tap$tap $&residual clock_offset $&offset"
      if $range = 1
        if abs(residual) > worst_narrow
          let worst_narrow = abs(residual)
        end
      else
        if abs(residual) > worst_wide
          let worst_wide = abs(residual)
        end
      end
      if abs(offset) > offset_worst
        let offset_worst = abs(offset)
      end
      let before = 1e3
      let judged = -1e3
    end
  end
end
echo "residual_lsb worst narrow $&worst_narrow wide $&worst_wide"
echo "clock_offset_lsb worst $&offset_worst"

* Range change with the comparators idle
alterparam clocked=0
reset
tran 50p 200n

* Static tap error against the ideal points
let worst_narrow = 0
let worst_wide = 0
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let error_narrow = (v(xstaticnarrow.tap$tap)[0] - 0.375 - $tap*0.028125)/0.028125
  let error_wide = (v(xstaticwide.tap$tap)[0] - 0.15 - $tap*0.05625)/0.05625
  echo "static_error_lsb tap$tap narrow $&error_narrow wide $&error_wide"
  if abs(error_narrow) > worst_narrow
    let worst_narrow = abs(error_narrow)
  end
  if abs(error_wide) > worst_wide
    let worst_wide = abs(error_wide)
  end
end
echo "static_error_lsb worst narrow $&worst_narrow wide $&worst_wide"
let current_narrow = 1e6*(1.05 - v(xstaticnarrow.refp)[0])/50
let current_wide = 1e6*(1.05 - v(xstaticwide.refp)[0])/50
echo "ladder_ua narrow $&current_narrow wide $&current_wide"

* Range-change settling to 0.1 LSB of the new range
let settle_narrow = 0
let settle_wide = 0
foreach tap 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let outside = abs(v(xtonarrow.tap$tap) - v(xstaticnarrow.tap$tap)) gt 0.1*0.028125
  let last = vecmax(outside*time)
  if last > settle_narrow
    let settle_narrow = last
  end
  let outside = abs(v(xtowide.tap$tap) - v(xstaticwide.tap$tap)) gt 0.1*0.05625
  let last = vecmax(outside*time)
  if last > settle_wide
    let settle_wide = last
  end
end
let stop = time[length(time) - 1]
if settle_narrow > stop - 1e-9
  echo "range_settling_ns to_narrow did not settle within the run"
end
if settle_wide > stop - 1e-9
  echo "range_settling_ns to_wide did not settle within the run"
end
let settle_narrow = 1e9*(settle_narrow - 1e-9)
let settle_wide = 1e9*(settle_wide - 1e-9)
echo "range_settling_ns to_narrow $&settle_narrow to_wide $&settle_wide"
.endc
.end
