* botrms_sqr: Gilbert squarer of botrmsprobe (inside botrms_core, the drawn core).
*
* Function. A cross-coupled NMOS quad whose gates take x and whose sources are driven by two
* flipped-voltage followers (FVF) that follow the same x: both squarer inputs tied together
* (Architecture, Blocks; the 2009 thesis "RMS value detection systems for signals in wireless
* systems", chapter 3 and section 5.4). With x = xp - xn and each FVF output at x_side - Vgs_in:
*   M1 (gate xp, source sp), M4 (gate xn, source sn): Vgs = Vgs_in, constant (reference half)
*   M2 (gate xn, source sp): Vgs = Vgs_in - x;   M3 (gate xp, source sn): Vgs = Vgs_in + x
*   square law I = K (Vgs - Vt)^2:   i(M2 + M3) - i(M1 + M4) = 2 K x^2
*   over a cycle, x = X sin(wt):     dI = K X^2,   v_ms = v(msp) - v(msn) = dI * RLq
* Common mode on x cancels (each FVF follows its own side), so the driver's unbalanced swing
* does no harm to the product. The quad devices and the FVF input devices share L and current
* density, so each quad device mirrors its FVF input device (12.5 uA of 50 uA per 1.25 um of
* 5 um) at every corner; the FVF output level is what vcm (botrms_dac's replica) sets.
*   K ~ 25 uA / (0.2 V)^2 ~ 0.6 mA/V^2 per device pair;  RLq = 10 kohm
*   simulated at tt (vcm 0.86 V, ideal bias): u = 1.15 mV at -25 dBm, ms compressed 0.30 dB
*   at -5 dBm against -25 dBm (0.15 dB of reading), reading 1 GHz against 2.4 GHz +0.13 dB
*   with the driver's designed input tilt.
* A 1.1 pF cap across msp/msn and 0.2 pF to vss each side take the 4.8 GHz product down before
* the OTA's RC averaging (pole 10 kohm x 1.3 pF ~ 12 MHz: 13 ns, far inside the averaging).
*
* Headroom at vdd = 1.08 V (ss_cold tightest):
*   FVF output sp/sn ~ 0.38 V (vcm 0.90): Mf vds = 0.38 - swing > vdsat ~0.24 + 0.05
*   FVF input Min: vd - vs = vgs_f (~0.70) - 0.38 = 0.32 > vdsat ~0.16 + swing
*   quad drain = vdd - 2 x 25 uA x 10 kohm = 0.58 V; quad vds = 0.20 > vdsat 0.16 at rest
*   simulated at tt, -5 dBm (benches/sat_margin.sp method, ideal vcm 0.90): least margin 25 mV,
*   on Mfn (the side the driver drives hardest): short of the 50 mV row (signoff/pending).
*
* Ports: xp xn (quad gates), yp yn (FVF gates), msp msn (ms output), ib (10 uA in), vdd, vss.
.subckt botrms_sqr xp xn yp yn msp msn ib vdd vss
* --- quad: each device two separate instances (never m=), for matching (design review DR2)
XM1a  msp xp sp vss sg13_lv_nmos w=1.25u l=0.25u ; FVF input density (10 uA/um, gm/ID ~12 at L 0.25): 12.5 uA; L 0.25 for the x-node C (flat_1g)
XM1b  msp xp sp vss sg13_lv_nmos w=1.25u l=0.25u ; second half of M1: 25 uA, W x L 0.63 um2 in all (mismatch: next issue)
XM2a  msn xn sp vss sg13_lv_nmos w=1.25u l=0.25u ; signal device: Vgs = Vgs_in - x
XM2b  msn xn sp vss sg13_lv_nmos w=1.25u l=0.25u
XM3a  msn xp sn vss sg13_lv_nmos w=1.25u l=0.25u ; signal device: Vgs = Vgs_in + x
XM3b  msn xp sn vss sg13_lv_nmos w=1.25u l=0.25u
XM4a  msp xn sn vss sg13_lv_nmos w=1.25u l=0.25u ; reference device, as M1
XM4b  msp xn sn vss sg13_lv_nmos w=1.25u l=0.25u
* --- loads and the first filtering of the 4.8 GHz product
XRlp  vdd msp vss rppd w=1u l=38.4u   ; 10 kohm: 0.5 V drop at 50 uA; u = 1.15 mV at tt (0.85 mV at 8 kohm, L 0.5 quad)
XRln  vdd msn vss rppd w=1u l=38.4u   ; matched load
XCd   msp msn cap_cmim w=27u l=27u    ; 1.1 pF differential: 4.8 GHz product down ~50 dB at the OTA input
XCp   msp vss cap_cmim w=11.5u l=11.5u ; 0.2 pF to vss (common-mode ripple)
XCn   msn vss cap_cmim w=11.5u l=11.5u
* --- FVF on the sp side: Min follows yp, Mf sinks the quad's current
XMinp pdp yp sp vss sg13_lv_nmos w=5u l=0.25u    ; FVF input, 50 uA at 10 uA/um (gm/ID ~12): the quad's density
XMfp  sp pdp vss vss sg13_lv_nmos w=2u l=0.13u   ; FVF sink, 100 uA at 50 uA/um (gm/ID ~7.5): vgs ~0.70 lifts pdp, room for Min above sp (4 um left Min 50 mV short); 4 fF at pdp
XMbp  pdp pb vdd vdd sg13_lv_pmos w=3u l=0.13u   ; 50 uA into the FVF (17 uA/um, gm/ID 8); L 0.13 keeps pdp's C small: the loop follows at 2.4 GHz (L 0.25 cost 0.5 dB of flatness)
* --- FVF on the sn side
XMinn pdn yn sn vss sg13_lv_nmos w=5u l=0.25u    ; as XMinp
XMfn  sn pdn vss vss sg13_lv_nmos w=2u l=0.13u   ; as XMfp
XMbn  pdn pb vdd vdd sg13_lv_pmos w=3u l=0.13u   ; as XMbp
* --- bias: ib (10 uA in) -> NMOS diode -> 10 uA into the PMOS diode that sets pb
XMb0  ib ib vss vss sg13_lv_nmos w=1u l=0.5u     ; diode, 10 uA at gm/ID 10 (L 0.5, 10 uA/um)
XMb1  pb ib vss vss sg13_lv_nmos w=1u l=0.5u     ; 10 uA copy
XMb2  pb pb vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; PMOS diode at the FVF sources' density: they copy it x5
.ends botrms_sqr
