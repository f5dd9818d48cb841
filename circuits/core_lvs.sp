* Core for layout versus schematic, without the estimated wire loads of core.sp

.include ladder.sp
.include comparator.sp

.subckt core vin refp refn narrow clkc vbn vbp vsw t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ vdda vddd vss
xladder refp refn narrow top bot tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 vdda vss ladder
xcmp1 vin tap1 clkc t1 tb1 vbn vbp vsw vdda vddd vss comparator
xcmp2 vin tap2 clkc t2 tb2 vbn vbp vsw vdda vddd vss comparator
xcmp3 vin tap3 clkc t3 tb3 vbn vbp vsw vdda vddd vss comparator
xcmp4 vin tap4 clkc t4 tb4 vbn vbp vsw vdda vddd vss comparator
xcmp5 vin tap5 clkc t5 tb5 vbn vbp vsw vdda vddd vss comparator
xcmp6 vin tap6 clkc t6 tb6 vbn vbp vsw vdda vddd vss comparator
xcmp7 vin tap7 clkc t7 tb7 vbn vbp vsw vdda vddd vss comparator
xcmp8 vin tap8 clkc t8 tb8 vbn vbp vsw vdda vddd vss comparator
xcmp9 vin tap9 clkc t9 tb9 vbn vbp vsw vdda vddd vss comparator
xcmp10 vin tap10 clkc t10 tb10 vbn vbp vsw vdda vddd vss comparator
xcmp11 vin tap11 clkc t11 tb11 vbn vbp vsw vdda vddd vss comparator
xcmp12 vin tap12 clkc t12 tb12 vbn vbp vsw vdda vddd vss comparator
xcmp13 vin tap13 clkc t13 tb13 vbn vbp vsw vdda vddd vss comparator
xcmp14 vin tap14 clkc t14 tb14 vbn vbp vsw vdda vddd vss comparator
xcmp15 vin tap15 clkc t15 tb15 vbn vbp vsw vdda vddd vss comparator
.ends core
