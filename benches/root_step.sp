root_step: the root from rest to the -25 dBm current, slope code 32
* A trimmed part with no input rests at i_sig = 0, so the transient starts from the operating
* point at i_sig = 0 and steps the OTA stand-in by 35, 57 and 90 nA at 50 ns (1 ns edge). The
* settling time is the last time out leaves a band of 0.1 % about its mean over the last 0.5 us.
.param isig=57n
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
Iin vdd iin dc 5u pwl(0 5u 50n 5u 51n {5u + isig})
Xsqrt iin iref out ib_sqrt vdd 0 botrms_sqrt
Cload out 0 2p
.tran 1n 5u
.save v(out)
.control
let worst = 0
foreach step 35n 57n 90n
  alterparam isig = $step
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
.endc
.end
