* botrms_sqrt: MOS translinear square root with a log-domain error detector
.subckt botrms_sqrt iin iref out ib vdd vss
*
* BIAS
XMb0c ib ib yb0 vss sg13_lv_nmos w=16u l=1u ng=4     ; weak-inversion top device keeps the ib pin low
XMb0 yb0 yb0 vss vss sg13_lv_nmos w=8u l=2u ng=2
XMb1 yb1 yb0 vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA into the PMOS master
XMb1c vpb ib yb1 vss sg13_lv_nmos w=8u l=1u ng=2
XMpb ypb vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=4     ; PMOS master, 1 um fingers of 1.25 uA
XMpbc vpb vpc ypb vdd sg13_lv_pmos w=4u l=0.5u
XMb2 vpc yb0 vss vss sg13_lv_nmos w=1u l=2u
XMpcd vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=6u       ; vpc about 0.85 V below vdd
XMpcb ycb vpb vdd vdd sg13_lv_pmos w=2u l=1u         ; 2.5 uA into the NMOS cascode bias
XMpcbc vcn vpc ycb vdd sg13_lv_pmos w=2u l=0.5u
XMcb vcn vcn vss vss sg13_lv_nmos w=0.5u l=2u        ; vcn about 0.48 V
*
* CORE RAIL
XRr vdd r0 vss rppd w=2u l=38u                       ; 5 kohm: 40 uA at a 0.2 V drop
XMrb vrd yb0 vss vss sg13_lv_nmos w=1u l=2u
XMrd vrd vrd vdd vdd sg13_lv_pmos w=0.5u l=2u        ; strong inversion: Vsg well above the shunt's
XMrsh vss vrd r0 vdd sg13_lv_pmos w=16u l=0.5u ng=4  ; shunt: takes what the core leaves of the 40 uA
*
* I_REF INPUT
XMri yri iref vss vss sg13_lv_nmos w=8u l=2u ng=4    ; four 2 um fingers: low pin, and Mro takes a quarter
XMric iref vcn yri vss sg13_lv_nmos w=8u l=0.25u ng=4 ; short L, high Vt: yri stays under the pin
XMro yro iref vss vss sg13_lv_nmos w=2u l=2u         ; one finger of four: i_ref / 4 into M2
XMroc d2 vcn yro vss sg13_lv_nmos w=2u l=0.25u
*
* TRANSLINEAR CORE
XM1 g1 g1 r0 vdd sg13_lv_pmos w=32u l=0.25u ng=8     ; twice M2: W1 W3 / (W2 W4) = 4 keeps I_o = sqrt(i_sig i_ref / 2)
XM2 d2 g1 s vdd sg13_lv_pmos w=16u l=0.25u ng=4      ; at most 0.12 uA/um (code 127), inside the table's exponential range
XMt s d2 vdd vdd sg13_lv_pmos w=4u l=0.35u           ; follower tail, up to 13 uA
XM3 y3 g3 s vdd sg13_lv_pmos w=32u l=0.25u ng=8      ; as M1
XM3c g3 vpc y3 vdd sg13_lv_pmos w=16u l=0.25u ng=4   ; density of M1: Vsd(M3) falls as Vsd(M1) rises
XM4 q g3 r0 vdd sg13_lv_pmos w=16u l=0.25u ng=4      ; carries i_sig / 2: 0.28 uA/um at 9 uA
*
* PEDESTAL
XMpp ypp vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=4     ; 5 uA copy of the master into the pedestal diode
XMppc vpd vpc ypp vdd sg13_lv_pmos w=4u l=0.5u
XMpd vpd vpd vss vss sg13_lv_nmos w=16u l=2u ng=4
XMped yped vpd vss vss sg13_lv_nmos w=15.96u l=2u ng=4  ; 1 % under 5 uA: under the OTA's pedestal at every corner
XMpedc iin vbst yped vss sg13_lv_nmos w=16u l=0.5u ng=4 ; regulated cascode holds I_PED as iin moves
XMbst vbst yped vss vss sg13_lv_nmos w=1u l=1u
XMpbst vbst vpb vdd vdd sg13_lv_pmos w=0.5u l=4u
XMcg a vss iin vdd sg13_lv_pmos w=8u l=0.35u ng=2   ; 8 um: iin at 0.30 V or more at ff_hot, 50 nA
*
* LOG DETECTOR
* Mda is two units of Mdb, so the balance is I4 = i_sig / 2. One bleed into each side keeps both
* diodes on at rest and leaves the balance where it is: the root's zero is I_PED plus one bleed.
XMda a a vss vss sg13_lv_nmos w=8u l=0.5u ng=2       ; two units of Mdb
XMdb q q vss vss sg13_lv_nmos w=4u l=0.5u
XMkq q vpb vdd vdd sg13_lv_pmos w=0.5u l=48u         ; bleed, about 16 nA: 12 nA slowed ss_hot, 24 nA ss_cold
XMka a vpb vdd vdd sg13_lv_pmos w=0.5u l=48u         ; same bleed
*
* ERROR AMPLIFIER
XMta sa vpb vdd vdd sg13_lv_pmos w=2u l=1u ng=2      ; 2.5 uA a side
XMtq sq vpb vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XRdeg sa sq vss rhigh w=0.5u l=37u                   ; 100 kohm between the sources: gm about 13 uS
XMpa fa a sa vdd sg13_lv_pmos w=2u l=0.5u            ; small gates on a and q
XMpq fq q sq vdd sg13_lv_pmos w=2u l=0.5u
XMna fa yb0 vss vss sg13_lv_nmos w=4u l=2u           ; folded: the pair's drains sit at the cascodes' sources
XMnq fq yb0 vss vss sg13_lv_nmos w=4u l=2u
XMca ga vcn fa vss sg13_lv_nmos w=4u l=2u            ; long L, low Vt: the sinks keep 0.15 V
XMcq e vcn fq vss sg13_lv_nmos w=4u l=2u
XMpla ya ga vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMplac ga vpc ya vdd sg13_lv_pmos w=2u l=0.5u
XMplb yb ga vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMplbc e vpc yb vdd sg13_lv_pmos w=2u l=0.5u
XMa va e vss vss sg13_lv_nmos w=4u l=1u              ; 5 uA/um: e near 0.4 V keeps Mcq saturated
XMlo va vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4     ; 20 uA: second pole well above the crossing
XCm va e cap_cmim w=26.5u l=26.5u                    ; about 1.1 pF: 1.25 pF slowed ss_cold
*
* TRANSCONDUCTOR
XRs vdd rs vss rppd w=0.5u l=23u                     ; about 12 kohm: va keeps room at 25 uA, code 127
XMg n0 va rs vdd sg13_lv_pmos w=8u l=1u ng=2         ; 1.2 uA/um at 9.6 uA: va keeps Ma saturated at 1.08 V
*
* I_O MIRROR
XMc0 n0 n0 x0 vss sg13_lv_nmos w=4u l=1u             ; stacked diode: x1 and x3 equal x0 at every current
XMn0 x0 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMk1 x1 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMc1 g1 n0 x1 vss sg13_lv_nmos w=4u l=1u
XMk3 x3 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMc3 g3 n0 x3 vss sg13_lv_nmos w=4u l=1u
*
* REST CLAMP
* With no input the loop would turn Mg off. Mgk copies Mg and compares its current with Mfl's at
* c. Below it the diode Mcd takes the shortfall and Mce returns four times that into the error
* node e, so Mg rests just under Mfl's current and va near its working range. The diode keeps c a
* low-impedance node, so the clamp's loop has one integrator, e behind Cm. Above the reference c
* sits near vdd and both are off. Rsk stays at 20 kohm while Rs is 12 kohm. Note that the clamp
* still holds I_o up at code 0 and 36 nA, the bottom of the fit range.
XRsk vdd rsk vss rppd w=0.5u l=38.5u                 ; 20 kohm
XMgk c va rsk vdd sg13_lv_pmos w=8u l=1u ng=2        ; copy of Mg
XMfl yfl vpb vdd vdd sg13_lv_pmos w=1u l=16u         ; 130 nA at tt: L 20 um settled ss_hot in 1.04 us
XMfd yfl yfl vss vss sg13_lv_nmos w=1u l=2u
XMfs c yfl vss vss sg13_lv_nmos w=1u l=2u            ; 1:1 with Mfd
XMcd c c vdd vdd sg13_lv_pmos w=0.5u l=1u            ; diode: c a low-impedance node
XMce e c vdd vdd sg13_lv_pmos w=2u l=1u              ; 4 x the shortfall (5 x: 48 deg); L 1 um: 0.4 nA into e when off at ff_hot
*
* OUTPUT
XRso vdd rso vss rppd w=15u l=23u                   ; Rs / 30
XMgo out va rso vdd sg13_lv_pmos w=240u l=1u ng=60   ; 30 x Mg
XRo out vss vss rppd w=2u l=50u                      ; about 6.5 kohm: 13 ns with the 2 pF load
*
* WIRE ESTIMATES
Cwva va vss 5f
Cwiin iin vss 10f
Cwa a vss 3f
Cwg1 g1 vss 5f
Cwg3 g3 vss 5f
Cws s vss 5f
Cwd2 d2 vss 3f
Cwq q vss 3f
Cwvbst vbst vss 3f
Cwe e vss 3f
Cwc c vss 3f
Cwn0 n0 vss 5f
Cwr0 r0 vss 5f
.ends botrms_sqrt
