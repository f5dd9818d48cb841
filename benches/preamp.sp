* Preamplifier operating point and gain over the input common mode
.include corner.inc
.include ../circuits/comparator.sp

* SUPPLIES
vdda vdda 0 {vdd}
vpre vddpre 0 {vdd}
vddd vddd 0 {vdd}
vtail vddtail 0 {vdd}
vswitch vddswitch 0 {vdd}
vsstail vsstail 0 0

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

* THRESHOLD REFERENCES
* Each device runs at 100 nA times W/L, which is taken as its threshold.
ithn1 vdda vthn1 100n
xthn1 vthn1 vthn1 0 0 sg13_lv_nmos w=1u l=1u ng=1
ithn5 vdda vthn5 200n
xthn5 vthn5 vthn5 0 0 sg13_lv_nmos w=1u l=0.5u ng=1
ithp1 vthp1 0 100n
xthp1 vthp1 vthp1 vdda vdda sg13_lv_pmos w=1u l=1u ng=1
ithp5 vthp5 0 200n
xthp5 vthp5 vthp5 vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1

* INPUTS
* The tap follows the common mode, and vin sits a small step above or below it.
vcm cm 0 0.6
vstep vinsrc cm 0 ac 1
rvin vinsrc vin 1k
vtapstep cm tapsrc 0 ac 0
rtap tapsrc tap 4k

* DEVICE UNDER TEST
* The latch rests in reset with clk held low.
xdut vin tap outp outn vbn vbp vsw vddpre vddtail vddswitch 0 vsstail preamp
xlat outp outn clk t tb vdda vddd 0 latch
vclk clk 0 0
xt1 n1 t t vddd 0 sg13g2_nand2_1
xt2 n2 t t vddd 0 sg13g2_nand2_1
xt3 n3 t t vddd 0 sg13g2_nand2_1
xb1 m1 tb tb vddd 0 sg13g2_nand2_1
xb2 m2 tb tb vddd 0 sg13g2_nand2_1
xb3 m3 tb tb vddd 0 sg13g2_nand2_1
xct t 0 cparasitic c=5f
xctb tb 0 cparasitic c=5f

.option method=gear reltol=1e-4

.control
set num_threads=1
save all @n.xdut.xmt.nsg13_lv_nmos[vds] @n.xdut.xmt.nsg13_lv_nmos[vdss]
set step = 0.5m
alter vstep dc = $step
dc vcm 0.15 1.05 0.025
let m_stail = @n.xdut.xmt.nsg13_lv_nmos[vds] - @n.xdut.xmt.nsg13_lv_nmos[vdss]
alter vstep dc = -$step
dc vcm 0.15 1.05 0.025

* Gain from the two steps, the rest from the operating point at +step
let vcm = dc1.v(cm)
let gain = (dc1.v(outp) - dc1.v(outn) - dc2.v(outp) + dc2.v(outn)) / (2 * $step)
let vdd_now = dc1.v(vddpre)
let out_cm = (dc1.v(outp) + dc1.v(outn)) / 2
let i_pmos = -dc1.i(vtail)
let i_total = -(dc1.i(vpre) + dc1.i(vtail) + dc1.i(vswitch))
let i_nmos = dc1.i(vsstail) + dc1.i(vswitch)
let sn = dc1.v(xdut.sn)
let sp = dc1.v(xdut.sp)

* SATURATION MARGINS
* Vdsat is estimated as Vgs - Vth with a floor of 0.1 V for weak inversion. The second-stage
* tail XMT takes Vds and Vdsat from the model itself.
let floor = 0.1 + 0 * vcm
let vdsat = dc1.v(vbn) - dc1.v(vthn5)
let m_ntail = sn - (vdsat gt floor) * vdsat - (vdsat le floor) * floor
let vdsat = dc1.v(vthp5) - dc1.v(xdut.switch)
let m_ptail = vdd_now - sp - (vdsat gt floor) * vdsat - (vdsat le floor) * floor
let vdsat = vcm - sn - dc1.v(vthn1)
let m_nin = dc1.v(xdut.midn) - sn - (vdsat gt floor) * vdsat - (vdsat le floor) * floor
let vdsat = sp - vcm - vdd_now + dc1.v(vthp1)
let m_pin = sp - dc1.v(xdut.foldp) - (vdsat gt floor) * vdsat - (vdsat le floor) * floor
let m_stail = dc1.m_stail
let second = dc1.v(xdut.second)
let vdsat = dc1.v(xdut.midn) - second - dc1.v(vthn5)
let m_second = dc1.v(outp) - second - (vdsat gt floor) * vdsat - (vdsat le floor) * floor
let mid_cm = (dc1.v(xdut.midp) + dc1.v(xdut.midn)) / 2

