* botrms_sqr: Gilbert quad on two level-shifted flipped-voltage followers, both inputs tied
.subckt botrms_sqr xp xn yp yn msp msn ib vdd vss

* QUAD
XM1a  msp xp sp vss sg13_lv_nmos w=4u l=0.25u   ; 1 um2 an instance, 2 um2 a device; 10 uA at 2.5 uA/um, gm/ID 18
XM1b  msp xp sp vss sg13_lv_nmos w=4u l=0.25u
XM2a  msn xn sp vss sg13_lv_nmos w=4u l=0.25u
XM2b  msn xn sp vss sg13_lv_nmos w=4u l=0.25u
XM3a  msn xp sn vss sg13_lv_nmos w=4u l=0.25u
XM3b  msn xp sn vss sg13_lv_nmos w=4u l=0.25u
XM4a  msp xn sn vss sg13_lv_nmos w=4u l=0.25u
XM4b  msp xn sn vss sg13_lv_nmos w=4u l=0.25u

* LOADS AND PRODUCT FILTER
XRlp  vdd msp vss rppd w=1u l=38.4u     ; 10 kohm: msp 0.40 V under vdd at 40 uA
XRln  vdd msn vss rppd w=1u l=38.4u
XCd   msp msn cap_cmim w=27u l=27u      ; 1.1 pF differential: 4.8 GHz product down before the OTA
XCp   msp vss cap_cmim w=11.5u l=11.5u
XCn   msn vss cap_cmim w=11.5u l=11.5u

* FOLLOWER, SP SIDE
XMinp pdp yp sp vss sg13_lv_nmos w=20u l=0.25u ng=4 ; 54 uA at the quad's density, so each quad device mirrors it
XRlsp pdp gfp vss rppd w=0.5u l=58u     ; 30 kohm x 5 uA: the sink's gate 0.16 V under pdp, room for Min above sp
XClsp pdp gfp cap_cmim w=4u l=4u        ; 24 fF bypass: no RC pole in the follower loop
XMlsp gfp ib vss vss sg13_lv_nmos w=0.5u l=0.5u     ; 5 uA
XMfp  sp gfp vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 ; 96 uA at 27 uA/um, gm/ID 9.3: Vdsat 0.21 V
XMbp  pdp pb vdd vdd sg13_lv_pmos w=66u l=0.5u ng=6  ; 61 uA, gm/ID 14.7: Vdsat 0.14 V under pdp at 1.08 V; L 0.5 for the loop's DC gain

* FOLLOWER, SN SIDE
XMinn pdn yn sn vss sg13_lv_nmos w=20u l=0.25u ng=4
XRlsn pdn gfn vss rppd w=0.5u l=58u
XClsn pdn gfn cap_cmim w=4u l=4u
XMlsn gfn ib vss vss sg13_lv_nmos w=0.5u l=0.5u
XMfn  sn gfn vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2
XMbn  pdn pb vdd vdd sg13_lv_pmos w=66u l=0.5u ng=6

* BIAS
XMb0  ib ib vss vss sg13_lv_nmos w=1u l=0.5u        ; 10 uA diode, gm/ID 9.8
XMb1  pb ib vss vss sg13_lv_nmos w=1u l=0.5u
XMb2  pb pb vdd vdd sg13_lv_pmos w=12u l=0.5u        ; PMOS diode, the follower sources copy it x5.5

* WIRE ESTIMATES
Cwsp  sp vss 3f                         ; wire estimate: four quad sources and the follower, 30 um
Cwsn  sn vss 3f                         ; wire estimate
Cwpdp pdp vss 2f                        ; wire estimate
Cwpdn pdn vss 2f                        ; wire estimate
Cwgfp gfp vss 1f                        ; wire estimate
Cwgfn gfn vss 1f                        ; wire estimate
.ends botrms_sqr
