offset: ms offset at the OTA input in volts, from the DC operating point without RF
Vdd vdd 0 {vdd}
Iibias vdd ibias 20u
Rline tap 0 50
Rterm tap 0 50
Vsl6 sl6 0 0
Vsl5 sl5 0 {vdd}
Vsl4 sl4 0 0
Vsl3 sl3 0 0
Vsl2 sl2 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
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
Xdac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd 0 botrms_dac
Xcore tap msp msn ib_drv ib_sqr vcm vdd 0 botrms_core
Xota msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 ims ib_ota vdd 0 botrms_ota
Vsense ims iin 0
Xsqrt iin iref out ib_sqrt vdd 0 botrms_sqrt
Cout out 0 2p
XRchk vdd rchk 0 rppd w=1u l=18.45u b=3
Vrchk rchk 0 {vdd-0.3}
.control
op
let ract = 0.3 / i(vrchk)
let vos_mv = (i(vsense) - 5e-6) * ract * 1e3
let vos_core_mv = (v(msp) - v(msn)) * 1e3
let vos_ota_mv = vos_mv - vos_core_mv
let iout_ua = i(vsense) * 1e6
let ms_cm = (v(msp) + v(msn)) / 2
echo "vos_mv = $&vos_mv"
echo "vos_core_mv = $&vos_core_mv"
echo "vos_ota_mv = $&vos_ota_mv"
echo "iout_ua = $&iout_ua"
echo "ms_cm_v = $&ms_cm"
.endc
.end
