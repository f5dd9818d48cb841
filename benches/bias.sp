bias generator wake-up, static currents and power-down
.include corner.inc
.include ../circuits/bias.sp

* SUPPLIES
* The unit loads have their own supply, so vdda carries the bias block alone.
vdda vdda 0 {vdd}
vload load_supply 0 {vdd}

* HOST BIAS MIRROR
* The host's PMOS mirror runs from its own supply, whose compliance is VDDA at most.
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias_line host_gate host host sg13_lv_pmos w=4u l=2u
.param cline = 1p
xcline ibias_line 0 cparasitic c={cline}
vibias ibias_line ibias 0

* TIMING
* The run starts in power-down with the host line at VDDA, as the host leaves it.
* The levels from 260 to 300 ns are taken as final, then PD is asserted again.
.param release = 20n
.param reassert = 300n
vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 100p} 0 {reassert} 0 {reassert + 100p} {vdd})
rpd pd_source pd 50

* DEVICE UNDER TEST
xdut ibias pd vbn vbp vsw vdda 0 bias

* LINE LOADS
* Gates of 15 comparators and their wiring
xcvbn vbn 0 cparasitic c=1p
xcvbp vbp vdda cparasitic c=1p
xcvsw vsw 0 cparasitic c=1p

* UNIT LOADS
* One unit of each line at drain-source voltages of 0.3 and 0.6 V
vn_low n_low 0 0.3
xunit_n_low n_low vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vn_high n_high 0 0.6
xunit_n_high n_high vbn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
vp_low p_low 0 {vdd - 0.3}
xunit_p_low p_low vbp load_supply load_supply sg13_lv_pmos w=2u l=0.5u ng=1
vp_high p_high 0 {vdd - 0.6}
xunit_p_high p_high vbp load_supply load_supply sg13_lv_pmos w=2u l=0.5u ng=1

.option method=gear reltol=1e-4
.tran 10p 500n 0 20p

.control
set num_threads=1
save v(ibias) v(vbn) v(vbp) v(vsw) v(vdda) i(vdda) i(vibias) i(vn_low) i(vn_high) i(vp_low) i(vp_high)
run

* FINAL LEVELS
meas tran ibias_final avg v(ibias) from=260n to=300n
meas tran vbn_final avg v(vbn) from=260n to=300n
meas tran vbp_final avg v(vbp) from=260n to=300n
meas tran vsw_final avg v(vsw) from=260n to=300n
meas tran vdda_final avg v(vdda) from=260n to=300n
meas tran pin_ua avg i(vibias) from=260n to=300n
meas tran supply_ua avg i(vdda) from=260n to=300n
meas tran unit_n_low avg i(vn_low) from=260n to=300n
meas tran unit_n_high avg i(vn_high) from=260n to=300n
meas tran unit_p_low avg i(vp_low) from=260n to=300n
meas tran unit_p_high avg i(vp_high) from=260n to=300n

* POWER-DOWN CURRENTS
meas tran pd_pin avg i(vibias) from=460n to=500n
meas tran pd_supply avg i(vdda) from=460n to=500n

* SETTLING
* Each line must stay within 1% of its final level, taken from VSS, or from VDDA for VBP.
let release = 20n
let active = (time gt release) * (time lt 260n)
let vbp_gs = v(vdda) - v(vbp)
let vbp_gs_final = vdda_final - vbp_final
let outside = active * (abs(v(ibias) - ibias_final) gt 0.01 * ibias_final)
let ibias_settle_ns = (vecmax(outside * time) - release) * 1e9
let outside = active * (abs(v(vbn) - vbn_final) gt 0.01 * vbn_final)
let vbn_settle_ns = (vecmax(outside * time) - release) * 1e9
let outside = active * (abs(vbp_gs - vbp_gs_final) gt 0.01 * vbp_gs_final)
let vbp_settle_ns = (vecmax(outside * time) - release) * 1e9
let outside = active * (abs(v(vsw) - vsw_final) gt 0.01 * vsw_final)
let vsw_settle_ns = (vecmax(outside * time) - release) * 1e9

* FIGURES
* Unit currents are given as the error against half the pin current, which each unit mirrors.
let mirrored = pin_ua / 2
let unit_n_low_error = (-unit_n_low / mirrored - 1) * 100
let unit_n_high_error = (-unit_n_high / mirrored - 1) * 100
let unit_p_low_error = (unit_p_low / mirrored - 1) * 100
let unit_p_high_error = (unit_p_high / mirrored - 1) * 100
let pin_ua = pin_ua * 1e6
let supply_ua = -supply_ua * 1e6
let pd_pin_ua = pd_pin * 1e6
let pd_supply_ua = -pd_supply * 1e6
echo "ibias_settle_ns = $&ibias_settle_ns"
echo "vbn_settle_ns = $&vbn_settle_ns"
echo "vbp_settle_ns = $&vbp_settle_ns"
echo "vsw_settle_ns = $&vsw_settle_ns"
echo "ibias_v = $&ibias_final"
echo "vbn_v = $&vbn_final"
echo "vbp_gs_v = $&vbp_gs_final"
echo "vsw_v = $&vsw_final"
echo "pin_ua = $&pin_ua"
echo "unit_n_low_error_pct = $&unit_n_low_error"
echo "unit_n_high_error_pct = $&unit_n_high_error"
echo "unit_p_low_error_pct = $&unit_p_low_error"
echo "unit_p_high_error_pct = $&unit_p_high_error"
echo "supply_ua = $&supply_ua"
echo "pd_pin_ua = $&pd_pin_ua"
echo "pd_supply_ua = $&pd_supply_ua"
.endc
.end
