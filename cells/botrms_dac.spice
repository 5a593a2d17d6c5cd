* botrms_dac: bias mirrors, slope DAC and CM-target replica
.subckt botrms_dac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd vss
*
* IBIAS DIODE
XMi0c ibias ibias yi0 vss sg13_lv_nmos w=20u l=2u ng=10 ; 1 uA/um at L 2, gm/ID 15; 2 um fingers ratio the copies
XMi0 yi0 yi0 vss vss sg13_lv_nmos w=20u l=2u ng=10
XMn1 yn1 yi0 vss vss sg13_lv_nmos w=10u l=2u ng=5     ; 10 uA into the PMOS master
XMn1c vpb ibias yn1 vss sg13_lv_nmos w=10u l=2u ng=5  ; cascode: Vds equal to the diode's
XMn2 yn2 yi0 vss vss sg13_lv_nmos w=1.995u l=2u       ; 2 uA into the slope-DAC master, 0.25 % narrow: centres i_ref over the corners
XMn2c vpd ibias yn2 vss sg13_lv_nmos w=2u l=2u
XMn3 vpc yi0 vss vss sg13_lv_nmos w=1u l=4u           ; about 1 uA for the PMOS cascode bias
*
* PMOS MASTER AND CASCODE BIAS
XMpm ypm vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; 10 uA: 1.25 uA/um at L 1, gm/ID 10
XMpmc vpb vpc ypm vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMpcd vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=4u        ; vpc about 0.65 V under vdd
*
* BIAS OUTPUTS
XMo1 yo1 vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4     ; one 4 um finger per 5 uA
XMo1c ib_drv vpc yo1 vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMo2 yo2 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo2c ib_sqr vpc yo2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMo3 yo3 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo3c ib_ota vpc yo3 vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMo4 yo4 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo4c ib_sqrt vpc yo4 vdd sg13_lv_pmos w=8u l=0.5u ng=2
*
* SLOPE DAC MASTER
XMdm ydm vpd vdd vdd sg13_lv_pmos w=40u l=4u ng=40    ; 50 nA a 1 um finger, weak inversion at L 4
XMdmc vpd vpc ydm vdd sg13_lv_pmos w=40u l=1u ng=40
*
* FIXED PART
XMf yf vpd vdd vdd sg13_lv_pmos w=21u l=4u ng=21
XMfc iref vpc yf vdd sg13_lv_pmos w=21u l=1u ng=21
*
* STEERED BITS
* Each bit is steered between the iref pin and a dump diode, never interrupted. The dump
* diode sits near the pin level, so an off pass device sees a negative Vgs and leaks nothing.
XMdd dump dump vss vss sg13_lv_nmos w=4u l=2u
XMb6 yb6 vpd vdd vdd sg13_lv_pmos w=64u l=4u ng=64
XMb6c zb6 vpc yb6 vdd sg13_lv_pmos w=64u l=1u ng=64
XSb6 iref sl6 zb6 vss sg13_lv_nmos w=2u l=1u          ; pass: 0.2 V overdrive at ss_cold with the pin under 0.48 V
XDb6 dump slb6 zb6 vss sg13_lv_nmos w=2u l=1u         ; dump, driven from the local inverter
XVp6 slb6 sl6 vdd vdd sg13_lv_pmos w=1u l=0.13u       ; static inverter, no supply current
XVn6 slb6 sl6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb5 yb5 vpd vdd vdd sg13_lv_pmos w=32u l=4u ng=32
XMb5c zb5 vpc yb5 vdd sg13_lv_pmos w=32u l=1u ng=32
XSb5 iref sl5 zb5 vss sg13_lv_nmos w=2u l=1u
XDb5 dump slb5 zb5 vss sg13_lv_nmos w=2u l=1u
XVp5 slb5 sl5 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn5 slb5 sl5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb4 yb4 vpd vdd vdd sg13_lv_pmos w=16u l=4u ng=16
XMb4c zb4 vpc yb4 vdd sg13_lv_pmos w=16u l=1u ng=16
XSb4 iref sl4 zb4 vss sg13_lv_nmos w=2u l=1u
XDb4 dump slb4 zb4 vss sg13_lv_nmos w=2u l=1u
XVp4 slb4 sl4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn4 slb4 sl4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb3 yb3 vpd vdd vdd sg13_lv_pmos w=8u l=4u ng=8
XMb3c zb3 vpc yb3 vdd sg13_lv_pmos w=8u l=1u ng=8
XSb3 iref sl3 zb3 vss sg13_lv_nmos w=2u l=1u
XDb3 dump slb3 zb3 vss sg13_lv_nmos w=2u l=1u
XVp3 slb3 sl3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn3 slb3 sl3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb2 yb2 vpd vdd vdd sg13_lv_pmos w=4u l=4u ng=4
XMb2c zb2 vpc yb2 vdd sg13_lv_pmos w=4u l=1u ng=4
XSb2 iref sl2 zb2 vss sg13_lv_nmos w=2u l=1u
XDb2 dump slb2 zb2 vss sg13_lv_nmos w=2u l=1u
XVp2 slb2 sl2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn2 slb2 sl2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb1 yb1 vpd vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XMb1c zb1 vpc yb1 vdd sg13_lv_pmos w=2u l=1u ng=2
XSb1 iref sl1 zb1 vss sg13_lv_nmos w=2u l=1u
XDb1 dump slb1 zb1 vss sg13_lv_nmos w=2u l=1u
XVp1 slb1 sl1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn1 slb1 sl1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb0 yb0 vpd vdd vdd sg13_lv_pmos w=1u l=4u
XMb0c zb0 vpc yb0 vdd sg13_lv_pmos w=1u l=1u
XSb0 iref sl0 zb0 vss sg13_lv_nmos w=2u l=1u
XDb0 dump slb0 zb0 vss sg13_lv_nmos w=2u l=1u
XVp0 slb0 sl0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XVn0 slb0 sl0 vss vss sg13_lv_nmos w=0.5u l=0.13u
*
* vcm replica (sizes owned by the core designer)
XRa  vdd va vss rppd w=0.5u l=77u       ; 40 kohm from vdd: 13 uA at 1.2 V, more at high supply
XMra va va vss vss sg13_lv_nmos w=0.15u l=0.13u     ; follower-sink type at 85 uA/um, gm/ID 7
XMrb vdd va sr vss sg13_lv_nmos w=7u l=1u           ; long L, 5 uA in weak inversion: sr = Vgs(Mra) - Vgs(Mrb), the sink's Vdsat plus margin
XMrs sr yi0 vss vss sg13_lv_nmos w=10u l=2u ng=5    ; 10 uA
XMo6 vcmn vpb vdd vdd sg13_lv_pmos w=4u l=1u        ; 5 uA
XMri vcmn vcmn sr vss sg13_lv_nmos w=2u l=0.25u     ; follower input replica at its 2.5 uA/um, source on sr
XMvs vcmp yi0 vss vss sg13_lv_nmos w=4u l=2u ng=2   ; 4.5 uA
XMvp vcmp vcmp vdd vdd sg13_lv_pmos w=2u l=1u       ; vcmp = vdd - Vsg
XRn  vcmn vcm vss rhigh w=0.5u l=50u
XRp  vcmp vcm vss rhigh w=0.5u l=117u
* vcm takes 70 % of the replica level and 30 % of the supply-referred one. The driver needs x
* high at ff_hot (its pair and tail) and low at ss (its top PMOS), and the replica alone moves
* 0.11 V the other way.
XCvcm vcm vss cap_cmim w=26u l=26u      ; 1 pF
.ends botrms_dac
