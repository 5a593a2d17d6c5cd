* botrms_drv: input driver of botrmsprobe (inside botrms_core, the drawn core).
*
* Function. The tap reaches the gate of M1 through Cc (cap_cmim, top plate on tap); the other
* gate of the pair sees a matched dummy Cc to vss, so both gates carry the same capacitance and
* bias. A source-degenerated NMOS pair with poly loads turns the gate voltage into a differential
* x signal for the squarer, whose two inputs are both tied to it (x = y: one net pair feeds the
* quad gates and the FVF gates). The architecture's tapped loads (CMx apart from CMy) are not
* needed here: the quad and the FVF input devices share one length and one current density, so
* CMx = CMy is right for both.
*
*   gate divider   vg = vtap Zg / (Zg + 1/(jw Cc)),   Cc = 74.6 fF, Cg ~ 17 fF, Rb = 4 kohm
*                  -> 0.79 at 2.4 GHz (0.81 for the capacitors alone)
*   gain           x = vg RL / (1/gm + Rs),   RL = 1 kohm, 1/gm ~ 330 (0.30 mA), Rs = 620 -> ~1.05
*   RF pole        1 / (2 pi RL Cx),   Cx ~ 25 fF (quad, FVF input, pair drain) -> ~6 GHz
*   input HP       1 / (2 pi Rb (Cc + Cg)) = 0.43 GHz: a designed tilt (Architecture, Budgets:
*                  the input high-pass may be one), -0.6 dB at 1 GHz against 2.4 GHz, which
*                  cancels the droop of the RF poles: simulated +0.13 dB (1 GHz over 2.4 GHz)
*   common mode    the CMFB holds (xp + xn)/2 on vcm (design review DR6), so each side carries
*                  (vdd - vcm) / RL: 0.30 mA at tt (vcm 0.90); it follows vdd, as the plan allows
*   single-ended drive: the source nodes' C passes the input's common mode at 2.4 GHz, so xn
*                  swings about 4x xp; the squarer rejects the common mode (its file), but the
*                  hard-driven side sets the FVF's headroom (sat_margin)
*
* Headroom at vdd = 1.08 V (ss_cold tightest, where vcm is highest):
*   x CM = vcm ~ 0.90;  RL drop = 0.18 V -> 0.18 mA a side (gain falls: slope trim covers it)
*   pair source = vgb - vgs ~ 0.27;  tail (L 0.13) vds 0.27 > vdsat ~0.18;  pair vds ~ 0.6
*   simulated at tt, -5 dBm (ideal vcm 0.90): tail margin 64 mV, pair 100 mV and more
*
* Ports: tap, xp/xn (quad and FVF gates), ib (20 uA in from botrms_dac), vcm (CM target from
* the replica FVF in botrms_dac), vdd, vss.
.subckt botrms_drv tap xp xn ib vcm vdd vss
* --- input coupling: Cc and its matched dummy
XCc   tap g1 cap_cmim w=7u l=7u         ; 74.6 fF: 889 ohm at 2.4 GHz, tap |Z| >= 750 ohm at cap wcs
XCd   vss g2 cap_cmim w=7u l=7u         ; dummy Cc: same gate load and plate parasitics on g2
XRb1  g1 vgb vss rppd w=1u l=15.4u     ; 4 kohm: input HP near 0.45 GHz, a designed tilt that cancels the RF poles' droop (flat_1g)
XRb2  g2 vgb vss rppd w=1u l=15.4u     ; matched bias resistor on the reference gate
* --- pair, degeneration, tails
XM1   xn g1 s1 vss sg13_lv_nmos w=10u l=0.13u ng=4  ; 0.30 mA at tt: 30 uA/um, gm/ID ~9 at L 0.13 (table), fT ~30 GHz; Cg 17 fF (divider 0.81)
XM2   xp g2 s2 vss sg13_lv_nmos w=10u l=0.13u ng=4  ; matched to M1 (w is the total width)
XRs   s1 s2 vss rppd w=1u l=4.8u        ; 2 Rs = 1.24 kohm: gain ~1.05; linear enough that -5 dBm compresses ms < 0.2 dB
XMt1  s1 vt vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ; tail, 0.30 mA: 12.5 uA/um, gm/ID ~12 at L 0.13, vdsat 0.17; short L keeps its drain C (it bypasses Rs at RF) near 25 fF
XMt2  s2 vt vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ; matched tail
* --- loads
XRl1  vdd xn vss rppd w=2u l=7.7u       ; RL = 1 kohm: RF pole with ~25 fF near 6 GHz; (vdd - vcm) / RL a side
XRl2  vdd xp vss rppd w=2u l=7.7u       ; matched load
* --- bias: ib (20 uA in) -> NMOS diode; copies to the CMFB tail and, via PMOS, to the gate bias
XMb0  ib ib vss vss sg13_lv_nmos w=2u l=0.5u        ; diode for 20 uA: gm/ID 10 at L 0.5 (10 uA/um)
XMb1  ncmt ib vss vss sg13_lv_nmos w=2u l=0.5u      ; 20 uA CMFB tail
XMb2  pd ib vss vss sg13_lv_nmos w=2u l=0.5u        ; 20 uA into the PMOS diode
XMp0  pd pd vdd vdd sg13_lv_pmos w=8u l=0.5u        ; PMOS diode, gm/ID 10 at L 0.5: 2.6 uA/um
XMp1  vgb pd vdd vdd sg13_lv_pmos w=8u l=0.5u       ; 20 uA into the gate-bias stack
XMg   vgb vgb vgs vss sg13_lv_nmos w=0.5u l=0.13u   ; replica of the pair at its density (40 uA/um)
XRg   vgs vss vss rppd w=0.5u l=26u     ; 13.5 kohm x 20 uA = 0.27 V: the pair source level, tail vds
XCvg  vgb vss cap_cmim w=26u l=26u     ; 1 pF: the gate bias is AC ground (66 ohm at 2.4 GHz), no g1-g2 crosstalk through Rb
* --- CMFB: senses the drain CM, compares it with vcm, drives both tails
XRc1  xp cms vss rppd w=0.5u l=76u      ; 40 kohm CM sense: 80 kohm across RL's 1.6 kohm, < 2 % gain
XRc2  xn cms vss rppd w=0.5u l=76u
XMc1  cmd cms ncmt vss sg13_lv_nmos w=4u l=0.5u     ; CMFB pair, gm/ID ~12 at 10 uA: inputs near 0.8 V
XMc2  vt vcm ncmt vss sg13_lv_nmos w=4u l=0.5u      ; CM high -> cmd low -> mirror sources more -> vt up
XMc3  cmd cmd vdd vdd sg13_lv_pmos w=4u l=0.5u      ; mirror load
XMc4  vt cmd vdd vdd sg13_lv_pmos w=4u l=0.5u
XCcm  vt vss cap_cmim w=8u l=8u         ; 98 fF: dominant pole of the CM loop, far below the RF poles
.ends botrms_drv
