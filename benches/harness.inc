* Sources and loads around the whole ADC. The including deck drives vin_source, clk_source, pd_source and rst_n.

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* REFERENCES
vrefp refp_source 0 1.05
rrefp refp_source vrefp 50
vrefn refn_source 0 0.15
rrefn refn_source vrefn 50

* RANGE AND CONTROL PINS
vnarrow narrow_source 0 {narrow*vdd}
rnarrow narrow_source narrow 50
rcolumn vin_source vin 1k
rclk clk_source clk 50
rpd pd_source pd 50

* HOST BIAS MIRROR
* The host's PMOS mirror runs from its own supply, whose compliance is VDDA at most.
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias_line host_gate host host sg13_lv_pmos w=4u l=2u
xcline ibias_line 0 cparasitic c=1p
vibias ibias_line ibias 0

* ADC
xdut vin vrefp vrefn narrow clk pd rst_n ibias d0 d1 d2 d3 vdda vddd 0 lapseflash

* OUTPUT LOADS
xload0 dl0 d0 vddd 0 sg13g2_inv_1
xload1 dl1 d1 vddd 0 sg13g2_inv_1
xload2 dl2 d2 vddd 0 sg13g2_inv_1
xload3 dl3 d3 vddd 0 sg13g2_inv_1
xcw_d0 d0 0 cparasitic c=10f
xcw_d1 d1 0 cparasitic c=10f
xcw_d2 d2 0 cparasitic c=10f
xcw_d3 d3 0 cparasitic c=10f

* LATCH STATES AT THE OPERATING POINT
* With CLKC low every StrongARM rests in reset and holds both SR inputs high, so the SR
* latches would sit at their metastable point. They start with T low.
.ic v(xdut.t1)=0 v(xdut.t2)=0 v(xdut.t3)=0 v(xdut.t4)=0 v(xdut.t5)=0 v(xdut.t6)=0 v(xdut.t7)=0 v(xdut.t8)=0 v(xdut.t9)=0 v(xdut.t10)=0 v(xdut.t11)=0 v(xdut.t12)=0 v(xdut.t13)=0 v(xdut.t14)=0 v(xdut.t15)=0
.ic v(xdut.xcore.tb1)={vdd} v(xdut.xcore.tb2)={vdd} v(xdut.xcore.tb3)={vdd} v(xdut.xcore.tb4)={vdd} v(xdut.xcore.tb5)={vdd} v(xdut.xcore.tb6)={vdd} v(xdut.xcore.tb7)={vdd} v(xdut.xcore.tb8)={vdd}
.ic v(xdut.xcore.tb9)={vdd} v(xdut.xcore.tb10)={vdd} v(xdut.xcore.tb11)={vdd} v(xdut.xcore.tb12)={vdd} v(xdut.xcore.tb13)={vdd} v(xdut.xcore.tb14)={vdd} v(xdut.xcore.tb15)={vdd}
