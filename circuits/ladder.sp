* reference ladder with range switch

.subckt ladder refp refn narrow top bot tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 vdda vss

* RANGE CONTROL
xinverterp wide narrow vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum drive is enough
xinvertern wide narrow vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* UPPER SEGMENT AND SWITCH
* Near 1.04 V the NMOS has almost no gate drive at 1.08 V, so the PMOS alone must stay
* under 250 ohm at ss_hot. It measures about 100 ohm there.
xupper1 refp upper1 vss rppd w=2u l=7.5u b=0
xupper2 upper1 upper2 vss rppd w=2u l=7.5u b=0
xupper3 upper2 upper3 vss rppd w=2u l=7.5u b=0
xupper4 upper3 upper4 vss rppd w=2u l=7.5u b=0
xupper5 upper4 upper5 vss rppd w=2u l=7.5u b=0
xupper6 upper5 upper6 vss rppd w=2u l=7.5u b=0
xupper7 upper6 upper7 vss rppd w=2u l=7.5u b=0
xupper8 upper7 top vss rppd w=2u l=7.5u b=0
xswitchtopp refp narrow top vdda sg13_lv_pmos w=30u l=0.13u ng=6 $ 3 kohm um at ss_hot
xswitchtopn refp wide top vss sg13_lv_nmos w=4u l=0.13u ng=1 $ helps only at ff and high supply

* LOWER SEGMENT AND SWITCH
xlower1 bot lower1 vss rppd w=2u l=7.5u b=0
xlower2 lower1 lower2 vss rppd w=2u l=7.5u b=0
xlower3 lower2 lower3 vss rppd w=2u l=7.5u b=0
xlower4 lower3 lower4 vss rppd w=2u l=7.5u b=0
xlower5 lower4 lower5 vss rppd w=2u l=7.5u b=0
xlower6 lower5 lower6 vss rppd w=2u l=7.5u b=0
xlower7 lower6 lower7 vss rppd w=2u l=7.5u b=0
xlower8 lower7 refn vss rppd w=2u l=7.5u b=0
xswitchbottomn bot wide refn vss sg13_lv_nmos w=12u l=0.13u ng=4 $ 1.4 kohm um at ss_hot, about 110 ohm
xswitchbottomp bot narrow refn vdda sg13_lv_pmos w=4u l=0.13u ng=1 $ off near 0.16 V, kept for symmetry

* CORE STRING
xunit1 bot tap1 vss rppd w=2u l=7.5u b=0 $ 1 kohm, 2 um wide for precision
xunit2 tap1 tap2 vss rppd w=2u l=7.5u b=0
xunit3 tap2 tap3 vss rppd w=2u l=7.5u b=0
xunit4 tap3 tap4 vss rppd w=2u l=7.5u b=0
xunit5 tap4 tap5 vss rppd w=2u l=7.5u b=0
xunit6 tap5 tap6 vss rppd w=2u l=7.5u b=0
xunit7 tap6 tap7 vss rppd w=2u l=7.5u b=0
xunit8 tap7 tap8 vss rppd w=2u l=7.5u b=0
xunit9 tap8 tap9 vss rppd w=2u l=7.5u b=0
xunit10 tap9 tap10 vss rppd w=2u l=7.5u b=0
xunit11 tap10 tap11 vss rppd w=2u l=7.5u b=0
xunit12 tap11 tap12 vss rppd w=2u l=7.5u b=0
xunit13 tap12 tap13 vss rppd w=2u l=7.5u b=0
xunit14 tap13 tap14 vss rppd w=2u l=7.5u b=0
xunit15 tap14 tap15 vss rppd w=2u l=7.5u b=0
xunit16 tap15 top vss rppd w=2u l=7.5u b=0

* DUMMIES
* Both terminals on the end node, so they carry no current.
xdummytop top top vss rppd w=2u l=7.5u b=0
xdummybottom bot bot vss rppd w=2u l=7.5u b=0

* END DECOUPLING
* These hold TOP and BOT against the comparators' kickback on a full-scale step. They also
* set the range-change settling, under 0.2 us to 0.1 LSB.
xcaptop top vss cap_cmim w=73u l=73u $ 8 pF
xcapbottom bot vss cap_cmim w=73u l=73u

.ends ladder
