vi_lin: DC sweep of v_ms 0 to 0.5 V into botrms_ota, gain error of the V-to-I at iout
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.3}
Vdm dm 0 0
Ep msp cm dm 0 0.5
En msn cm dm 0 -0.5
Iib vdd ib 10u
Vout iout 0 0.5
V9 ic9 0 {vdd}
V8 ic8 0 0
V7 ic7 0 0
V6 ic6 0 0
V5 ic5 0 0
V4 ic4 0 0
V3 ic3 0 0
V2 ic2 0 0
V1 ic1 0 0
V0 ic0 0 0
X1 msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 iout ib vdd 0 botrms_ota
* the reference resistor: same w, l, b as R_VI
XRchk vdd rchk 0 rppd w=1u l=18.45u b=3
Vrchk rchk 0 {vdd-0.3}
.control
dc Vdm 0 0.5 0.005
let vv = v(dm)
let iv = i(vout)
let ract = 0.3 / i(vrchk)
let r0 = ract[0]
let i0 = iv[0]
let use = vv ge 0.0249
let vs = vv + (vv lt 0.0249)
let g = ((iv - i0) / vs) * r0 - 1
let err = abs(g) * use
let x = vecmax(err) * 100
let i0u = i0 * 1e6
let ifs = iv[length(iv) - 1] * 1e6
echo "r_actual_ohm = $&r0"
echo "iout_at_0_ua = $&i0u"
echo "iout_at_0p5_ua = $&ifs"
echo "gain_err_pct = $&x"
let idd = (-i(vdd) - 10e-6 - i(vrchk))
let idd_ma = idd[0] * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
