root_step: the root from rest to the -25 dBm current, slope code 32
* A trimmed part with no input rests at i_sig = 0. The stand-in first sits at the root's own zero
* (its pedestal sink and bleeds, read at the operating point), so the transient starts at i_sig = 0
* at every corner, and steps by 35, 57 and 90 nA at 50 ns (1 ns edge). The settling time is the
* last time out leaves a band of 0.1 % about its mean over the last 0.5 us. The 10 dB steps
* (180 nA to 1.8 uA at 50 ns, back at 2.55 us) are printed as figures with no row.
.param isig=57n izero=5u base=0 back=57n
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u
Vsl6 sl6 0 0
Vsl5 sl5 0 {vdd}
Vsl4 sl4 0 0
Vsl3 sl3 0 0
Vsl2 sl2 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
Vdrv ib_drv 0 0.5
Vsqr ib_sqr 0 0.5
Vota ib_ota 0 0.5
Xdac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 iref ib_drv ib_sqr ib_ota ib_sqrt vcm vdd 0 botrms_dac
Iin vdd iin dc {izero + base} pwl(0 {izero + base} 50n {izero + base} 51n {izero + base + isig}
+ 2.55u {izero + base + isig} 2.551u {izero + base + back})
Xsqrt iin iref out ib_sqrt vdd 0 botrms_sqrt
Cload out 0 2p
.tran 1n 5u
.save v(out)
.control
let worst = 0
op
let zero = abs(@n.xsqrt.xmped.nsg13_lv_nmos[ids]) + 2 * abs(@n.xsqrt.xmkq.nsg13_lv_pmos[ids]) - abs(@n.xsqrt.xmka.nsg13_lv_pmos[ids])
echo "ZERO $&zero"
alterparam izero = $&zero
foreach step 35n 57n 90n
  alterparam isig = $step
  alterparam back = $step
  reset
  run
  meas tran ofin avg v(out) from=4.5u to=5u
  let err = abs(v(out) / ofin - 1)
  meas tran tset when err=1e-3 cross=LAST
  let ts = (tset - 51n) * 1e6
  echo "STEP $step out=$&ofin settle=$&ts us"
  if ts > worst
    let worst = ts
  end
end
echo "settle_us = $&worst"
alterparam base = 180n
alterparam isig = 1.62u
alterparam back = 0
reset
run
meas tran oup avg v(out) from=2.05u to=2.55u
meas tran odown avg v(out) from=4.5u to=5u
let errup = abs(v(out) / oup - 1)
let errdown = abs(v(out) / odown - 1)
meas tran tup when errup=1e-3 cross=LAST from=51n to=2.55u
meas tran tdown when errdown=1e-3 cross=LAST from=2.551u to=5u
let tsu = (tup - 51n) * 1e6
let tsd = (tdown - 2.551u) * 1e6
echo "step10_up_us = $&tsu"
echo "step10_down_us = $&tsd"
.endc
.end
