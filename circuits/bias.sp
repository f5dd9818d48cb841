* bias generator

.subckt bias ibias pd vbn vbp vsw vdda vss

* POWER-DOWN CONTROL
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* FAST-CHARGE WINDOW
* The window opens when PD falls and closes after the RC delay below, about 11 ns at tt.
xd0n pdd pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd0p pdd pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xrdl pdd dl vss rppd w=0.5u l=90u b=0                     ; 47 kOhm
xcdl dl vss cap_cmim w=14u l=14u                          ; 0.29 pF
xd1n dlb dl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1p dlb dl vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xd2n dly dlb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p dly dlb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xbn1 boost pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbn2 boost dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbp1 bstk pd vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1
xbp2 boost dly bstk vdda sg13_lv_pmos w=2u l=0.13u ng=1
xbin boostb boost vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbip boostb boost vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* INPUT STAGE
* The pin is held by a local loop (xmin with the common-source stage xma) because a plain diode
* on the 1 pF host line settles with C n Ut / I, about 4.5 ns, far too slow for the wake-up.
* This is a feedback loop. Its stability has only been seen in transient so far, with no ringing
* at tt, ss_cold, ss_hot and ff_hot when the floated line is released.
xmin nib gin ibias ibias sg13_lv_pmos w=10u l=0.13u ng=4   ; short, to keep the loop's second pole fast
xmas vas pd vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2     ; power-down switch
xma gin ibias vas vdda sg13_lv_pmos w=8u l=0.5u ng=4      ; about 17 uA through xra
xra gin ras vss rppd w=1u l=57.5u b=0                     ; 15 kOhm
xsra ras pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpug gin pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* REFERENCE DIODE
* Self-cascoded NMOS pairs on nib keep the bottom devices at equal Vds, because plain devices in
* weak inversion lose about 30% of mirror accuracy to DIBL between 0.3 and 0.7 V of drain.
xmr1 nrx nib vss vss sg13_lv_nmos w=2u l=0.5u ng=1        ; 10 uA, small gate load on nib
xmr2 nib nib nrx vss sg13_lv_nmos w=4u l=0.5u ng=1        ; twice as wide, sets about 80 mV on nrx
xpdr nib pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PMOS REFERENCE VPX
xmnx1 nxx nib vss vss sg13_lv_nmos w=2u l=0.5u ng=1    ; 10 uA
xmnx2 vpx nib nxx vss sg13_lv_nmos w=4u l=0.5u ng=1
xmpx vpx vpx vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2   ; unit density
xpux vpx pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* VBN LINE
xmpn vbn vpx vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4   ; 20 uA
xmnd vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=1     ; unit density
xpdn_bn vbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* VBP LINE
xmnp1 npx nib vss vss sg13_lv_nmos w=4u l=0.5u ng=1    ; 20 uA
xmnp2 vbp nib npx vss sg13_lv_nmos w=8u l=0.5u ng=2
xmpd vbp vbp vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4   ; unit density
xpup_bp vbp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* VSW LINE
xmps vsw vpx vdda vdda sg13_lv_pmos w=4u l=0.5u ng=2   ; 10 uA
xrsw vsw vss vss rppd w=2u l=461u b=0                  ; 60 kOhm, 0.60 V at 10 uA
xpdn_sw vsw pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* BOOST BRANCHES
* While the window is open every line carries 4 to 10 times its current into as many times its
* diode width, so it settles fast to its final voltage. Switches sit at the drains, where their
* drop leaves the devices in saturation.
xmpvb vnxs vpx vdda vdda sg13_lv_pmos w=8u l=0.5u ng=4    ; 20 uA into vnx, gate of the VBP boost
xspvb vnx boost vnxs vss sg13_lv_nmos w=2u l=0.13u ng=1
xmnv vnx vnx vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xpdv vnx boostb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

xmxb1 nxb nib vss vss sg13_lv_nmos w=8u l=0.5u ng=4       ; 40 uA more into vpx
xmxb2 vxb1 nib nxb vss sg13_lv_nmos w=16u l=0.5u ng=4
xsxb1 vpx boost vxb1 vss sg13_lv_nmos w=4u l=0.13u ng=2
xmpxb vxb2 vpx vdda vdda sg13_lv_pmos w=16u l=0.5u ng=8   ; 4 times xmpx
xsxb2 vpx boostb vxb2 vdda sg13_lv_pmos w=8u l=0.13u ng=4

xmpnb bnb1 vpx vdda vdda sg13_lv_pmos w=48u l=0.5u ng=24  ; 120 uA
xspnb vbn boost bnb1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xmndb bnb2 vbn vss vss sg13_lv_nmos w=24u l=0.5u ng=6     ; 6 times xmnd
xsndb vbn boost bnb2 vss sg13_lv_nmos w=8u l=0.13u ng=4

xmnpb bpb1 vnx vss vss sg13_lv_nmos w=24u l=0.5u ng=6     ; 120 uA
xsnpb vbp boost bpb1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xmpdb bpb2 vbp vdda vdda sg13_lv_pmos w=48u l=0.5u ng=24  ; 6 times xmpd
xspdb vbp boostb bpb2 vdda sg13_lv_pmos w=16u l=0.13u ng=8

xmpsb swb1 vpx vdda vdda sg13_lv_pmos w=40u l=0.5u ng=20  ; 100 uA
xspsb vsw boost swb1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xrswb vsw swb2 vss rppd w=2u l=46u b=0                    ; 6 kOhm, a tenth of xrsw
xsrsb swb2 boost vss vss sg13_lv_nmos w=8u l=0.13u ng=4

.ends
