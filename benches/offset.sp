lapseflash comparator offset by successive approximation
.include ../circuits/comparator.sp
.include ../circuits/bias.sp

* SOURCES
* CLKC is an ideal source with the clock buffer's edge. The buffer gives the same offsets,
* but it holds CLKC for two cycles after RST_N and takes most of the run time.
.param period = 4n
.param first = 1n                ; first CLKC rising edge
.param edge = 64p                ; 51 ps from 10 to 90%, the clock buffer's edge into 15 comparators at tt
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vpd pd 0 0
vclkc clkc 0 pulse(0 {vdd} {first} {edge} {edge} {period/2 - edge} {period})
vrst rst_n 0 {vdd}

* HOST BIAS MIRROR
vhost host 0 {vdd}
ihost host_gate 0 10u
xhost_diode host_gate host_gate host host sg13_lv_pmos w=4u l=2u
xhost_mirror ibias host_gate host host sg13_lv_pmos w=4u l=2u
xcline ibias 0 cparasitic c=1p

* SEARCH
* m is the trial difference vin - tap. After each decision it moves by 16, 8, 4 ... 0.03125 mV,
* down when T is high, in a pulse from 1.3 ns after the rising edge of CLKC. At ss_cold a
* decision on tens of uV takes up to 1 ns, and the tap needs the 2.5 ns left to settle.
* The pulses are spelt out in a PWL source, so that the time step lands on every corner
* and each step carries its exact charge. A PULSE source with a period lost charge on some.
* After the tenth step m is the trip point within 0.03125 mV.
.param start = {first + 1.3n}
.param ramp = 1p
.param flat = 198p
vstep size 0 pwl(0 0
+ {start} 0 {start + ramp} 16m {start + ramp + flat} 16m {start + 2*ramp + flat} 0
+ {start + 1*period} 0 {start + 1*period + ramp} 8m {start + 1*period + ramp + flat} 8m {start + 1*period + 2*ramp + flat} 0
+ {start + 2*period} 0 {start + 2*period + ramp} 4m {start + 2*period + ramp + flat} 4m {start + 2*period + 2*ramp + flat} 0
+ {start + 3*period} 0 {start + 3*period + ramp} 2m {start + 3*period + ramp + flat} 2m {start + 3*period + 2*ramp + flat} 0
+ {start + 4*period} 0 {start + 4*period + ramp} 1m {start + 4*period + ramp + flat} 1m {start + 4*period + 2*ramp + flat} 0
+ {start + 5*period} 0 {start + 5*period + ramp} 0.5m {start + 5*period + ramp + flat} 0.5m {start + 5*period + 2*ramp + flat} 0
+ {start + 6*period} 0 {start + 6*period + ramp} 0.25m {start + 6*period + ramp + flat} 0.25m {start + 6*period + 2*ramp + flat} 0
+ {start + 7*period} 0 {start + 7*period + ramp} 0.125m {start + 7*period + ramp + flat} 0.125m {start + 7*period + 2*ramp + flat} 0
+ {start + 8*period} 0 {start + 8*period + ramp} 0.0625m {start + 8*period + ramp + flat} 0.0625m {start + 8*period + 2*ramp + flat} 0
+ {start + 9*period} 0 {start + 9*period + ramp} 0.03125m {start + 9*period + ramp + flat} 0.03125m {start + 9*period + 2*ramp + flat} 0
+ )
cm m 0 1p
bm 0 m i = {1p/(flat + ramp)}*v(size)*(v(t) > v(tb) ? -1 : 1)
bin vin_source 0 v = {vcm} + v(m)/2
rcolumn vin_source vin 1k
btap tap_source 0 v = {vcm} - v(m)/2
rtap tap_source tap 8k

* BLOCKS
xbias ibias pd vbn vbp vsw vdda 0 bias
xcmp vin tap clkc t tb vbn vbp vsw vdda vddd 0 comparator

* LOADS
* The other 14 comparators as their pin capacitance at tt and vcm 0.6 V, 45 fF on VBN and
* 19.5 fF on VSW. No comparator uses VBP, so it carries wire only. The register's clock
* CLKD is low while T moves.
cload_vbn vbn 0 630f
cload_vsw vsw 0 273f
xcw_vbn vbn 0 cparasitic c=40f
xcw_vbp vbp 0 cparasitic c=40f
xcw_vsw vsw 0 cparasitic c=40f
xregister registered 0 t rst_n vddd 0 sg13g2_dfrbpq_1
xcw_t t 0 cparasitic c=5f
xcw_tb tb 0 cparasitic c=2f

* LATCH STATES
* With CLKC low the StrongARM rests in reset and holds both SR inputs high, so the SR
* latch would start at its metastable point.
.ic v(m)=0 v(t)=0 v(tb)={vdd}

* Trapezoidal integration ran all 360 runs of the row without a stop and 12% faster than gear,
* with every sigma within 0.3% (design notes, CPU time).
.option method=trap reltol=1e-4 klu
.save v(m)

.control
set num_threads=1
tran 100p 39n
rusage time
let offset_mv = 1000*v(m)[length(v(m)) - 1]
print offset_mv
.endc
.end
