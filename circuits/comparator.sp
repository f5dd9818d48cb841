* Comparator

* PREAMPLIFIER
* vddtail, vddswitch and vsstail are tied to vdda and vss in the comparator. They
* are brought out so that a testbench can read each pair current at a pin.
.subckt preamp vin tap outp outn vbn vbp vsw vdda vddtail vddswitch vss vsstail

* NMOS pair and tail
* The pair and the switch share one isolated p-well tied to sn.
XN1 outn vin sn sn sg13_lv_nmos w=10u l=1u ng=2 ; weak inversion at 15 uA, 10 um2 for matching, input load kept low
XN2 outp tap sn sn sg13_lv_nmos w=10u l=1u ng=2 ; matches XN1
XNT sn vbn vsstail vss sg13_lv_nmos w=6u l=0.5u ng=6 ; six VBN units, 30 uA

* Tail current switch
XNS switch vsw sn sn sg13_lv_nmos w=10u l=0.5u ng=2 ; wide, so sn stays near 0.2 V when it takes the whole tail
XPD switch switch vddswitch vddswitch sg13_lv_pmos w=10u l=0.5u ng=2 ; carries the full switched 30 uA
XPT sp switch vddtail vddtail sg13_lv_pmos w=5u l=0.5u ng=1 ; half of XPD, the fold doubles it back

* PMOS pair
XP1 foldp vin sp sp sg13_lv_pmos w=20u l=1u ng=4 ; deep weak inversion at 7.5 uA, 20 um2 for matching
XP2 foldn tap sp sp sg13_lv_pmos w=20u l=1u ng=4 ; matches XP1

* Fold mirrors
* Each output device is twice its diode, so a side carries 15 uA whichever pair conducts.
XF1 foldp foldp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; small gate load for a fast fold pole
XF2 outp foldp vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 1:2 from XF1
XF3 foldn foldn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ; matches XF1
XF4 outn foldn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ; matches XF2

* Loads
* The PMOS sources carry 12.5 of the 15 uA, so the drains sit about 0.12 V below
* vdda. A plain resistor load would drop 0.7 V and starve the NMOS pair at 1.0 V.
XRP vdda outp vss rppd w=0.5u l=90u b=0 ; 47 kOhm sets the gain, narrow to keep its capacitance low
XRN vdda outn vss rppd w=0.5u l=90u b=0 ; matches XRP
XLP outp vbp vdda vdda sg13_lv_pmos w=5u l=0.5u ng=2 ; 2.5 VBP units
XLN outn vbp vdda vdda sg13_lv_pmos w=5u l=0.5u ng=2 ; matches XLP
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
