drv: operating point, gain and ms signal of botrms_core's driver at rest and at -25 dBm
.include cells/botrmsprobe.spice
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u
Vsl6 sl6 0 0
Vsl5 sl5 0 {vdd}
Vsl4 sl4 0 0
Vsl3 sl3 0 0
Vsl2 sl2 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
Vic9 ic9 0 {vdd}
Vic8 ic8 0 0
Vic7 ic7 0 0
Vic6 ic6 0 0
Vic5 ic5 0 0
Vic4 ic4 0 0
Vic3 ic3 0 0
Vic2 ic2 0 0
Vic1 ic1 0 0
Vic0 ic0 0 0
* -25 dBm: 17.78 mV peak on the line, 35.57 mV open-circuit behind 50 ohm
Vsrc src 0 dc 0 ac 2 sin(0 0.035566 2.4e9)
Rsrc src tap 50
Rterm tap 0 50
Cload out 0 2p
X1 tap out ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 vdd 0 botrmsprobe
.save v(x1.xcore.xp) v(x1.xcore.xn) v(x1.vcm) v(x1.msp) v(tap) v(vdd)
+ @n.x1.xcore.xsqr.xm1a.nsg13_lv_nmos[ids] @n.x1.xcore.xsqr.xm1b.nsg13_lv_nmos[ids]
+ @n.x1.xcore.xsqr.xm2a.nsg13_lv_nmos[ids] @n.x1.xcore.xsqr.xm2b.nsg13_lv_nmos[ids]
+ @n.x1.xcore.xsqr.xm3a.nsg13_lv_nmos[ids] @n.x1.xcore.xsqr.xm3b.nsg13_lv_nmos[ids]
+ @n.x1.xcore.xsqr.xm4a.nsg13_lv_nmos[ids] @n.x1.xcore.xsqr.xm4b.nsg13_lv_nmos[ids]
.control

* REST
op
let pair_ua = 1e6 * (@n.x1.xcore.xdrv.xm1.nsg13_lv_nmos[ids] + @n.x1.xcore.xdrv.xm2.nsg13_lv_nmos[ids]) / 2
let cm_err_mv = 1000 * ((v(x1.xcore.xp) + v(x1.xcore.xn)) / 2 - v(x1.vcm))
let top_margin_mv = 1000 * (@n.x1.xcore.xdrv.xmp.nsg13_lv_pmos[vds] - @n.x1.xcore.xdrv.xmp.nsg13_lv_pmos[vdss])
let ip = @n.x1.xcore.xsqr.xm1a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm1b.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4b.nsg13_lv_nmos[ids]
let in = @n.x1.xcore.xsqr.xm2a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm2b.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm3a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm3b.nsg13_lv_nmos[ids]
let rload = (v(vdd) - v(x1.msp)) / ip
let di_rest = ip - in
echo "pair_ua = $&pair_ua"
echo "cm_err_mv = $&cm_err_mv"
echo "top_margin_mv = $&top_margin_mv"

* GAIN
ac lin 15 1e9 2.4e9
let g = db((v(x1.xcore.xp) - v(x1.xcore.xn)) / v(tap))
meas ac gain_db find g at=2.4e9
meas ac gain_1g_db find g at=1e9
let tilt_db = gain_1g_db - gain_db
echo "tilt_db = $&tilt_db"

* MS SIGNAL
tran 5p 30n 0 5p
let di = @n.x1.xcore.xsqr.xm1a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm1b.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4b.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm2a.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm2b.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm3a.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm3b.nsg13_lv_nmos[ids]
meas tran quad_di_a avg di from=15n to=30n
let u_mv = 1000 * op1.rload * (op1.di_rest - quad_di_a)
echo "u_mv = $&u_mv"

* MS SIGNAL AT 1 GHZ
alter @vsrc[sin] = [ 0 0.035566 1e9 ]
tran 5p 30n 0 5p
let di = @n.x1.xcore.xsqr.xm1a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm1b.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4a.nsg13_lv_nmos[ids] + @n.x1.xcore.xsqr.xm4b.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm2a.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm2b.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm3a.nsg13_lv_nmos[ids] - @n.x1.xcore.xsqr.xm3b.nsg13_lv_nmos[ids]
meas tran quad_di_1g_a avg di from=15n to=30n
let flat_db = 10 * log10((op1.di_rest - quad_di_1g_a) / (op1.di_rest - tran1.quad_di_a))
echo "flat_db = $&flat_db"
.endc
.end
