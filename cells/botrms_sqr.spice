* botrms_sqr: Gilbert quad on two level-shifted flipped-voltage followers, both inputs tied
.subckt botrms_sqr xp xn yp yn msp msn ib vdd vss

* QUAD
XM1a  msp xp sp vss sg13_lv_nmos w=4u l=0.25u   ; 3.4 uA at 0.86 uA/um, gm/ID 24: area held down by the load on x
XM1b  msp xp sp vss sg13_lv_nmos w=4u l=0.25u
XM2a  msn xn sp vss sg13_lv_nmos w=4u l=0.25u
XM2b  msn xn sp vss sg13_lv_nmos w=4u l=0.25u
XM3a  msn xp sn vss sg13_lv_nmos w=4u l=0.25u
XM3b  msn xp sn vss sg13_lv_nmos w=4u l=0.25u
XM4a  msp xn sn vss sg13_lv_nmos w=4u l=0.25u
XM4b  msp xn sn vss sg13_lv_nmos w=4u l=0.25u

* LOADS AND PRODUCT FILTER
XRlp  vdd msp vss rppd w=1u l=103u      ; 27 kohm: msp 0.37 V under vdd at 14 uA
XRln  vdd msn vss rppd w=1u l=103u
XCd   msp msn cap_cmim w=16.5u l=16.5u  ; 0.41 pF differential: 4.8 GHz product down before the OTA, pole as with 10 kohm
XCp   msp vss cap_cmim w=7u l=7u
XCn   msn vss cap_cmim w=7u l=7u

* FOLLOWER, SP SIDE
XMinp pdp yp sp vss sg13_lv_nmos w=60u l=0.25u ng=12 ; 55 uA at the quad's density, gm 3.75x the quad's at sp: y gain at 2.4 GHz
XRlsp pdp gfp vss rppd w=0.5u l=76u     ; 39 kohm x 5 uA: the sink's gate 0.21 V under pdp, room for Min above sp
XClsp pdp gfp cap_cmim w=6.9u l=6.9u    ; 72 fF bypass: no RC pole in the follower loop, and it sets the 1 GHz tilt
XMlsp gfp ib vss vss sg13_lv_nmos w=0.5u l=0.5u     ; 5 uA
XMfp  sp gfp vss vss sg13_lv_nmos w=3.6u l=0.13u ng=2 ; 69 uA at 19 uA/um: Vdsat 0.19 V
XMbp  pdp pb vdd vdd sg13_lv_pmos w=66u l=0.5u ng=6  ; 61 uA, gm/ID 14.7: Vdsat 0.14 V under pdp at 1.08 V; L 0.5 for the loop's DC gain

* FOLLOWER, SN SIDE
XMinn pdn yn sn vss sg13_lv_nmos w=60u l=0.25u ng=12
XRlsn pdn gfn vss rppd w=0.5u l=76u
XClsn pdn gfn cap_cmim w=6.9u l=6.9u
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