* TABLE
let i_nmos_ua = i_nmos * 1e6
let i_pmos_ua = i_pmos * 1e6
let i_total_ua = i_total * 1e6
set width = 200
print vcm gain out_cm mid_cm i_nmos_ua i_pmos_ua i_total_ua
print vcm m_ntail m_ptail m_nin m_pin m_stail m_second

* FIGURES
* The minimum is taken over the taps from 0.2 to 1.0 V.
let inside = (vcm ge 0.1999) * (vcm le 1.0001)
let gain_inside = gain * inside + 1e6 * (1 - inside)
let gain_min = vecmin(gain_inside)
let index = 0
let vcm_at_min = 0
while index < length(vcm)
  if gain_inside[index] = gain_min
    let vcm_at_min = vcm[index]
  end
  let index = index + 1
end
echo "gain_min = $&gain_min"
echo "vcm_at_gain_min = $&vcm_at_min"
let gain_max = vecmax(gain * inside)
echo "gain_max = $&gain_max"
let out_cm_min = vecmin(out_cm)
let out_cm_max = vecmax(out_cm)
echo "out_cm_range = $&out_cm_min $&out_cm_max"
let i_total_max = vecmax(i_total_ua)
echo "i_total_max_ua = $&i_total_max"

* Second-stage tail margin over the whole sweep
let second_tail_min = vecmin(m_stail)
let index = 0
let vcm_at_min = 0
while index < length(vcm)
  if m_stail[index] = second_tail_min
    let vcm_at_min = vcm[index]
  end
  let index = index + 1
end
echo "second_tail_margin_min = $&second_tail_min"
echo "vcm_at_second_tail_margin_min = $&vcm_at_min"

* OUTPUT TIME CONSTANT AND INPUT CAPACITANCE
* Small-signal, with the latch in reset as its load. The time constant is taken from
* the -3 dB frequency, so a fold pole adds to it at the low taps.
alter vstep dc = 0
setplot const
let points = vector(5)
let points[0] = 0.2
let points[1] = 0.4
let points[2] = 0.6
let points[3] = 0.8
let points[4] = 1.0
let tau_ns = vector(5)
let cin_ff = vector(5)
let cin_tap_ff = vector(5)
let index = 0
while index < 5
  let here = points[index]
  alter vcm dc = $&here
  ac dec 40 1e6 1e10
  let response = abs(v(outp) - v(outn))
  let corner_level = response[0]/sqrt(2)
  meas ac f_3db when response=$&corner_level fall=1
  let tau_ns[index] = 1e9/(2*pi*f_3db)
  let cin_now = abs(imag(i(vstep))[40])/(2*pi*real(frequency[40]))*1e15
  let cin_ff[index] = cin_now

  * Tap side alone
  alter @vstep[acmag] = 0
  alter @vtapstep[acmag] = 1
  ac dec 40 1e6 1e8
  let cin_now = abs(imag(i(vtapstep))[40])/(2*pi*real(frequency[40]))*1e15
  let cin_tap_ff[index] = cin_now

  alter @vstep[acmag] = 1
  alter @vtapstep[acmag] = 0
  let index = index + 1
end
print points tau_ns cin_ff cin_tap_ff
let tau_max = vecmax(tau_ns)
echo "tau_max_ns = $&tau_max"
let cin_max = vecmax(cin_ff)
echo "cin_max_ff = $&cin_max"
let cin_tap_max = vecmax(cin_tap_ff)
echo "cin_tap_max_ff = $&cin_tap_max"
.endc
.end
