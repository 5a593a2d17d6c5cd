* botrms_ota: RC averaging, closed-loop V-to-I and intercept DAC
.subckt botrms_ota msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 iout ib vdd vss
* RC AVERAGING
XRfp msp fp vss rppd w=0.5u l=12.65u b=1 ; 13 kohm: with the squarer's 27 kohm source, tau as before
XRfn msn fn vss rppd w=0.5u l=12.65u b=1
XCd1 fp fn cap_cmim w=17.5u l=17.5u ; two antiparallel halves, 0.92 pF differential
XCd2 fn fp cap_cmim w=17.5u l=17.5u
XCcp fp vss cap_cmim w=5.8u l=5.8u ; common-mode filter at 4.8 GHz
XCcn fn vss cap_cmim w=5.8u l=5.8u

* BIAS
XMb0c ib vbnc nb vss sg13_lv_nmos w=8u l=1u ; cascode: the diode's Vds equals the pedestal copy's
XMb0 nb ib vss vss sg13_lv_nmos w=16u l=16u ng=4 ; ib diode, 2.5 uA a finger
XMnbp vbp ib vss vss sg13_lv_nmos w=32u l=16u ng=8 ; 20 uA: vbp settles in 0.5 to 0.7 us after the ramp
XMbp vbp vbp vdd vdd sg13_lv_pmos w=320u l=4u ng=16 ; 16 fingers of 1.3 uA at 20/4: gm for the 1000 um of gate on vbp
XMnbpc vbpc ib vss vss sg13_lv_nmos w=4u l=16u
XMbpc vbpc vbpc vdd vdd sg13_lv_pmos w=7u l=8u ; fold nodes about vdd - 0.17 V
XMnbpo vbpo ib vss vss sg13_lv_nmos w=4u l=16u
XMbpo vbpo vbpo vdd vdd sg13_lv_pmos w=8u l=16u ; vdd - vbpo 0.64 to 0.74 V
XMpbnc vbnc vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMbnc vbnc vbnc nbr vss sg13_lv_nmos w=3.5u l=0.5u ; Mc replica at its 30 uA density, so vbnc tracks Mc
XRbnc nbr vss vss rppd w=0.5u l=35u b=3 ; 73 kohm: holds Mo's Vds near 0.19 V at every corner
XMpbncf vbncf vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMbncf vbncf vbncf nbf vss sg13_lv_nmos w=6u l=1u ; fold cascode replica at its density
XRbncf nbf vss vss rppd w=0.5u l=40u b=3 ; 83 kohm: the fold mirror's Vds near 0.21 V at every corner
XMpbt vbt vbp vdd vdd sg13_lv_pmos w=160u l=4u ng=8 ; 10.4 uA into the tail diode
XMbt vbt vbt vss vss sg13_lv_nmos w=128u l=16u ng=16 ; tail diode at an eighth of the ib density, gm to settle the tails' 4096 um^2
XMpvr vref vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=2
XMvr vref vref vss vss sg13_lv_nmos w=4u l=8u ; DAC steering reference

* INPUT PAIRS
XM1a ny fp s1a vss sg13_lv_nmos w=8u l=2u ; gm/ID 17, 2/gm a fifth of R_DEG
XM1b nx fn s1b vss sg13_lv_nmos w=8u l=2u
XRd1 s1a s1b vss rppd w=0.5u l=53.4u b=3 ; R_DEG 110 kohm: alive to 0.55 V differential
XMt1a s1a vbt vss vss sg13_lv_nmos w=64u l=16u ng=8 ; about 5.5 uA at an eighth of the ib density: low Vdsat under ra at 0.45 V
XMt1b s1b vbt vss vss sg13_lv_nmos w=64u l=16u ng=8
XM2a nx rr s2a vss sg13_lv_nmos w=8u l=2u
XM2b ny ra s2b vss sg13_lv_nmos w=8u l=2u
XRd2 s2a s2b vss rppd w=0.5u l=53.4u b=3
XMt2a s2a vbt vss vss sg13_lv_nmos w=64u l=16u ng=8
XMt2b s2b vbt vss vss sg13_lv_nmos w=64u l=16u ng=8

* FOLDED CASCODE
XMpfx nx vbp vdd vdd sg13_lv_pmos w=200u l=4u ng=10 ; 12.8 uA, gm/ID 17: Vdsat low enough for the pair 2 drains
XMpfy ny vbp vdd vdd sg13_lv_pmos w=200u l=4u ng=10
XMpcx dx vbpc nx vdd sg13_lv_pmos w=8u l=1u
XMpcy o1 vbpc ny vdd sg13_lv_pmos w=8u l=1u
XMncx dx vbncf mx vss sg13_lv_nmos w=4u l=1u
XMncy o1 vbncf my vss sg13_lv_nmos w=4u l=1u
XMnmx mx dx vss vss sg13_lv_nmos w=4u l=8u ; 32 um^2 for match, small enough that its pole stays above the crossing
XMnmy my dx vss vss sg13_lv_nmos w=4u l=8u

* SECOND STAGE AND COMPENSATION
XM2s go2 o1 vss vss sg13_lv_nmos w=4.5u l=0.13u ; 23 uA, short L: its Vgs keeps o1 above the fold cascode
XM2p go2 vbp vdd vdd sg13_lv_pmos w=360u l=4u ng=18
XRz go2 zc vss rppd w=0.5u l=14u ; about 8 kohm, above 1/gm2 and below 1/(Gm gm_o R_VI)
XCc zc o1 cap_cmim w=33u l=33u ; 1.6 pF Miller: 0 dB at 1 to 11 MHz over the range

