* botrms_sqrt: closed-loop MOS translinear square root, pedestal removed
.subckt botrms_sqrt iin iref out ib vdd vss
*
* BIAS
XMb0c ib ib yb0 vss sg13_lv_nmos w=16u l=1u ng=4     ; weak-inversion top device: ib pin about 0.6 V, inside the DAC's compliance
XMb0 yb0 yb0 vss vss sg13_lv_nmos w=8u l=2u ng=2     ; same fingers as the copies: ratio by finger count
XMb1 yb1 yb0 vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA copy (one 4 um finger of two)
XMb1c vpb ib yb1 vss sg13_lv_nmos w=8u l=1u ng=2     ; same density as Mb0c: yb1 = yb0
XMpb ypb vpb vdd vdd sg13_lv_pmos w=4u l=1u          ; PMOS master 5 uA: 1.25 uA/um at L 1, gm/ID 10
XMpbc vpb vpc ypb vdd sg13_lv_pmos w=4u l=0.5u       ; LV cascode of the master
XMb2 vpc yb0 vss vss sg13_lv_nmos w=1u l=2u          ; about 1.2 uA for the cascode bias (value not critical)
XMpcd vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=6u       ; long diode: vpc = vdd - 0.85 V at 1.2 V
XMpcb ycb vpb vdd vdd sg13_lv_pmos w=2u l=1u         ; 2.5 uA into the NMOS cascode-bias diode
XMpcbc vcn vpc ycb vdd sg13_lv_pmos w=2u l=0.5u
XMcb vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u        ; vcn = 0.48 V: gate of the Mq LV cascodes
*
* I_REF INPUT
XMri yri iref vss vss sg13_lv_nmos w=4u l=2u ng=2    ; low pin (0.17 to 0.47 V): the DAC's NMOS pass keeps its overdrive
XMric iref vcn yri vss sg13_lv_nmos w=4u l=0.25u ng=2 ; short L, high Vt: yri stays under the pin
XMro yro iref vss vss sg13_lv_nmos w=4u l=2u ng=2    ; 1:1, Vds matched by the LV cascodes
XMroc d2 vcn yro vss sg13_lv_nmos w=4u l=0.25u ng=2
*
* TRANSLINEAR CORE
XMr r0 vdd vdd vss sg13_lv_nmos w=40u l=0.13u ng=8   ; r0 rail, source follower: 0.30..0.48 V below vdd
XM1 g1 g1 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; unit: 0.17 uA/um at 2.6 uA, gm/ID 25 at L 0.35 (table)
XM2 d2 g1 s vdd sg13_lv_pmos w=15u l=0.35u ng=3      ; carries i_ref (FVF follower); L 0.35: gm/gds 170..350
XMt s d2 vdd vdd sg13_lv_pmos w=2u l=0.35u           ; FVF tail, narrow so that Vsg(Mt) > vdd - s + 0.1 V
XM3 g3 g3 s vdd sg13_lv_pmos w=15u l=0.35u ng=3      ; carries I_o, source on the shared node s
XM4a q g3 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; M4 = two units: carries i_sig (<= 5 uA in range)
XM4b q g3 r0 vdd sg13_lv_pmos w=15u l=0.35u ng=3     ; separate instance (its mismatch is the law's)
*
* RETURN MIRROR
XMped yped vpb vdd vdd sg13_lv_pmos w=3.986u l=1u    ; I_PED (5 uA); width centres the systematic offset at +3 nA
XMpedc q vpc yped vdd sg13_lv_pmos w=4u l=0.5u
XMqci q vcn xqi vss sg13_lv_nmos w=16u l=0.5u ng=4   ; wide LV cascode: keeps Mqi saturated to 30 uA
XMqi xqi q vss vss sg13_lv_nmos w=4u l=1u            ; 1.25 uA/um at 5 uA, gm/ID 17; q = 0.28..0.45 V
XMqo xqo q vss vss sg13_lv_nmos w=4u l=1u            ; sinks I_PED + I_sq at iin
XMqco iin vcn xqo vss sg13_lv_nmos w=16u l=0.5u ng=4
*
* ERROR AMPLIFIER
XMa va iin vss vss sg13_lv_nmos w=6u l=0.5u          ; 20 uA: 3.3 uA/um, gm/ID 15 at L 0.5; sets iin = 0.33 V
XMla va vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4     ; 4 x 5 uA load
XCm va cmz cap_cmim w=10.5u l=10.5u                  ; Miller integrator, about 0.17 pF
XRz cmz iin vss rppd w=0.5u l=45u                    ; about 24 kohm: zero near 40 MHz, lifts the phase above 5 uA
*
* TRANSCONDUCTOR AND OUTPUT COPY
XRs vdd rs vss rppd w=0.5u l=115u                    ; about 60 kohm: Rs*I_o = 0.15 V at 5 uA, flattens G = dI_o/dva
XMg n0 va rs vdd sg13_lv_pmos w=3.2u l=0.5u ng=2     ; 0.08..0.8 uA/um over 50 nA..5 uA: gm/ID 27..16
XRso vdd rso vss rppd w=5u l=115u                    ; Rs / 10
XMgo ygo va rso vdd sg13_lv_pmos w=32u l=0.5u ng=20  ; 10 x Mg, same 1.6 um fingers, same density
XMgoc out vpc ygo vdd sg13_lv_pmos w=32u l=0.5u ng=20 ; cascode: the copy ratio holds as out swings
*
* I_O MIRROR
XMc0 n0 n0 x0 vss sg13_lv_nmos w=4u l=0.5u
XMn0 x0 x0 vss vss sg13_lv_nmos w=4u l=1u            ; 0.07..0.65 uA/um: gm/ID 29..21 at L 1
XMk1 x1 x0 vss vss sg13_lv_nmos w=4u l=1u            ; pulls I_o out of the diode M1
XMc1 g1 n0 x1 vss sg13_lv_nmos w=4u l=0.5u
XMk3 x3 x0 vss vss sg13_lv_nmos w=4u l=1u            ; pulls I_o out of the diode M3
XMc3 g3 n0 x3 vss sg13_lv_nmos w=4u l=0.5u
*
* ANTI-WINDUP CLAMP
* With no input the loop leaves regulation and va would run to vdd. Mcl stops va where Mg still
* carries a few nA, so the first reading does not wait for 57 nA to slew va back through Cm.
XMr1 n1 n1 vdd vdd sg13_lv_pmos w=3.2u l=0.5u ng=2    ; replica of Mg (same fingers): n1 = vdd - Vsg(Mg at ~0.1 uA)
XMr2 n2 n2 n1 vdd sg13_lv_pmos w=0.5u l=0.5u          ; replica of Mcl at the same current: n2 = n1 - Vsg(Mcl)
XMrs n2 yb0 vss vss sg13_lv_nmos w=0.3u l=2u          ; ~0.1 uA from the ib diode (0.3 of 16 um at L 2)
XMcl vss n2 va vdd sg13_lv_pmos w=2u l=0.5u           ; 4x Mr2: sinks Mla's 20 uA about 0.13 V above n1
*
* WIRE ESTIMATES
Cwva va vss 5f
Cwiin iin vss 10f
Cwg1 g1 vss 5f
Cwg3 g3 vss 5f
Cws s vss 5f
Cwd2 d2 vss 3f
Cwq q vss 5f
Cwn0 n0 vss 5f
Cwr0 r0 vss 5f
*
* OUTPUT LOAD
XRo out vss vss rppd w=1u l=71u
.ends botrms_sqrt
