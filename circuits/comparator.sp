* Comparator

* PREAMPLIFIER
* vddtail, vddswitch and vsstail are tied to vdda and vss in the comparator. They
* are brought out so that a testbench can read each pair current at a pin. vbp is
* unused here and stays in the port list for the comparator.
.subckt preamp vin tap outp outn vbn vbp vsw vdda vddtail vddswitch vss vsstail

* FIRST STAGE
* The input pairs use L below 1 um. At 1 um their gate charge put over 60 fF on vin
* at mid-scale and slowed the first stage to 0.9 ns.

* NMOS pair and tail
* The pair and the switch share one isolated p-well tied to sn.
XN1 midn vin sn sn sg13_lv_nmos w=6u l=0.5u ng=2 ; 3 um2, the most gate that keeps vin under 40 fF
XN2 midp tap sn sn sg13_lv_nmos w=6u l=0.5u ng=2 ; matches XN1
XNT sn vbn vsstail vss sg13_lv_nmos w=5u l=0.5u ng=5 ; five VBN units, 25 uA

* Tail current switch
XNS vddswitch vsw sn sn sg13_lv_nmos w=10u l=0.5u ng=2 ; wide, so sn stays near 0.2 V when it takes the whole tail

* PMOS tail steering
* A replica of the pair and switch, driven by the tap alone, sets the PMOS tail. A large
* vin lifts sn and turns XNS off, and the PMOS side and its sinks must not follow,
* because their bias nodes would take tens of ns to recover.
XRN vdda tap steer steer sg13_lv_nmos w=0.15u l=0.5u ng=1 ; minimum width, its gain on the tap adds to the input capacitance
XRS switch vsw steer steer sg13_lv_nmos w=4u l=0.5u ng=1 ; twice the XNS density, ends the PMOS tail near 0.9 V
XRT steer vbn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ; one VBN unit, 5 uA
XPD switch switch vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 ; replica current, 1:5 to XPT
XPT sp switch vddtail vddtail sg13_lv_pmos w=10u l=0.5u ng=2 ; 25 uA to the PMOS pair at the low taps

* PMOS pair
XP1 foldn vin sp sp sg13_lv_pmos w=12u l=0.25u ng=2 ; 3 um2, short and wide for gm at 12.5 uA
XP2 foldp tap sp sp sg13_lv_pmos w=12u l=0.25u ng=2 ; matches XP1

* Folded cascode
* The PMOS drains are folded through common-gate devices, so no mirror sits in the
* signal path. The sinks follow the PMOS tail, so they are off at the high taps and
* add no drop there. XPR copies the pair's source voltage onto XPB, so the sinks also
* follow XPT where its drop leaves it in triode (ss_cold, common mode above 0.5 V).
* The cascode gate has a branch of its own, one common-gate Vgs above a diode at the
* sinks' density, which holds the fold nodes near 0.3 V at every corner and keeps them
* up at the high taps, where the sinks starve.
XPB bsp switch vdda vdda sg13_lv_pmos w=5u l=0.5u ng=4 ; half of XPT, so the 80 um2 on sinkbias charge from empty in about 20 ns after PD
XPR sinkbias tap bsp bsp sg13_lv_pmos w=6u l=0.25u ng=1 ; half a pair device, so XPB starves with XPT and a little ahead of it
XSB sinkbias sinkbias vss vss sg13_lv_nmos w=8u l=2u ng=2 ; half a sink: each sink carries the whole PMOS tail, so a fold node never rises
XPC cascode switch vdda vdda sg13_lv_pmos w=1.25u l=0.5u ng=1 ; one eighth of XPT
XCB cascode cascode cgd vss sg13_lv_nmos w=3u l=0.3u ng=1 ; matches XC1 at a quarter of its current
XCD cgd cgd vss vss sg13_lv_nmos w=2u l=2u ng=1 ; a quarter of XSB at its density
XS1 foldn sinkbias vss vss sg13_lv_nmos w=16u l=2u ng=4 ; 32 um2 for matching, off the signal path
XS2 foldp sinkbias vss vss sg13_lv_nmos w=16u l=2u ng=4 ; matches XS1
XC1 midn cascode foldn vss sg13_lv_nmos w=3u l=0.3u ng=1 ; small, so the fold node stays fast
XC2 midp cascode foldp vss sg13_lv_nmos w=3u l=0.3u ng=1 ; matches XC1

* Loads
XR1 vdda midp vss rppd w=0.5u l=30u b=0 ; 15 kOhm, 0.19 V of drop leaves the NMOS pair saturated at 1.0 V
XR2 vdda midn vss rppd w=0.5u l=30u b=0 ; matches XR1

* SECOND STAGE
XM1 outp midn second second sg13_lv_nmos w=3u l=0.3u ng=2 ; small gate load on the first stage, short for headroom at ff_hot
XM2 outn midp second second sg13_lv_nmos w=3u l=0.3u ng=2 ; matches XM1
XMT second vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=4 ; four VBN units, 20 uA
XR3 vdda outp vss rppd w=0.5u l=55u b=0 ; 29 kOhm, gain of 3 to 4
XR4 vdda outn vss rppd w=0.5u l=55u b=0 ; matches XR3
.ends preamp

* LATCH
.subckt latch outp outn clk t tb vdda vdd vss

* StrongARM
XSI1 x1 outp st vss sg13_lv_nmos w=4u l=0.2u ng=2 ; about 10 mV offset, divided by the preamp gain
XSI2 x2 outn st vss sg13_lv_nmos w=4u l=0.2u ng=2 ; matches XSI1
XST st clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; decides within 0.15 ns at ss_hot
XSN1 o1 o2 x1 vss sg13_lv_nmos w=2u l=0.13u ng=1
XSN2 o2 o1 x2 vss sg13_lv_nmos w=2u l=0.13u ng=1
XSP1 o1 o2 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XSP2 o2 o1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
XSR1 o1 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XSR2 o2 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XSR3 x1 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
XSR4 x2 clk vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* Kickback cancellation
* Each dummy couples the opposite preamp output to x1 or x2 and cancels the
* gate-drain kick of the input device, which would otherwise leave the last
* decision on the preamp outputs at the next edge.
XSK1 x1 outn x1 vss sg13_lv_nmos w=2u l=0.2u ng=1 ; half of XSI1, both sides of its channel on x1
XSK2 x2 outp x2 vss sg13_lv_nmos w=2u l=0.2u ng=1 ; matches XSK1

* Output buffers
* The SR latch loads o1 and o2 differently in its two states. Two inverters
* keep that load off the StrongARM, which otherwise favoured its last decision.
XBA1 o1b o1 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; light, equal load on o1
XBA2 o1b o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBB1 o2b o2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches XBA1
XBB2 o2b o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XBA3 s1 o1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives the SR latch
XBA4 s1 o1b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XBB3 s2 o2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XBA3
XBB4 s2 o2b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* SR latch
XLA1 t s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; drives three gate inputs and 10 fF
XLA2 t tb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLA3 t s1 la vss sg13_lv_nmos w=1u l=0.13u ng=1
XLA4 la tb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XLB1 tb s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XLA1
XLB2 tb t vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLB3 tb s2 lb vss sg13_lv_nmos w=1u l=0.13u ng=1
XLB4 lb t vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends latch

* COMPARATOR
.subckt comparator vin tap clk t tb vbn vbp vsw vdda vdd vss
Xpre vin tap outp outn vbn vbp vsw vdda vdda vdda vss vss preamp
Xlat outp outn clk t tb vdda vdd vss latch
.ends comparator
