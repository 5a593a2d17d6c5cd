ota_rc: time constant of botrms_ota's RC averaging and its loss at 4.8 GHz
Vdd vdd 0 {vdd}
Vcm cm 0 {vdd-0.3}
Vstep dm 0 dc 0 pwl(0 0 20n 0 20.1n 0.02) ac 1
Ep sp cm dm 0 0.5
En sn cm dm 0 -0.5
XRsp sp msp 0 rppd w=1u l=103u
XRsn sn msn 0 rppd w=1u l=103u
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
.control
save v(x1.fp) v(x1.fn) v(sp) v(sn)
tran 0.5n 1.5u
let vd = v(x1.fp) - v(x1.fn)
meas tran d0 avg vd from=5n to=19n
meas tran d1 avg vd from=1.4u to=1.5u
let target = d0 + 0.632 * (d1 - d0)
meas tran t63 when vd=target rise=1
let tau_ns = (t63 - 20.05e-9) * 1e9
echo "tau_ns = $&tau_ns"
ac lin 1 4.8e9 4.8e9
let g = db((v(x1.fp) - v(x1.fn)) / (v(sp) - v(sn)))
let at_4g8_db = g
echo "at_4g8_db = $&at_4g8_db"
.endc
.end
