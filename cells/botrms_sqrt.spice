* botrms_sqrt: closed-loop MOS translinear square root, pedestal removed
*
* Function. i_ms = I_PED + i_sig arrives at iin (sourced in by botrms_ota, I_PED = 5 uA).
* A PMOS translinear loop in weak inversion (M1..M4, common n-well at vdd) computes
*   I_sq = 2 * I_o^2 / i_ref                  (M4 is two units, M1..M3 one unit each)
* and a feedback loop drives I_o until I_sq = i_sig, so
*   I_o = sqrt(i_sig * i_ref / 2),  out = N * R_o * I_o = K_SQ * sqrt(i_sig * i_ref),
*   K_SQ = N * R_o / sqrt(2),  N = 10 (Mgo : Mg),  R_o = rppd 71 sq (about 19 kohm).
* i_ref = (21 + n) * 50 nA from botrms_dac, SOURCED INTO the iref pin (2.65 uA at code 32);
* out = 0.50 V at i_sig = 5 uA, code 32. The loop law is exact in weak inversion and does not
* depend on the slope factor n: M1/M2 share a gate and M3/M4 share a gate, the sources of the
* middle devices M2/M3 sit on one node (s), so I2/I1 = I3/I4 = exp(-(r0 - s)/UT).
*
* The loop. iin is a virtual ground: the pedestal-biased NMOS mirror (Mq*) sinks I_PED + I_sq,
* the error current integrates on Cm (Miller, across the CS stage Ma) into va; the degenerated
* PMOS Mg turns va into I_o (Rs flattens its transconductance so the loop bandwidth grows like
* I_o, as the core poles do); a stacked-cascode NMOS mirror (Mn0/Mk1/Mk3) pulls I_o out of the
* diodes M1 and M3; Mgo (10 x Mg, Rs / 10) is the open-loop replica that drives R_o || 2 pF.
* Rz puts a zero under the loop crossover at the top of the range (phase margin above 5 uA).
* For i_sig <= 0 the loop leaves regulation: I_o and out go to zero, iin falls (about 0.05 V
* at -2 uA), and va stops at the anti-windup clamp (below), so it recovers quickly when i_sig
* turns positive.
*
* Headroom at vdd = 1.08 V (sums of the simulated tt values; not simulated at ss/ff):
*   core:   vdd - Vgs(Mr, 0.30..0.48) - Vsg(M1, 0.30..0.45) = g1 >= 0.15..0.48 V; the stacked
*           cascode sink at g1/g3 needs Vgs(Mk) + Vdsat(Mc) ~ 0.30 V: the tightest path, it
*           limits the top of the range (at 1.2 V it still regulates at 25 uA).
*   FVF:    vdd - s >= 0.08 V (Mt, weak inversion) at the smallest I_o; M2 keeps >= 0.1 V.
*   output: vdd - Rs/10 * I_out (0.15 V) - Vsd(Mgo) - Vsd(Mgoc) (2 x 0.16 V) >= out: out
*           reaches about 0.6 V at 1.08 V, 0.75 V at 1.2 V before it clips.
*   input:  iin = Vgs(Ma at 20 uA) = 0.33..0.37 V over 1 nA..25 uA at tt.
*
* Sizes: gm/ID figures from botrms/tables/gmid_*_tt.csv (|Vds| = 0.6 V). PMOS fingers are
* kept at 5 um or less: the kit's PMOS model loses weak-inversion current on fingers wider
* than about 12 um (measured: 0.15 uA/um at 10 um, 0.001 uA/um at 38 um, same Vsg).
.subckt botrms_sqrt iin iref out ib vdd vss
*
* --- bias from ib (10 uA sourced in): stacked NMOS cascode diode, so every copy sees its Vds
XMb0c ib ib yb0 vss sg13_lv_nmos w=8u l=2u ng=2      ; 1.25 uA/um at L 2: gm/ID 14 (table); ib node about 0.70 V
XMb0 yb0 yb0 vss vss sg13_lv_nmos w=8u l=2u ng=2     ; same fingers as the copies: ratio by finger count
XMb1 yb1 yb0 vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA copy (one 4 um finger of two)
XMb1c vpb ib yb1 vss sg13_lv_nmos w=4u l=2u          ; cascode: yb1 = yb0, ratio error < 0.1 %
XMpb ypb vpb vdd vdd sg13_lv_pmos w=4u l=1u          ; PMOS master 5 uA: 1.25 uA/um at L 1, gm/ID 10
XMpbc vpb vpc ypb vdd sg13_lv_pmos w=4u l=0.5u       ; LV cascode of the master
XMb2 vpc yb0 vss vss sg13_lv_nmos w=1u l=2u          ; about 1.2 uA for the cascode bias (value not critical)
XMpcd vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=6u       ; long diode: vpc = vdd - 0.85 V at 1.2 V
XMpcb ycb vpb vdd vdd sg13_lv_pmos w=2u l=1u         ; 2.5 uA into the NMOS cascode-bias diode
XMpcbc vcn vpc ycb vdd sg13_lv_pmos w=2u l=0.5u
XMcb vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u        ; vcn = 0.48 V: gate of the Mq LV cascodes
*
* --- i_ref: sourced in by botrms_dac; stacked cascode NMOS mirror sinks it from the FVF drain
XMric iref iref yri vss sg13_lv_nmos w=4u l=2u       ; iref node 0.61 V at 2.65 uA (0.66 uA/um, gm/ID 17)
XMri yri yri vss vss sg13_lv_nmos w=4u l=2u
XMro yro yri vss vss sg13_lv_nmos w=4u l=2u          ; 1:1, Vds matched by the cascode: 2.654 of 2.650 uA
XMroc d2 iref yro vss sg13_lv_nmos w=4u l=2u
*
* --- translinear core (PMOS, weak inversion, common n-well at vdd)
XMr r0 vdd vdd vss sg13_lv_nmos w=40u l=0.13u ng=8   ; r0 rail, source follower: 0.30..0.48 V below vdd
XM1 g1 g1 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; unit: 0.17 uA/um at 2.6 uA, gm/ID 25 at L 0.35 (table)
XM2 d2 g1 s vdd sg13_lv_pmos w=15u l=0.35u ng=3      ; carries i_ref (FVF follower); L 0.35: gm/gds 170..350
XMt s d2 vdd vdd sg13_lv_pmos w=2u l=0.35u           ; FVF tail, narrow so that Vsg(Mt) > vdd - s + 0.1 V
XM3 g3 g3 s vdd sg13_lv_pmos w=15u l=0.35u ng=3      ; carries I_o, source on the shared node s
XM4a q g3 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; M4 = two units: carries i_sig (<= 5 uA in range)
XM4b q g3 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; separate instance (its mismatch is the law's)
*
* --- I_sq return: NMOS mirror biased by the 5 uA pedestal, LV cascode; it removes I_PED at iin
XMped yped vpb vdd vdd sg13_lv_pmos w=3.986u l=1u    ; I_PED (5 uA); width centres the systematic offset at +3 nA
XMpedc q vpc yped vdd sg13_lv_pmos w=4u l=0.5u
XMqci q vcn xqi vss sg13_lv_nmos w=16u l=0.5u ng=4   ; wide LV cascode: keeps Mqi saturated to 30 uA
XMqi xqi q vss vss sg13_lv_nmos w=4u l=1u            ; 1.25 uA/um at 5 uA, gm/ID 17; q = 0.28..0.45 V
XMqo xqo q vss vss sg13_lv_nmos w=4u l=1u            ; sinks I_PED + I_sq at iin
XMqco iin vcn xqo vss sg13_lv_nmos w=16u l=0.5u ng=4
*
* --- error amplifier (CS) with Miller integration
XMa va iin vss vss sg13_lv_nmos w=6u l=0.5u          ; 20 uA: 3.3 uA/um, gm/ID 15 at L 0.5; sets iin = 0.33 V
XMla va vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4     ; 4 x 5 uA load
XCm va cmz cap_cmim w=10.5u l=10.5u                  ; Miller integrator, about 0.17 pF
XRz cmz iin vss rppd w=0.5u l=45u                    ; about 24 kohm: zero near 40 MHz, lifts the phase above 5 uA
*
* --- transconductor va -> I_o, and the output replica
XRs vdd rs vss rppd w=0.5u l=115u                    ; about 60 kohm: Rs*I_o = 0.15 V at 5 uA, flattens G = dI_o/dva
XMg n0 va rs vdd sg13_lv_pmos w=3.2u l=0.5u ng=2     ; 0.08..0.8 uA/um over 50 nA..5 uA: gm/ID 27..16
XRso vdd rso vss rppd w=5u l=115u                    ; Rs / 10
XMgo ygo va rso vdd sg13_lv_pmos w=32u l=0.5u ng=20  ; 10 x Mg, same 1.6 um fingers, same density
XMgoc out vpc ygo vdd sg13_lv_pmos w=32u l=0.5u ng=20 ; cascode: the copy ratio holds as out swings
*
* --- I_o mirror: stacked cascode, the copies see the diode's Vds at every current
XMc0 n0 n0 x0 vss sg13_lv_nmos w=4u l=0.5u
XMn0 x0 x0 vss vss sg13_lv_nmos w=4u l=1u            ; 0.07..0.65 uA/um: gm/ID 29..21 at L 1
XMk1 x1 x0 vss vss sg13_lv_nmos w=4u l=1u            ; pulls I_o out of the diode M1
XMc1 g1 n0 x1 vss sg13_lv_nmos w=4u l=0.5u
XMk3 x3 x0 vss vss sg13_lv_nmos w=4u l=1u            ; pulls I_o out of the diode M3
XMc3 g3 n0 x3 vss sg13_lv_nmos w=4u l=0.5u
*
*
* --- anti-windup clamp of va (added in integration, issue 2): a trimmed part rests at
* i_sig ~ 0 with no input, where the loop leaves regulation and va ran to vdd; the -25 dBm
* reading then waited ~1.8 us for 57 nA to slew va back through Cm (full chain, tt, 3 us run).
* Mr1 (a replica of Mg at ~100 nA, from the ib diode through Mrs) and Mr2 set n2 so that Mcl
* starts sinking Mla's current once va passes the point where Mg carries ~100 nA: va stops
* about 0.13 V short of vdd, Mg near 2 nA. Unit bench (root + dac, tt, -20 nA -> 57 nA through
* 200 ns): within 0.1 dB 0.93 us after the step (1.36 us without); 5 uA, 1.6 uA unchanged,
* 57 nA reads +0.4 %.
XMr1 n1 n1 vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=2    ; replica of Mg (same fingers): n1 = vdd - Vsg(Mg at ~0.1 uA)
XMr2 n2 n2 n1 vdd sg13_lv_pmos w=0.5u l=0.5u          ; replica of Mcl at the same current: n2 = n1 - Vsg(Mcl)
XMrs n2 yb0 vss vss sg13_lv_nmos w=0.3u l=2u          ; ~0.1 uA from the ib diode (0.3 of 16 um at L 2)
XMcl vss n2 va vdd sg13_lv_pmos w=2u l=0.5u           ; 4x Mr2: sinks Mla's 20 uA about 0.13 V above n1
* --- output load: out = 10 * I_o * R_o, R_o * 2 pF = 38 ns
XRo out vss vss rppd w=1u l=71u
.ends botrms_sqrt