* V-TO-I
XRvi vdd ra vss rppd w=1u l=18.45u b=3 ; R_VI 20.0 kohm, interleaved with R_REF
XRref vdd rr vss rppd w=1u l=18.45u b=3
XMo m go2 vss vss sg13_lv_nmos w=32u l=2u ng=4 ; 64 um^2 for the copy's match, gm/ID 15 at 30 uA, no degeneration
XMc ra vbnc m vss sg13_lv_nmos w=40u l=0.5u ng=4
XMrr mr ib vss vss sg13_lv_nmos w=8u l=16u ng=2 ; pedestal reference 5 uA
XMrrc rr vbnc mr vss sg13_lv_nmos w=4u l=1u

* COPY TO IOUT
XMo2 m2 go2 vss vss sg13_lv_nmos w=32u l=2u ng=4
XMc2 pg vbnc m2 vss sg13_lv_nmos w=40u l=0.5u ng=4
XMpd pd1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMpdc pg vbpo pd1 vdd sg13_lv_pmos w=40u l=1u ng=4
XMpo po1 pg vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMpoc iout vbpo po1 vdd sg13_lv_pmos w=40u l=1u ng=4

* INTERCEPT DAC
XMnbd vbd ib vss vss sg13_lv_nmos w=16u l=16u ng=4
XMdb vbd vbd vdd vdd sg13_lv_pmos w=97.2u l=16u ng=324 ; 324 units: 32 nA a unit, and 10.4 uA slews the 100 pF of unit gates after the ramp
XU9 x9 vbd vdd vdd sg13_lv_pmos w=153.6u l=16u ng=512 ; unit 0.3/16, 4.8 um^2
XU8 x8 vbd vdd vdd sg13_lv_pmos w=76.8u l=16u ng=256
XU7 x7 vbd vdd vdd sg13_lv_pmos w=38.4u l=16u ng=128
XU6 x6 vbd vdd vdd sg13_lv_pmos w=19.2u l=16u ng=64
XU5 x5 vbd vdd vdd sg13_lv_pmos w=9.6u l=16u ng=32
XU4 x4 vbd vdd vdd sg13_lv_pmos w=4.8u l=16u ng=16
XU3 x3 vbd vdd vdd sg13_lv_pmos w=2.4u l=16u ng=8
XU2 x2 vbd vdd vdd sg13_lv_pmos w=1.2u l=16u ng=4
XU1 x1 vbd vdd vdd sg13_lv_pmos w=0.6u l=16u ng=2
XU0 x0 vbd vdd vdd sg13_lv_pmos w=0.3u l=16u
* The extra unit is always dumped, so the offset is (code - 512) units.
XUx xx vbd vdd vdd sg13_lv_pmos w=0.3u l=16u

XSA9 dd ic9 x9 vdd sg13_lv_pmos w=76.8u l=0.5u ng=512
XSB9 do vref x9 vdd sg13_lv_pmos w=76.8u l=0.5u ng=512
XSA8 dd ic8 x8 vdd sg13_lv_pmos w=38.4u l=0.5u ng=256
XSB8 do vref x8 vdd sg13_lv_pmos w=38.4u l=0.5u ng=256
XSA7 dd ic7 x7 vdd sg13_lv_pmos w=19.2u l=0.5u ng=128
XSB7 do vref x7 vdd sg13_lv_pmos w=19.2u l=0.5u ng=128
XSA6 dd ic6 x6 vdd sg13_lv_pmos w=9.6u l=0.5u ng=64
XSB6 do vref x6 vdd sg13_lv_pmos w=9.6u l=0.5u ng=64
XSA5 dd ic5 x5 vdd sg13_lv_pmos w=4.8u l=0.5u ng=32
XSB5 do vref x5 vdd sg13_lv_pmos w=4.8u l=0.5u ng=32
XSA4 dd ic4 x4 vdd sg13_lv_pmos w=2.4u l=0.5u ng=16
XSB4 do vref x4 vdd sg13_lv_pmos w=2.4u l=0.5u ng=16
XSA3 dd ic3 x3 vdd sg13_lv_pmos w=1.2u l=0.5u ng=8
XSB3 do vref x3 vdd sg13_lv_pmos w=1.2u l=0.5u ng=8
XSA2 dd ic2 x2 vdd sg13_lv_pmos w=0.6u l=0.5u ng=4
XSB2 do vref x2 vdd sg13_lv_pmos w=0.6u l=0.5u ng=4
XSA1 dd ic1 x1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=2
XSB1 do vref x1 vdd sg13_lv_pmos w=0.3u l=0.5u ng=2
XSA0 dd ic0 x0 vdd sg13_lv_pmos w=0.15u l=0.5u
XSB0 do vref x0 vdd sg13_lv_pmos w=0.15u l=0.5u
XSAx dd vss xx vdd sg13_lv_pmos w=0.15u l=0.5u
XDoi do do vss vss sg13_lv_nmos w=168u l=4u ng=21 ; 21:1, I_U = 1.5 nA: step under 0.1 u at 0.6x of tt's u
XDoo dom do vss vss sg13_lv_nmos w=8u l=4u
XDoc rr vbncf dom vss sg13_lv_nmos w=4u l=1u
XDdi dd dd vss vss sg13_lv_nmos w=168u l=4u ng=21
XDdo ddm dd vss vss sg13_lv_nmos w=8u l=4u
XDdc ra vbncf ddm vss sg13_lv_nmos w=4u l=1u

* WIRE ESTIMATES
Cw_fp fp vss 10f
Cw_fn fn vss 10f
Cw_nx nx vss 5f
Cw_ny ny vss 5f
Cw_dx dx vss 3f
Cw_o1 o1 vss 5f
Cw_go2 go2 vss 8f
Cw_ra ra vss 8f
Cw_rr rr vss 5f
Cw_m m vss 3f
Cw_pg pg vss 5f
.ends botrms_ota
