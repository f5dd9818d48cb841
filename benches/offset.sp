lapseflash comparator offset by successive approximation
.include ../circuits/comparator.sp
.include ../circuits/bias.sp
.include ../circuits/clkgate.sp

* SOURCES
* The trip point is searched over +-32 mV in ten decisions. Each decision is a fresh
* transient whose second conversion is read, and the mismatch draw stays the same.
* RST_N is low at the operating point, so the synchroniser starts with the clock enabled.
.param period = 4n
.param delta = 0
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vin vin_source 0 {vcm + delta/2}
rcolumn vin_source vin 1k
vtap tap_source 0 {vcm - delta/2}
rtap tap_source tap 8k
vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2 - 100p} {period})
rclk clk_source clk 50
vpd pd 0 0
vrst rst_n 0 pwl(0 0 1n 0 1.1n {vdd})

* HOST BIAS MIRROR
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias host_gate host host sg13_lv_pmos w=4u l=2u
xcline ibias 0 cparasitic c=1p

* BLOCKS
xbias ibias pd vbn vbp vsw vdda 0 bias
xclock clk pd rst_n clkc clkd vddd 0 clkgate
xcmp vin tap clkc t tb vbn vbp vsw vdda vddd 0 comparator

* LOADS
* The other 14 comparators on the clock and bias lines, and the encoder on t.
xcw_clkc clkc 0 cparasitic c=0.45p
xcw_vbn vbn 0 cparasitic c=2.8p
xcw_vbp vbp 0 cparasitic c=2.8p
xcw_vsw vsw 0 cparasitic c=0.9p
xload_t1 tl1 t vddd vddd 0 sg13g2_nand2_1
xload_t2 tl2 t vddd vddd 0 sg13g2_nand2_1
xload_t3 tl3 t vddd vddd 0 sg13g2_nand2_1
xload_tb1 tbl1 tb vddd vddd 0 sg13g2_nand2_1
xload_tb2 tbl2 tb vddd vddd 0 sg13g2_nand2_1
xload_tb3 tbl3 tb vddd vddd 0 sg13g2_nand2_1
xcw_t t 0 cparasitic c=5f
xcw_tb tb 0 cparasitic c=5f

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
let low = -0.032
let high = 0.032
let decision = 0
while decision < 10
  let middle = (low + high)/2
  alterparam delta = $&middle
  reset
  tran 100p 10n
  rusage time
  meas tran t_level find v(t) at=9.9n
  meas tran tb_level find v(tb) at=9.9n
  if t_level > tb_level
    let high = middle
  else
    let low = middle
  end
  let decision = decision + 1
end
let offset_mv = 1000*(low + high)/2
print offset_mv
.endc
.end
