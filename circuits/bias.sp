* bias generator

.subckt bias ibias pd vbn vbp vsw vdda vss

* POWER-DOWN CONTROL
xpdn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp pdb pd vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1

* FAST-CHARGE WINDOW
* boost is high from the fall of PD until the RC below charges past the inverter threshold,
* a little over half of the RC. xdclear empties the RC at once while PD is high, so even a PD pulse
* of a few ns gives the whole window.
xrdelay pdb delay vss rppd w=1u l=190u b=0                    ; 49 kohm
xcdelay delay vss cap_cmim w=12u l=12u                       ; 0.22 pF, 11 ns with xrdelay
xdclear delay pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; about 1 kohm against 0.22 pF
xdelayn delayb delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xdelayp delayb delay vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnanda boostb pdb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnandb boostb delayb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1
xnandc boostb pdb nandm vss sg13_lv_nmos w=1u l=0.13u ng=1
xnandd nandm delayb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xboostn boost boostb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xboostp boost boostb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* INPUT
* The host line sits at VDDA after power-down. At release the input diode discharges it with
* its own large-signal current, and the last 1% follows C n Ut / I of about 4 ns, so the
* diode runs in weak inversion for the most gm that 10 uA can give.
xpassn ibias pdb nin vss sg13_lv_nmos w=2u l=0.5u ng=1        ; narrow and long, to hold the floating pin's leakage under 0.1 uA
xpassp ibias pd nin vdda sg13_lv_pmos w=16u l=0.5u ng=4       ; discharges the line from VDDA at a few mA, long for leakage
xin nin nin vss vss sg13_lv_nmos w=20u l=0.5u ng=4            ; weak inversion at 10 uA
xinoff nin pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CASCODE GATE
* A replica of the input with a cascode diode on top sets the cascode gates, so every
* mirror's lower device sees the drain voltage of xin. Taking it from a copy keeps the
* cascode diode's impedance off the host line.
xcgm cgp nin vss vss sg13_lv_nmos w=20u l=0.5u ng=4           ; copies 10 uA
xcgp cgp cgp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1          ; two PMOS units at 5 uA
xcgs ntop cgp vdda vdda sg13_lv_pmos w=4u l=0.5u ng=1
xcgcas ntop ntop cgmid vss sg13_lv_nmos w=20u l=0.5u ng=4     ; cascode diode, same density as xin
xcgin cgmid cgmid vss vss sg13_lv_nmos w=20u l=0.5u ng=4      ; matches xin
xcgoff cgp pdb vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1

* INPUT BOOST
* While boost is high a diode nine times xin, fed about 90 uA through xrfeed, sits beside it
* at the same current density. The host line then settles about ten times faster. The feed
* follows VDDA, so the node hands over up to about 10 mV from its final level at the corners.
xfcswitch nin boost fcin vss sg13_lv_nmos w=20u l=0.13u ng=4   ; 20 mV of drop at 100 uA
xfcin fcin fcin vss vss sg13_lv_nmos w=180u l=0.5u ng=36      ; nine times xin
xfcoff fcin delay vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1     ; clears the boost diode after the window
xfeedsw feed boostb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1
xrfeed feed nin vss rppd w=1u l=38u b=0                        ; 10 kohm, 90 uA at tt

* VBP LINE
* Both lines carry eight units, so their diodes charge the comparator gates at release and
* hold them against kickback with a time constant of about 2 ns.
xsinkp sinkp nin vss vss sg13_lv_nmos w=80u l=0.5u ng=16     ; 40 uA, four times the input
xcasp vbp ntop sinkp vss sg13_lv_nmos w=80u l=0.5u ng=16      ; same density as xcgcas
xlinep vbp vbp vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4      ; eight PMOS units at 5 uA
xoffp vbp pdb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1

* VBN LINE
xsourcen vbn vbp vdda vdda sg13_lv_pmos w=16u l=0.5u ng=4    ; 40 uA copied from the VBP line
xlinen vbn vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=4         ; eight NMOS units at 5 uA
xoffn vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* VSW LINE
* A divider at half of VDDA with a 3 kohm source, which settles in a few ns after release.
* The switch level then follows the supply, as the pair headroom does.
xswtop swtop pd vdda vdda sg13_lv_pmos w=20u l=0.13u ng=4    ; 10 ohm, small against the divider
xrtop swtop vsw vss rppd w=2u l=44u b=0                      ; 6 kohm
xrbottom vsw swbottom vss rppd w=2u l=44u b=0                ; matches xrtop
xswbottom swbottom pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 10 ohm, matches xswtop
xoffsw vsw pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends
