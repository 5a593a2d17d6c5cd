* botrms_drv: degenerated NMOS pair on poly loads that return to one CM-regulated top node
.subckt botrms_drv tap xp xn ib vcm vdd vss

* INPUT COUPLING
XCc   tap g1 cap_cmim w=7u l=7u         ; 74.6 fF: tap |Z| >= 750 ohm at cap wcs
XCd   vss g2 cap_cmim w=7u l=7u         ; dummy Cc: same load and plate parasitics on g2
XRb1  g1 vgb vss rppd w=1u l=6u       ; 1.56 kohm: the input high-pass sets the gain 1.4 dB lower at 1 GHz than at 2.4 GHz
XRb2  g2 vgb vss rppd w=1u l=6u

* PAIR AND TAIL
XM1   xn g1 s1 vss sg13_lv_nmos w=24u l=0.13u ng=8   ; 0.32 mA at 13 uA/um, gm/ID 11.7; L 0.13 keeps Cg small for the Cc divider
XM2   xp g2 s2 vss sg13_lv_nmos w=24u l=0.13u ng=8
XRs1  s1 t vss rppd w=8u l=1.8u         ; 67 ohm a side: gm Rs 0.25, linear enough for 0.3 dB at -5 dBm
XRs2  s2 t vss rppd w=8u l=1.8u
XMt   t vbt vss vss sg13_lv_nmos w=42u l=0.25u ng=12 ; 0.64 mA at 15 uA/um, gm/ID 10; L 0.25 for its output resistance
* One tail at the centre of the degeneration: its impedance at 2.4 GHz sets how much of the
* single-ended input turns into common mode, so xn/xp is 1.36 here against 4.4 with a tail at each source.

* LOADS AND TOP NODE
XRl1  top xn vss rppd w=4u l=5.5u       ; 374 ohm: I_d RL 0.12 V; RF pole with the x-node C near 10 GHz
XRl2  top xp vss rppd w=4u l=5.5u
XMp   top vgt vdd vdd sg13_lv_pmos w=480u l=0.13u ng=80 ; 0.64 mA at 1.3 uA/um, gm/ID 19: Vdsat 0.14 V leaves room at 1.08 V
XCt   top vss cap_cmim w=12u l=12u      ; 0.2 pF: the RF common mode stays off the PMOS

* BIAS
XMb0  ib ib vss vss sg13_lv_nmos w=1.4u l=0.25u     ; 20 uA diode at the tail's density (x32)
XRbt  ib vbt vss rppd w=0.5u l=38u      ; 20 kohm and 1 pF hold the tail gate still at RF
XCbt  vbt vss cap_cmim w=26u l=26u
* The tail's Cgd would otherwise move its gate with t and make the tail a low impedance at
* 2.4 GHz, which unbalances the pair.
XMb2  pd ib vss vss sg13_lv_nmos w=1.4u l=0.25u
XMp0  pd pd vdd vdd sg13_lv_pmos w=16u l=0.5u       ; 20 uA, gm/ID 12.6
XMp1  vgb pd vdd vdd sg13_lv_pmos w=16u l=0.5u
XMg   vgb vgb vgs vss sg13_lv_nmos w=1.4u l=0.13u   ; pair replica at the pair's density
XRg   vgs vss vss rppd w=0.5u l=33u     ; 17 kohm: pair sources at 0.36 V, the tail's Vdsat plus the input's common-mode swing
XCvg  vgb vss cap_cmim w=26u l=26u      ; 1 pF: gate bias is AC ground, no g1-g2 coupling

* CM LOOP
XRc1  xp cms vss rppd w=0.5u l=38u      ; 20 kohm sense, 5 % of the differential load
XRc2  xn cms vss rppd w=0.5u l=38u
XMc1  da cms nct vss sg13_lv_nmos w=4u l=0.25u      ; 9 uA, gm/ID 19
XMc2  vgt vcm nct vss sg13_lv_nmos w=4u l=0.25u
XMc3  da da vdd vdd sg13_lv_pmos w=14u l=0.5u       ; gm/ID 16.5, near the top PMOS's Vsg: da and vgt sit level, no systematic CM error
XMc4  vgt da vdd vdd sg13_lv_pmos w=14u l=0.5u
XMct  nct ib vss vss sg13_lv_nmos w=1.4u l=0.25u    ; 20 uA tail
XCm   vgt top cap_cmim w=14u l=14u      ; 0.3 pF Miller across the top PMOS: dominant pole, the top node's pole splits off above 1 GHz

* WIRE ESTIMATES
Cwg1  g1 vss 3f                         ; wire estimate: Cc to the pair, 30 um
Cwg2  g2 vss 3f                         ; wire estimate: matched route on the dummy side
Cws1  s1 vss 2f                         ; wire estimate
Cws2  s2 vss 2f                         ; wire estimate
Cwt   t vss 2f                          ; wire estimate
Cwxp  xp vss 6f                         ; wire estimate: x to the quad and the follower, 60 um
Cwxn  xn vss 6f                         ; wire estimate
Cwtop top vss 3f                        ; wire estimate
.ends botrms_drv
