dac: slope-DAC i_ref and bias outputs of botrms_dac into the blocks' own pins
.param c6=0 c5=1 c4=0 c3=0 c2=0 c1=0 c0=0
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 20u
Vsl6 sl6 0 {vdd*c6}
Vsl5 sl5 0 {vdd*c5}
Vsl4 sl4 0 {vdd*c4}
Vsl3 sl3 0 {vdd*c3}
Vsl2 sl2 0 {vdd*c2}
Vsl1 sl1 0 {vdd*c1}
Vsl0 sl0 0 {vdd*c0}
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
Rterm tap 0 50
Cload out 0 2p
Vddd vddd 0 {vdd}
Xdac ibias sl6 sl5 sl4 sl3 sl2 sl1 sl0 irefd ib_drvd ib_sqrd ib_otad ib_sqrtd vcm vddd 0 botrms_dac
Vref irefd iref 0
Vdrv ib_drvd ib_drv 0
Vsqr ib_sqrd ib_sqr 0
Vota ib_otad ib_ota 0
Vsqt ib_sqrtd ib_sqrt 0
Xcore tap msp msn ib_drv ib_sqr vcm vdd 0 botrms_core
Xota msp msn ic9 ic8 ic7 ic6 ic5 ic4 ic3 ic2 ic1 ic0 ims ib_ota vdd 0 botrms_ota
Xsqrt ims iref out ib_sqrt vdd 0 botrms_sqrt
.control
let ref_worst = 0
let bias_worst = 0
let ov_min = 10
let idd_code32 = 0
foreach code 0 32 127
  if $code = 0
    alterparam c5 = 0
  end
  if $code = 32
    alterparam c5 = 1
  end
  if $code = 127
    alterparam c6 = 1
    alterparam c4 = 1
    alterparam c3 = 1
    alterparam c2 = 1
    alterparam c1 = 1
    alterparam c0 = 1
  end
  reset
  op
  if $code = 32
    let idd = -1e6 * i(vddd)
    set idds = "$&idd"
  end
  let nv = $code
  let target = (21 + nv) * 50n
  let ref_err = 100 * (i(vref) / target - 1)
  echo "IREF $code $&i(vref) $&ref_err pin=$&v(iref)"
  if abs(ref_err) > ref_worst
    let ref_worst = abs(ref_err)
  end
  let e_drv = 100 * (i(vdrv) / 20u - 1)
  let e_sqr = 100 * (i(vsqr) / 10u - 1)
  let e_ota = 100 * (i(vota) / 10u - 1)
  let e_sqt = 100 * (i(vsqt) / 10u - 1)
  echo "BIAS $code $&e_drv $&e_sqr $&e_ota $&e_sqt"
  foreach e $&e_drv $&e_sqr $&e_ota $&e_sqt
    if abs($e) > bias_worst
      let bias_worst = abs($e)
    end
  end
  if $code = 0
    let ov = v(xdac.slb0) - v(xdac.dump) - @n.xdac.xdb0.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb1) - v(xdac.dump) - @n.xdac.xdb1.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb2) - v(xdac.dump) - @n.xdac.xdb2.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb3) - v(xdac.dump) - @n.xdac.xdb3.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb4) - v(xdac.dump) - @n.xdac.xdb4.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb5) - v(xdac.dump) - @n.xdac.xdb5.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(xdac.slb6) - v(xdac.dump) - @n.xdac.xdb6.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
  end
  if $code = 127
    let ov = v(sl0) - v(iref) - @n.xdac.xsb0.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl1) - v(iref) - @n.xdac.xsb1.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl2) - v(iref) - @n.xdac.xsb2.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl3) - v(iref) - @n.xdac.xsb3.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl4) - v(iref) - @n.xdac.xsb4.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl5) - v(iref) - @n.xdac.xsb5.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
    let ov = v(sl6) - v(iref) - @n.xdac.xsb6.nsg13_lv_nmos[vth]
    if ov < ov_min
      let ov_min = ov
    end
  end
end
let sw_ov_mv = 1000 * ov_min
echo "iref_err_pct = $&ref_worst"
echo "bias_err_pct = $&bias_worst"
echo "sw_ov_mv = $&sw_ov_mv"
echo "dac_idd_ua = $idds"
.endc
.end
