* botrms_sqrt: MOS translinear square root with the pedestal removed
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
XMpqb ycq vpb vdd vdd sg13_lv_pmos w=2u l=1u ng=2
XMpqbc vcq vpc ycq vdd sg13_lv_pmos w=2u l=0.5u ng=2
XMcq vcq vcq vss vss sg13_lv_nmos w=1u l=1u          ; same L as Mqi: xqi follows Vt(Mqi) over corners
*
* CORE RAIL
XRr vdd r0 vss rppd w=2u l=38u                       ; 5 kohm: 40 uA at a 0.2 V drop
XMrb vrd yb0 vss vss sg13_lv_nmos w=1u l=2u          ; 1.25 uA into the reference diode
XMrd vrd vrd vdd vdd sg13_lv_pmos w=0.5u l=2u        ; strong inversion: Vsg well above the shunt's
XMrsh vss vrd r0 vdd sg13_lv_pmos w=16u l=0.5u ng=4  ; shunt: takes what the core leaves of the 40 uA
*
* I_REF INPUT
XMri yri iref vss vss sg13_lv_nmos w=4u l=2u ng=2    ; low pin: 0.2 to 0.4 V over codes and corners
XMric iref vcn yri vss sg13_lv_nmos w=4u l=0.25u ng=2 ; short L, high Vt: yri stays under the pin
XMro yro iref vss vss sg13_lv_nmos w=2u l=2u         ; i_ref / 2 into the follower
XMroc d2 vcn yro vss sg13_lv_nmos w=2u l=0.25u
*
* TRANSLINEAR CORE
XM1 g1 g1 r0 vdd sg13_lv_pmos w=32u l=0.25u ng=8     ; four equal devices, 0.15 uA/um at the top
XM2 d2 g1 s vdd sg13_lv_pmos w=32u l=0.25u ng=8
XMt s d2 vdd vdd sg13_lv_pmos w=2u l=0.35u           ; follower tail
XM3 y3 g3 s vdd sg13_lv_pmos w=32u l=0.25u ng=8
XM3c g3 vpc y3 vdd sg13_lv_pmos w=32u l=0.25u ng=8
XM4 y4 g3 r0 vdd sg13_lv_pmos w=32u l=0.25u ng=8
XM4c q vpc y4 vdd sg13_lv_pmos w=32u l=0.25u ng=8
*
* RETURN MIRROR
XMped yped vpb vdd vdd sg13_lv_pmos w=1u l=1u        ; one master finger: I_PED / 4 on q
XMpedc q vpc yped vdd sg13_lv_pmos w=1u l=0.5u
XMqci q vcq xqi vss sg13_lv_nmos w=16u l=0.5u ng=4
XMqi xqi q vss vss sg13_lv_nmos w=4u l=1u
XMqo xqo q vss vss sg13_lv_nmos w=16u l=1u ng=4      ; gain 4: sinks I_PED + 4 I4 at iin
XMqco iin vcq xqo vss sg13_lv_nmos w=64u l=0.5u ng=16
*
* ERROR AMPLIFIER
XMa va iin vss vss sg13_lv_nmos w=6u l=0.5u          ; 20 uA, gm/ID 15
XMla va vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XCm va cmz cap_cmim w=36u l=36u                      ; Miller integrator
XRz cmz iin vss rppd w=1u l=6u                       ; about 1/gm(Ma): cancels the Miller zero
XCmb va cmb cap_cmim w=44u l=44u                     ; 3 pF more, switched in as I_o rises
XMsw cmb vsw cmz vss sg13_lv_nmos w=1u l=0.18u
XRsk vdd rsk vss rppd w=0.5u l=77u
XMgk vsw va rsk vdd sg13_lv_pmos w=2u l=2u           ; copy of I_o drives the switch gate
XMkd1 vsw vsw vk2 vss sg13_lv_nmos w=0.5u l=2u
XMkd2 vk2 vk2 vss vss sg13_lv_nmos w=0.5u l=2u
*
* TRANSCONDUCTOR
XRs vdd rs vss rppd w=0.5u l=77u                     ; 40 kohm
XMg n0 va rs vdd sg13_lv_pmos w=2u l=2u            ; strong inversion at the top: less loop gain there
*
* I_O MIRROR
XMc0 n0 n0 x0 vss sg13_lv_nmos w=4u l=1u             ; stacked diode: x1 and x3 equal x0 at every current
XMn0 x0 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2     ; 0.6 uA/um at the top: fT over 100 MHz at the bottom
XMk1 x1 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMc1 g1 n0 x1 vss sg13_lv_nmos w=4u l=1u
XMk3 x3 x0 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
XMc3 g3 n0 x3 vss sg13_lv_nmos w=4u l=1u
*
* ANTI-WINDUP CLAMP
XMr1 n1 n1 vdd vdd sg13_lv_pmos w=2u l=2u
XMr2 n2 n2 n1 vdd sg13_lv_pmos w=0.5u l=0.5u
XMrs n2 yb0 vss vss sg13_lv_nmos w=0.3u l=2u
XMcl vss n2 va vdd sg13_lv_pmos w=0.5u l=0.5u
*
* OUTPUT
XRso vdd rso vss rppd w=15u l=77u                    ; Rs / 30
XMgo out va rso vdd sg13_lv_pmos w=60u l=2u ng=30   ; 30 x Mg
XRo out vss vss rppd w=1u l=48u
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
.ends botrms_sqrt
