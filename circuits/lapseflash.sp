* lapseflash top level

.subckt lapseflash vin vrefp vrefn narrow clk pd rst_n ibias d0 d1 d2 d3 vdda vddd vss
xcore vin vrefp vrefn narrow clkc vbn vbp vsw
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda vddd vss core
xbias ibias pd vbn vbp vsw vdda vss bias
xclock clk pd rst_n clkc clkd vddd vss clkgate
xencoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 clkd rst_n d0 d1 d2 d3 vddd vss encoder
.ends lapseflash
