* botrms_dac: bias mirrors, slope DAC and CM-target replica
*
* Function. ibias (20 uA pushed in from vdd) lands on a stacked NMOS cascode diode; cascoded
* NMOS copies feed a 10 uA PMOS master (vpb, LV cascode vpc) and a 2 uA slope-DAC master (vpd).
* Cascoded PMOS outputs SOURCE bias currents into the receiving diodes:
*   ib_drv 20 uA, ib_sqr 10 uA, ib_ota 10 uA, ib_sqrt 10 uA (4 uA PMOS fingers, 5 uA each).
* Slope DAC, binary weighted, unit LSB_SL = 50 nA (one 1 um x 4 um PMOS finger of vpd):
*   i_ref = (21 + n) * 50 nA,  n = sl[6:0]  (1.05 uA at 0, 2.65 uA at 32, 7.40 uA at 127),
*   S ~ sqrt(21 + n): -4.0 dB at n = 0, +4.5 dB at n = 127 about n = 32.
* i_ref is SOURCED INTO botrms_sqrt's iref pin (a stacked NMOS diode there, about 0.6 V).
* Each bit is steered, never interrupted: an NMOS switch (on at sl = vdd) passes it to iref, a
* PMOS switch (on at sl = 0) dumps it to vss; one static pin drives both, no logic. The 21-LSB
* fixed part and each bit are separate instances (ratio mismatch per bit scales with its area).
* vcm: a replica of the squarer's flipped-voltage-follower input device (see its section).
*
* Supply at tt: 48 uA of its own (ibias branch copies, cascode bias, DAC master, dumped bits,
* vcm replica) plus the 20 uA of ibias; 53 uA handed out at code 32.
* Headroom at vdd = 1.08 V: vdd - Vsg(output, 0.22) - Vsd(cascode, 0.15) leaves the receiving
* node up to 0.70 V (ib outputs within 0.6 % from 0.35 to 0.70 V); the DAC path adds the
* steering switch and holds i_ref to 0.70 V on the iref pin (simulated, tt).
.subckt botrms_dac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd vss
*
* --- ibias diode (20 uA): stacked cascode, 2 um fingers so the copies ratio by finger count
XMi0c ibias ibias yi0 vss sg13_lv_nmos w=20u l=2u ng=10 ; 1 uA/um at L 2: gm/ID 15 (table); ibias about 0.69 V
XMi0 yi0 yi0 vss vss sg13_lv_nmos w=20u l=2u ng=10
XMn1 yn1 yi0 vss vss sg13_lv_nmos w=10u l=2u ng=5     ; 10 uA into the PMOS master
XMn1c vpb ibias yn1 vss sg13_lv_nmos w=10u l=2u ng=5  ; cascode: Vds equal to the diode's
XMn2 yn2 yi0 vss vss sg13_lv_nmos w=2u l=2u           ; 2 uA into the slope-DAC master
XMn2c vpd ibias yn2 vss sg13_lv_nmos w=2u l=2u
XMn3 vpc yi0 vss vss sg13_lv_nmos w=1u l=4u           ; about 1 uA for the PMOS cascode bias (value not critical)
*
* --- PMOS master and cascode bias
XMpm ypm vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2      ; 10 uA: 1.25 uA/um at L 1, gm/ID 10 (table)
XMpmc vpb vpc ypm vdd sg13_lv_pmos w=8u l=0.5u ng=2   ; LV cascode
XMpcd vpc vpc vdd vdd sg13_lv_pmos w=0.5u l=4u        ; vpc = vdd - 0.65 V: bottoms keep Vsd >= 0.2 V
*
* --- bias outputs: cascoded PMOS, one 4 um x 1 um finger per 5 uA (ratio by finger count)
XMo1 yo1 vpb vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMo1c ib_drv vpc yo1 vdd sg13_lv_pmos w=16u l=0.5u ng=4
XMo2 yo2 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo2c ib_sqr vpc yo2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMo3 yo3 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo3c ib_ota vpc yo3 vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMo4 yo4 vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2
XMo4c ib_sqrt vpc yo4 vdd sg13_lv_pmos w=8u l=0.5u ng=2
*
* --- slope DAC master: 2 uA in 40 unit fingers (50 nA each, weak inversion at L 4)
XMdm ydm vpd vdd vdd sg13_lv_pmos w=40u l=4u ng=40
XMdmc vpd vpc ydm vdd sg13_lv_pmos w=40u l=1u ng=40
* fixed part: 21 units, always to iref
XMf yf vpd vdd vdd sg13_lv_pmos w=21u l=4u ng=21
XMfc iref vpc yf vdd sg13_lv_pmos w=21u l=1u ng=21
* bit k: 2^k units + cascode; XS steers to iref (sl = 1), XD dumps to vss (sl = 0)
XMb6 yb6 vpd vdd vdd sg13_lv_pmos w=64u l=4u ng=64
XMb6c zb6 vpc yb6 vdd sg13_lv_pmos w=64u l=1u ng=64
XSb6 iref sl6 zb6 vss sg13_lv_nmos w=2u l=0.5u        ; L 0.5 for a low Vt: on with 0.4 V Vgs at 1.08 V
XDb6 vss sl6 zb6 vdd sg13_lv_pmos w=2u l=0.13u
XMb5 yb5 vpd vdd vdd sg13_lv_pmos w=32u l=4u ng=32
XMb5c zb5 vpc yb5 vdd sg13_lv_pmos w=32u l=1u ng=32
XSb5 iref sl5 zb5 vss sg13_lv_nmos w=2u l=0.5u
XDb5 vss sl5 zb5 vdd sg13_lv_pmos w=1u l=0.13u
XMb4 yb4 vpd vdd vdd sg13_lv_pmos w=16u l=4u ng=16
XMb4c zb4 vpc yb4 vdd sg13_lv_pmos w=16u l=1u ng=16
XSb4 iref sl4 zb4 vss sg13_lv_nmos w=2u l=0.5u
XDb4 vss sl4 zb4 vdd sg13_lv_pmos w=1u l=0.13u
XMb3 yb3 vpd vdd vdd sg13_lv_pmos w=8u l=4u ng=8
XMb3c zb3 vpc yb3 vdd sg13_lv_pmos w=8u l=1u ng=8
XSb3 iref sl3 zb3 vss sg13_lv_nmos w=2u l=0.5u
XDb3 vss sl3 zb3 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb2 yb2 vpd vdd vdd sg13_lv_pmos w=4u l=4u ng=4
XMb2c zb2 vpc yb2 vdd sg13_lv_pmos w=4u l=1u ng=4
XSb2 iref sl2 zb2 vss sg13_lv_nmos w=2u l=0.5u
XDb2 vss sl2 zb2 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb1 yb1 vpd vdd vdd sg13_lv_pmos w=2u l=4u ng=2
XMb1c zb1 vpc yb1 vdd sg13_lv_pmos w=2u l=1u ng=2
XSb1 iref sl1 zb1 vss sg13_lv_nmos w=2u l=0.5u
XDb1 vss sl1 zb1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMb0 yb0 vpd vdd vdd sg13_lv_pmos w=1u l=4u
XMb0c zb0 vpc yb0 vdd sg13_lv_pmos w=1u l=1u
XSb0 iref sl0 zb0 vss sg13_lv_nmos w=2u l=0.5u
XDb0 vss sl0 zb0 vdd sg13_lv_pmos w=0.5u l=0.13u
*
* vcm replica (sizes owned by the core designer)
* DR6: vcm is set from vss and the NMOS threshold, not from vdd. 10 uA from a PMOS mirror
* output into a diode-connected replica of the squarer's FVF input device (same L, same
* current density: 10 uA/um), its source on rppd that holds it at the FVF output level, so
*   vcm = 10 uA x R_rep + Vgs_in(10 uA/um, L 0.25, Vsb = the same level)
* and the driver's CMFB puts x there: the FVF output then sits at 10 uA x R_rep (about 0.38 V)
* at every corner. vcm is high impedance (only gates load it): 1 pF to vss.
XMo5 vcm vpb vdd vdd sg13_lv_pmos w=8u l=1u ng=2  ; 10 uA, no cascode: vcm ~0.9 V leaves 0.18 V at 1.08 V, room for one device
XM_rep vcm vcm vs_rep vss sg13_lv_nmos w=1u l=0.25u ; replica of the FVF input (w=5u at 50 uA): 10 uA/um
XRrep vs_rep vss vss rppd w=1u l=150u  ; 39 kohm x 10 uA = 0.39 V: the FVF output level (tt: x 0.88 -> sp 0.38 simulated)
XCvcm vcm vss cap_cmim w=26u l=26u    ; 1 pF: vcm stays put while the CMFB samples it
.ends botrms_dac
